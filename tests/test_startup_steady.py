"""The startup bench's early end on stand-in clocks: a steady clock ends the run at a pause."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from powtick import spice

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ["startup_steady.ngs", "startup_check.ngs"]


def deck(clock):
    return f"""\
Startup pauses on a stand-in clock
VDD vdd 0 1.8
BCLK clk 0 V = {clock}
RCLK clk 0 1k
.control
stop when time > 0.85u
tran 50p 2.5u 0 50p
source benches/startup_steady.ngs
let run_end = time[length(time) - 1]
echo "run_end = $&run_end"
.endc
.end
"""


def run(tmp_path, clock):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "benches").mkdir()
    for name in SCRIPTS:
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches" / name)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "steady.sp").write_text(deck(clock))
    result = subprocess.run(["ngspice", "-b", "steady.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    # Windows on a clock that has not started fail their measures, which the bench lists in may_fail
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)
              and not re.match(r"\s*error: measure\s+(early|late)_(first|last)\s", line, re.IGNORECASE)]
    assert not errors, log
    return spice.printed(log, "steady_at_us"), spice.printed(log, "run_end")


def test_steady_clock_ends_at_the_first_pause(tmp_path):
    steady_at, end = run(tmp_path, "0.9 + 0.9*sin(2*pi*256e6*time)")
    assert steady_at == pytest.approx(0.85)
    assert end == pytest.approx(0.85e-6, abs=1e-9)


def test_clock_starting_at_750_ns_ends_at_the_second_pause(tmp_path):
    # At 0.85 us its first 10-cycle window still overlaps the second, so it must go on
    steady_at, end = run(tmp_path, "time > 0.75u ? 0.9 + 0.9*sin(2*pi*256e6*time) : 0")
    assert steady_at == pytest.approx(1.0)
    assert end == pytest.approx(1.0e-6, abs=1e-9)


def test_clock_starting_late_ends_at_the_third_pause(tmp_path):
    steady_at, end = run(tmp_path, "time > 0.9u ? 0.9 + 0.9*sin(2*pi*256e6*time) : 0")
    assert steady_at == pytest.approx(1.4)
    assert end == pytest.approx(1.4e-6, abs=1e-9)


def test_drifting_clock_runs_to_the_end(tmp_path):
    # 1% per 100 ns of frequency change is far outside 0.25% over 175 ns
    steady_at, end = run(tmp_path, "0.9 + 0.9*sin(2*pi*(256e6*time + 0.5*2.56e13*time*time))")
    assert steady_at == pytest.approx(1.4)
    assert end == pytest.approx(2.5e-6, abs=1e-9)


def test_stopped_clock_runs_to_the_end(tmp_path):
    steady_at, end = run(tmp_path, "0")
    assert steady_at == pytest.approx(1.4)
    assert end == pytest.approx(2.5e-6, abs=1e-9)

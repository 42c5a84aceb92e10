"""The trim bench's search script on a stand-in clock whose frequency falls linearly with the code."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from powtick import spice

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ["trim_search.ngs", "code_window.ngs", "code_set.ngs"]

# Code bits in the order that code_set drives them, most significant first
SOURCES = ["c4", "c3", "c2", "c1", "c0", "f3", "f2", "f1", "f0"]


def deck(clock):
    code = " + ".join(f"{2 ** (8 - index)}*v({node})/1.8" for index, node in enumerate(SOURCES))
    sources = "\n".join(f"V{node} {node} 0 0" for node in SOURCES)
    return f"""\
Trim search on a stand-in clock
{sources}
BNUMBER number 0 V = {code}
BCLK clk 0 V = {clock}
RCLK clk 0 1k
.tran 50p 1.5u 0 50p
.control
let target = 256e6
let settle = 20n
let span = 40n
let vsup = 1.8
let vth = 0.9
let tnow = 50n
stop when time > $&tnow
run
source benches/trim_search.ngs
echo "best = $&best"
echo "besterr = $&besterr"
let best_freq = freq[best]
echo "best_freq = $&best_freq"
.endc
.end
"""


def run_scripts(tmp_path, name, text):
    """Run a deck beside copies of the bench's scripts and return its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "benches").mkdir()
    for script in SCRIPTS:
        shutil.copy(ROOT / "benches" / script, tmp_path / "benches" / script)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / f"{name}.sp").write_text(text)

    # spice.run would refuse the search, because every stop prints "simulation interrupted"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    # A window on a stopped clock fails its measures, which the bench lists in may_fail
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)
              and not re.match(r"\s*error: measure\s+(tfirst|tlast)\s", line, re.IGNORECASE)]
    assert not errors, log
    return log


def search(tmp_path, clock):
    return run_scripts(tmp_path, "search", deck(clock))


def test_search_keeps_the_nearest_code(tmp_path):
    # 256 MHz falls at code 252.6, so 253 (255.79 MHz) beats 252 (256.36 MHz)
    log = search(tmp_path, "0.9 + 0.9*sin(2*pi*(400e6 - 0.57e6*v(number))*time)")
    assert spice.printed(log, "best") == 253
    assert spice.printed(log, "best_freq") == pytest.approx(255.79e6, rel=1e-4)
    assert spice.printed(log, "besterr") == pytest.approx(0.21e6, abs=0.03e6)
    assert "no code oscillated" not in log


def test_search_without_a_running_code_reads_as_a_whole_error(tmp_path):
    log = search(tmp_path, "0")
    assert "no code oscillated" in log
    assert spice.printed(log, "best") == 0
    assert spice.printed(log, "besterr") == 256e6
    assert spice.printed(log, "best_freq") == 0


def window(tmp_path, freq):
    """One code_window.ngs reading of a stand-in clock at freq, 20 ns settle and 40 ns span."""
    sources = "\n".join(f"V{node} {node} 0 0" for node in SOURCES)
    return run_scripts(tmp_path, "window", f"""\
One window on a stand-in clock
{sources}
BCLK clk 0 V = 0.9 + 0.9*sin(2*pi*{freq}*time)
RCLK clk 0 1k
.tran 50p 200n 0 50p
.control
let settle = 20n
let span = 40n
let vsup = 1.8
let vth = 0.9
let freq = vector(512)*0
let tried = vector(512)*0
let tstart = vector(512)*0 - 1
let tstop = vector(512)*0 - 1
let tnow = 10n
stop when time > $&tnow
run
let trial = 5
source benches/code_window.ngs
let got = freq[5]
let span_read = tstop[5] - tstart[5]
echo "got = $&got"
echo "span_read = $&span_read"
echo "tnow_end = $&tnow"
.endc
.end
""")


@pytest.mark.parametrize("freq", [256e6, 130e6])
def test_window_reads_four_periods(tmp_path, freq):
    # 130 MHz needs more than the first 16 ns look, so the window must grow
    log = window(tmp_path, freq)
    assert spice.printed(log, "got") == pytest.approx(freq, rel=2e-4)
    assert spice.printed(log, "span_read") == pytest.approx(4 / freq, rel=2e-4)
    # The run stops within one 4 ns look of the fifth rising edge after the settle
    assert spice.printed(log, "tnow_end") < 30e-9 + 5 / freq + 4e-9


def test_window_too_slow_for_its_span_reads_zero(tmp_path):
    # The fifth rising edge of a 95 MHz clock after the settle comes at 73.7 ns, past the span
    log = window(tmp_path, 95e6)
    assert spice.printed(log, "got") == 0
    assert spice.printed(log, "tnow_end") == pytest.approx(70e-9, abs=4.1e-9)

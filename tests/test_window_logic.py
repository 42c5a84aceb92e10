"""The window logic in ngspice's d_cosim with ideal clocks: one window and the time-out."""

import shutil
import subprocess
from pathlib import Path

import pytest

from powtick import spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ["benches/window_cosim.sv", "rtl/powtick_sync.sv", "rtl/powtick_counter.sv",
       "rtl/powtick_window.sv", "rtl/powtick_logic.sv"]


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("window_logic")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "window_cosim.vvp")]
                   + [str(ROOT / path) for path in RTL], check=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return spice.run((ROOT / "benches/window_logic.sp").read_text(), folder, "window_logic")


def test_window_at_64_mhz_counts_102_or_103(log):
    assert spice.printed(log, "count") in (102, 103)
    assert spice.printed(log, "done") == 1


def test_time_out_records_zero_without_a_divided_clock(log):
    assert spice.printed(log, "stalled_count") == 0
    assert spice.printed(log, "stalled_done") == 1


def test_no_unknown_output_bits(log):
    assert spice.printed(log, "unknown_bits") == 0

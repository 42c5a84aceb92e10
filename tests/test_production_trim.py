import shutil
import subprocess

import pytest

from powtick import icarus, macro, production
from powtick.spice import SpiceError
from tools import trim_record


# SETTINGS

@pytest.mark.parametrize("fref, win, expected", [
    ("10e6", "160", (10e6, 160, 1024)),
    ("10e6", "160.0", (10e6, 160, 1024)),     # as signoff passes --at values
    ("10e6", "40", (10e6, 40, 256)),
    ("20e6", "160", (20e6, 160, 512)),
])
def test_settings_give_the_count_of_256_mhz(fref, win, expected):
    assert production.settings(fref, win) == expected


@pytest.mark.parametrize("fref, win, reason", [
    ("ten", "160", "not a frequency"),
    (None, "160", "not a frequency"),
    ("100e6", "160", "between 1 and 20 MHz"),
    ("0.5e6", "160", "between 1 and 20 MHz"),
    ("10e6", "16.5", "whole number"),
    ("10e6", "", "whole number"),
    ("10e6", "0", "1 to 255"),
    ("10e6", "256", "1 to 255"),
    ("10e6", "16", "not a whole count"),
    ("1e6", "160", "12-bit"),
])
def test_bad_settings_stop_with_the_reason(fref, win, reason):
    with pytest.raises(ValueError, match=reason):
        production.settings(fref, win)


def test_count_frequency_of_a_known_count():
    assert production.count_frequency(1024, 10e6, 160) == pytest.approx(256e6)
    assert production.count_frequency(512, 10e6, 160) == pytest.approx(128e6)
    assert production.count_frequency(256, 10e6, 40) == pytest.approx(256e6)


def test_record_refuses_an_unknown_corner():
    with pytest.raises(ValueError, match="CORNER"):
        trim_record.checked("nokit", "10e6", "160")
    assert trim_record.main(["--corner", "nokit", "--check"]) == 2
    assert trim_record.main(["--win-cycles", "16", "--check"]) == 2
    assert trim_record.main(["--check"]) == 0


# LOGIC'S LINES

LOG = """\
Initial Transient Solution
TRIM WINDOW 17350.0 256 1100
TRIM WINDOW 34550.0 384 990
TRIM WINDOW 51750.0 320 1030
TRIM DONE 51850.0 320 6
done_at_s = 5.185e-05
"""


def test_windows_are_read_in_order():
    windows, finished = production.windows_from_log(LOG)
    assert windows == [(17350.0, 256, 1100), (34550.0, 384, 990), (51750.0, 320, 1030)]
    assert finished == (51850.0, 320)


def test_a_run_without_done_has_no_finish():
    windows, finished = production.windows_from_log(LOG.replace("TRIM DONE 51850.0 320 6\n", ""))
    assert len(windows) == 3
    assert finished is None


@pytest.mark.parametrize("bad", [
    "TRIM WINDOW 17350.0 256\n",           # count missing
    "TRIM WINDOW 17350.0 x 1100\n",        # garbled code
    "TRIM DONE 51850.0 320 6\n",           # DONE twice
])
def test_garbled_or_repeated_lines_fail(bad):
    with pytest.raises(SpiceError):
        production.windows_from_log(LOG + bad)


# CHOSEN WINDOW

def test_chosen_window_is_the_done_code():
    windows, finished = production.windows_from_log(LOG)
    assert production.chosen_window(windows, finished, 1024) == (51750.0, 320, 1030)


@pytest.mark.parametrize("windows", [
    [(1.0, 256, 1100), (2.0, 320, 1030), (3.0, 321, 1022)],
    [(1.0, 321, 1022), (2.0, 320, 1030), (3.0, 256, 1100)],
])
def test_a_nearer_window_than_done_fails_in_either_order(windows):
    with pytest.raises(SpiceError, match="nearer"):
        production.chosen_window(windows, (4.0, 320), 1024)
    assert production.chosen_window(windows, (4.0, 321), 1024)[1] == 321


@pytest.mark.parametrize("windows, finished, reason", [
    ([], (1.0, 0), "no window"),
    ([(1.0, 256, 1100)], None, "did not finish"),
    ([(1.0, 256, 1100)], (2.0, 128), "no window counted"),
    ([(1.0, 256, 1024), (2.0, 256, 1024)], (3.0, 256), "counted 2 times"),
])
def test_chosen_window_refuses_an_inconsistent_run(windows, finished, reason):
    with pytest.raises(SpiceError, match=reason):
        production.chosen_window(windows, finished, 1024)


# COSIM WRAPPER IN ICARUS

WRAPPER_TB = """\
`timescale 1ns / 1ps
module wrapper_tb;
  logic [23:0] stimulus;
  logic [10:0] response;
  logic rst_n, ref_clk = 0, clk_div = 0, start = 0;
  // 66 MHz divided clock: 16 REF cycles count 105 or 106 against a target of 102
  always #50 ref_clk = ~ref_clk;
  always #7.5757 clk_div = ~clk_div;
  assign stimulus = {rst_n, ref_clk, clk_div, start, 8'd16, 12'd102};
  powtick_trim_cosim dut (.stimulus(stimulus), .response(response));
  initial begin
    rst_n = 0;
    #25 rst_n = 1;
    #520 start = 1;
    #100 start = 0;
    #40000 $finish;
  end
endmodule
"""


def test_wrapper_reports_each_window_and_done(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus is not installed")
    bench = tmp_path / "wrapper_tb.sv"
    bench.write_text(WRAPPER_TB)
    sources = [str(bench)] + icarus.TRIM_RTL
    image = icarus.build_image(tmp_path / "wrapper.vvp", sources)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    windows, finished = production.windows_from_log(result.stdout)
    # Every window runs fast, so every bit is kept and the search climbs to 511
    assert [code for _, code, _ in windows][:9] == [256, 384, 448, 480, 496, 504, 508, 510, 511]
    assert all(count in (105, 106) for _, _, count in windows)
    assert finished is not None
    assert production.chosen_window(windows, finished, 102)[1] == finished[1]


def test_logic_lines_need_busy_first_for_the_clock_gate():
    lines = macro.logic_lines(1.8, [("ref", "d_ref")], [("d_busy", "busy_out"), ("d_done", "done")], "x.vvp", "logic")
    assert "RGATE busy_out gate 1000" in lines
    assert "atoanalog [d_busy d_done] [busy_out done] toanalog" in lines
    with pytest.raises(ValueError, match="busy_out"):
        macro.logic_lines(1.8, [("ref", "d_ref")], [("d_done", "done"), ("d_busy", "busy_out")], "x.vvp", "logic")


def test_changed_files_keep_the_first_letter_of_each_path():
    porcelain = " M runs/crossings/bias.txt\n?? doc/new.rst\nM  cells/powtick.spice\n?? runs/trim/tt_x.txt\n"
    assert trim_record.changed_files(porcelain) == ["runs/crossings/bias.txt", "doc/new.rst", "cells/powtick.spice"]
    assert trim_record.changed_files("") == []

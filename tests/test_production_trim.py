import os
import shutil
import signal
import subprocess
import sys
import time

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


# EXPECTED CPU TIME

def test_expected_run_is_ten_windows_with_their_settling():
    # 550 ns to START, then 10 windows of 172 REF cycles at 10 MHz
    assert production.expected_run_s(10e6, 160) == pytest.approx(172.55e-6)
    assert production.expected_cpu_s(10e6, 160) == pytest.approx(41412)
    assert production.expected_run_s(20e6, 160) == pytest.approx(86.3e-6)


def test_expected_cpu_is_near_the_recorded_40_cycle_run():
    # runs/trim/tt_fref10MHz_win40_20261221T113122Z.txt took 12659 s of CPU
    assert production.expected_cpu_s(10e6, 40) == pytest.approx(12659, rel=0.02)


def test_durations_are_written_in_a_readable_unit():
    assert trim_record.duration(41412) == "11.5 h"
    assert trim_record.duration(600) == "10 min"
    assert trim_record.duration(59) == "59 s"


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


# CPU TIME OF A RUN

def stat_line(name, parent, session, utime, stime, cutime, start):
    ticks = trim_record.CLOCK_TICKS
    return (f"4242 ({name}) R {parent} 4242 {session} 0 -1 4194304 120 0 0 0 "
            f"{utime * ticks} {stime * ticks} {cutime * ticks} 0 20 0 1 0 {start} 1000 50 0\n")


def test_stat_gives_own_time_only_and_survives_a_strange_name():
    parent, session, start, cpu = trim_record.parse_stat(stat_line("ngspice (b) x", 4000, 4100, 3, 1, 500, 777))
    assert (parent, session, start) == (4000, 4100, 777)
    assert cpu == pytest.approx(4.0)


def test_stat_of_this_process():
    parent, session, _, cpu = trim_record.process_stats()[os.getpid()]
    assert parent == os.getppid()
    assert session == os.getsid(0)
    assert 0 < cpu <= time.process_time() + 0.1


# The parent stands in for signoff and the burner for ngspice in its own process
# group. On SIGTERM the parent ends the burner and leaves without waiting for it.
PARENT = """
import os, signal, subprocess, sys, time
burner = subprocess.Popen([sys.executable, "-c", sys.argv[1]], process_group=0)
def leave(number, frame):
    os.killpg(burner.pid, signal.SIGTERM)
    os._exit(1)
signal.signal(signal.SIGTERM, leave)
print("burner", burner.pid, flush=True)
sys.exit(burner.wait())
"""
BURN_UNTIL_STOPPED = "while True: pass"
BURN_ONE_SECOND = "import time\nwhile time.process_time() < 1.0: pass"


def start_burner(tmp_path, burner):
    run = trim_record.Run([sys.executable, "-c", PARENT, burner], cwd=tmp_path, sample_seconds=0.2)
    first = next(run.lines())
    assert first.startswith("burner ")
    return run, int(first.split()[1])


def test_stopped_run_counts_the_cpu_of_a_process_nobody_waited_for(tmp_path):
    run, burner = start_burner(tmp_path, BURN_UNTIL_STOPPED)
    try:
        deadline = time.monotonic() + 60
        while run.tree.cpu_seconds() < 1.5:
            assert time.monotonic() < deadline, "the burner used no CPU"
            time.sleep(0.2)
        run.stop(signal.SIGTERM)
        list(run.lines())
        assert run.wait() != 0
    finally:
        try:
            os.kill(burner, signal.SIGKILL)
        except ProcessLookupError:
            pass
    waited = trim_record.waited_cpu_seconds() - run.waited_before
    assert waited < 1.0
    assert run.cpu_seconds() >= 1.5
    assert run.stopped_by == [signal.SIGTERM]


def test_finished_run_counts_its_waited_for_processes(tmp_path):
    run, _ = start_burner(tmp_path, BURN_ONE_SECOND)
    list(run.lines())
    assert run.wait() == 0
    assert run.cpu_seconds() == pytest.approx(1.0, abs=0.4)


def test_record_starts_with_the_expected_cpu_and_its_path(tmp_path, monkeypatch, capsys):
    real_run = trim_record.Run
    monkeypatch.setattr(trim_record, "ROOT", tmp_path)
    monkeypatch.setattr(trim_record, "RECORDS", tmp_path / "runs" / "trim")
    monkeypatch.setattr(trim_record, "source_state", lambda: ("0" * 40, []))
    monkeypatch.setattr(trim_record, "Run", lambda command: real_run(
        [sys.executable, "-c", "print('a stand-in for signoff sim')"], cwd=tmp_path, sample_seconds=0.1))
    handlers = {number: signal.getsignal(number) for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)}
    try:
        assert trim_record.main([]) == 0
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("make trim: about 11.5 h of CPU expected (173 us of the macro at 0.24 s per ns, the rate at tt)")
    assert "record in runs/trim/tt_fref10MHz_win160_" in first
    records = list((tmp_path / "runs" / "trim").glob("tt_fref10MHz_win160_*.txt"))
    assert len(records) == 1
    text = records[0].read_text()
    assert "expected_cpu_s: 41412 (173 us of the macro at 0.24 s per ns, the rate at tt)" in text
    assert "status: finished" in text
    assert "a stand-in for signoff sim" in text

import pytest

from powtick import spice
from tools import check_sim_args


# PRINTED FIGURES

def test_printed_reads_the_named_value():
    log = "trial 256 freq_mhz 2.6e8\nen_at = 20.1e-9\nclock_from = 8.336e-07\n"
    assert spice.printed(log, "en_at") == pytest.approx(20.1e-9)
    assert spice.printed(log, "clock_from") == pytest.approx(8.336e-7)


def test_printed_does_not_take_a_longer_name():
    log = "startup_us_code0 = 0.61\nstartup_us = 0.72\n"
    assert spice.printed(log, "startup_us") == pytest.approx(0.72)


@pytest.mark.parametrize("log", [
    "",                                    # missing
    "en_at = \n",                          # no number
    "en_at = 1e-9\nen_at = 2e-9\n",        # twice
    "en_at = abc\n",                       # garbled
])
def test_printed_refuses_missing_or_garbled(log):
    with pytest.raises(spice.SpiceError):
        spice.printed(log, "en_at")


def test_environment_refuses_a_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError):
        spice.environment()


# MAKE SIM ARGUMENTS

def test_good_arguments():
    assert check_sim_args.check("tt", "27", "16,8") == (16, 8)
    assert check_sim_args.check("ff", "-40", "31,15") == (31, 15)
    assert check_sim_args.check("ss", "125", "0,0") == (0, 0)


@pytest.mark.parametrize("corner, temp, code", [
    ("nokit", "27", "16,8"),
    ("TT", "27", "16,8"),
    ("tt", "126", "16,8"),
    ("tt", "-41", "16,8"),
    ("tt", "warm", "16,8"),
    ("tt", "27", "32,8"),
    ("tt", "27", "16,16"),
    ("tt", "27", "16"),
    ("tt", "27", "-1,8"),
    ("tt", "27", "8,16,1"),
])
def test_bad_arguments_fail(corner, temp, code):
    with pytest.raises(ValueError):
        check_sim_args.check(corner, temp, code)


def test_main_exits_non_zero_on_bad_input(capsys):
    assert check_sim_args.main(["--corner", "tt", "--temp", "27", "--code", "40,1"]) == 2
    assert "outside 0 to 31" in capsys.readouterr().err
    assert check_sim_args.main(["--corner", "tt", "--temp", "27", "--code", "16,8"]) == 0


def test_shim_time_reversal_is_counted_and_other_errors_still_fail():
    log = (" Reference value :  3.5e-07\rError: time reversal (3.50522e-07->3.505171714e-07) in Icarus Shim VPI!\n"
           "Instance: alogic   Message: XSPICE time is behind vtime:\n"
           "Error: time reversal (2.250522e-06->2.250515306e-06) in Icarus Shim VPI!\n")
    assert spice.check(log) == 2
    with pytest.raises(spice.SpiceError):
        spice.check(log + "Error: no such vector clk\n")
    with pytest.raises(spice.SpiceError):
        spice.check("Error: time reversal in something else\n")
    assert spice.check("no errors here\n") == 0


def test_stopped_runs_take_only_the_breakpoints_own_interruptions():
    good = "3 : condition met: stop  when time > 9e-08\ntran simulation interrupted\n"
    assert spice.check(good, stops=True) == 0
    with pytest.raises(spice.SpiceError):
        spice.check(good)
    with pytest.raises(spice.SpiceError):
        spice.check(good + "simulation interrupted\n", stops=True)
    with pytest.raises(spice.SpiceError):
        spice.check(good + "Error: no such vector\n", stops=True)
    with pytest.raises(spice.SpiceError):
        spice.check("doAnalyses: TRAN:  Timestep too small\n", stops=True)

import pytest

from powtick import spice
from tools import check_sim_args, sim_summary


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


# MAKE SIM SUMMARY

RUN = ("macro tt coarse=16.0 fine=8.0 temp=27.0: vsup=1.8, tfirst=4.1e-08, tlast=1.2e-07, idd=-0.00055612, "
       "idd_ua=556.12, freq_mhz=255.87, clock_from=4.1e-08, clock_to=1.2e-07, duty_pct=49.31, "
       "clk_freq_mhz=255.9")
STANDBY = ("standby tt coarse=16.0 fine=8.0 temp=27.0: vsup=1.8, tfirst=1.03e-08, tlast=1.43e-08, "
           "running_mhz=247.17, standby=-4.77e-09, settled=1.36e-05, standby_settle_us=13.6, standby_ua=0.00477")
NOTE = ("Not a sign-off. Schematic of powtick_bias, powtick_cml2cmos, sky130_fd_sc_hd__dlclkp_1, "
        "sky130_fd_sc_hd__dfxbp_1, sky130_fd_sc_hd__dfxtp_1; runs in build/sim/x/spec")
MISSED = "row idd, missed on the schematic: 827.356 uA (at most 800) at ff coarse=22.0 fine=8.0 temp=125.0"
MET = "row standby, met on the schematic: 4.43 uA (at most 10) at ff coarse=22.0 fine=8.0 temp=125.0"


@pytest.fixture
def sim_run(tmp_path):
    """A configuration with an extracted core, and an --out folder holding one macro run on it."""
    config = tmp_path / "sim.toml"
    # Paths in a configuration start from the project's root unless they are absolute
    limits = tmp_path / "limits.toml"
    config.write_text(f'include = "{limits}"\n')
    limits.write_text(
        '[[cell]]\nname = "powtick_core"\nextracted = "build/extracted/powtick_core.folded.spice"\n'
        '[[cell]]\nname = "powtick_bias"\nschematic = "cells/powtick_bias.spice"\n')
    folder = tmp_path / "out" / "spec" / "macro" / "tt_coarse_16.0_fine_8.0_temp_27.0"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench macro\n* powtick_core, extracted by the project\n"
                                        "* powtick_core\n.subckt powtick_core A B\n.ends\n* powtick_bias\n")
    return str(config), tmp_path / "out"


def summarize(sim_run, output, status=0):
    return sim_summary.summary(output, status, *sim_run)


def test_summary_of_known_figures(sim_run):
    lines = summarize(sim_run, f"{RUN}\n{STANDBY}\n{NOTE}\n")
    assert lines == [
        "make sim at tt coarse=16.0 fine=8.0 temp=27.0",
        "  frequency        255.87 MHz",
        "  duty cycle       49.31 %",
        "  supply current   556.1 uA",
        "  standby current  0.00477 uA with EN low",
        "  netlist          powtick_core extracted (build/extracted/powtick_core.folded.spice); "
        "powtick_bias, powtick_cml2cmos and 3 kit cells as schematic",
    ]


def test_a_missed_row_is_reported_not_judged(sim_run, tmp_path, capsys):
    log = tmp_path / "sim.log"
    log.write_text(f"{RUN}\n{STANDBY}\n{MISSED}\n{MET}\n{NOTE}\n")
    config, out = sim_run
    assert sim_summary.main(["--status", "1", "--config", config, "--out", str(out), str(log)]) == 0
    printed = capsys.readouterr()
    assert "supply current   556.1 uA" in printed.out
    assert printed.err == ""


@pytest.mark.parametrize("output, status, message", [
    ("macro tt: ngspice: Error: RHS invalid; see run.log\n" + NOTE, 1, "ngspice: Error"),
    (f"{RUN}\n{STANDBY}\n{MISSED}\nmacro post: clock measurement failed\n{NOTE}", 1,
     "clock measurement failed"),
    (f"{RUN}\n" + STANDBY.replace(", standby_ua=0.00477", "") + "\n" + NOTE, 0, "printed no standby_ua"),
    (f"{RUN}\n{NOTE}", 0, "bench standby printed no figures"),
    (RUN.replace("duty_pct=49.31", "duty_pct=none") + f"\n{STANDBY}\n{NOTE}", 0, "macro.duty_pct was not measured"),
    (RUN.replace("freq_mhz=255.87", "freq_mhz=nan") + f"\n{STANDBY}\n{NOTE}", 0, "macro.freq_mhz was not measured"),
    (f"{STANDBY}\n{NOTE}", 0, "bench macro printed no figures"),
    ("", 1, "bench macro printed no figures"),
    (f"{RUN}\n{RUN}\n{STANDBY}\n{NOTE}", 0, "ran more than once"),
])
def test_a_failed_simulation_or_missing_figure_fails(sim_run, output, status, message):
    with pytest.raises(sim_summary.SummaryError, match=message):
        summarize(sim_run, output, status)


def test_a_run_without_its_cells_file_fails(sim_run):
    config, out = sim_run
    for path in out.rglob("cells.spice"):
        path.unlink()
    with pytest.raises(sim_summary.SummaryError, match="netlist is not known"):
        sim_summary.summary(f"{RUN}\n{STANDBY}\n{NOTE}", 0, config, out)


def test_failed_run_keeps_signoff_status(sim_run, tmp_path, capsys):
    log = tmp_path / "sim.log"
    log.write_text("SIGNOFF ERROR: cannot read signoff/powtick.toml\n")
    config, out = sim_run
    assert sim_summary.main(["--status", "2", "--config", config, "--out", str(out), str(log)]) == 2
    assert "SIGNOFF ERROR" in capsys.readouterr().err
    log.write_text(RUN.replace(", idd_ua=556.12", "") + "\n")
    assert sim_summary.main(["--status", "0", "--config", config, "--out", str(out), str(log)]) == 1


def test_schematic_core_is_named_as_schematic():
    cells = "* powtick_core\n.subckt powtick_core A\n.ends\n"
    extracted = {"powtick_core": "build/extracted/powtick_core.folded.spice"}
    assert (sim_summary.netlist_line(cells, extracted, ["powtick_core", "powtick_bias"])
            == "powtick_core and powtick_bias as schematic")


def test_benches_follow_the_figures(capsys):
    assert sim_summary.benches() == ["macro", "standby"]
    assert sim_summary.STANDBY == ("standby", "standby_ua")
    assert sim_summary.main(["--benches"]) == 0
    assert capsys.readouterr().out == "macro standby\n"


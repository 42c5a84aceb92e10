import numpy as np
import pytest

from tools import collect_results
from tools.collect_results import CollectError

HEADERS = {"tt": "* run at tt, 1.8 V, 27 C", "ss": "* run at ss, 1.62 V, -40 C, res high, cap high",
           "ff": "* run at ff, 1.98 V, 125 C, res low, cap low"}


def write_run(folder, log, header=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if header is not None:
        (folder / "run.sp").write_text(header + "\n.temp 27\n")


def sweep_log(scale=1.0, skip=None):
    lines = [f"trial {code} freq_mhz {(400 - code / 4) * 1e6 * scale:.6g}"
             for code in collect_results.SWEEP_CODES if code != skip]
    return "\n".join(["Doing analysis at TEMP = 27.000000"] + lines + ["coarse_range = 2.1"]) + "\n"


def drift_log(trimmed=250e6, points=None, worst=None):
    points = points if points is not None else {point: trimmed for point in collect_results.DRIFT_POINTS}
    lines = ["trial 256 freq_mhz 2.6e+08", f"trial 300 freq_mhz {trimmed:.6g}", "trim_code = 300",
             "trim_error_pct = 2.34375"]
    drifts = []
    for (temp, vdd), hertz in points.items():
        drift = abs(hertz / trimmed - 1) * 100
        drifts.append(drift)
        lines.append(f"point temp {temp:g} vdd {vdd:g} freq_mhz {hertz:.6g} drift_pct {drift:.6g}")
    lines.append(f"drift_pct = {max(drifts) if worst is None else worst:.6g}")
    return "\n".join(lines) + "\n"


# FREQUENCIES PRINTED IN HZ

def test_trial_line_prints_hertz():
    assert collect_results.trials("trial 256 freq_mhz 2.5e+08\n", "log") == {256: 250.0}


def test_trial_line_in_megahertz_fails():
    with pytest.raises(CollectError, match="print Hz"):
        collect_results.trials("trial 256 freq_mhz 250.0\n", "log")


@pytest.mark.parametrize("text", ["", "no trials here\n", "trial 256 freq_mhz nan\n",
                                  "trial 256 freq 2.5e8\n", "trial 600 freq_mhz 2.5e8\n",
                                  "trial 256 freq_mhz 2.5e8\ntrial 256 freq_mhz 2.6e8\n"])
def test_garbled_or_conflicting_trials_fail(text):
    with pytest.raises(CollectError):
        collect_results.trials(text, "log")


def test_printed_needs_exactly_one_number():
    assert collect_results.printed("idd_ua = 556.29\n", "idd_ua", "log") == pytest.approx(556.29)
    for text in ("", "idd_ua = 1\nidd_ua = 2\n", "idd_ua = nan\n", "idd_ua = \n"):
        with pytest.raises(CollectError):
            collect_results.printed(text, "idd_ua", "log")


# WORST AND EXTREMES

@pytest.mark.parametrize("order", [1, -1])
def test_figure_row_picks_extremes_in_either_order(order):
    values = [("tt", "tt", 3.0), ("ss", "ss", 1.0), ("ff", "ff", 4.0), ("tt 2", "tt", 2.0)][::order]
    row = collect_results.figure_row("drift_pct", "%", values, "schematic")
    assert (row["minimum"], row["where_minimum"]) == (1.0, "ss")
    assert (row["maximum"], row["where_maximum"]) == (4.0, "ff")
    assert (row["tt_minimum"], row["tt_maximum"]) == (2.0, 3.0)
    assert row["values"] == 4


def test_figure_row_without_tt_fails():
    with pytest.raises(CollectError):
        collect_results.figure_row("drift_pct", "%", [("ss", "ss", 1.0)], "schematic")


@pytest.mark.parametrize("order", [1, -1])
def test_drift_is_signed_and_worst_points_are_found_in_either_order(tmp_path, order):
    points = {point: 250e6 for point in collect_results.DRIFT_POINTS}
    points[(-40, 1.62)] = 255e6
    points[(125, 1.98)] = 240e6
    points = dict(list(points.items())[::order])
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "drift" / corner, drift_log(points=points))
    rows = collect_results.drift_table(tmp_path)
    tt = {(row["temp_c"], row["vdd_v"]): row["drift_pct"] for row in rows if row["corner"] == "tt"}
    assert tt[(27, 1.8)] == 0.0
    assert tt[(-40, 1.62)] == pytest.approx(2.0)
    assert tt[(125, 1.98)] == pytest.approx(-4.0)


def test_drift_that_disagrees_with_its_frequencies_fails(tmp_path):
    log = drift_log().replace("drift_pct 0\n", "drift_pct 1.5\n", 1)
    assert log != drift_log()
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "drift" / corner, log)
    with pytest.raises(CollectError, match="does not match"):
        collect_results.drift_table(tmp_path)


def test_drift_worst_that_is_not_the_worst_point_fails(tmp_path):
    points = {point: 250e6 for point in collect_results.DRIFT_POINTS}
    points[(125, 1.62)] = 240e6
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "drift" / corner, drift_log(points=points, worst=1.0))
    with pytest.raises(CollectError, match="not the worst"):
        collect_results.drift_table(tmp_path)


def test_drift_with_a_point_missing_fails(tmp_path):
    points = {point: 250e6 for point in collect_results.DRIFT_POINTS[1:]}
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "drift" / corner, drift_log(points=points))
    with pytest.raises(CollectError, match="8 drift points"):
        collect_results.drift_table(tmp_path)


# SWEEP

def test_sweep_maps_codes_to_coarse_and_fine(tmp_path):
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "sweep" / corner, sweep_log(), HEADERS[corner])
    rows = collect_results.sweep_table(tmp_path)
    assert len(rows) == 3 * 33
    last = [row for row in rows if row["corner"] == "ss"][-1]
    assert (last["coarse"], last["fine"], last["temp_c"], last["vdd_v"]) == (31, 15, -40.0, 1.62)
    assert last["freq_mhz"] == pytest.approx(400 - 511 / 4)
    first = rows[1]
    assert (first["coarse"], first["fine"], first["freq_mhz"]) == (1, 0, pytest.approx(396.0))


def test_sweep_with_a_code_missing_fails(tmp_path):
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "sweep" / corner, sweep_log(skip=16 if corner == "ff" else None),
                  HEADERS[corner])
    with pytest.raises(CollectError, match=r"missing \[16\]"):
        collect_results.sweep_table(tmp_path)


def test_deck_of_another_corner_fails(tmp_path):
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "sweep" / corner, sweep_log(), HEADERS["tt"])
    with pytest.raises(CollectError, match="not ss"):
        collect_results.sweep_table(tmp_path)


# START-UP

def startup_wave(release=100e-9, first_rise=105e-9, period=4e-9, end=300e-9, step=50e-12):
    time = np.arange(0, end, step)
    hold = np.where(time < release, 1.8, 0.0)
    phase = (time - first_rise) / period
    clk = np.where(phase >= -0.25, 0.9 + 0.9 * np.sin(2 * np.pi * phase), 0.0)
    return time, clk, hold


def test_startup_periods_of_a_known_clock():
    time, clk, hold = startup_wave()
    release, first, periods = collect_results.startup_periods(time, clk, hold, 1.8, 20e-9)
    assert release == pytest.approx(80e-9, abs=0.1e-9)
    assert first == pytest.approx(85e-9, abs=0.1e-9)
    assert periods[0][0] == pytest.approx(89e-9, abs=0.1e-9)
    assert all(mhz == pytest.approx(250.0, rel=1e-3) for _, mhz in periods)


def test_startup_with_a_rising_hold_fails():
    time, clk, hold = startup_wave()
    with pytest.raises(CollectError, match="never released"):
        collect_results.startup_periods(time, clk, 1.8 - hold, 1.8, 20e-9)


def test_decimate_keeps_the_first_periods_and_the_last():
    periods = [(index, 100.0 + index) for index in range(40)]
    kept = collect_results.decimate(periods)
    assert kept[:collect_results.STARTUP_DENSE] == periods[:collect_results.STARTUP_DENSE]
    assert kept[-1] == periods[-1]
    assert len(kept) == collect_results.STARTUP_DENSE + collect_results.STARTUP_SPREAD
    assert [end for end, _ in kept] == sorted(end for end, _ in kept)


# MISSING OR GARBLED BUILD

def test_missing_build_folder_fails(tmp_path, capsys):
    assert collect_results.main(["--commit", "37926d2", str(tmp_path / "none"), str(tmp_path / "out")]) == 1
    assert "is not a folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_log_fails_and_writes_nothing(tmp_path, capsys):
    (tmp_path / "build" / "spec").mkdir(parents=True)
    assert collect_results.main(["--commit", "37926d2", str(tmp_path / "build"), str(tmp_path / "out")]) == 1
    assert "trim/tt_sample_1/run.log" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_trim_log_fails(tmp_path):
    folder = tmp_path / "trim" / "tt_sample_1"
    write_run(folder, "code_coarse = 15\ncode_fine = 0\nfreq_mhz = 255.648\nerror_pct = 0.137411\n"
                      "fine_step_pct = garbled\n")
    (folder / "post.log").write_text("duty_pct = 50.667\n")
    with pytest.raises(CollectError, match="fine_step_pct"):
        collect_results.trim_table(tmp_path)


def test_trim_error_that_disagrees_with_the_frequency_fails(tmp_path):
    folder = tmp_path / "trim" / "tt_sample_1"
    write_run(folder, "code_coarse = 15\ncode_fine = 0\nfreq_mhz = 255.648\nerror_pct = 0.27\n"
                      "fine_step_pct = 0.58\n")
    (folder / "post.log").write_text("duty_pct = 50.667\n")
    with pytest.raises(CollectError, match="does not match"):
        collect_results.trim_table(tmp_path)


def test_commit_must_be_a_hash(tmp_path):
    assert collect_results.main(["--commit", "latest", str(tmp_path), str(tmp_path / "out")]) == 2

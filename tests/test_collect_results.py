import csv
import re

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
    lines = ["trial 256 freq_mhz 2.6e+08", "trial 300 freq_mhz 2.55e+08", "trim_code = 300",
             f"trim_freq_mhz = {trimmed / 1e6:.9g}", f"trim_error_pct = {abs(trimmed / 256e6 - 1) * 100:.9g}"]
    drifts = []
    for (temp, vdd), hertz in points.items():
        drift = abs(hertz / trimmed - 1) * 100
        drifts.append(drift)
        lines.append(f"point temp {temp:g} vdd {vdd:g} freq_mhz {hertz:.6g} drift_pct {drift:.6g}")
    lines.append(f"drift_pct = {max(drifts) if worst is None else worst:.6g}")
    return "\n".join(lines) + "\n"


# Single fine steps with a lone largest (FINE 3-4) and a lone least (FINE 14-15)
FINE_STEPS = [0.76, 0.75, 0.74, 0.81, 0.70, 0.66, 0.62, 0.58, 0.55, 0.52, 0.49, 0.47, 0.45, 0.43, 0.41]
STEP_SCALE = {"tt": 1.0, "ss": 0.9, "ff": 1.1}
IDD_BASE = {"tt": 600.0, "ss": 500.0, "ff": 700.0}
HEADERS_27 = {"ss": "* run at ss, 1.62 V, 27 C, res high, cap high",
              "ff": "* run at ff, 1.98 V, 27 C, res low, cap low"}


def trim_log(steps=FINE_STEPS, idd=612.5, freq=255.648, error=None):
    error = abs(freq / 256 - 1) * 100 if error is None else error
    lines = ["code_coarse = 15", "code_fine = 0", f"freq_mhz = {freq}", f"error_pct = {error:.6g}",
             f"idd_ua = {idd}"]
    lines += [f"fine_step_pct = {step}" for step in steps]
    lines += ["clock_from = 4.2379E-07", "clock_to = 4.39421E-07"]
    return "\n".join(lines) + "\n"


def write_trim(spec, log=None, order=1):
    """Every trim run, its steps scaled by corner and sample so that the extremes are known."""
    for corner in collect_results.CORNERS:
        for sample in collect_results.SAMPLES:
            scale = STEP_SCALE[corner] * (1 + 0.01 * sample)
            steps = [f"{step * scale:.6g}" for step in FINE_STEPS[::order]]
            folder = spec / "trim" / f"{corner}_sample_{sample}"
            write_run(folder, log if log is not None else
                      trim_log(steps=steps, idd=IDD_BASE[corner] + 10 * sample))
            (folder / "post.log").write_text("duty_pct = 50.667\nclk_freq_mhz = 255.6\n")


def ramp(centre, step, sample):
    """A value of 30 samples spaced evenly about centre; sigma (ddof 1) is step * sqrt(77.5)."""
    return centre + step * (sample - 15.5)


def order_samples(samples, order):
    return dict(zip(samples, samples[::order]))


def range_end_log(name, freq, margin=None):
    sign = 1 if name == "fast" else -1
    margin = sign * (freq / 256 - 1) * 100 if margin is None else margin
    return f"freq_mhz = {freq:.9g}\n{name}_margin_pct = {margin:.6g}\n"


def write_range_end(spec, order=1, change=None, header=HEADERS_27):
    """Fast margins 10% at ss and slow margins 20% at ff, each spread evenly over 30 samples."""
    picked = order_samples(collect_results.SAMPLES_30, order)
    for name, corner, code, centre, step in (("fast", "ss", 0, 10.0, 0.2), ("slow", "ff", 511, 20.0, 0.1)):
        for sample in collect_results.SAMPLES_30:
            margin = ramp(centre, step, picked[sample])
            freq = 256 * (1 + margin / 100) if name == "fast" else 256 * (1 - margin / 100)
            folder = f"{corner}_ending_{code}_temp_27_sample_{sample}"
            log = range_end_log(name, freq)
            if change is not None:
                log = change(folder, log)
            if log is not None:
                write_run(spec / "range_end" / folder, log, header[corner])


def write_standby(spec, order=1, change=None):
    base = {"tt": (0.005, 14.0), "ss": (0.002, 16.0), "ff": (3.0, 0.8)}
    step = {"tt": (0.0001, 0.1), "ss": (0.0001, 0.1), "ff": (0.1, 0.01)}
    for corner in collect_results.CORNERS:
        samples = collect_results.SAMPLES_30 if corner == "tt" else collect_results.SAMPLES
        picked = order_samples(samples, order)
        for sample in samples:
            current = base[corner][0] + step[corner][0] * picked[sample]
            settle = base[corner][1] + step[corner][1] * picked[sample]
            folder = f"{corner}_sample_{sample}"
            log = f"freq_mhz = 237.731\nstandby_settle_us = {settle:.6g}\nstandby_ua = {current:.6g}\n"
            if change is not None:
                log = change(folder, log)
            if log is not None:
                write_run(spec / "standby" / folder, log)


BIAS_RAMPS = {"tt": (1.0, 0.001), "ss": (0.9, 0.002), "ff": (1.1, 0.0005)}


def write_bias_op(spec, order=1, change=None):
    picked = order_samples(collect_results.SAMPLES_30, order)
    for corner, (centre, step) in BIAS_RAMPS.items():
        for sample in collect_results.SAMPLES_30:
            folder = f"{corner}_sample_{sample}"
            log = (f"unit_ua = {ramp(centre, step, picked[sample]):.9g}\nstage1_ua = 198.1\n"
                   "stage2_ua = 198.3\nvbn_v = 0.878334\n")
            if change is not None:
                log = change(folder, log)
            if log is not None:
                write_run(spec / "bias_op" / folder, log)


def summary_rows(rows):
    return {row["figure"]: row for row in rows}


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


def test_printed_all_keeps_the_order_and_the_count():
    text = "step = 0.7\nother = 1\nstep = 0.5\nstep = -0.29\n"
    assert collect_results.printed_all(text, "step", "log", 3) == [0.7, 0.5, -0.29]
    for count in (2, 4):
        with pytest.raises(CollectError, match="expected"):
            collect_results.printed_all(text, "step", "log", count)
    with pytest.raises(CollectError, match="not a number"):
        collect_results.printed_all(text.replace("0.5", "0.5.1"), "step", "log", 3)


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


def test_drift_is_taken_from_the_trim_codes_own_reading(tmp_path):
    # The search's trial line for code 300 reads 255 MHz, the code's own run 250 MHz
    points = {point: 250e6 for point in collect_results.DRIFT_POINTS}
    points[(125, 1.62)] = 240e6
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "drift" / corner, drift_log(points=points))
    rows = collect_results.drift_table(tmp_path)
    tt = {(row["temp_c"], row["vdd_v"]): row for row in rows if row["corner"] == "tt"}
    assert tt[(27.0, 1.8)]["freq_mhz"] == pytest.approx(250.0)
    assert tt[(125, 1.62)]["drift_pct"] == pytest.approx(-4.0)


@pytest.mark.parametrize("change", [("trim_freq_mhz = 250\n", ""), ("trim_freq_mhz = 250\n", "trim_freq_mhz = 0\n"),
                                    ("trim_freq_mhz = 250\n", "trim_freq_mhz = 251\n")])
def test_drift_without_a_running_trim_reading_fails(tmp_path, change):
    log = drift_log().replace(*change)
    assert log != drift_log()
    for corner in collect_results.CORNERS:
        write_run(tmp_path / "drift" / corner, log)
    with pytest.raises(CollectError):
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


def test_commit_must_be_a_hash(tmp_path):
    assert collect_results.main(["--commit", "latest", str(tmp_path), str(tmp_path / "out")]) == 2


# TRIM: EVERY SINGLE FINE STEP AND THE SUPPLY CURRENT

@pytest.mark.parametrize("order", [1, -1])
def test_trim_keeps_each_samples_extreme_steps_and_current(tmp_path, order):
    write_trim(tmp_path, order=order)
    rows, steps = collect_results.trim_table(tmp_path)
    assert len(rows) == 15 and len(steps) == 225
    row = next(row for row in rows if (row["corner"], row["sample"]) == ("ss", 3))
    assert row["fine_step_min_pct"] == pytest.approx(0.41 * 0.9 * 1.03, rel=1e-5)
    assert row["fine_step_max_pct"] == pytest.approx(0.81 * 0.9 * 1.03, rel=1e-5)
    assert row["idd_ua"] == pytest.approx(530.0)
    assert row["duty_pct"] == pytest.approx(50.667)
    assert "fine_step_pct" not in row


@pytest.mark.parametrize("order", [1, -1])
def test_trim_summary_names_the_single_step_in_either_order(tmp_path, order):
    write_trim(tmp_path, order=order)
    found = summary_rows(collect_results.trim_rows(*collect_results.trim_table(tmp_path)))
    step = found["trim_fine_step_pct"]
    largest, least = ("3-4", "14-15") if order == 1 else ("11-12", "0-1")
    assert step["maximum"] == pytest.approx(0.81 * 1.1 * 1.05, rel=1e-5)
    assert step["where_maximum"] == f"ff sample 5 FINE {largest}"
    assert step["minimum"] == pytest.approx(0.41 * 0.9 * 1.01, rel=1e-5)
    assert step["where_minimum"] == f"ss sample 1 FINE {least}"
    assert step["tt_minimum"] == pytest.approx(0.41 * 1.01, rel=1e-5)
    assert step["tt_maximum"] == pytest.approx(0.81 * 1.05, rel=1e-5)
    assert step["values"] == 225
    idd = found["trim_idd_ua"]
    assert (idd["minimum"], idd["where_minimum"]) == (pytest.approx(510.0), "ss sample 1")
    assert (idd["maximum"], idd["where_maximum"]) == (pytest.approx(750.0), "ff sample 5")
    assert (idd["tt_minimum"], idd["tt_maximum"], idd["unit"]) == (pytest.approx(610.0),
                                                                   pytest.approx(650.0), "uA")


@pytest.mark.parametrize("count", [1, 14, 16])
def test_trim_with_a_wrong_count_of_fine_steps_fails(tmp_path, count):
    steps = (FINE_STEPS * 2)[:count]
    write_trim(tmp_path, log=trim_log(steps=steps))
    with pytest.raises(CollectError, match=rf"expected 15 'fine_step_pct = number' lines, found {count}"):
        collect_results.trim_table(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("fine_step_pct = 0.58", "fine_step_pct = garbled"), "not a number"),
    (lambda log: log.replace("fine_step_pct = 0.58", "fine_step_pct = 0"), "FINE 7-8 reads 0"),
    (lambda log: log.replace("idd_ua = 612.5\n", ""), "'idd_ua = number'"),
    (lambda log: log.replace("idd_ua = 612.5", "idd_ua = 1.2.3"), "idd_ua is not a number"),
    (lambda log: log.replace("idd_ua = 612.5", "idd_ua = 0"), "not a supply current"),
    (lambda log: log.replace("error_pct = 0.1375", "error_pct = 0.275"), "does not match"),
])
def test_garbled_or_incomplete_trim_log_fails(tmp_path, change, message):
    log = change(trim_log())
    assert log != trim_log()
    write_trim(tmp_path, log=log)
    with pytest.raises(CollectError, match=message):
        collect_results.trim_table(tmp_path)


def test_trim_without_its_post_log_fails(tmp_path):
    write_trim(tmp_path)
    (tmp_path / "trim" / "ff_sample_4" / "post.log").unlink()
    with pytest.raises(CollectError, match="ff_sample_4/post.log"):
        collect_results.trim_table(tmp_path)


# RANGE ENDS

@pytest.mark.parametrize("order", [1, -1])
def test_range_end_margins_and_their_statistics(tmp_path, order):
    write_range_end(tmp_path, order=order)
    found = summary_rows(collect_results.range_end_rows(tmp_path))
    first, last = ("sample 1", "sample 30")[::order]
    fast = found["range_fast_margin_pct"]
    assert (fast["minimum"], fast["where_minimum"]) == (pytest.approx(7.1, abs=1e-4), f"ss {first}")
    assert (fast["maximum"], fast["where_maximum"]) == (pytest.approx(12.9, abs=1e-4), f"ss {last}")
    assert (fast["tt_minimum"], fast["tt_maximum"], fast["values"]) == ("", "", 30)
    slow = found["range_slow_margin_pct"]
    assert (slow["minimum"], slow["where_minimum"]) == (pytest.approx(18.55, abs=1e-4), f"ff {first}")
    assert (slow["maximum"], slow["where_maximum"]) == (pytest.approx(21.45, abs=1e-4), f"ff {last}")

    # sigma with ddof 1 is step * sqrt(77.5); ddof 0 would give step * sqrt(74.92)
    for name, corner, code, centre, step in (("fast", "ss", 0, 10.0, 0.2), ("slow", "ff", 511, 20.0, 0.1)):
        sigma = step * 77.5 ** 0.5
        for statistic, value in (("mean", centre), ("sigma", sigma), ("3sigma", centre - 3 * sigma)):
            row = found[f"range_{name}_margin_{statistic}_pct"]
            assert row["minimum"] == row["maximum"] == pytest.approx(value, rel=1e-5)
            assert row["where_minimum"] == f"{corner} code {code} 27 C, 30 samples"
            assert (row["tt_minimum"], row["values"], row["unit"]) == ("", 1, "%")
    assert found["range_fast_margin_3sigma_pct"]["minimum"] == pytest.approx(4.71795, abs=1e-4)


def test_range_end_with_a_folder_missing_fails(tmp_path):
    write_range_end(tmp_path, change=lambda folder, log: None if folder.endswith("511_temp_27_sample_17")
                    else log)
    with pytest.raises(CollectError, match="ff_ending_511_temp_27_sample_17/run.sp"):
        collect_results.range_end_rows(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("slow_margin_pct", "fast_margin_pct"), "'slow_margin_pct = number'"),
    (lambda log: log.split("\n", 1)[1], "'freq_mhz = number'"),
    (lambda log: log.replace("freq_mhz = ", "freq_mhz = 2.1e2.5"), "freq_mhz is not a number"),
    (lambda log: range_end_log("slow", 201.6, margin=2 * 21.25), "does not match"),
    (lambda log: range_end_log("slow", 201.6, margin=-21.25), "does not match"),
    (lambda log: range_end_log("slow", 0, margin=-100), "the ring did not run"),
])
def test_range_end_garbled_or_disagreeing_log_fails(tmp_path, change, message):
    write_range_end(tmp_path, change=lambda folder, log: change(log) if folder.startswith("ff_") and
                    folder.endswith("_sample_9") else log)
    with pytest.raises(CollectError, match=message):
        collect_results.range_end_rows(tmp_path)


def test_range_end_deck_at_another_temperature_or_corner_fails(tmp_path):
    write_range_end(tmp_path, header={"ss": HEADERS["ss"], "ff": HEADERS_27["ff"]})
    with pytest.raises(CollectError, match="not 27 C"):
        collect_results.range_end_rows(tmp_path)
    write_range_end(tmp_path / "other", header={"ss": HEADERS_27["ss"], "ff": HEADERS_27["ss"]})
    with pytest.raises(CollectError, match="not ff"):
        collect_results.range_end_rows(tmp_path / "other")


def test_range_end_samples_that_all_agree_fail(tmp_path):
    write_range_end(tmp_path, change=lambda folder, log: range_end_log("fast", 281.6)
                    if folder.startswith("ss_") else log)
    with pytest.raises(CollectError, match="mismatch did not act"):
        collect_results.range_end_rows(tmp_path)


# MACRO

def test_macro_rows_hold_supply_current_and_frequency(tmp_path):
    write_run(tmp_path / "macro" / "tt", "idd_ua = 578.96\nfreq_mhz = 236.388\nclock_from = 4.1e-08\n"
              "clock_to = 1.2e-07\n")
    found = summary_rows(collect_results.macro_rows(tmp_path))
    assert list(found) == ["idd_ua", "macro_freq_mhz"]
    assert (found["idd_ua"]["tt_minimum"], found["idd_ua"]["unit"]) == (pytest.approx(578.96), "uA")
    frequency = found["macro_freq_mhz"]
    assert (frequency["maximum"], frequency["values"]) == (pytest.approx(236.388), 1)


def test_macro_without_its_supply_current_fails(tmp_path):
    write_run(tmp_path / "macro" / "tt", "freq_mhz = 236.388\n")
    with pytest.raises(CollectError, match="'idd_ua = number'"):
        collect_results.macro_rows(tmp_path)


# STANDBY

@pytest.mark.parametrize("order", [1, -1])
def test_standby_rows_over_every_run(tmp_path, order):
    write_standby(tmp_path, order=order)
    found = summary_rows(collect_results.standby_rows(tmp_path))
    current = found["standby_ua"]
    assert (current["tt_minimum"], current["tt_maximum"]) == (pytest.approx(0.0051), pytest.approx(0.008))
    assert (current["minimum"], current["where_minimum"]) == (pytest.approx(0.0021),
                                                              "ss sample 1" if order == 1 else "ss sample 5")
    assert (current["maximum"], current["where_maximum"]) == (pytest.approx(3.5),
                                                              "ff sample 5" if order == 1 else "ff sample 1")
    assert (current["values"], current["unit"]) == (40, "uA")
    settle = found["standby_settle_us"]
    assert (settle["tt_minimum"], settle["tt_maximum"]) == (pytest.approx(14.1), pytest.approx(17.0))
    assert (settle["minimum"], settle["where_minimum"]) == (pytest.approx(0.81),
                                                            "ff sample 1" if order == 1 else "ff sample 5")
    assert (settle["maximum"], settle["where_maximum"]) == (pytest.approx(17.0),
                                                            "tt sample 30" if order == 1 else "tt sample 1")
    assert settle["unit"] == "us"


@pytest.mark.parametrize("folder, change, message", [
    ("ff_sample_5", lambda log: None, "standby/ff_sample_5/run.log"),
    ("tt_sample_30", lambda log: None, "standby/tt_sample_30/run.log"),
    ("tt_sample_12", lambda log: log.split("standby_ua")[0] + "the supply current was still outside "
                                 "its band when the averaging window began\n", "'standby_ua = number'"),
    ("ss_sample_2", lambda log: log.replace("standby_settle_us = ", "standby_settle_us = x"), "not a number"),
])
def test_standby_with_a_run_or_figure_missing_fails(tmp_path, folder, change, message):
    write_standby(tmp_path, change=lambda name, log: change(log) if name == folder else log)
    with pytest.raises(CollectError, match=message):
        collect_results.standby_rows(tmp_path)


def test_standby_reads_five_samples_at_ss_and_ff(tmp_path):
    write_standby(tmp_path)
    write_run(tmp_path / "standby" / "ss_sample_6", "standby_ua = 99\nstandby_settle_us = 99\n")
    assert summary_rows(collect_results.standby_rows(tmp_path))["standby_ua"]["maximum"] == pytest.approx(3.5)


# BIAS OPERATING POINT

@pytest.mark.parametrize("order", [1, -1])
def test_bias_unit_current_and_its_spread_at_each_corner(tmp_path, order):
    write_bias_op(tmp_path, order=order)
    found = summary_rows(collect_results.bias_op_rows(tmp_path))
    first, last = ("sample 1", "sample 30")[::order]
    unit = found["bias_unit_ua"]
    assert (unit["tt_minimum"], unit["tt_maximum"]) == (pytest.approx(0.9855), pytest.approx(1.0145))
    assert (unit["minimum"], unit["where_minimum"]) == (pytest.approx(0.871), f"ss {first}")
    assert (unit["maximum"], unit["where_maximum"]) == (pytest.approx(1.10725), f"ff {last}")
    assert (unit["values"], unit["unit"], unit["netlist"]) == (90, "uA", collect_results.SCHEMATIC)

    # sigma (ddof 1) over mean of each corner's evenly spread samples
    spread = {corner: step * 77.5 ** 0.5 / centre for corner, (centre, step) in BIAS_RAMPS.items()}
    row = found["bias_spread"]
    assert row["tt_minimum"] == row["tt_maximum"] == pytest.approx(spread["tt"], rel=1e-5)
    assert (row["minimum"], row["where_minimum"]) == (pytest.approx(spread["ff"], rel=1e-5),
                                                      "ff, 30 samples")
    assert (row["maximum"], row["where_maximum"]) == (pytest.approx(spread["ss"], rel=1e-5),
                                                      "ss, 30 samples")
    assert row["maximum"] == pytest.approx(0.0195631, rel=1e-4)
    assert row["values"] == 3


@pytest.mark.parametrize("folder, change, message", [
    ("ff_sample_30", lambda log: None, "bias_op/ff_sample_30/run.log"),
    ("ss_sample_4", lambda log: log.replace("unit_ua = ", "unit_ua_total = "), "'unit_ua = number'"),
    ("tt_sample_8", lambda log: log.replace("unit_ua = ", "unit_ua = 1.0.1"), "unit_ua is not a number"),
])
def test_bias_op_with_a_run_or_figure_missing_fails(tmp_path, folder, change, message):
    write_bias_op(tmp_path, change=lambda name, log: change(log) if name == folder else log)
    with pytest.raises(CollectError, match=message):
        collect_results.bias_op_rows(tmp_path)


def test_bias_op_samples_that_all_agree_fail(tmp_path):
    write_bias_op(tmp_path, change=lambda name, log: "unit_ua = 0.862033\n" if name.startswith("ff_")
                  else log)
    with pytest.raises(CollectError, match="ff unit_ua: all 30 samples read 0.862033"):
        collect_results.bias_op_rows(tmp_path)


# WRITTEN TABLES

def test_summary_table_says_what_its_statistics_are(tmp_path):
    write_range_end(tmp_path)
    write_bias_op(tmp_path)
    rows = collect_results.range_end_rows(tmp_path) + collect_results.bias_op_rows(tmp_path)
    comment = "generated by tools/collect_results.py from the .ci/run of commit 37926d2 (command)"
    collect_results.write_table(tmp_path / "summary.csv", rows,
                                comment + collect_results.NOTES["summary"])
    lines = (tmp_path / "summary.csv").read_text().splitlines()
    assert re.match(r"# generated by .* of commit 37926d2\b", lines[0])
    assert "mean less 3 sigma" in lines[0] and "sigma (ddof 1) over mean" in lines[0]
    written = {row["figure"]: row for row in csv.DictReader(lines[1:])}
    assert written["range_fast_margin_3sigma_pct"]["tt_minimum"] == ""
    assert float(written["range_fast_margin_3sigma_pct"]["minimum"]) == pytest.approx(4.71795, abs=1e-4)
    assert written["bias_spread"]["where_maximum"] == "ss, 30 samples"


def test_trim_table_is_written_with_its_new_columns(tmp_path):
    write_trim(tmp_path)
    rows, _ = collect_results.trim_table(tmp_path)
    collect_results.write_table(tmp_path / "trim.csv", rows, "generated by tools/collect_results.py "
                                "from the .ci/run of commit 37926d2" + collect_results.NOTES["trim"])
    lines = (tmp_path / "trim.csv").read_text().splitlines()
    assert lines[1] == ("corner,sample,coarse,fine,freq_mhz,error_pct,fine_step_min_pct,"
                        "fine_step_max_pct,duty_pct,idd_ua")
    first = next(csv.DictReader(lines[1:]))
    assert (float(first["fine_step_min_pct"]), float(first["idd_ua"])) == (pytest.approx(0.4141),
                                                                            pytest.approx(610.0))

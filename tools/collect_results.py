import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powtick import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SAMPLES = (1, 2, 3, 4, 5)
SAMPLES_30 = tuple(range(1, 31))
EDGE_TEMPS = (-40, 125)
STARTUP_COARSE = (0, 31)  # at FINE 8
TARGET_MHZ = 256.0
FINE_STEPS = 15  # FINE k to k+1 at the kept coarse code

# Range ends: margin name, the corner where it binds, end code
RANGE_ENDS = (("fast", "ss", 0), ("slow", "ff", 511))
RANGE_TEMP = 27

# Sweep at FINE 0 over every coarse code, then the slowest code
SWEEP_CODES = tuple(coarse * 16 for coarse in range(32)) + (511,)

# Drift points around the 27 C, 1.8 V trim
DRIFT_POINTS = tuple((temp, vdd) for temp in (-40, 27, 125) for vdd in (1.62, 1.8, 1.98)
                     if (temp, vdd) != (27, 1.8))

# Start-up table: every period up to here, then a few spread over the rest
STARTUP_DENSE = 12
STARTUP_SPREAD = 4

EXTRACTED = "extracted core, rest schematic"
WINDOW = "extracted core, rest schematic, logic in Icarus"
SCHEMATIC = "schematic"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C\b")
POINT = re.compile(rf"^point temp ({NUMBER}) vdd ({NUMBER}) freq_mhz ({NUMBER}) drift_pct ({NUMBER})\s*$")


class CollectError(Exception):
    """A log or figure that is missing or cannot be read."""


# READING LOGS

def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CollectError(f"cannot read {path}: {error.strerror}") from None


def printed_all(text, name, source, count):
    """The numbers that a log printed as 'name = number', in order, exactly count of them."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if len(values) != count:
        expected = "one" if count == 1 else str(count)
        raise CollectError(f"{source}: expected {expected} '{name} = number' line"
                           f"{'s' * (count != 1)}, found {len(values)}")
    for value in values:
        if not re.fullmatch(NUMBER, value):
            raise CollectError(f"{source}: {name} is not a number: {value!r}")
    return [float(value) for value in values]


def printed(text, name, source):
    """The number that a log printed exactly once as 'name = number'."""
    return printed_all(text, name, source, 1)[0]


def hertz_to_mhz(text, source):
    """A frequency printed in Hz (the benches' trial and point lines), in MHz."""
    try:
        return measure.hertz(text, source) / 1e6
    except measure.MeasureError as error:
        raise CollectError(str(error)) from None


def trials(text, source):
    """{code: MHz} from the 'trial CODE freq_mhz HZ' lines; a code printed twice must agree."""
    try:
        return {code: value / 1e6 for code, value in measure.trial_frequencies(text, source).items()}
    except measure.MeasureError as error:
        raise CollectError(str(error)) from None


def drift_points(text, source):
    """[(temp, vdd, MHz, drift_pct)] from the 'point ...' lines, frequencies printed in Hz."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line)
        if match is None:
            raise CollectError(f"{source}: cannot read {line.strip()!r}")
        temp, vdd, hz, drift = match.groups()
        points.append((float(temp), float(vdd), hertz_to_mhz(hz, source), float(drift)))
    return points


def run_header(folder, corner, temp=None):
    """(supply, temperature) from the first line of the run's deck, checked against its corner and,
    when given, against the temperature that the run was asked for."""
    source = folder / "run.sp"
    first = read(source).split("\n", 1)[0]
    match = HEADER.match(first)
    if match is None:
        raise CollectError(f"{source}: cannot read the corner line {first!r}")
    if match.group(1) != corner:
        raise CollectError(f"{source}: the deck runs at {match.group(1)}, not {corner}")
    if temp is not None and float(match.group(3)) != temp:
        raise CollectError(f"{source}: runs at {float(match.group(3)):g} C, not {temp} C")
    return float(match.group(2)), float(match.group(3))


def run_log(folder, name="run.log"):
    source = folder / name
    return read(source), source


# TABLES

def trim_table(spec):
    """(per-sample table, [(where, corner, single fine step)]) of the trim runs."""
    rows, steps = [], []
    for corner in CORNERS:
        for sample in SAMPLES:
            folder = spec / "trim" / f"{corner}_sample_{sample}"
            text, source = run_log(folder)
            post, post_source = run_log(folder, "post.log")
            coarse = printed(text, "code_coarse", source)
            fine = printed(text, "code_fine", source)
            if coarse not in range(32) or fine not in range(16):
                raise CollectError(f"{source}: code {coarse},{fine} is outside 0..31, 0..15")
            freq = printed(text, "freq_mhz", source)
            error = printed(text, "error_pct", source)
            if abs(abs(freq / TARGET_MHZ - 1) * 100 - error) > 0.002:
                raise CollectError(f"{source}: error_pct {error} does not match freq_mhz {freq}")

            # The bench prints 0 for a step beside a code that did not run
            fine_steps = printed_all(text, "fine_step_pct", source, FINE_STEPS)
            for code, step in enumerate(fine_steps):
                if step == 0:
                    raise CollectError(f"{source}: the step FINE {code}-{code + 1} reads 0, "
                                       "so one of its codes did not run")
                steps.append((f"{corner} sample {sample} FINE {code}-{code + 1}", corner, step))
            idd = printed(text, "idd_ua", source)
            if not idd > 0:
                raise CollectError(f"{source}: idd_ua {idd:g} is not a supply current; "
                                   "the kept code had no clock window")
            rows.append({"corner": corner, "sample": sample, "coarse": int(coarse), "fine": int(fine),
                         "freq_mhz": freq, "error_pct": error, "fine_step_min_pct": min(fine_steps),
                         "fine_step_max_pct": max(fine_steps),
                         "duty_pct": printed(post, "duty_pct", post_source), "idd_ua": idd})
    return rows, steps


def sweep_table(spec):
    rows = []
    for corner in CORNERS:
        folder = spec / "sweep" / corner
        vdd, temp = run_header(folder, corner)
        text, source = run_log(folder)
        found = trials(text, source)
        if set(found) != set(SWEEP_CODES):
            missing = sorted(set(SWEEP_CODES) - set(found))
            extra = sorted(set(found) - set(SWEEP_CODES))
            raise CollectError(f"{source}: sweep codes missing {missing}, unexpected {extra}")
        for code in SWEEP_CODES:
            rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "coarse": code // 16,
                         "fine": code % 16, "freq_mhz": found[code]})
    return rows


def drift_table(spec):
    rows = []
    for corner in CORNERS:
        text, source = run_log(spec / "drift" / corner)
        # The points drift from the trim code's own reading from its operating point,
        # not from the search's reading on the running ring
        code = printed(text, "trim_code", source)
        if code != int(code) or int(code) not in range(512):
            raise CollectError(f"{source}: trim code {code:g} is not a 9-bit code")
        trimmed = printed(text, "trim_freq_mhz", source)
        if not trimmed > 0:
            raise CollectError(f"{source}: trim code {int(code)} did not run from its operating point")
        error = printed(text, "trim_error_pct", source)
        if abs(abs(trimmed / TARGET_MHZ - 1) * 100 - error) > 0.002:
            raise CollectError(f"{source}: trim_error_pct {error} does not match trim_freq_mhz {trimmed}")
        points = drift_points(text, source)
        if sorted((temp, vdd) for temp, vdd, _, _ in points) != sorted(DRIFT_POINTS):
            raise CollectError(f"{source}: expected the 8 drift points {DRIFT_POINTS}, "
                               f"found {[(temp, vdd) for temp, vdd, _, _ in points]}")

        # Signed drift against the trimmed frequency; the log prints its size
        rows.append({"corner": corner, "temp_c": 27.0, "vdd_v": 1.8, "freq_mhz": trimmed,
                     "drift_pct": 0.0})
        for temp, vdd, freq, logged in points:
            drift = (freq / trimmed - 1) * 100
            if abs(abs(drift) - logged) > 0.005:
                raise CollectError(f"{source}: drift_pct {logged} at {temp:g} C, {vdd:g} V does not "
                                   f"match {freq} MHz against the trimmed {trimmed} MHz")
            rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "freq_mhz": freq,
                         "drift_pct": drift})
        worst = printed(text, "drift_pct", source)
        if abs(worst - max(logged for _, _, _, logged in points)) > 1e-6 * max(worst, 1):
            raise CollectError(f"{source}: drift_pct {worst} is not the worst of its points")
    return rows


def startup_periods(time, clk, hold, vdd, enable_at):
    """(release, [(end of period, MHz)]) of one start-up run, times from EN in seconds."""
    level = vdd / 2
    falls = measure.crossings(time, hold, level, "fall")
    falls = falls[falls > enable_at]
    if falls.size == 0:
        raise CollectError("the hold is never released")
    release = falls[0]
    rises = measure.crossings(time, clk, level, "rise")
    rises = rises[rises > release]
    if rises.size < STARTUP_DENSE + STARTUP_SPREAD + 1:
        raise CollectError(f"{rises.size} CLK edges after the hold's release")
    periods = [(end - enable_at, 1e-6 / (end - start)) for start, end in zip(rises[:-1], rises[1:])]
    return release - enable_at, rises[0] - enable_at, periods


def decimate(periods):
    """The first STARTUP_DENSE periods, then STARTUP_SPREAD spread over the rest ending at the last."""
    rest = periods[STARTUP_DENSE:]
    picks = np.linspace(0, len(rest) - 1, STARTUP_SPREAD + 1)[1:].round().astype(int)
    return periods[:STARTUP_DENSE] + [rest[index] for index in picks]


def startup_tables(spec):
    """(per-period table, {(corner, temp, code): figures}) of the start-up runs."""
    rows, figures = [], {}
    for corner in CORNERS:
        for temp in EDGE_TEMPS:
            folder = spec / "startup" / f"{corner}_temp_{temp}"
            vdd, _ = run_header(folder, corner, temp)
            text, source = run_log(folder)
            post, post_source = run_log(folder, "post.log")
            enable_at = printed(text, "en_at", source)
            for code in STARTUP_COARSE:
                wave = folder / f"startup_code{code}.dat"
                try:
                    time, waves = measure.load_wrdata(wave, ["clk", "hold"])
                    release, first, periods = startup_periods(time, waves["clk"], waves["hold"],
                                                              vdd, enable_at)
                except (measure.MeasureError, CollectError) as error:
                    raise CollectError(f"{wave}: {error}") from None
                figure = {name: printed(post, f"{name}_code{code}", post_source)
                          for name in ("startup_us", "release_ns", "first_edge_ns")}

                # The waveform must give the bench's own release and first edge
                if abs(release * 1e9 - figure["release_ns"]) > 0.05 or \
                        abs((first - release) * 1e9 - figure["first_edge_ns"]) > 0.05:
                    raise CollectError(f"{wave}: release {release * 1e9:.3f} ns and first edge "
                                       f"{(first - release) * 1e9:.3f} ns disagree with {post_source}")
                figures[(corner, temp, code)] = figure
                for end, mhz in decimate(periods):
                    rows.append({"corner": corner, "temp_c": temp, "coarse": code,
                                 "time_us": end * 1e6, "freq_mhz": mhz})
    return rows, figures


# SUMMARY

def figure_row(figure, unit, values, netlist, typical_run=True):
    """One summary row from [(where, corner, value)]; the extremes name where they were found.

    A figure whose bench has no run at tt (typical_run false) leaves the tt columns empty.
    """
    if not values:
        raise CollectError(f"{figure}: no values")
    typical = [value for _, corner, value in values if corner == "tt"]
    if not typical and typical_run:
        raise CollectError(f"{figure}: no value at tt")
    low = min(values, key=lambda item: item[2])
    high = max(values, key=lambda item: item[2])
    return {"figure": figure, "unit": unit, "tt_minimum": min(typical, default=""),
            "tt_maximum": max(typical, default=""),
            "minimum": low[2], "where_minimum": low[0], "maximum": high[2], "where_maximum": high[0],
            "values": len(values), "netlist": netlist}


def per_corner(spec, bench, folders, figures, netlist, log="run.log"):
    """Summary rows of figures that every listed run printed once in its log.

    folders holds (folder, corner, where) and figures holds (name in the log, figure, unit).
    """
    logs = [(run_log(spec / bench / folder, log), corner, where) for folder, corner, where in folders]
    rows = []
    for name, figure, unit in figures:
        values = [(where, corner, printed(text, name, source)) for (text, source), corner, where in logs]
        rows.append(figure_row(figure, unit, values, netlist))
    return rows


def trim_rows(trim, steps):
    """Summary rows of the trim table, and of every single fine step."""
    rows = []
    for name, unit in (("error_pct", "%"), ("freq_mhz", "MHz"), ("duty_pct", "%"), ("idd_ua", "uA")):
        values = [(f"{row['corner']} sample {row['sample']}", row["corner"], row[name]) for row in trim]
        rows.append(figure_row(f"trim_{name}", unit, values, EXTRACTED))
    rows.append(figure_row("trim_fine_step_pct", "%", steps, EXTRACTED))
    return rows


def macro_rows(spec):
    return per_corner(spec, "macro", [("tt", "tt", "tt")], [("idd_ua", "idd_ua", "uA"),
                                                            ("freq_mhz", "macro_freq_mhz", "MHz")],
                      EXTRACTED)


def standby_rows(spec):
    folders = [(f"{corner}_sample_{sample}", corner, f"{corner} sample {sample}")
               for corner in CORNERS for sample in (SAMPLES_30 if corner == "tt" else SAMPLES)]
    return per_corner(spec, "standby", folders, [("standby_ua", "standby_ua", "uA"),
                                                 ("standby_settle_us", "standby_settle_us", "us")],
                      EXTRACTED)


def spread(numbers, source):
    """(mean, sigma) of one corner's mismatch samples, sigma with ddof=1 as signoff takes it."""
    if len(numbers) < 2:
        raise CollectError(f"{source}: {len(numbers)} samples give no sigma")
    sigma = float(np.std(numbers, ddof=1))
    if sigma == 0:
        raise CollectError(f"{source}: all {len(numbers)} samples read {numbers[0]:g}, "
                           "so mismatch did not act")
    return float(np.mean(numbers)), sigma


def range_end_rows(spec):
    """Each end's margin over its samples, then its mean, sigma and mean - 3 sigma."""
    rows = []
    for name, corner, code in RANGE_ENDS:
        values = []
        for sample in SAMPLES_30:
            folder = spec / "range_end" / f"{corner}_ending_{code}_temp_{RANGE_TEMP}_sample_{sample}"
            run_header(folder, corner, RANGE_TEMP)
            text, source = run_log(folder)
            freq = printed(text, "freq_mhz", source)
            margin = printed(text, f"{name}_margin_pct", source)
            if not freq > 0:
                raise CollectError(f"{source}: freq_mhz {freq:g}, the ring did not run")

            # Fast counts above 256 MHz and slow below it
            expected = (freq / TARGET_MHZ - 1) * 100 * (1 if name == "fast" else -1)
            if abs(margin - expected) > 0.002:
                raise CollectError(f"{source}: {name}_margin_pct {margin} does not match "
                                   f"freq_mhz {freq}")
            values.append((f"{corner} sample {sample}", corner, margin))

        figure = f"range_{name}_margin"
        rows.append(figure_row(f"{figure}_pct", "%", values, EXTRACTED, typical_run=False))
        mean, sigma = spread([value for _, _, value in values], f"{spec / 'range_end'} {figure}_pct")
        where = f"{corner} code {code} {RANGE_TEMP} C, {len(values)} samples"
        for statistic, value in (("mean", mean), ("sigma", sigma), ("3sigma", mean - 3 * sigma)):
            rows.append(figure_row(f"{figure}_{statistic}_pct", "%", [(where, corner, value)],
                                   EXTRACTED, typical_run=False))
    return rows


def bias_op_rows(spec):
    """The unit current over every run, and its sigma over mean at each corner."""
    values, spreads = [], []
    for corner in CORNERS:
        currents = []
        for sample in SAMPLES_30:
            text, source = run_log(spec / "bias_op" / f"{corner}_sample_{sample}")
            currents.append(printed(text, "unit_ua", source))
            values.append((f"{corner} sample {sample}", corner, currents[-1]))
        mean, sigma = spread(currents, f"{spec / 'bias_op'} {corner} unit_ua")
        spreads.append((f"{corner}, {len(currents)} samples", corner, sigma / abs(mean)))
    return [figure_row("bias_unit_ua", "uA", values, SCHEMATIC),
            figure_row("bias_spread", "", spreads, SCHEMATIC)]


def summary_table(spec, trim, steps, drift, startup):
    rows = []
    corners = [(corner, corner, corner) for corner in CORNERS]

    # trim bench
    rows += trim_rows(trim, steps)

    # drift bench
    rows += per_corner(spec, "drift", corners, [("trim_error_pct", "trim27_error_pct", "%"),
                                                ("drift_pct", "drift_pct", "%")], EXTRACTED)
    for sign, name in ((1, "drift_up_pct"), (-1, "drift_down_pct")):
        values = []
        for corner in CORNERS:
            points = [row for row in drift if row["corner"] == corner]
            worst = max(points, key=lambda row: sign * row["drift_pct"])
            values.append((f"{corner} {worst['temp_c']:g} C {worst['vdd_v']:g} V", corner,
                           worst["drift_pct"]))
        rows.append(figure_row(name, "%", values, EXTRACTED))

    # startup bench
    for name, unit in (("startup_us", "us"), ("release_ns", "ns"), ("first_edge_ns", "ns")):
        values = [(f"{corner} {temp} C coarse {coarse}", corner, figure[name])
                  for (corner, temp, coarse), figure in startup.items()]
        rows.append(figure_row(name, unit, values, EXTRACTED))

    # range, range end, sweep, macro, standby and window benches
    range_folders = [(f"{corner}_temp_27", corner, f"{corner} 27 C") for corner in CORNERS]
    rows += per_corner(spec, "range", range_folders, [("freq_code0_mhz", "freq_code0_mhz", "MHz"),
                                                      ("freq_code511_mhz", "freq_code511_mhz", "MHz"),
                                                      ("coarse_range", "coarse_range", "")],
                       EXTRACTED)
    rows += range_end_rows(spec)
    rows += per_corner(spec, "sweep", corners, [("coarse_step_pct", "coarse_step_pct", "%")],
                       EXTRACTED)
    rows += macro_rows(spec)
    rows += standby_rows(spec)
    rows += per_corner(spec, "window", corners, [("count", "window_count", "counts"),
                                                 ("model_count", "window_model_count", "counts"),
                                                 ("count_error", "window_count_error", "counts")],
                       WINDOW, log="command.log")

    # block benches
    rows += per_corner(spec, "loopgain", corners, [(f"gml_rl_code{code}", f"gml_rl_code{code}", "")
                                                   for code in (0, 16, 31)], SCHEMATIC)
    lockup_folders = [(f"{corner}_temp_{temp}_sample_{sample}", corner,
                       f"{corner} {temp} C sample {sample}")
                      for corner in CORNERS for temp in EDGE_TEMPS for sample in SAMPLES]
    rows += per_corner(spec, "lockup", lockup_folders, [("lockup_margin", "lockup_margin", "")],
                       SCHEMATIC)
    bias_folders = [(f"{corner}_temp_{temp}", corner, f"{corner} {temp} C")
                    for corner in CORNERS for temp in EDGE_TEMPS]
    rows += per_corner(spec, "bias", bias_folders, [("startup_us", "bias_startup_us", "us"),
                                                    ("loop_gain", "bias_loop_gain", ""),
                                                    ("bias_total_ua", "bias_total_ua", "uA")],
                       SCHEMATIC)
    converter_folders = corners + [(f"{corner}_sample_{sample}", corner, f"{corner} sample {sample}")
                                   for corner in CORNERS for sample in SAMPLES]
    rows += per_corner(spec, "cml2cmos", converter_folders,
                       [("duty_pct", "converter_duty_pct", "%"), ("idd_ua", "converter_idd_ua", "uA"),
                        ("offset_mv", "converter_offset_mv", "mV")], SCHEMATIC)
    rows += bias_op_rows(spec)
    return rows


# WRITING

# Kept on the first line, which the plots read as the run's name
NOTES = {
    "summary": ". Rows range_*_margin_mean_pct, range_*_margin_sigma_pct and range_*_margin_3sigma_pct "
               "hold the mean, the sigma (ddof 1) and the mean less 3 sigma of one end's mismatch "
               "samples, and the last is the figure that signoff judges. bias_spread is sigma "
               "(ddof 1) over mean of unit_ua at each corner. An empty tt column means that the "
               "bench has no run at tt.",
    "trim": ". fine_step_min_pct and fine_step_max_pct are the least and greatest of the 15 single "
            "fine steps at the kept coarse code.",
}


def write_table(path, rows, comment):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def collect(build, out, commit):
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise CollectError(f"{spec} is not a folder; give a signoff build folder such as "
                           "build/signoff/powtick")
    trim, steps = trim_table(spec)
    sweep = sweep_table(spec)
    drift = drift_table(spec)
    startup, startup_figures = startup_tables(spec)
    summary = summary_table(spec, trim, steps, drift, startup_figures)

    # Everything is read before anything is written
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = " ".join(["tools/collect_results.py", "--commit", commit, str(build), str(out)])
    comment = f"generated by tools/collect_results.py from the .ci/run of commit {commit} ({command})"
    tables = {"trim": trim, "sweep": sweep, "drift": drift, "startup": startup, "summary": summary}
    for name, rows in tables.items():
        write_table(out / f"{name}.csv", rows, comment + NOTES.get(name, ""))
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("build", help="signoff build folder, such as build/signoff/powtick")
    parser.add_argument("out", help="folder for the CSV tables, such as doc/data")
    parser.add_argument("--commit", required=True, help="commit of the run, named in every table")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        print(f"collect_results: --commit must be a commit hash, not {args.commit!r}", file=sys.stderr)
        return 2
    try:
        collect(args.build, args.out, args.commit)
    except CollectError as error:
        print(f"collect_results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

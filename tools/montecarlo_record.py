"""Runs the trim bench over mismatch samples and records every sample under runs/montecarlo, failed ones too."""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import records  # noqa: E402

RECORDS = ROOT / "runs" / "montecarlo"
BENCH = "trim"
HEADER = "Monte Carlo trim record, written by tools/montecarlo_record.py (make montecarlo)"
FINE_STEPS = 15
CORNERS = ("tt", "ss", "ff")

# Figures read from each sample's logs: (name, log, count)
FIGURES = [("code_coarse", "run.log", 1), ("code_fine", "run.log", 1), ("freq_mhz", "run.log", 1),
           ("error_pct", "run.log", 1), ("fine_step_pct", "run.log", FINE_STEPS),
           ("duty_pct", "post.log", 1)]

# ngspice's error lines, and the warnings after which it computes on with a wrong value
ERROR_LINE = re.compile(r"^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                        r"|warning from checkvalid.*|warning: (?:upper|lower) limit.*"
                        r"|warning : ic on non-existent node.*)$", re.IGNORECASE | re.MULTILINE)
# signoff's line for the runs of one corner, when some failed
SIGNOFF_FAILED = re.compile(rf"^{BENCH} (\w+) .*mismatch: (\d+) of (\d+) runs failed", re.MULTILINE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)\b", re.IGNORECASE)


class RecordError(Exception):
    """An out folder or configuration that cannot be recorded."""


# READING THE OUT FOLDER

def may_fail(config):
    """The trim bench's expected measure failures, from the configuration it ran with."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {config}: {error}") from None
    for bench in data.get("bench", []):
        if bench.get("name") == BENCH:
            return [str(name).lower() for name in bench.get("may_fail", [])]
    raise RecordError(f"{config} has no bench {BENCH}")


def printed(text, name):
    """Every value that a log printed as 'name = value', as text, in order."""
    return re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def errors(text, expected):
    """ngspice's error lines, less the failed measures that the bench expects."""
    found = []
    for line in ERROR_LINE.findall(text):
        measure = MEASURE_ERROR.match(line)
        if measure and measure.group(1).lower() in expected:
            continue
        found.append(line.strip())
    return found


def sample(folder, expected):
    """{figure: value or list, 'problems': [...]} for one sample's run folder."""
    found = {"problems": []}
    if not folder.is_dir():
        found["problems"].append("no run folder")
        return found
    logs = {}
    for name in ("run.log", "post.log"):
        try:
            logs[name] = (folder / name).read_text(errors="replace")
        except OSError:
            logs[name] = None
            found["problems"].append(f"no {name}")
    if logs["run.log"] is not None:
        found["problems"] += [f"ngspice: {line}" for line in errors(logs["run.log"], expected)[:2]]
    for name, log, count in FIGURES:
        if logs[log] is None:
            continue
        texts = printed(logs[log], name)
        values = [number(text) for text in texts]
        if len(texts) != count:
            found["problems"].append(f"{len(texts)} '{name} = number' lines in {log}, not {count}")
        elif None in values:
            found["problems"].append(f"{name} in {log} is not a finite number: {texts[values.index(None)]!r}")
        else:
            found[name] = values if count > 1 else values[0]
    return found


def samples(out, corners, count, expected):
    """Every sample that the run was asked for, in corner order, each with its figures and problems."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise RecordError(f"{spec} does not exist: signoff ran no bench")
    table = []
    for corner in corners:
        for seed in range(1, count + 1):
            folder = spec / BENCH / f"{corner}_sample_{seed}"
            table.append({"corner": corner, "sample": seed, "folder": folder} | sample(folder, expected))
    return table


# WRITING THE RECORD

def fixed(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def sample_lines(table):
    steps = " ".join(f"step{index:<2d}" for index in range(FINE_STEPS))
    lines = [f"corner sample status coarse fine freq_mhz error_pct duty_pct  {steps}"]
    for row in table:
        status = "failed" if row["problems"] else "ok"
        codes = [fixed(row.get("code_coarse"), 0), fixed(row.get("code_fine"), 0)]
        figures = [fixed(row.get("freq_mhz"), 3), fixed(row.get("error_pct"), 4), fixed(row.get("duty_pct"), 3)]
        fine = row.get("fine_step_pct") or [None] * FINE_STEPS
        lines.append(f"{row['corner']:6s} {row['sample']:6d} {status:6s} {codes[0]:>6s} {codes[1]:>4s} "
                     f"{figures[0]:>8s} {figures[1]:>9s} {figures[2]:>8s}  "
                     + " ".join(f"{fixed(step, 3):>6s}" for step in fine))
    return lines


def spread(rows, name, digits):
    values = [value for row in rows for value in
              (row[name] if isinstance(row.get(name), list) else [row.get(name)]) if value is not None]
    if not values:
        return f"{name} none"
    return f"{name} {min(values):.{digits}f} to {max(values):.{digits}f}"


def summary_lines(table, corners):
    lines = []
    for corner in corners:
        rows = [row for row in table if row["corner"] == corner]
        good = [row for row in rows if not row["problems"]]
        failed = [row["sample"] for row in rows if row["problems"]]
        words = [f"{corner}: {len(rows)} samples, {len(good)} finished, {len(failed)} failed"
                 + (f" (samples {', '.join(map(str, failed))})" if failed else "")]
        if good:
            words += [spread(good, "code_coarse", 0), spread(good, "error_pct", 4),
                      spread(good, "duty_pct", 3), spread(good, "fine_step_pct", 3)]
        lines.append("; ".join(words))
    return lines


def failure_lines(table, differ):
    lines = [f"{row['corner']} sample {row['sample']}: {'; '.join(row['problems'])}"
             for row in table if row["problems"]]
    return lines + differ or ["(none)"]


def read_or_note(path):
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return [f"(no {path})"]


def signoff_failures(output):
    """{corner: runs that signoff counted as failed} from its summary lines."""
    return {corner: int(failed) for corner, failed, _ in SIGNOFF_FAILED.findall(output)}


def disagreements(table, corners, output):
    """Corners where signoff counted other failed runs than the logs show."""
    counted = signoff_failures(output)
    lines = []
    for corner in corners:
        shown = sum(1 for row in table if row["corner"] == corner and row["problems"])
        if counted.get(corner, 0) != shown:
            lines.append(f"{corner}: signoff counted {counted.get(corner, 0)} failed runs, the logs show {shown}")
    return lines


def record_lines(out, corners, count, config, output):
    """(samples, disagreements with signoff, the record's lines below its head).
    RecordError when the out folder or the configuration cannot be read at all."""
    table = samples(out, corners, count, may_fail(config))
    differ = disagreements(table, corners, output)
    return table, differ, [
        "",
        "SUMMARY BY CORNER (finished samples)",
        *summary_lines(table, corners),
        "",
        "FAILED SAMPLES",
        *failure_lines(table, differ),
        "",
        "SAMPLES (fine steps in %, step k from FINE k to k+1; sample n runs with seed n)",
        *sample_lines(table),
        "",
        "TABLE WRITTEN BY SIGNOFF",
        *read_or_note(Path(out) / "spec" / "table.md"),
    ]


# RUNNING

def changed_files(porcelain):
    return records.changed_files(porcelain, "runs/montecarlo/")


git = records.git
cpu_seconds = records.waited_cpu_seconds
now = records.now


def arguments(argv):
    parser = argparse.ArgumentParser(description="Trim bench over mismatch samples, recorded under runs/montecarlo")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--config", default="signoff/powtick.toml")
    parser.add_argument("--out", default="build/montecarlo")
    args = parser.parse_args(argv)
    args.corner_list = [corner for corner in args.corners.split(",") if corner]
    if not args.corner_list or any(corner not in CORNERS for corner in args.corner_list):
        parser.error(f"--corners takes some of {', '.join(CORNERS)}, with commas between them")
    if args.samples < 2:
        parser.error("--samples must be 2 or more")
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    return args


def main(argv=None):
    args = arguments(argv)
    started = now()
    stamp = started.strftime("%Y%m%dT%H%M%SZ")
    command = ["signoff", "sim", args.config, BENCH, "--corner", ",".join(args.corner_list),
               "--samples", str(args.samples), "-j", str(args.jobs), "--out", args.out]
    commit = git("rev-parse", "HEAD").strip()
    changed = changed_files(git("status", "--porcelain"))
    runs = len(args.corner_list) * args.samples
    head = [
        HEADER,
        "command: python3 tools/montecarlo_record.py " + " ".join(sys.argv[1:] if argv is None else argv),
        f"runs: {' '.join(command)}",
        f"commit: {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else ""),
        f"samples: {args.samples} at each of {', '.join(args.corner_list)}, {runs} runs",
        f"started: {started.isoformat(timespec='seconds')}",
    ]
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{stamp}.txt"
    path.write_text("\n".join(head + ["status: running"]) + "\n")

    # RUN
    # A signal stops the whole run and is recorded as its end
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    except OSError as error:
        path.write_text("\n".join(head + [f"status: failed: cannot start signoff: {error}"]) + "\n")
        print(f"make montecarlo: cannot start signoff: {error}", file=sys.stderr)
        return 1
    stopped_by = []

    def stop(number, frame):
        stopped_by.append(number)
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass

    handlers = {number: signal.signal(number, stop) for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)}
    output = []
    try:
        for line in process.stdout:
            print(line, end="", flush=True)
            output.append(line.rstrip("\n"))
        status = process.wait()
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)

    ended = now()
    cpu = cpu_seconds()
    try:
        table, differ, body = record_lines(ROOT / args.out, args.corner_list, args.samples, ROOT / args.config,
                                           "\n".join(output))
        unread = ""
    except RecordError as error:
        table, differ, body, unread = [], [], [], str(error)
    failed = [row for row in table if row["problems"]]
    if stopped_by:
        verdict = f"stopped by signal {stopped_by[0]} before it ended"
    elif unread:
        verdict = f"failed: {unread} (signoff sim exited {status})"
    elif failed:
        verdict = f"failed: {len(failed)} of {len(table)} samples failed (signoff sim exited {status})"
    elif differ:
        verdict = f"failed: {'; '.join(differ)} (signoff sim exited {status})"
    else:
        verdict = (f"finished, every sample gave its figures (signoff sim exited {status}; "
                   "it exits 1 when a row misses its limit)")
    tail = [
        f"ended: {ended.isoformat(timespec='seconds')}",
        f"cpu_s: {cpu:.0f} (user and system time of the run's processes), {cpu / runs:.0f} per run",
        f"wall_s: {(ended - started).total_seconds():.0f}",
        f"status: {verdict}",
        *body,
        "",
        "OUTPUT OF SIGNOFF SIM",
        *output,
    ]
    path.write_text("\n".join(head + tail) + "\n")
    print(f"make montecarlo: recorded in {os.path.relpath(path, ROOT)}")
    return 0 if verdict.startswith("finished") else 1


if __name__ == "__main__":
    sys.exit(main())

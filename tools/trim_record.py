"""Runs the production trim at one corner and records it under runs/trim, failed runs too."""

import argparse
import datetime
import os
import resource
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from powtick.production import CORNERS, TRIM_LINE, settings  # noqa: E402

CONFIG = "runs/trim/trim.toml"
BENCH = "production_trim"
RECORDS = ROOT / "runs" / "trim"
HEADER = "Production trim record, written by tools/trim_record.py (make trim)"


def checked(corner, fref, win_cycles):
    """The validated settings, or ValueError with the reason."""
    if corner not in CORNERS:
        raise ValueError(f"CORNER={corner!r}: use one of {', '.join(CORNERS)}")
    return settings(fref, win_cycles)


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def changed_files(porcelain):
    """Paths from git status --porcelain, without the records. Each line is XY, a space and the path."""
    paths = [line[3:] for line in porcelain.splitlines() if line.strip()]
    return [path for path in paths if not path.startswith("runs/trim/")]


def source_state():
    """The commit, and the files that differ from it outside the records."""
    return git("rev-parse", "HEAD").strip(), changed_files(git("status", "--porcelain"))


def now():
    return datetime.datetime.now(datetime.timezone.utc)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Record:
    """The record file, rewritten whole at each stage so that an ended run always leaves one."""

    def __init__(self, path, lines):
        self.path = path
        self.head = lines
        self.tail = ["status: running"]

    def write(self):
        self.path.write_text("\n".join(self.head + self.tail) + "\n")


def run_folder(out):
    folders = sorted((out / "spec" / BENCH).glob("*"))
    return folders[0] if len(folders) == 1 else None


def logic_lines(folder):
    if folder is None:
        return ["(no run folder)"]
    log = folder / f"{BENCH}.log"
    if not log.is_file():
        return [f"(no {log.name} in {folder.relative_to(ROOT)})"]
    return TRIM_LINE.findall(log.read_text(errors="replace")) or ["(the logic printed no TRIM line)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Production trim on transistors, recorded under runs/trim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fref", default="10e6")
    parser.add_argument("--win-cycles", default="160")
    parser.add_argument("--check", action="store_true", help="check the arguments and stop")
    args = parser.parse_args(argv)
    try:
        f_ref, win_cycles, target = checked(args.corner, args.fref, args.win_cycles)
    except ValueError as error:
        print(f"make trim: {error}", file=sys.stderr)
        return 2
    if args.check:
        return 0

    started = now()
    stamp = started.strftime("%Y%m%dT%H%M%SZ")
    name = f"{args.corner}_fref{f_ref / 1e6:g}MHz_win{win_cycles}_{stamp}"
    out = ROOT / "build" / "trim" / name
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner, "--samples", "0",
               "--at", f"fref={f_ref:g}", "--at", f"win_cycles={win_cycles}", "--out", str(out)]
    commit, changed = source_state()
    RECORDS.mkdir(parents=True, exist_ok=True)
    record = Record(RECORDS / f"{name}.txt", [
        HEADER,
        f"command: make trim CORNER={args.corner} FREF={args.fref} WIN_CYCLES={args.win_cycles}",
        f"runs: {' '.join(command[:-2])} --out build/trim/{name}",
        f"commit: {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else ""),
        f"target: {target} counts of the divided clock in {win_cycles} REF cycles at {f_ref / 1e6:g} MHz",
        f"started: {started.isoformat(timespec='seconds')}",
    ])
    record.write()

    # RUN
    # A signal stops the whole run and is recorded as its end
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    stopped_by = []

    def stop(number, frame):
        stopped_by.append(number)
        try:
            os.killpg(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass

    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, stop)
    output = []
    for line in process.stdout:
        print(line, end="", flush=True)
        output.append(line.rstrip("\n"))
    status = process.wait()

    ended = now()
    folder = run_folder(out)
    if stopped_by:
        verdict = f"stopped by signal {stopped_by[0]} before it ended"
    elif status != 0:
        verdict = f"failed: signoff sim exited {status}"
    else:
        verdict = "finished"
    record.tail = [
        f"ended: {ended.isoformat(timespec='seconds')}",
        f"cpu_s: {cpu_seconds():.0f} (user and system time of the run's processes that ended and were waited for)",
        f"wall_s: {(ended - started).total_seconds():.0f}",
        f"status: {verdict}",
        "",
        "OUTPUT OF SIGNOFF SIM",
        *output,
        "",
        "FIGURES PRINTED BY THE BENCH",
        *(figures(folder)),
        "",
        "WINDOWS REPORTED BY THE LOGIC (time ns, code, count; DONE: time ns, code, error)",
        *logic_lines(folder),
    ]
    record.write()
    print(f"make trim: recorded in {record.path.relative_to(ROOT)}")
    return 0 if verdict == "finished" else 1


def figures(folder):
    if folder is None:
        return ["(no run folder)"]
    log = folder / "command.log"
    if not log.is_file():
        return [f"(no command.log in {folder.relative_to(ROOT)})"]
    return log.read_text(errors="replace").splitlines()


if __name__ == "__main__":
    sys.exit(main())

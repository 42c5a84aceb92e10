"""Runs the production trim at one corner and records it under runs/trim, failed runs too."""

import argparse
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import records  # noqa: E402
from powtick.production import CORNERS, CPU_S_PER_NS, TRIM_LINE, expected_cpu_s, expected_run_s, settings  # noqa: E402

CONFIG = "runs/trim/trim.toml"
BENCH = "production_trim"
RECORDS = ROOT / "runs" / "trim"
HEADER = "Production trim record, written by tools/trim_record.py (make trim)"
SAMPLE_SECONDS = 10
CLOCK_TICKS = os.sysconf("SC_CLK_TCK")


def checked(corner, fref, win_cycles):
    """The validated settings, or ValueError with the reason."""
    if corner not in CORNERS:
        raise ValueError(f"CORNER={corner!r}: use one of {', '.join(CORNERS)}")
    return settings(fref, win_cycles)


def changed_files(porcelain):
    return records.changed_files(porcelain, "runs/trim/")


def source_state():
    """The commit, and the files that differ from it outside the records."""
    return git("rev-parse", "HEAD").strip(), changed_files(git("status", "--porcelain"))


git = records.git
now = records.now
waited_cpu_seconds = records.waited_cpu_seconds


def duration(seconds):
    if seconds >= 7200:
        return f"{seconds / 3600:.1f} h"
    if seconds >= 120:
        return f"{seconds / 60:.0f} min"
    return f"{seconds:.0f} s"


# PROCESS TREE
# RUSAGE_CHILDREN counts only the children that ended and were waited for, so a
# stopped run would lose the time of an ngspice that nobody waited for. The run's
# processes are read from /proc while they run, and once more before a stop.

def parse_stat(text):
    """(parent, session, start ticks, own CPU seconds) from the text of /proc/PID/stat."""
    # The command name in parentheses may itself hold spaces and parentheses
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[1]), int(fields[3]), int(fields[19]), (int(fields[11]) + int(fields[12])) / CLOCK_TICKS


def process_stats():
    stats = {}
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stats[int(entry.name)] = parse_stat(Path(entry.path, "stat").read_text())
        except (OSError, ValueError, IndexError):
            continue
    return stats


class ProcessTree:
    """The own CPU time of a process and of every process under it, summed over their last samples."""

    def __init__(self, root):
        self.root = root
        self.seen = {}
        self.lock = threading.RLock()

    def sample(self):
        # A process left behind by its parent keeps the session that the root leads
        stats = process_stats()
        with self.lock:
            members = {pid for pid, started in self.seen if pid in stats and stats[pid][2] == started}
            if self.root in stats:
                members.add(self.root)
            growing = True
            while growing:
                found = {pid for pid, (parent, session, _, _) in stats.items()
                         if pid not in members and (parent in members or session == self.root)}
                members |= found
                growing = bool(found)
            for pid in members:
                self.seen[(pid, stats[pid][2])] = stats[pid][3]

    def cpu_seconds(self):
        with self.lock:
            return sum(self.seen.values())


class Run:
    """A command in its own session, its CPU time followed from start to stop."""

    def __init__(self, command, cwd=ROOT, sample_seconds=SAMPLE_SECONDS):
        self.waited_before = waited_cpu_seconds()
        self.process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, start_new_session=True)
        self.tree = ProcessTree(self.process.pid)
        self.stopped_by = []
        self.ended = threading.Event()
        self.sampler = threading.Thread(target=self._follow, args=(sample_seconds,), daemon=True)
        self.sampler.start()

    def _follow(self, sample_seconds):
        while not self.ended.is_set():
            self.tree.sample()
            self.ended.wait(sample_seconds)

    def stop(self, number):
        self.stopped_by.append(number)
        self.tree.sample()
        try:
            os.killpg(self.process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass

    def lines(self):
        for line in self.process.stdout:
            yield line.rstrip("\n")

    def wait(self):
        status = self.process.wait()
        self.ended.set()
        self.sampler.join()
        return status

    def cpu_seconds(self):
        """The larger of the sampled tree and the waited-for total, which each count only what they saw."""
        return max(self.tree.cpu_seconds(), waited_cpu_seconds() - self.waited_before)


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
    expected_run = expected_run_s(f_ref, win_cycles)
    expected_cpu = expected_cpu_s(f_ref, win_cycles)
    RECORDS.mkdir(parents=True, exist_ok=True)
    record = Record(RECORDS / f"{name}.txt", [
        HEADER,
        f"command: make trim CORNER={args.corner} FREF={args.fref} WIN_CYCLES={args.win_cycles}",
        f"runs: {' '.join(command[:-2])} --out build/trim/{name}",
        f"commit: {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else ""),
        f"target: {target} counts of the divided clock in {win_cycles} REF cycles at {f_ref / 1e6:g} MHz",
        f"started: {started.isoformat(timespec='seconds')}",
        f"expected_cpu_s: {expected_cpu:.0f} ({expected_run * 1e6:.0f} us of the macro at {CPU_S_PER_NS} s per ns, the rate at tt)",
    ])
    record.write()
    print(f"make trim: about {duration(expected_cpu)} of CPU expected ({expected_run * 1e6:.0f} us of the macro "
          f"at {CPU_S_PER_NS} s per ns, the rate at tt); record in {record.path.relative_to(ROOT)}", flush=True)

    # RUN
    # A signal stops the whole run and is recorded as its end
    run = Run(command)
    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, lambda number, frame: run.stop(number))
    output = []
    for line in run.lines():
        print(line, flush=True)
        output.append(line)
    status = run.wait()

    ended = now()
    folder = run_folder(out)
    if run.stopped_by:
        verdict = f"stopped by signal {run.stopped_by[0]} before it ended"
    elif status != 0:
        verdict = f"failed: signoff sim exited {status}"
    else:
        verdict = "finished"
    record.tail = [
        f"ended: {ended.isoformat(timespec='seconds')}",
        f"cpu_s: {run.cpu_seconds():.0f} (user and system time of signoff sim and every process under it)",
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

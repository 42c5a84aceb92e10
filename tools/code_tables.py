import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CODES = 512
BLOCK_CODES = 128
BLOCKS = CODES // BLOCK_CODES
CORNERS = ("tt", "ss", "ff")
CORE = "build/extracted/powtick_core.folded.spice"
SEARCH_SETTLE_NS = 800
SEARCH_PERIODS = 8

COMMAND_LINE = re.compile(r"^\$ (signoff sim .*)$")
CORNER_OPTION = re.compile(r"--corner (\S+)")
COMMIT_LINE = re.compile(r"^commit ([0-9a-f]{40})$")
HASH_LINE = re.compile(r"^hash (\S+) ([0-9a-f]{40})$")
EXIT_LINE = re.compile(r"^exit (\d+)$")
TIMES = re.compile(r"^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$")
LOG_LINE = re.compile(r"^log (\S*/code_table/([a-z]+)_\S*?block_(\d+)\S*/run\.log)$")
CODE_LINE = re.compile(r"^code (\d+) freq_hz (\S+)$")
LEAD_LINE = re.compile(r"^lead code (\d+) freq_hz (\S+)$")
HELD_LINE = re.compile(r"^held code (\d+) settle_ns (\S+) periods (\d+) freq_hz (\S+)$")
CHANGE_LINE = re.compile(r"^settle_change_pct = (\S+)$")
READ_LINE = re.compile(r"^codes_read = (\S+)$")
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)$")


class TableError(Exception):
    pass


@dataclass
class Record:
    corner: str
    command: str
    commit: str
    uncommitted: list
    hashes: dict
    cpu_s: float
    freqs: list
    held: dict = field(default_factory=dict)   # code: {(settle_ns, periods): Hz}

    def settle_change_pct(self, code):
        """The search's own reading of a held code against the table's."""
        return 100 * (self.held[code][(SEARCH_SETTLE_NS, SEARCH_PERIODS)] / self.freqs[code] - 1)


# RECORD

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not a number")
    return value


def frequency(text, where):
    value = number(text, where)
    if value <= 0:
        raise TableError(f"{where}: the ring did not run ({text})")
    return value


def read_header(lines):
    """(corner, command, commit, uncommitted, hashes, index of the first run line)."""
    if not lines or not (match := COMMAND_LINE.match(lines[0])):
        raise TableError("the record does not begin with its signoff sim command")
    command = match[1]
    corners = CORNER_OPTION.findall(command)
    if len(corners) != 1 or corners[0] not in CORNERS:
        raise TableError(f"the command runs no single corner of {', '.join(CORNERS)}: {command}")
    if len(lines) < 2 or not (match := COMMIT_LINE.match(lines[1])):
        raise TableError("the record names no commit on its second line")
    commit = match[1]

    index = 2
    uncommitted = []
    while index < len(lines) and lines[index].startswith("uncommitted "):
        uncommitted.append(lines[index].removeprefix("uncommitted ").strip())
        index += 1
    hashes = {}
    while index < len(lines) and (match := HASH_LINE.match(lines[index])):
        hashes[match[1]] = match[2]
        index += 1
    if CORE not in hashes:
        raise TableError(f"the record holds no hash of the extracted core {CORE}")
    return corners[0], command, commit, uncommitted, hashes, index


def read_cpu(lines, start):
    """(CPU seconds of the runs, index of the first log line) from the exit and times lines."""
    exits = [(index, match[1]) for index, match in enumerate(map(EXIT_LINE.match, lines)) if match]
    if len(exits) != 1:
        raise TableError(f"the record has {len(exits)} exit lines, not one")
    index, status = exits[0]
    if index < start or status != "0":
        raise TableError(f"the run did not end with exit 0 (exit {status})")
    if lines[index + 1:index + 2] != ["cpu"] or len(lines) < index + 4:
        raise TableError("the record has no cpu lines after its exit line")
    match = TIMES.match(lines[index + 3])
    if match is None:
        raise TableError(f"the runs' CPU time {lines[index + 3]!r} cannot be read")
    minutes_user, user, minutes_system, system = (float(value) for value in match.groups())
    return 60 * (minutes_user + minutes_system) + user + system, index + 4


def read_logs(lines, start, corner):
    """({code: Hz}, {code: {(settle_ns, periods): Hz}}) from the runs' own lines."""
    freqs = {}
    held = {}
    block = None
    counts = {}
    for line_number, line in enumerate(lines[start:], start + 1):
        where = f"line {line_number}"
        if match := LOG_LINE.match(line):
            if match[2] != corner:
                raise TableError(f"{where}: {match[1]} is not a run at {corner}")
            block = int(match[3])
            if block >= BLOCKS or block in counts:
                raise TableError(f"{where}: block {block} is no block, or comes twice")
            counts[block] = {"read": None, "time": None, "changes": 0, "held": set()}
            continue
        if block is None:
            raise TableError(f"{where}: {line!r} comes before the first log line")
        seen = counts[block]
        if match := CODE_LINE.match(line):
            code = int(match[1])
            if code // BLOCK_CODES != block:
                raise TableError(f"{where}: code {code} in the log of block {block}")
            if code in freqs:
                raise TableError(f"{where}: code {code} is read twice")
            freqs[code] = frequency(match[2], where)
        elif match := LEAD_LINE.match(line):
            if int(match[1]) != block * BLOCK_CODES - 1:
                raise TableError(f"{where}: lead code {match[1]} in the log of block {block}")
        elif match := HELD_LINE.match(line):
            code, settle, periods = int(match[1]), round(number(match[2], where)), int(match[3])
            if code // BLOCK_CODES != block:
                raise TableError(f"{where}: held code {code} in the log of block {block}")
            readings = held.setdefault(code, {})
            if (settle, periods) in readings:
                raise TableError(f"{where}: held code {code} is read twice at {settle} ns over {periods} periods")
            readings[(settle, periods)] = frequency(match[4], where)
            seen["held"].add(code)
        elif match := CHANGE_LINE.match(line):
            number(match[1], where)
            seen["changes"] += 1
        elif match := READ_LINE.match(line):
            seen["read"] = number(match[1], where)
        elif match := ANALYSIS_LINE.match(line):
            seen["time"] = number(match[1], where)
        else:
            raise TableError(f"{where}: {line!r} is not a line of a run's log")

    missing = [block for block in range(BLOCKS) if block not in counts]
    if missing:
        raise TableError(f"no log of block {missing[0]} at {corner}")
    for block, seen in counts.items():
        if seen["read"] != BLOCK_CODES or seen["time"] is None:
            raise TableError(f"the log of block {block} at {corner} did not run to its end")
        if seen["changes"] != len(seen["held"]):
            raise TableError(f"the log of block {block} at {corner} has {seen['changes']} settle changes "
                             f"for {len(seen['held'])} held codes")
    absent = [code for code in range(CODES) if code not in freqs]
    if absent:
        raise TableError(f"{corner} has no reading at {len(absent)} codes, the first {absent[0]}")
    for code, readings in held.items():
        if (SEARCH_SETTLE_NS, SEARCH_PERIODS) not in readings:
            raise TableError(f"held code {code} at {corner} has no reading after {SEARCH_SETTLE_NS} ns")
    return [freqs[code] for code in range(CODES)], held


def read_record(text):
    """The Record in the text of one corner's record from runs/tables/run.sh."""
    lines = text.splitlines()
    corner, command, commit, uncommitted, hashes, start = read_header(lines)
    cpu_s, logs = read_cpu(lines, start)
    freqs, held = read_logs(lines, logs, corner)
    return Record(corner, command, commit, uncommitted, hashes, cpu_s, freqs, held)


def read_records(folder):
    """Every corner's Record from folder, checked to have run the same cells."""
    found = {}
    for corner in CORNERS:
        path = Path(folder) / f"code_table_{corner}.txt"
        try:
            record = read_record(path.read_text())
        except OSError as error:
            raise TableError(f"{path} cannot be read: {error.strerror}") from None
        except TableError as error:
            raise TableError(f"{path}: {error}") from None
        if record.corner != corner:
            raise TableError(f"{path} holds a run at {record.corner}")
        found[corner] = record
    first = found[CORNERS[0]]
    for record in found.values():
        if record.hashes != first.hashes:
            changed = sorted(name for name in set(record.hashes) | set(first.hashes)
                             if record.hashes.get(name) != first.hashes.get(name))
            raise TableError(f"the records of {first.corner} and {record.corner} ran different files: "
                             f"{', '.join(changed)}")
    return found


# TABLES

def table_text(record, source, command):
    state = f"commit {record.commit[:7]}" + (" with uncommitted changes" if record.uncommitted else "")
    checks = ", ".join(f"code {code} {record.settle_change_pct(code):+.3f}%" for code in sorted(record.held))
    lines = [f"# Generated by `{command}` from {source}; do not edit",
             f"# Extracted core at {record.corner}, 27 C and 1.8 V without mismatch, {state}",
             f"# Read again after {SEARCH_SETTLE_NS} ns: {checks}",
             "code,freq_hz"]
    lines += [f"{code},{value:.7g}" for code, value in enumerate(record.freqs)]
    return "\n".join(lines) + "\n"


def write_tables(records_folder, folder):
    records_folder, folder = Path(records_folder), Path(folder)
    found = read_records(records_folder)
    command = f"python3 tools/code_tables.py {records_folder} {folder}"
    written = []
    for corner, record in found.items():
        path = folder / f"code_table_{corner}.csv"
        path.write_text(table_text(record, records_folder / f"code_table_{corner}.txt", command))
        written.append((path, record))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic bench's code tables from the records of make code-tables")
    parser.add_argument("records", nargs="?", default="runs/tables")
    parser.add_argument("folder", nargs="?", default="tests/cases")
    arguments = parser.parse_args(argv)
    try:
        written = write_tables(arguments.records, arguments.folder)
    except (OSError, TableError) as error:
        print(f"code tables: {error}", file=sys.stderr)
        return 1
    for path, record in written:
        checks = ", ".join(f"{code} {record.settle_change_pct(code):+.3f}%" for code in sorted(record.held))
        print(f"wrote {path}: {record.cpu_s:.0f} s of CPU at {record.corner}, "
              f"{SEARCH_SETTLE_NS} ns readings against the table's at codes {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

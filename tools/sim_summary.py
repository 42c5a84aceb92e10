"""Summary of make sim from what signoff sim printed, with no row judged."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# FIGURES
# (bench, figure) of each line of the summary
FREQUENCY = ("macro", "freq_mhz")
DUTY = ("macro", "duty_pct")
SUPPLY = ("macro", "idd_ua")
STANDBY = ("standby", "standby_ua")
LINES = [
    ("frequency", FREQUENCY, "{:.2f} MHz"),
    ("duty cycle", DUTY, "{:.2f} %"),
    ("supply current", SUPPLY, "{:.1f} uA"),
    ("standby current", STANDBY, "{:.3g} uA with EN low"),
]

RUN_LINE = re.compile(r"^(?P<bench>[\w-]+) (?P<where>[^:]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
ROW = re.compile(r"^row [\w-]+, (met|missed)\b")
NOTE = "Not a sign-off."
SCHEMATIC = re.compile(r"Schematic of (?P<cells>[^;]+);")
EXTRACTED = re.compile(r"^\* (?P<cell>\S+), extracted by the project$", re.M)


class SummaryError(Exception):
    pass


def benches():
    return list(dict.fromkeys(bench for _, (bench, _), _ in LINES))


def parse_figures(text):
    """{name: value or None} from 'a=1.5, b=none', or None when the text is not a list of figures."""
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        value = match.group("value")
        try:
            figures[match.group("name")] = None if value == "none" else float(value)
        except ValueError:
            return None
    return figures


def read_output(text):
    """Each bench's place and figures, the cells run as schematic, and the lines that are neither
    a run's figures, a row's verdict nor the closing note."""
    runs, schematic, others = {}, [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(NOTE):
            match = SCHEMATIC.search(line)
            schematic = [cell.strip() for cell in match.group("cells").split(",")] if match else []
            continue
        if ROW.match(line):
            continue
        match = RUN_LINE.match(line)
        figures = parse_figures(match.group("figures")) if match else None
        if figures is None:
            others.append(line)
            continue
        bench = match.group("bench")
        if bench in runs:
            raise SummaryError(f"bench {bench} ran more than once; make sim runs one point")
        runs[bench] = (match.group("where"), figures)
    return runs, schematic, others


def figure(runs, key):
    bench, name = key
    if bench not in runs:
        raise SummaryError(f"bench {bench} printed no figures")
    figures = runs[bench][1]
    if name not in figures:
        raise SummaryError(f"bench {bench} printed no {name}")
    value = figures[name]
    if value is None or not math.isfinite(value):
        raise SummaryError(f"{bench}.{name} was not measured ({value})")
    return value


def extracted_cells(config):
    """{cell: extracted netlist} of a configuration and the files that it includes."""
    found, pending, read = {}, [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in read:
            continue
        read.add(path)
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SummaryError(f"cannot read {path}: {error}") from None
        include = data.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        for cell in data.get("cell", []):
            if cell.get("extracted"):
                found[cell["name"]] = cell["extracted"]
    return found


def run_cells(out, bench):
    """The cells file of a bench's one run under signoff sim's --out folder."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise SummaryError(f"expected one run of {bench} under {out}/spec, found {len(folders)}")
    cells = folders[0] / "cells.spice"
    if not cells.is_file():
        raise SummaryError(f"{cells} is missing, so the netlist is not known")
    return cells.read_text(errors="replace")


def netlist_line(cells_text, extracted, schematic):
    used = set(EXTRACTED.findall(cells_text))
    parts = [f"{cell} extracted ({path})" for cell, path in extracted.items() if cell in used]
    own = [cell for cell in schematic if not cell.startswith("sky130_")]
    kit = len(schematic) - len(own)
    plain = own + ([f"{kit} kit cells" if kit > 1 else "1 kit cell"] if kit else [])
    if plain:
        parts.append((", ".join(plain[:-1]) + " and " + plain[-1] if len(plain) > 1 else plain[0])
                     + " as schematic")
    return "; ".join(parts) or "schematic"


def summary(output, status, config, out):
    """The summary's lines, or SummaryError when the simulation failed."""
    runs, schematic, others = read_output(output)
    if status != 0 and others:
        raise SummaryError("signoff sim failed:\n  " + "\n  ".join(others))
    values = [(label, figure(runs, key), form) for label, key, form in LINES]
    where = runs[FREQUENCY[0]][0]
    netlist = netlist_line(run_cells(out, FREQUENCY[0]), extracted_cells(config), schematic)
    lines = [f"make sim at {where}"]
    lines += [f"  {label:<17}{form.format(value)}" for label, value, form in values]
    lines.append(f"  {'netlist':<17}{netlist}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summary of make sim from signoff sim's output")
    parser.add_argument("--benches", action="store_true", help="print the benches that the summary reads and stop")
    parser.add_argument("--status", type=int, help="exit status of signoff sim")
    parser.add_argument("--config", default="signoff/powtick.toml", help="configuration that signoff sim ran")
    parser.add_argument("--out", type=Path, help="signoff sim's --out folder")
    parser.add_argument("log", nargs="?", type=Path, help="what signoff sim printed")
    args = parser.parse_args(argv)
    if args.benches:
        print(" ".join(benches()))
        return 0
    if args.status is None or args.out is None or args.log is None:
        parser.error("give --status, --out and the log of signoff sim")

    try:
        output = args.log.read_text(errors="replace")
        lines = summary(output, args.status, args.config, args.out)
    except (OSError, SummaryError) as error:
        print(f"make sim: {error}", file=sys.stderr)
        return args.status or 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

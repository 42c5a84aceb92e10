"""Running ngspice decks for the command benches."""

import os
import re
import subprocess
from pathlib import Path

# Lines that void a run even when ngspice exits 0
INTERRUPTED = re.compile(r"simulation interrupted", re.IGNORECASE)
STOPPED = re.compile(r"condition met: stop")
FATAL = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator", re.IGNORECASE),
    re.compile(r"unable to open", re.IGNORECASE),
    INTERRUPTED,
    re.compile(r"timestep too small", re.IGNORECASE),
]


# The Icarus shim of d_cosim prints this when ngspice rejects an analog step after
# Icarus has already advanced; the logic then runs at most that step (a few ps) ahead.
# It is counted, not fatal; every other error line still voids the run.
SHIM_TIME_REVERSAL = re.compile(r"^\s*Error: time reversal \([-+0-9.eE]+->[-+0-9.eE]+\) in Icarus Shim VPI!\s*$")


class SpiceError(RuntimeError):
    pass


def environment():
    """The sign-off environment of a command bench, checked."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise SpiceError(f"{name} names no file: {env[name]}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    return env


def run(deck_text, folder, name, stops=False):
    """Write a deck into folder, run ngspice in batch mode there and return its log.

    With stops, the deck pauses itself with 'stop when', so every 'simulation
    interrupted' line must answer a 'condition met: stop' line.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    check(text, log, stops)
    return text


def check(text, log="the log", stops=False):
    """Raise on the first fatal line of a log; return the count of shim time reversals."""
    fatal = [pattern for pattern in FATAL if not (stops and pattern is INTERRUPTED)]
    reversals = 0
    for line in text.splitlines():
        if SHIM_TIME_REVERSAL.match(line):
            reversals += 1
        elif any(pattern.search(line) for pattern in fatal):
            raise SpiceError(f"ngspice reported '{line.strip()}' in {log}")
    if stops:
        interrupted, stopped = len(INTERRUPTED.findall(text)), len(STOPPED.findall(text))
        if interrupted != stopped:
            raise SpiceError(f"{log}: {interrupted} interrupted runs against {stopped} breakpoints reached")
    return reversals


def printed(log_text, name):
    """The value that a deck printed as 'name = number'; exactly one is required."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if len(values) != 1:
        raise SpiceError(f"expected one '{name} = number' line, found {len(values)}")
    return float(values[0])

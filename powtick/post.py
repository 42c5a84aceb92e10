"""Reading a finished run and reporting failures, shared by the post scripts and command benches."""

import os
import subprocess
import sys
from pathlib import Path

from powtick import measure, spice

# Failures that a bench reports as a message and exit code, not a traceback
FAILURES = (OSError, ValueError, spice.SpiceError, measure.MeasureError,
            subprocess.CalledProcessError)


def run(main, what):
    """Exit code of main(); a failure is printed to stderr as 'what failed: ...' and gives 1."""
    try:
        return main()
    except FAILURES as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        return 1


def folder():
    """The run's folder that signoff names, or the working directory outside signoff."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    """The corner's supply in volts."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise spice.SpiceError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise spice.SpiceError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not vdd > 0:
        raise spice.SpiceError(f"SIGNOFF_VDD must be positive, not {text}")
    return vdd


def printed(name, directory=None):
    """The value that the deck printed as 'name = number' in the run's log."""
    log = (folder() if directory is None else Path(directory)) / "run.log"
    return spice.printed(log.read_text(errors="replace"), name)


def vectors(file_name, names, directory=None):
    """The (time, {name: values}) that a wrdata line wrote into the run's folder."""
    return measure.load_wrdata((folder() if directory is None else Path(directory)) / file_name, names)

"""Source state and clock of the run records under runs/."""

import datetime
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def changed_files(porcelain, records):
    """Paths from git status --porcelain outside the records folder. Each line is XY, a space and the path."""
    paths = [line[3:] for line in porcelain.splitlines() if line.strip()]
    return [path for path in paths if not path.startswith(records)]


def now():
    return datetime.datetime.now(datetime.timezone.utc)


def waited_cpu_seconds():
    """User and system time of every child process that has been waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = "build/layout/powtick_core.gds"
NETLIST = "build/extracted/powtick_core.folded.spice"
SETTINGS = ["CORNER=tt", "TEMP=27", "CODE=16,8", "PYTHON_EXE=klayout-python"]
HELP_TARGETS = ["sim", "sweep", "test", "layout", "layout-png", "trim", "params", "population",
                "fine-sweep", "code-tables", "crossings", "flow", "montecarlo", "mim-group", "settle-compare",
                "help"]


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


@pytest.fixture
def tree(tmp_path):
    """The project's files without build/, as a fresh clone has them, an hour old."""
    tool("git")
    tool("make")
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, check=True).stdout.decode().split("\0")
    copy = tmp_path / "powtick"
    past = time.time() - 3600
    for name in filter(None, listed):
        source = ROOT / name
        if not source.is_file():
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        os.utime(target, (past, past))
    assert not (copy / "build").exists()
    return copy


def make(tree, *args):
    # Run as a user would, not as a sub-make of make test, whose flags would add directory lines
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    return subprocess.run(["make", *args], cwd=tree, capture_output=True, text=True, timeout=120, env=env)


def planned(tree, target):
    result = make(tree, "-n", target, *SETTINGS)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, pattern):
    found = [index for index, line in enumerate(lines) if re.search(pattern, line)]
    return found[0] if found else None


def build(tree, minutes_ago=0):
    stamp = time.time() - 60 * minutes_ago
    for name in (GDS, NETLIST):
        path = tree / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("built\n")
        os.utime(path, (stamp, stamp))


DRAW = r"klayout-python layout/powtick_core\.py build/layout/powtick_core\.gds"
EXTRACT = r"^signoff extract signoff/powtick_core\.toml .*powtick_core$"
FOLD = r"-m powtick\.fold build/extracted/powtick_core\.spice build/extracted/powtick_core\.folded\.spice"


# FRESH CLONE

@pytest.mark.parametrize("target", ["sim", "sweep"])
def test_fresh_clone_draws_and_extracts_the_core_before_simulating(tree, target):
    lines = planned(tree, target)
    steps = [first(lines, pattern) for pattern in (DRAW, EXTRACT, FOLD, r"^signoff sim ")]
    assert None not in steps, "\n".join(lines)
    assert steps == sorted(steps), "\n".join(lines)


def test_bad_arguments_stop_before_the_core_is_drawn(tree):
    result = make(tree, "sim", "CORNER=xx", "TEMP=27", "CODE=16,8", "PYTHON_EXE=klayout-python")
    assert result.returncode != 0
    assert "CORNER='xx'" in result.stderr
    assert not (tree / "build").exists()


# BUILT TREE

@pytest.mark.parametrize("target", ["sim", "sweep"])
def test_built_tree_simulates_without_drawing(tree, target):
    build(tree)
    lines = planned(tree, target)
    assert first(lines, DRAW) is None
    assert first(lines, EXTRACT) is None
    assert first(lines, r"^signoff sim ") is not None


@pytest.mark.parametrize("source", ["layout/powtick_core.py", "cells/powtick_steer.spice"])
def test_changed_drawing_or_cell_redraws(tree, source):
    build(tree, minutes_ago=30)
    os.utime(tree / source)
    lines = planned(tree, "sim")
    steps = [first(lines, pattern) for pattern in (DRAW, EXTRACT, r"^signoff sim ")]
    assert None not in steps and steps == sorted(steps), "\n".join(lines)


def test_changed_fold_extracts_again_without_drawing(tree):
    build(tree, minutes_ago=30)
    os.utime(tree / "powtick/fold.py")
    lines = planned(tree, "sim")
    assert first(lines, DRAW) is None
    assert first(lines, EXTRACT) is not None


@pytest.mark.parametrize("target", ["layout-gds", "layout-netlist", "layout", "trim", "fine-sweep", "test"])
def test_layout_targets_still_redraw_on_a_built_tree(tree, target):
    build(tree)
    lines = planned(tree, target)
    assert first(lines, DRAW) is not None, "\n".join(lines)


# HELP

def test_help_lists_every_target_once(tree):
    result = make(tree, "help")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(HELP_TARGETS)
    for target, line in zip(HELP_TARGETS, lines):
        assert re.match(rf"make {target}( |$)", line), line
        assert len(line.split()) >= 3, line
    rules = (tree / "Makefile").read_text()
    missing = [target for target in HELP_TARGETS if not re.search(rf"^{target}:", rules, re.M)]
    assert missing in ([], ["montecarlo"])

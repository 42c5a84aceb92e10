"""The logic bench: its Icarus testbenches, its judgement and its failures."""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from powtick import icarus

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

# Files that a copy of the project needs to run the bench
COPIED = ["rtl", "powtick", "benches/logic.py", "benches/logic_tb.sv", "benches/logic_reset_tb.sv"]


def geometric(code_at_target, step=0.005):
    """A part whose frequency falls by step at every code and is 256 MHz at code_at_target."""
    return [256e6 * (1 - step) ** (code - code_at_target) for code in range(logic.CODES)]


def figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    return {name: float(value) for name, value in found.items()}


def project_copy(destination):
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, destination / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (destination / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, destination / name)
    return destination


def run_bench(project):
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=project, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not installed")
    folder = tmp_path_factory.mktemp("logic")
    search = icarus.build_image(folder / "logic_tb.vvp", logic.SEARCH_SOURCES)
    reset = icarus.build_image(folder / "logic_reset_tb.vvp", logic.RESET_SOURCES)
    return folder, search, reset


# SEARCH ON KNOWN PARTS

def test_part_exactly_on_a_code_lands_on_it(images):
    folder, search, _ = images
    case = logic.Case("on_code", geometric(200), seed=3)
    outcome = logic.run_case(case, search, folder)
    assert outcome.finished
    assert outcome.failures == []
    assert outcome.code == 200
    # COUNT holds the last window's count, here at the last trial
    assert outcome.count == outcome.windows[-1][1]
    assert [count for code, count, _ in outcome.windows if code == 200] in ([1023], [1024], [1025])
    assert logic.judge(case, outcome) == ([], 0.0)


def test_windows_follow_the_search_and_count_the_clock(images):
    folder, search, _ = images
    freqs = geometric(200)
    outcome = logic.run_case(logic.Case("trials", freqs, seed=4), search, folder)
    assert [code for code, _, _ in outcome.windows[:3]] == [256, 128, 192]
    for code, count, expected in outcome.windows:
        assert expected == pytest.approx(freqs[code] * 16e-6 / 4, rel=1e-6)
        assert abs(count - expected) <= 1


def test_stopped_ring_ends_with_zero_counts(images):
    folder, search, _ = images
    case = logic.Case("stopped", [0.0] * logic.CODES, seed=5)
    outcome = logic.run_case(case, search, folder)
    assert outcome.finished
    assert outcome.failures == []
    assert {count for _, count, _ in outcome.windows} == {0}
    assert logic.judge(case, outcome) == ([], None)


def test_a_code_two_steps_off_is_a_miss():
    freqs = geometric(200)
    outcome = logic.Outcome(code=202, count=1014, windows=[], finished=True, failures=[])
    misses, distance = logic.judge(logic.Case("off", freqs, seed=1), outcome)
    assert distance == pytest.approx(2.0, rel=1e-9)
    assert len(misses) == 1 and "2.00 fine steps" in misses[0]


def test_unfinished_search_is_a_miss():
    outcome = logic.Outcome(code=0, count=0, windows=[], finished=False, failures=["DONE did not rise"])
    misses, distance = logic.judge(logic.Case("stuck", geometric(200), seed=1), outcome)
    assert misses == ["bench check: DONE did not rise"]
    assert distance is None


def test_short_window_is_judged_in_counts():
    freqs = geometric(200)
    case = logic.Case("short", freqs, seed=1, win_cycles=16, target=102, short_window=True)
    # 102.4 counts at code 200; code 205 is 2.5 counts slower, code 203 about 1.5
    near = logic.Outcome(code=203, count=101, windows=[], finished=True, failures=[])
    far = logic.Outcome(code=205, count=100, windows=[], finished=True, failures=[])
    assert logic.judge(case, near) == ([], None)
    assert len(logic.judge(case, far)[0]) == 1


# MEASURES

def test_best_code_is_nearest_256_mhz_in_either_order():
    freqs = [100e6] * logic.CODES
    freqs[3], freqs[9] = 257e6, 255.5e6
    assert logic.best_code(freqs) == 9
    freqs[3], freqs[9] = 255.5e6, 257e6
    assert logic.best_code(freqs) == 3
    assert logic.best_code([0.0] * logic.CODES) is None


def test_worst_distance_in_either_order():
    assert logic.summary([([], 0.2), (["miss"], 0.9), ([], None)]) == (1, 0.9)
    assert logic.summary([(["miss"], 0.9), ([], 0.2)]) == (1, 0.9)
    assert logic.summary([([], None)]) == (0, None)


def test_fine_step_is_taken_on_the_best_codes_coarse_setting():
    freqs = [256e6 * 0.97 ** (code // 16) * 0.994 ** (code % 16) for code in range(logic.CODES)]
    assert logic.fine_step(freqs, 37) == pytest.approx(1 / 0.994, rel=1e-12)
    assert logic.steps_apart(freqs, 37, 40) == pytest.approx(3.0, rel=1e-9)
    # Across a coarse step the distance is in frequency, not in codes
    assert logic.steps_apart(freqs, 48, 47) == pytest.approx(math.log(0.97 / 0.994 ** 15) / -math.log(0.994),
                                                            rel=1e-9)


def test_stopped_chosen_code_is_measured_in_codes():
    freqs = geometric(200)
    freqs[190] = 0.0
    assert logic.steps_apart(freqs, 190, 200) == 10.0


def test_half_periods_of_the_divided_clock():
    freqs = [256e6] + [0.0] * (logic.CODES - 1)
    periods = logic.half_periods_fs(freqs)
    assert periods[0] == 7_812_500
    assert periods[1] == 0


@pytest.mark.parametrize("freqs", [[256e6] * 511, [256e6] * 511 + [math.nan], [256e6] * 511 + [-1.0],
                                   [256e6] * 511 + [math.inf]])
def test_bad_frequency_tables_fail(freqs):
    with pytest.raises(ValueError):
        logic.half_periods_fs(freqs)


# GARBLED OR MISSING INPUT

GOOD = "WINDOW 256 1000 1000.500\nRESULT 256 1000 1 1 0\n"


def test_good_output_parses():
    outcome = logic.parse_search(GOOD)
    assert (outcome.code, outcome.count, outcome.windows, outcome.finished) == (256, 1000, [(256, 1000, 1000.5)], True)


@pytest.mark.parametrize("text", [
    "",
    "WINDOW 256 1000 1000.500\n",
    GOOD + "RESULT 256 1000 1 1 0\n",
    "WINDOW 256 1000 1000.500\nRESULT 256 1000 1 1 1\n",
    "RESULT 256 1000 1 1 0\n",
    "WINDOW 256 1000 1000.500\nRESULT 256 10x0 1 1 0\n",
    "WINDOW 256 1000 1000.500\nRESULT 600 1000 1 1 0\n",
])
def test_garbled_search_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_search(text)


@pytest.mark.parametrize("text", ["", "RESET 0 1\n", "RESET 0 0\nRESET 0 0\n", "RESET x 0\n"])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_short_frequency_table_stops_the_testbench(images):
    folder, search, _ = images
    table = folder / "short.hex"
    table.write_text("0000000000773594\n" * 511)
    arguments = [f"+table={table.name}", "+ref_half_fs=50000000", "+win_cycles=160", "+target=1024", "+seed=1"]
    with pytest.raises(logic.LogicError, match="no entry for code 511"):
        logic.run_vvp(search, arguments, folder)


def test_missing_plusarg_stops_the_testbench(images):
    folder, search, _ = images
    with pytest.raises(logic.LogicError, match="missing plusargs"):
        logic.run_vvp(search, ["+table=none.hex"], folder)


def test_bench_without_the_search_rtl_fails(tmp_path):
    project = project_copy(tmp_path)
    (project / "rtl" / "powtick_search.sv").unlink()
    result = run_bench(project)
    assert result.returncode != 0
    assert "powtick_search.sv" in result.stderr
    assert "failures" not in figures(result.stdout)


def test_bench_without_the_error_model_fails(tmp_path):
    project = project_copy(tmp_path)
    (project / "powtick" / "model.py").unlink()
    result = run_bench(project)
    assert result.returncode != 0
    assert "error model" in result.stderr
    assert figures(result.stdout) == {}


# RESET

def test_reset_leaves_no_unknown_output(images):
    folder, _, reset = images
    assert logic.parse_reset(logic.run_vvp(reset, [], folder)) == (0, 0)


def test_reset_test_counts_a_register_without_reset(tmp_path):
    source = (ROOT / "rtl" / "powtick_search.sv").read_text()
    reset_line = "      code         <= '0;\n    end else begin"
    assert reset_line in source
    (tmp_path / "powtick_search.sv").write_text(source.replace(reset_line, "    end else begin"))
    sources = [str(tmp_path / "powtick_search.sv") if name.endswith("powtick_search.sv") else name
               for name in logic.RESET_SOURCES]
    image = icarus.build_image(tmp_path / "reset.vvp", sources)
    unknowns, _ = logic.parse_reset(logic.run_vvp(image, [], tmp_path))
    # CODE's nine bits after the reset from power-up; the search has set them by the second reset
    assert unknowns == 9


# WHOLE BENCH

def test_bench_passes_and_prints_its_figures(tmp_path):
    result = run_bench(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0
    assert 0 <= found["search_error_lsb"] <= 1
    assert found["reset_unknowns"] == 0
    assert "case stopped_ring" in result.stdout


def test_planted_comparison_fault_gives_failures(tmp_path):
    project = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "logic_search_comparison.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run_bench(project)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0

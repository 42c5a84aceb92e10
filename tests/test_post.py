import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from powtick import measure, post, spice

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 1 / 256e6


# SHARED PATH

def test_run_returns_the_exit_code_of_main(capsys):
    assert post.run(lambda: 0, "clock measurement") == 0
    assert post.run(lambda: 3, "clock measurement") == 3
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("error", [measure.MeasureError("no edges"), spice.SpiceError("no edges"),
                                   FileNotFoundError("no edges"), ValueError("no edges")])
def test_run_reports_a_failure_on_stderr(capsys, error):
    def main():
        raise error
    assert post.run(main, "clock measurement") == 1
    captured = capsys.readouterr()
    assert captured.err == "clock measurement failed: no edges\n"
    assert captured.out == ""


def test_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert post.supply() == pytest.approx(1.62)
    for text in ("", "1.8V", "0", "-1.8"):
        monkeypatch.setenv("SIGNOFF_VDD", text)
        with pytest.raises(spice.SpiceError):
            post.supply()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spice.SpiceError):
        post.supply()


def test_printed_and_vectors_read_the_run_folder(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("clock_from = 2e-07\nclock_to = 3.5e-07\n")
    (tmp_path / "clock.dat").write_text("0 0.1\n1e-10 1.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.folder() == tmp_path
    assert post.printed("clock_to") == pytest.approx(3.5e-7)
    time, waves = post.vectors("clock.dat", ["clk"])
    assert list(time) == [0, 1e-10]
    assert list(waves["clk"]) == [0.1, 1.7]
    with pytest.raises(spice.SpiceError):
        post.printed("clock_at")
    with pytest.raises(measure.MeasureError):
        post.vectors("absent.dat", ["clk"])
    with pytest.raises(OSError):
        post.printed("clock_to", tmp_path / "absent")


# SCRIPTS

def square(time, duty):
    phase = (time % PERIOD) / PERIOD
    return np.interp(phase, [0, 0.01, duty, duty + 0.01, 1], [0, VDD, VDD, 0, 0])


def write_vectors(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def script(name, folder, vdd="1.8"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(output):
    return {name: spice.printed(output, name) for name in
            (line.split("=")[0].strip() for line in output.splitlines())}


@pytest.fixture
def clock_run(tmp_path):
    time = np.arange(0, 400e-9, 5e-12)
    write_vectors(tmp_path / "clock.dat", time, square(time, 0.3))
    (tmp_path / "run.log").write_text("clock_from = 2e-07\nclock_to = 3.9e-07\n")
    return tmp_path


def test_clock_post_on_a_known_clock(clock_run):
    result = script("clock_post.py", clock_run)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["duty_pct"] == pytest.approx(30.0, abs=1e-3)
    assert printed["clk_freq_mhz"] == pytest.approx(256.0, abs=1e-3)


@pytest.mark.parametrize("damage", ["no_wave", "garbled_wave", "no_log", "no_clock_to", "no_supply"])
def test_clock_post_fails_on_missing_or_garbled_input(clock_run, damage):
    vdd = "1.8"
    if damage == "no_wave":
        (clock_run / "clock.dat").unlink()
    elif damage == "garbled_wave":
        with open(clock_run / "clock.dat", "a") as handle:
            handle.write("4e-07 x\n")
    elif damage == "no_log":
        (clock_run / "run.log").unlink()
    elif damage == "no_clock_to":
        (clock_run / "run.log").write_text("clock_from = 2e-07\n")
    else:
        vdd = ""
    result = script("clock_post.py", clock_run, vdd)
    assert result.returncode == 1
    assert result.stderr.startswith("clock measurement failed: ")
    assert "duty_pct" not in result.stdout


@pytest.mark.parametrize("level, duty", [(0.0, 0.0), (VDD, 100.0)])
def test_clock_post_reads_a_stopped_clock_as_its_last_level(tmp_path, level, duty):
    time = np.arange(0, 400e-9, 5e-12)
    write_vectors(tmp_path / "clock.dat", time, np.full_like(time, level))
    (tmp_path / "run.log").write_text("clock_from = -1\nclock_to = -1\n")
    result = script("clock_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"duty_pct": duty, "clk_freq_mhz": 0.0}


def test_clock_post_fails_when_only_one_end_is_missing(clock_run):
    (clock_run / "run.log").write_text("clock_from = -1\nclock_to = 3.9e-07\n")
    result = script("clock_post.py", clock_run)
    assert result.returncode == 1
    assert result.stderr.startswith("clock measurement failed: ")


@pytest.fixture
def startup_run(tmp_path):
    """Code 0 never starts; code 31 starts at 600 ns and settles after 8 slower cycles."""
    time = np.linspace(0, 2.5e-6, 125001)
    hold = np.interp(time, [500e-9, 501e-9], [VDD, 0.0])
    write_vectors(tmp_path / "startup_code0.dat", time, np.zeros_like(time), hold)
    rises = 600e-9 + np.concatenate([[0], np.cumsum([1 / 200e6] * 8 + [PERIOD] * 500)])
    knots = np.concatenate([[rises[0] - 1.25e-9], rises])
    phase = np.interp(time, knots, np.concatenate([[-0.25], np.arange(rises.size)]))
    write_vectors(tmp_path / "startup_code31.dat", time, VDD / 2 * (1 + np.sin(2 * np.pi * phase)), hold)
    (tmp_path / "run.log").write_text("en_at = 20.1e-9\n")
    return tmp_path, rises


def test_startup_post_prints_a_failing_figure_for_a_ring_that_never_starts(startup_run):
    folder, rises = startup_run
    result = script("startup_post.py", folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["startup_us_code0"] == pytest.approx(2.4799, abs=1e-4)
    assert printed["startup_us_code31"] == pytest.approx((rises[8] - 20.1e-9) * 1e6, abs=1e-4)
    assert printed["first_edge_ns_code31"] == pytest.approx(99.5, abs=1e-3)
    assert printed["release_ns_code0"] == pytest.approx(480.4, abs=1e-3)
    assert printed["startup_us"] == printed["startup_us_code0"]
    assert printed["first_edge_ns"] == printed["first_edge_ns_code0"]


def test_startup_post_fails_on_a_missing_run(startup_run):
    folder, _ = startup_run
    (folder / "startup_code31.dat").unlink()
    result = script("startup_post.py", folder)
    assert result.returncode == 1
    assert result.stderr.startswith("start-up measurement failed: ")


def test_window_bench_fails_outside_signoff(tmp_path):
    result = script("window.py", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("window bench failed: not run by signoff")

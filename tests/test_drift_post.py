import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest


ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "drift_post.py"
PERIOD = 1 / 256e6
EDGE = 0.2  # of a period, so a wrong threshold moves the duty by several percent

# The deck's eight points in its order, each with its own known duty
POINTS = [(2, -40, 1.62, 30.0), (3, -40, 1.8, 35.0), (4, -40, 1.98, 40.0), (5, 27, 1.62, 45.0),
          (6, 27, 1.98, 50.0), (7, 125, 1.62, 55.0), (8, 125, 1.8, 60.0), (9, 125, 1.98, 65.0)]
START = 80e-9
STOP = START + 8 * PERIOD


def load_script():
    spec = importlib.util.spec_from_file_location("drift_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trapezoid(time, duty_pct, vdd):
    """Clock from 0 to vdd with linear edges; its vdd / 2 points give exactly duty_pct."""
    duty = duty_pct / 100
    knots = [0, EDGE, duty, duty + EDGE, 1]
    return np.interp((time % PERIOD) / PERIOD, knots, [0, vdd, vdd, 0, 0])


def write_point(folder, point, wave, time):
    np.savetxt(folder / f"drift_clock_{point}.dat", np.column_stack([time, wave]), fmt="%.9e")


def log_lines(point, temp, vdd, start=START, stop=STOP):
    return (f"clock_temp_{point} = {temp}\nclock_vdd_{point} = {vdd}\n"
            f"clock_from_{point} = {start:.10e}\nclock_to_{point} = {stop:.10e}\n")


def run_script(folder, vdd="1.8"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def duties(output):
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("duty_pct =")]


@pytest.fixture
def drift_run(tmp_path):
    time = np.arange(0, 130e-9, 5e-12)
    log = ""
    for point, temp, vdd, duty in POINTS:
        write_point(tmp_path, point, trapezoid(time, duty, vdd), time)
        log += log_lines(point, temp, vdd)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


# KNOWN ANSWERS

def test_every_point_reads_its_own_duty(drift_run):
    """Swapped edges would read 70% at the first point and a lost factor of 2 60% or 15%. Each
    point is read at half its own supply, where the corner's 0.9 V would move the 1.62 V and
    1.98 V points by about 2%."""
    result = run_script(drift_run)
    assert result.returncode == 0, result.stderr
    assert duties(result.stdout) == pytest.approx([duty for *_, duty in POINTS], abs=2e-3)
    assert "duty temp -40 vdd 1.62 duty_pct 30.000" in result.stdout


def test_duty_is_read_inside_the_interval_only():
    """Before 80 ns the clock is its own inverse, so a read outside the interval moves the duty."""
    module = load_script()
    time = np.arange(0, 130e-9, 5e-12)
    clk = np.where(time < START, trapezoid(time, 70.0, 1.62), trapezoid(time, 30.0, 1.62))
    assert module.point_duty(time, clk, 1.62, START, STOP) == pytest.approx(30.0, abs=2e-3)


def test_ends_printed_inside_their_edges_keep_every_period():
    """The first period is at 30% and the last at 60%, so the eight give 48.75%, while dropping
    the first, the last or both gives 51.43%, 47.14% or 50%."""
    module = load_script()
    time = np.arange(0, 130e-9, 5e-12)
    rising = np.array([edge for edge in (np.arange(34) + EDGE / 2) * PERIOD if edge > START])
    first = int(rising[0] // PERIOD)
    period = np.floor(time / PERIOD)
    clk = np.where(period == first, trapezoid(time, 30.0, 1.8),
                   np.where(period == first + 7, trapezoid(time, 60.0, 1.8), trapezoid(time, 50.0, 1.8)))
    start = float(f"{rising[0] + 2e-12:.5e}")
    stop = float(f"{rising[8] - 2e-12:.5e}")
    assert start > rising[0] and stop < rising[8]
    assert module.point_duty(time, clk, 1.8, start, stop) == pytest.approx(48.75, abs=2e-3)


# DEAD POINTS

@pytest.mark.parametrize("level, duty", [(0.0, 0.0), (1.98, 100.0)])
def test_a_point_whose_ring_did_not_run_fails_rather_than_drops_out(drift_run, level, duty):
    time = np.arange(0, 130e-9, 5e-12)
    write_point(drift_run, 4, np.full_like(time, level), time)
    log = (drift_run / "run.log").read_text().replace(log_lines(4, -40, 1.98),
                                                       log_lines(4, -40, 1.98, -1, -1))
    (drift_run / "run.log").write_text(log)
    result = run_script(drift_run)
    assert result.returncode == 0, result.stderr
    found = duties(result.stdout)
    assert len(found) == 8
    assert found[2] == duty
    assert found[:2] + found[3:] == pytest.approx([30, 35, 45, 50, 55, 60, 65], abs=2e-3)


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("damage", ["no_wave", "garbled_wave", "no_log", "no_clock_to",
                                    "swapped_ends", "one_end_missing", "outside_run", "no_supply"])
def test_missing_or_garbled_input_fails(drift_run, damage):
    log = (drift_run / "run.log").read_text()
    if damage == "no_wave":
        (drift_run / "drift_clock_7.dat").unlink()
    elif damage == "garbled_wave":
        with open(drift_run / "drift_clock_7.dat", "a") as handle:
            handle.write("1.3e-07 x\n")
    elif damage == "no_log":
        (drift_run / "run.log").unlink()
    elif damage == "no_clock_to":
        log = log.replace(f"clock_to_7 = {STOP:.10e}\n", "")
    elif damage == "swapped_ends":
        log = log.replace(log_lines(7, 125, 1.62), log_lines(7, 125, 1.62, STOP, START))
    elif damage == "one_end_missing":
        log = log.replace(log_lines(7, 125, 1.62), log_lines(7, 125, 1.62, -1, STOP))
    elif damage == "outside_run":
        log = log.replace(log_lines(7, 125, 1.62), log_lines(7, 125, 1.62, START, 200e-9))
    else:
        log = log.replace("clock_vdd_7 = 1.62\n", "clock_vdd_7 = 0\n")
    if (drift_run / "run.log").exists():
        (drift_run / "run.log").write_text(log)
    result = run_script(drift_run)
    assert result.returncode == 1
    assert result.stderr.startswith("drift duty measurement failed: ")
    assert "duty_pct" not in result.stdout


import math

import numpy as np
import pytest

from powtick import startup
from powtick.measure import MeasureError, NotSettled, settle_time, startup_time

VDD = 1.8
MID = VDD / 2
EN_AT = 20.1e-9
END = 2.5e-6
PERIOD = 1 / 256e6
RAMP = [128e6 + 16e6 * k for k in range(8)]


# SIGNALS

def ring(first_rise, periods, end=END, step=20e-12):
    """Sine clock, flat at 0 V outside its cycles, rising through MID at first_rise and after each period.

    Returns the time, the value and the rising crossings that fall inside the signal.
    """
    periods = np.asarray(periods, dtype=float)
    rises = first_rise + np.concatenate([[0.0], np.cumsum(periods)])
    knots = np.concatenate([[rises[0] - periods[0] / 4], rises, [rises[-1] + 0.75 * periods[-1]]])
    phases = np.concatenate([[-0.25], np.arange(rises.size), [rises.size - 0.25]])
    time = np.linspace(0, end, int(round(end / step)) + 1)
    value = MID + MID * np.sin(2 * np.pi * np.interp(time, knots, phases))
    return time, value, rises[rises < end]


def hold_falling_at(time, at):
    """Hold high until at, then falling to 0 V over 1 ns, so that it crosses MID at at + 0.5 ns."""
    return np.interp(time, [at, at + 1e-9], [VDD, 0.0])


def settled_ring(first_rise, end=END):
    """Ring that settles after the eight cycles of RAMP and runs at 256 MHz to the end."""
    cycles = int((end - first_rise) / PERIOD) + 2
    return ring(first_rise, [1 / f for f in RAMP] + [PERIOD] * cycles, end)


# START-UP TIME

@pytest.mark.parametrize("level", [0.0, VDD])
def test_flat_clock_reads_the_run_from_start_to_end(level):
    time = np.linspace(0, END, 10001)
    value = np.full_like(time, level)
    assert startup_time(time, value, MID, EN_AT, 0.01) == pytest.approx(END - EN_AT, abs=1e-15)


def test_ring_that_starts_late_settles_after_its_ramp():
    time, value, rises = settled_ring(1.6e-6)
    assert rises[0] == pytest.approx(1.6e-6, abs=1e-15)
    settled = rises[8] - EN_AT
    assert settled == pytest.approx(1.6e-6 + sum(1 / f for f in RAMP) - EN_AT, abs=1e-15)
    assert startup_time(time, value, MID, EN_AT, 0.01) == pytest.approx(settled, abs=2e-12)
    # 240 MHz lies 6.25% below, so a 7% band settles one cycle earlier
    assert startup_time(time, value, MID, EN_AT, 0.07) == pytest.approx(rises[7] - EN_AT, abs=2e-12)


def test_ring_that_starts_early_agrees_with_settle_time():
    time, value, rises = settled_ring(300e-9)
    assert startup_time(time, value, MID, EN_AT, 0.01) == pytest.approx(rises[8] - EN_AT, abs=2e-12)
    assert settle_time(time, value, MID, EN_AT, 0.01) == pytest.approx(rises[8] - EN_AT, abs=2e-12)


def test_ring_that_stops_before_the_end_reads_as_not_started():
    time, value, rises = ring(100e-9, [PERIOD] * 256)
    assert rises[-1] == pytest.approx(1.1e-6, abs=1e-15)
    assert startup_time(time, value, MID, EN_AT, 0.01) == pytest.approx(END - EN_AT, abs=1e-15)


def test_ring_still_slowing_at_the_end_reads_as_not_started():
    time, value, _ = ring(1.6e-6, [1 / f for f in np.linspace(256e6, 128e6, 200)])
    assert startup_time(time, value, MID, EN_AT, 0.01) == pytest.approx(END - EN_AT, abs=1e-15)


def test_too_few_cycles_read_as_not_started():
    time, value, _ = ring(2.45e-6, [PERIOD] * 30)
    assert startup_time(time, value, MID, EN_AT, 0.01) == pytest.approx(END - EN_AT, abs=1e-15)


def test_settle_time_still_refuses_a_flat_clock():
    time = np.linspace(0, END, 1001)
    with pytest.raises(NotSettled):
        settle_time(time, np.zeros_like(time), MID, EN_AT, 0.01)
    assert issubclass(NotSettled, MeasureError)


@pytest.mark.parametrize("start, rel_tol", [(-1e-9, 0.01), (END, 0.01), (EN_AT, 0), (EN_AT, -0.01)])
def test_startup_time_bad_arguments(start, rel_tol):
    time, value, _ = settled_ring(300e-9)
    with pytest.raises(MeasureError):
        startup_time(time, value, MID, start, rel_tol)


def test_startup_time_bad_signal():
    time = np.linspace(0, END, 101)
    with pytest.raises(MeasureError):
        startup_time(time, np.zeros(100), MID, EN_AT, 0.01)
    value = np.zeros_like(time)
    value[50] = math.nan
    with pytest.raises(MeasureError):
        startup_time(time, value, MID, EN_AT, 0.01)


# FIGURES OF ONE RUN

def test_figures_of_a_ring_that_never_starts():
    time = np.linspace(0, END, 10001)
    result = startup.figures(time, np.zeros_like(time), hold_falling_at(time, 500e-9), VDD, EN_AT)
    assert result["release_ns"] == pytest.approx(480.4, abs=1e-6)
    assert result["first_edge_ns"] == pytest.approx((END - 500.5e-9) * 1e9, abs=1e-6)
    assert result["startup_us"] == pytest.approx((END - EN_AT) * 1e6, abs=1e-9)
    assert result["startup_us"] > 2


def test_figures_of_a_ring_that_starts_late():
    time, clk, rises = settled_ring(1.6e-6)
    result = startup.figures(time, clk, hold_falling_at(time, 500e-9), VDD, EN_AT)
    assert result["release_ns"] == pytest.approx(480.4, abs=1e-6)
    assert result["first_edge_ns"] == pytest.approx(1099.5, abs=1e-3)
    assert result["startup_us"] == pytest.approx((rises[8] - EN_AT) * 1e6, abs=2e-6)


def test_figures_of_a_ring_that_starts_at_release():
    time, clk, rises = settled_ring(503.5e-9)
    result = startup.figures(time, clk, hold_falling_at(time, 500e-9), VDD, EN_AT)
    assert result["first_edge_ns"] == pytest.approx(3.0, abs=1e-3)
    assert result["startup_us"] == pytest.approx((rises[8] - EN_AT) * 1e6, abs=2e-6)


def test_figures_without_a_release_count_from_en():
    time = np.linspace(0, END, 10001)
    result = startup.figures(time, np.zeros_like(time), np.full_like(time, VDD), VDD, EN_AT)
    assert result["release_ns"] == pytest.approx((END - EN_AT) * 1e9, abs=1e-6)
    assert result["first_edge_ns"] == pytest.approx((END - EN_AT) * 1e9, abs=1e-6)
    assert result["startup_us"] == pytest.approx((END - EN_AT) * 1e6, abs=1e-9)


def test_figures_refuse_garbled_runs():
    time = np.linspace(0, END, 101)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        startup.figures(time, flat[:-1], flat, VDD, EN_AT)
    with pytest.raises(MeasureError):
        startup.figures(time, flat, flat[:-1], VDD, EN_AT)
    with pytest.raises(MeasureError):
        startup.figures(time, flat, flat, VDD, END + 1e-9)
    with pytest.raises(MeasureError):
        startup.figures(time, flat, flat, 0.0, EN_AT)

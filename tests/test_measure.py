import math

import numpy as np
import pytest

from powtick.measure import (
    MeasureError,
    count_from_bits,
    crossings,
    duty_pct,
    first_edge,
    frequency,
    load_wrdata,
    settle_time,
    trial_frequencies,
    worst,
)

PERIOD = 1 / 256e6
EDGE = 100e-12
MID = 0.9


# SIGNALS

def square(duty, cycles=40, step=10e-12):
    """Trapezoid clock from 0 to 1.8 V with linear edges, so its 50% points are exact."""
    time = np.arange(0, cycles * PERIOD, step)
    knots = [0, EDGE, duty * PERIOD, duty * PERIOD + EDGE, PERIOD]
    value = np.interp(time % PERIOD, knots, [0, 1.8, 1.8, 0, 0])
    return time, value


def chirp(periods, step=5e-12, lead=1e-9):
    """Sine whose phase passes each whole cycle at the given rising edge times."""
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    knots = np.concatenate([[-periods[0]], rises, [rises[-1] + periods[-1]]])
    time = np.arange(-lead, rises[-1] + periods[-1] / 2, step)
    phase = np.interp(time, knots, np.arange(-1, len(periods) + 2))
    return time, MID + MID * np.sin(2 * np.pi * phase), rises


# EDGES

def test_crossings_square():
    time, value = square(0.3)
    rise = crossings(time, value, MID, "rise")
    fall = crossings(time, value, MID, "fall")
    assert len(rise) == len(fall) == 40
    assert rise[:3] == pytest.approx(EDGE / 2 + PERIOD * np.arange(3), abs=1e-15)
    assert fall[:3] == pytest.approx(0.3 * PERIOD + EDGE / 2 + PERIOD * np.arange(3), abs=1e-15)


def test_crossings_on_sample():
    time = np.arange(5.0)
    assert list(crossings(time, [0, 0.9, 1.8, 0.9, 0], MID, "rise")) == [1.0]
    assert list(crossings(time, [0, 0.9, 1.8, 0.9, 0], MID, "fall")) == [3.0]
    assert crossings(time, [0, 0.9, 0, 0.9, 0], MID, "rise").size == 0
    assert list(crossings(time, [0, 0, 1.8, 1.8, 0], MID, "rise")) == [1.5]
    assert list(crossings(time, [1.8, 1.8, 0, 0, 1.8], MID, "fall")) == [1.5]


@pytest.mark.parametrize("edge", ["up", "Rise", "", None])
def test_crossings_bad_edge(edge):
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, edge)


def test_crossings_bad_arrays():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, math.nan, 1], 0.5, "rise")


def test_first_edge():
    time, value = square(0.3)
    assert first_edge(time, value, MID, 0) == pytest.approx(EDGE / 2, abs=1e-15)
    assert first_edge(time, value, MID, EDGE / 2) == pytest.approx(PERIOD + EDGE / 2, abs=1e-15)
    assert first_edge(time, value, MID, 0.1 * PERIOD) == pytest.approx(PERIOD + EDGE / 2, abs=1e-15)
    with pytest.raises(MeasureError):
        first_edge(time, value, MID, time[-1])
    with pytest.raises(MeasureError):
        first_edge(time, np.zeros_like(time), MID, 0)


# FREQUENCY AND DUTY

def test_frequency_square():
    time, value = square(0.3)
    assert frequency(time, value, MID) == pytest.approx(256e6, rel=1e-9)


def test_frequency_sine():
    time = np.arange(0, 2e-6, 50e-12)
    value = MID + MID * np.sin(2 * np.pi * 10e6 * time)
    assert frequency(time, value, MID) == pytest.approx(10e6, rel=1e-6)


def test_frequency_window():
    time, value, rises = chirp([1 / 128e6] * 20 + [1 / 256e6] * 30)
    assert frequency(time, value, MID, stop=rises[20] + 0.1e-9) == pytest.approx(128e6, rel=1e-4)
    assert frequency(time, value, MID, start=rises[20] - 0.1e-9) == pytest.approx(256e6, rel=1e-4)
    assert frequency(time, value, MID) == pytest.approx(50 / (20 / 128e6 + 30 / 256e6), rel=1e-4)


def test_duty_square():
    time, value = square(0.3)
    assert duty_pct(time, value, MID) == pytest.approx(30.0, abs=1e-6)
    assert duty_pct(time, value, MID, start=5 * PERIOD, stop=12 * PERIOD) == pytest.approx(30.0, abs=1e-6)
    time, value = square(0.7)
    assert duty_pct(time, value, MID) == pytest.approx(70.0, abs=1e-6)


def test_duty_sine():
    # high for a third of each cycle above half the amplitude
    time = np.arange(0, 2e-6, 50e-12)
    value = MID + MID * np.sin(2 * np.pi * 10e6 * time)
    assert duty_pct(time, value, 1.35) == pytest.approx(100 / 3, abs=1e-3)


@pytest.mark.parametrize("measure", [frequency, duty_pct])
def test_too_few_edges(measure):
    time, value = square(0.3)
    with pytest.raises(MeasureError):
        measure(time, np.full_like(time, 1.8), MID)
    with pytest.raises(MeasureError):
        measure(time, value, MID, start=2.1 * PERIOD, stop=2.9 * PERIOD)
    with pytest.raises(MeasureError):
        measure(time, value, 2.0)


# SETTLING

RAMP = [128e6 + 16e6 * k for k in range(8)]


def test_settle_time():
    time, value, rises = chirp([1 / f for f in RAMP + [256e6] * 40])
    start = -0.5e-9
    assert rises[8] == pytest.approx(sum(1 / f for f in RAMP))
    assert settle_time(time, value, MID, start, 0.01) == pytest.approx(rises[8] - start, abs=2e-12)
    # 240 MHz lies 6.25% below, so a 7% band settles one cycle earlier
    assert settle_time(time, value, MID, start, 0.07) == pytest.approx(rises[7] - start, abs=2e-12)
    assert settle_time(time, value, MID, 20e-9, 0.01) == pytest.approx(rises[8] - 20e-9, abs=2e-12)


def test_settle_time_already_settled():
    time, value, rises = chirp([PERIOD] * 30)
    assert settle_time(time, value, MID, -0.5e-9, 0.01) == pytest.approx(0.5e-9, abs=2e-12)


def test_settle_time_failures():
    time, value, _ = chirp([1 / f for f in np.linspace(128e6, 256e6, 48)])
    with pytest.raises(MeasureError):
        settle_time(time, value, MID, 0, 0.01)
    time, value, _ = chirp([PERIOD] * 12)
    with pytest.raises(MeasureError):
        settle_time(time, value, MID, -0.5e-9, 0.01)
    time, value, _ = chirp([PERIOD] * 30)
    with pytest.raises(MeasureError):
        settle_time(time, value, MID, -0.5e-9, 0)


# BITS AND SELECTION

def test_count_from_bits():
    assert count_from_bits([1.8, 1.8, 0.0, 0.0], high=1.8) == 3
    assert count_from_bits([0.0, 0.0, 1.8, 1.8], high=1.8) == 12
    assert count_from_bits([0, 1, 1]) == 6
    assert count_from_bits([0.35, 1.45, 1.98], high=1.8) == 6
    assert count_from_bits([0.0], high=1.8) == 0


@pytest.mark.parametrize(
    "bits, high",
    [([], 1.8), ([1.8, 0.9], 1.8), ([0.37], 1.8), ([1.43], 1.8), ([math.nan], 1.8), ([0.5], 1.0)],
)
def test_count_from_bits_invalid(bits, high):
    with pytest.raises(MeasureError):
        count_from_bits(bits, high=high)


def test_worst():
    assert worst([3, -7, 5], key=abs) == -7
    assert worst([5, -7, 3], key=abs) == -7
    rows = [{"corner": "ss", "error": 0.4}, {"corner": "ff", "error": 1.2}]
    assert worst(rows, key=lambda row: row["error"])["corner"] == "ff"
    assert worst(rows[::-1], key=lambda row: row["error"])["corner"] == "ff"
    with pytest.raises(MeasureError):
        worst([], key=abs)
    with pytest.raises(MeasureError):
        worst([1.0, math.nan], key=float)


# WAVEFORM FILES

def test_load_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " 0.0e+00  1.0e-01  0.0e+00  1.7e+00 \n"
        " 1.0e-10  2.0e-01  1.0e-10  1.6e+00 \n"
        " 2.0e-10 -3.0e-01  2.0e-10  1.5e+00 \n"
    )
    time, waves = load_wrdata(path, ["v(outp)", "v(outn)"])
    assert list(time) == [0.0, 1e-10, 2e-10]
    assert list(waves) == ["v(outp)", "v(outn)"]
    assert list(waves["v(outp)"]) == [0.1, 0.2, -0.3]
    assert list(waves["v(outn)"]) == [1.7, 1.6, 1.5]


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        "0 1 0 2\n",
        "0 1 0 2\n1 x 1 2\n",
        "0 1 0 2\n1 nan 1 2\n",
        "0 1 0 2\n1 -inf 1 2\n",
        "0 1 0 2\n1 1_0 1 2\n",
        "0 1 0 2\n1 1e999 1 2\n",
        "0 1 0 2\n1 1 1\n",
        "0 1 0 2\n1 1 1 2 5\n",
        "0 1 0\n1 1 1\n",
        "0 1 0 2 0 3\n1 1 1 2 1 3\n",
        "0 1 0 2\n0 1 0 2\n",
        "0 1 0 2\n2 1 2 2\n1 1 1 2\n",
        "0 1 0 2\n1 1 1.5 2\n",
    ],
)
def test_load_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_wrdata(path, ["a", "b"])


def test_load_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "absent.txt", ["a"])
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, [])
    assert issubclass(MeasureError, ValueError)


# TRIAL LINES

def test_trial_lines_in_hertz_by_code():
    text = "trial 256 freq_mhz 2.5e+08\nother line\ntrial 128 freq_mhz 2.75e8\ntrial 256 freq_mhz 2.5e8\n"
    assert trial_frequencies(text, "log") == {256: 250e6, 128: 275e6}


@pytest.mark.parametrize("text", ["", "trial 256 freq_mhz 250.0\n", "trial 256 freq_mhz 0\n",
                                  "trial 256 freq_mhz x2.5e8\n", "trial 512 freq_mhz 2.5e8\n",
                                  "trial 256 freq_mhz 2.5e8\ntrial 256 freq_mhz 2.6e8\n"])
def test_trial_lines_that_are_missing_garbled_or_in_megahertz_fail(text):
    with pytest.raises(MeasureError):
        trial_frequencies(text, "log")

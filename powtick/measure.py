import math
import re

import numpy as np


class MeasureError(ValueError):
    """A waveform or reading that cannot give a valid measurement."""


class NotSettled(MeasureError):
    """A clock with too few cycles, or still moving at the end of the signal."""


_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# WAVEFORM FILES

def load_wrdata(path, names):
    """Read an ngspice wrdata file holding one (time, value) column pair per name.

    Returns (time, {name: values}).
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"duplicate vector names in {names}")
    columns = 2 * len(names)

    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    # parse rows
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise MeasureError(
                f"{path}, line {number}: {len(tokens)} columns, expected {columns} "
                f"for {len(names)} vectors"
            )
        for token in tokens:
            if not _NUMBER.fullmatch(token):
                raise MeasureError(f"{path}, line {number}: not a number: {token!r}")
        rows.append([float(token) for token in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of floating-point range")

    # check time columns
    time = data[:, 0]
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: time column of {name} differs from the first")
    steps = np.diff(time)
    if np.any(steps <= 0):
        line = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: time not strictly increasing at data row {line}")

    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# EDGES

def _check_signal(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time {time.shape} and value {value.shape} must be equal 1-D arrays")
    if time.size < 2:
        raise MeasureError("signal has fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("signal contains NaN or infinite samples")
    return time, value


def crossings(time, value, level, edge):
    """Interpolated times at which value crosses level upward ("rise") or downward ("fall")."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _check_signal(time, value)

    # A sample exactly on the level keeps the previous side, so a signal that
    # only touches the level gives no edge and a crossing through a sample on
    # the level is placed at that sample.
    offset = value - level
    placed = np.flatnonzero(offset != 0)
    side = np.sign(offset[placed])
    change = np.flatnonzero(side[1:] != side[:-1])
    wanted = side[change + 1] > 0 if edge == "rise" else side[change + 1] < 0
    before = placed[change[wanted]]
    after = before + 1

    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def _window(edges, start, stop):
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    return edges[(edges >= low) & (edges <= high)]


def _rising_in_window(time, value, level, start, stop):
    rising = _window(crossings(time, value, level, "rise"), start, stop)
    if rising.size < 2:
        raise MeasureError(
            f"{rising.size} rising crossings of {level} in [{start}, {stop}], at least 2 needed"
        )
    return rising


# CLOCK MEASUREMENTS

def frequency(time, value, level, start=None, stop=None):
    """Mean frequency in Hz between the first and last rising crossings in [start, stop]."""
    rising = _rising_in_window(time, value, level, start, stop)
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty_pct(time, value, level, start=None, stop=None):
    """Mean high time in percent over the whole periods inside [start, stop]."""
    rising = _rising_in_window(time, value, level, start, stop)
    falling = crossings(time, value, level, "fall")

    # Edges alternate, so exactly one fall lies inside every whole period.
    first_fall = falling[np.searchsorted(falling, rising[:-1], side="right")]
    high = np.sum(first_fall - rising[:-1])
    return 100.0 * high / (rising[-1] - rising[0])


def first_edge(time, value, level, after):
    """Time of the first rising crossing strictly later than after."""
    rising = crossings(time, value, level, "rise")
    later = rising[rising > after]
    if later.size == 0:
        raise MeasureError(f"no rising crossing of {level} after {after}")
    return later[0]


def settle_time(time, value, level, start, rel_tol):
    """Time from start to the rising crossing after which every cycle stays within rel_tol.

    The final frequency is the mean over the last quarter of the rising
    crossings after start, which must span at least 4 cycles.
    """
    if not rel_tol > 0:
        raise MeasureError(f"rel_tol must be positive, not {rel_tol}")
    rising = _window(crossings(time, value, level, "rise"), start, None)
    return _settled(rising, rel_tol)[0] - start


def _settled(rising, rel_tol):
    """(first rising crossing of the settled clock, final frequency), or NotSettled."""

    # final frequency
    quarter = rising.size // 4
    if quarter < 5:
        raise NotSettled(
            f"{rising.size} rising crossings, the last quarter holds "
            f"{max(quarter - 1, 0)} cycles, at least 4 needed"
        )
    tail = rising[-quarter:]
    final = (quarter - 1) / (tail[-1] - tail[0])

    # last cycle out of tolerance
    cycle = 1.0 / np.diff(rising)
    outside = np.flatnonzero(np.abs(cycle - final) > rel_tol * final)
    if outside.size == 0:
        return rising[0], final
    last = outside[-1]
    if last == cycle.size - 1:
        raise NotSettled(f"last cycle is {cycle[-1]:.6g} Hz, not within {rel_tol} of {final:.6g} Hz")
    return rising[last + 1], final


def startup_time(time, value, level, start, rel_tol):
    """Time from start until the clock settles as in settle_time, or to the end of the signal.

    A clock that has not started, has not settled, or has stopped for more
    than two final periods by the end of the signal gets the time from start
    to its end, so that a ring that never runs reads as slow, not as missing.
    """
    if not rel_tol > 0:
        raise MeasureError(f"rel_tol must be positive, not {rel_tol}")
    time, value = _check_signal(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the signal [{time[0]}, {time[-1]})")
    rising = _window(crossings(time, value, level, "rise"), start, None)

    try:
        settled, final = _settled(rising, rel_tol)
    except NotSettled:
        return time[-1] - start
    if time[-1] - rising[-1] > 2 / final:
        return time[-1] - start
    return settled - start


# TRIAL LINES
# The trim, sweep and range benches print each counted code as 'trial CODE freq_mhz HZ'

FREQUENCY_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIAL_LINE = re.compile(rf"^trial (\d+) freq_mhz ({FREQUENCY_NUMBER})\s*$")


def hertz(text, source):
    """A frequency printed in Hz; a value below 1 MHz was printed in MHz or is a stopped ring."""
    value = float(text)
    if not value >= 1e6:
        raise MeasureError(f"{source}: {text} reads as {value / 1e6:g} MHz; these lines print Hz")
    return value


def trial_frequencies(text, source):
    """{code: Hz} from a log's trial lines; a code printed twice must agree."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trial "):
            continue
        match = TRIAL_LINE.match(line)
        if match is None:
            raise MeasureError(f"{source}: cannot read {line.strip()!r}")
        code = int(match.group(1))
        if code > 511:
            raise MeasureError(f"{source}: code {code} is outside 0 to 511")
        value = hertz(match.group(2), source)
        if code in found and found[code] != value:
            raise MeasureError(f"{source}: code {code} printed as {found[code]} and {value} Hz")
        found[code] = value
    if not found:
        raise MeasureError(f"{source}: no trial lines")
    return found


# DIGITAL READOUT

def count_from_bits(bits, high=1.0):
    """Unsigned integer from bit values, least significant first, read against high / 2."""
    values = [float(bit) for bit in bits]
    if not values:
        raise MeasureError("no bits given")
    if not high > 0:
        raise MeasureError(f"high level must be positive, not {high}")

    count = 0
    for index, bit in enumerate(values):
        if not math.isfinite(bit) or 0.2 * high < bit < 0.8 * high:
            raise MeasureError(f"bit {index} is {bit}, neither low nor high against {high}")
        if bit >= 0.8 * high:
            count |= 1 << index
    return count


# SELECTION

def worst(values, key):
    """Entry with the largest key(entry); the first one wins a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")

    best = None
    for index, entry in enumerate(values):
        score = key(entry)
        if score != score:
            raise MeasureError(f"key of {entry!r} is NaN")
        if index == 0 or score > best_score:
            best, best_score = entry, score
    return best

"""Settings and results of the production trim on transistors."""

import re

from powtick.spice import SpiceError

F_TARGET = 256e6
PRESCALE = 4
F_REF_RANGE = (1e6, 20e6)     # the logic bench's REF range
TARGET_ROUNDING = 1e-3        # a fifth of a fine step
CORNERS = ("tt", "ss", "ff")

# LENGTH AND CPU TIME OF A RUN
CPU_S_PER_NS = 0.24           # whole macro with the logic in d_cosim, at tt
EXPECTED_WINDOWS = 10
# REF cycles that each window takes beyond its own length for settling, issue and
# the synchronisers: 17.2 us a window at 160 cycles of 10 MHz
WINDOW_EXTRA_CYCLES = 12
START_DELAY = 50e-9           # REF's first edge
START_EDGE = 5                # REF periods from there to START

WINDOW_LINE = re.compile(r"^TRIM WINDOW ([0-9.]+) (\d+) (\d+)\s*$", re.M)
DONE_LINE = re.compile(r"^TRIM DONE ([0-9.]+) (\d+) (\d+)\s*$", re.M)
TRIM_LINE = re.compile(r"^TRIM .*$", re.M)


def settings(fref_text, win_text):
    """REF frequency, window length and TARGET, or ValueError with the reason."""
    try:
        f_ref = float(fref_text)
    except (TypeError, ValueError):
        raise ValueError(f"FREF={fref_text!r} is not a frequency in Hz") from None
    if not F_REF_RANGE[0] <= f_ref <= F_REF_RANGE[1]:
        raise ValueError(f"FREF={fref_text}: the reference must lie between 1 and 20 MHz")
    try:
        cycles = float(win_text)
    except (TypeError, ValueError):
        cycles = None
    if cycles is None or not cycles.is_integer():
        raise ValueError(f"WIN_CYCLES={win_text!r} is not a whole number of REF cycles")
    win_cycles = int(cycles)
    if not 1 <= win_cycles <= 255:
        raise ValueError(f"WIN_CYCLES={win_cycles}: the window pins take 1 to 255")
    exact = F_TARGET * win_cycles / (PRESCALE * f_ref)
    target = round(exact)
    if not 1 <= target <= 4095:
        raise ValueError(f"TARGET {exact:.1f} does not fit the 12-bit count")
    if abs(target - exact) > TARGET_ROUNDING * exact:
        raise ValueError(f"TARGET {exact:.3f} is not a whole count, so the trim would aim "
                         f"{abs(target - exact) / exact * 100:.2f}% off 256 MHz; "
                         "choose WIN_CYCLES so that 64e6 * WIN_CYCLES / FREF is whole")
    return f_ref, win_cycles, target


def expected_run_s(f_ref, win_cycles):
    """Length of the macro's transient for a search of about EXPECTED_WINDOWS windows."""
    cycles = START_EDGE + EXPECTED_WINDOWS * (win_cycles + WINDOW_EXTRA_CYCLES)
    return START_DELAY + cycles / f_ref


def expected_cpu_s(f_ref, win_cycles):
    return expected_run_s(f_ref, win_cycles) * 1e9 * CPU_S_PER_NS


def windows_from_log(log_text):
    """(time ns, code, count) of each window, and (time ns, code) of DONE or None.

    Every line that the logic begins with TRIM must be one of the two kinds.
    """
    for line in TRIM_LINE.findall(log_text):
        if not (WINDOW_LINE.fullmatch(line) or DONE_LINE.fullmatch(line)):
            raise SpiceError(f"unread line from the trim logic: {line!r}")
    windows = [(float(time), int(code), int(count)) for time, code, count in WINDOW_LINE.findall(log_text)]
    done = DONE_LINE.findall(log_text)
    if len(done) > 1:
        raise SpiceError(f"the logic reported DONE {len(done)} times")
    finished = (float(done[0][0]), int(done[0][1])) if done else None
    return windows, finished


def chosen_window(windows, finished, target):
    """The window of the code that DONE reports, checked to be a least |COUNT - TARGET|."""
    if not windows:
        raise SpiceError("no window ended")
    if finished is None:
        raise SpiceError(f"the search did not finish: {len(windows)} windows ended and DONE never rose")
    code = finished[1]
    counted = [window for window in windows if window[1] == code]
    if not counted:
        raise SpiceError(f"DONE chose code {code}, which no window counted")
    if len(counted) > 1:
        raise SpiceError(f"code {code} was counted {len(counted)} times")
    best = min(windows, key=lambda window: abs(window[2] - target))
    if abs(best[2] - target) < abs(counted[0][2] - target):
        raise SpiceError(f"DONE chose code {code} (count {counted[0][2]}), but code {best[1]} "
                         f"counted {best[2]}, nearer {target}")
    return counted[0]


def count_frequency(count, f_ref, win_cycles):
    """The ring's frequency that a window's count stands for."""
    return count * PRESCALE * f_ref / win_cycles

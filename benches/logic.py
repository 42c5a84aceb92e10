"""The trim search in Icarus on model parts and on the drawn core's code tables, and the reset test."""

import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from powtick import icarus, post, spice  # noqa: E402

RTL = ["rtl/powtick_sync.sv", "rtl/powtick_counter.sv", "rtl/powtick_window.sv",
       "rtl/powtick_logic.sv", "rtl/powtick_search.sv", "rtl/powtick_trim.sv"]
SEARCH_SOURCES = ["benches/logic_tb.sv"] + RTL
RESET_SOURCES = ["benches/logic_reset_tb.sv"] + RTL

CODES = 512
FINE_CODES = 16
PRESCALE = 4
F_TARGET = 256e6
F_REF = 10e6
WIN_CYCLES = 160
TARGET = 1024
SHORT_SLACK_COUNTS = 2

CODE_TABLES = ROOT / "tests" / "cases"
TABLE_CORNERS = ("tt", "ss", "ff")
TABLE_PLACES = 16
TABLE_SEED = 40

RESULT = re.compile(r"^RESULT (\d+) (\d+) (\d+) ([01]) (\d+)$", re.M)
WINDOW = re.compile(r"^WINDOW (\d+) (\d+) (\S+)$", re.M)
FAIL = re.compile(r"^FAIL (.*)$", re.M)
RESET = re.compile(r"^RESET (\d+) (\d+)$", re.M)


class LogicError(spice.SpiceError):
    pass


@dataclass
class Case:
    name: str
    freqs: list
    seed: int
    f_ref: float = F_REF
    win_cycles: int = WIN_CYCLES
    target: int = TARGET
    short_window: bool = False
    wanted: list = field(default_factory=list)   # (description, test of the part) that the case exists for
    place: str = ""                               # where a part from a code table puts 256 MHz


@dataclass
class Outcome:
    code: int
    count: int
    windows: list
    finished: bool
    failures: list


# FREQUENCY TABLE

def checked(freqs):
    """The 512 frequencies as floats; a wrong length or a negative or non-finite value raises."""
    freqs = [float(value) for value in freqs]
    if len(freqs) != CODES:
        raise ValueError(f"a part needs {CODES} frequencies, not {len(freqs)}")
    bad = [index for index, value in enumerate(freqs) if not math.isfinite(value) or value < 0]
    if bad:
        raise ValueError(f"frequency {freqs[bad[0]]!r} at code {bad[0]} is not a frequency")
    return freqs


def half_periods_fs(freqs):
    """Half periods of the divided clock in femtoseconds, 0 where the ring is stopped."""
    return [0 if value == 0 else round(PRESCALE / (2 * value) * 1e15) for value in checked(freqs)]


def write_table(path, freqs):
    Path(path).write_text("".join(f"{value:016x}\n" for value in half_periods_fs(freqs)))


def best_code(freqs):
    """The code nearest 256 MHz, or None when no code runs."""
    freqs = checked(freqs)
    running = [index for index in range(CODES) if freqs[index] > 0]
    if not running:
        return None
    return min(running, key=lambda index: (abs(freqs[index] - F_TARGET), index))


def fine_step(freqs, code):
    """Mean fine step, as a ratio above 1, over the 16 codes of code's coarse setting."""
    low = code - code % FINE_CODES
    fastest, slowest = freqs[low], freqs[low + FINE_CODES - 1]
    if fastest <= 0 or slowest <= 0 or fastest <= slowest:
        raise ValueError(f"no fine step at coarse {low // FINE_CODES}: {fastest:.6g} to {slowest:.6g} Hz")
    return (fastest / slowest) ** (1 / (FINE_CODES - 1))


def steps_apart(freqs, chosen, best):
    """Distance of chosen from best in fine steps of the best code's coarse setting.

    A stopped chosen code has no frequency, so its distance is taken in codes.
    """
    freqs = checked(freqs)
    if freqs[chosen] == 0:
        return float(abs(chosen - best))
    return abs(math.log(freqs[chosen] / freqs[best])) / math.log(fine_step(freqs, best))


def ideal_windows(freqs, f_ref=F_REF, win_cycles=WIN_CYCLES, target=TARGET):
    """The search's (code, count) windows on unquantized counts, for checking what a case exercises."""
    freqs = checked(freqs)
    scale = win_cycles / f_ref / PRESCALE
    windows = []
    decided = 0
    for bit in reversed(range(9)):
        trial = decided | 1 << bit
        windows.append((trial, freqs[trial] * scale))
        if freqs[trial] * scale > target:
            decided = trial
    for step in (-1, 0, 1):
        neighbour = min(max(decided + step, 0), CODES - 1)
        if neighbour not in [code for code, _ in windows]:
            windows.append((neighbour, freqs[neighbour] * scale))
    return windows


# CODE TABLES

def read_code_table(path):
    """The 512 frequencies of a table written by tools/code_tables.py, in code order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LogicError(f"code table {path} cannot be read: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != "code,freq_hz":
        raise LogicError(f"code table {path} has no header line code,freq_hz")
    freqs = {}
    for line in lines[1:]:
        match = re.fullmatch(r"(\d+),([0-9.eE+-]+)", line)
        try:
            code, value = int(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise LogicError(f"code table {path} has a bad line {line!r}") from None
        if code >= CODES or code in freqs or not math.isfinite(value) or value < 0:
            raise LogicError(f"code table {path} has a bad line {line!r}")
        freqs[code] = value
    if len(freqs) != CODES:
        raise LogicError(f"code table {path} has {len(freqs)} codes, not {CODES}")
    stopped = [code for code in range(CODES) if freqs[code] == 0]
    if stopped:
        raise LogicError(f"code table {path} holds code {stopped[0]}, which does not run")
    return checked([freqs[code] for code in range(CODES)])


def table_coarse(freqs):
    """The coarse step that 256 MHz falls in: the last coarse code whose FINE 0 runs above it."""
    above = [coarse for coarse in range(CODES // FINE_CODES - 1) if freqs[coarse * FINE_CODES] > F_TARGET]
    return above[-1] if above else 0


def table_places(freqs, places=TABLE_PLACES):
    """(coarse, fraction, part): the table scaled so that 256 MHz falls at evenly spaced
    fractions, in log frequency, of the step from FINE 0 of coarse to FINE 0 of the next."""
    freqs = checked(freqs)
    coarse = table_coarse(freqs)
    upper, lower = freqs[coarse * FINE_CODES], freqs[(coarse + 1) * FINE_CODES]
    if not upper > lower > 0:
        raise ValueError(f"no coarse step from {coarse} to {coarse + 1}: {upper:.6g} to {lower:.6g} Hz")
    scaled = []
    for index in range(places):
        fraction = (index + 0.5) / places
        at = upper * (lower / upper) ** fraction
        scaled.append((coarse, fraction, [value * F_TARGET / at for value in freqs]))
    return scaled


def table_cases(folder=CODE_TABLES):
    found = []
    for corner in TABLE_CORNERS:
        freqs = read_code_table(Path(folder) / f"code_table_{corner}.csv")
        for index, (coarse, fraction, part) in enumerate(table_places(freqs)):
            place = f"256 MHz at {fraction:.3f} of coarse {coarse} to {coarse + 1}"
            found.append(Case(f"table_{corner}_{index}", part, TABLE_SEED + len(found), place=place))
    return found


def error_pct(freqs, code):
    return 100 * abs(freqs[code] - F_TARGET) / F_TARGET


# CASES

POPULATION_SEED = 7


def scaled_part(model, f_fastest, coarse_pct, fine_pct, code, freq):
    """A synthetic part whose fastest frequency is moved until code runs at freq."""
    for _ in range(4):
        freqs = checked(model.code_frequencies(model.synthetic_part(f_fastest, coarse_pct, fine_pct)))
        if freqs[code] <= 0:
            raise ValueError(f"code {code} of the synthetic part does not run")
        if abs(freqs[code] / freq - 1) < 1e-7:
            return freqs
        f_fastest *= freq / freqs[code]
    raise ValueError(f"the synthetic part does not bring code {code} to {freq / 1e6:.4f} MHz")


def cases():
    try:
        from powtick import model
    except ImportError as error:
        raise LogicError(f"the error model cannot be imported: {error}") from None

    def part(f_fastest, coarse_pct, fine_pct):
        return checked(model.code_frequencies(model.synthetic_part(f_fastest, coarse_pct, fine_pct)))

    def interior(freqs):
        return best_code(freqs) not in (None, 0, CODES - 1)

    def last_trial_best(freqs):
        windows = ideal_windows(freqs)
        kept = min(windows, key=lambda window: abs(window[1] - TARGET))[0]
        return windows[8][0] == best_code(freqs) == kept

    on_code = 12 * FINE_CODES + 7
    # The sequence of the design review's last-window case, FINE 4 at +0.55% and FINE 5 at -0.05%
    last_trial = 10 * FINE_CODES + 5
    return [
        # Code 0,0 frequency, coarse range and fine step of each corner's schematic at 27 C,
        # with the coarse steps made equal
        Case("tt", part(345.7e6, 2.34, 0.63), 11, wanted=[("an interior best code", interior)]),
        Case("ss", part(274.0e6, 2.35, 0.69), 12, wanted=[("an interior best code", interior)]),
        Case("ff", part(446.6e6, 2.34, 0.55), 13, wanted=[("an interior best code", interior)]),
        Case("coarse_4_5_fine_0_43", part(600e6, 4.5, 0.43), 14,
             wanted=[("an interior best code", interior)]),
        Case("best_code_0", part(250e6, 2.2, 0.65), 15,
             wanted=[("best code 0", lambda freqs: best_code(freqs) == 0)]),
        Case("best_code_511", part(700e6, 2.2, 0.5), 16,
             wanted=[("best code 511", lambda freqs: best_code(freqs) == CODES - 1)]),
        Case("stopped_ring", [0.0] * CODES, 17),
        Case("last_fine_trial_best", scaled_part(model, 370e6, 3.5, 0.6, last_trial, F_TARGET * 0.9995), 18,
             wanted=[("the last fine trial as the best code", last_trial_best)]),
        # A fine range below the coarse step, so that no other code comes near the exact one
        Case("on_code", scaled_part(model, 600e6, 4.5, 0.28, on_code, F_TARGET), 19,
             wanted=[(f"code {on_code} at 256 MHz", lambda freqs: best_code(freqs) == on_code)]),
        # The slowest code divides to 34 MHz against a 20 MHz REF
        Case("ref_20_mhz", part(300e6, 2.2, 0.6), 20, f_ref=20e6, target=512,
             wanted=[("an interior best code", interior)]),
        Case("short_window", part(345.7e6, 2.34, 0.63), 21, win_cycles=16, target=102, short_window=True),
    ] + [
        # Each corner's nominal part and eight drawn parts of the model's population, at the
        # production trim's 27 C and 1.8 V
        Case(f"model_{corner}", checked(model.code_frequencies(model.corner_part(corner))), 22 + index)
        for index, corner in enumerate(("tt", "ss", "ff"))
    ] + [
        Case(f"population_{index}", checked(model.code_frequencies(drawn)), 30 + index)
        for index, drawn in enumerate(model.draw_parts(8, POPULATION_SEED))
    ] + table_cases()


# ICARUS

def run_vvp(image, arguments, folder):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode} on {Path(image).name}: {text.strip()[-400:]}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(ERROR|error|Error)", line)]
    if errors:
        raise LogicError(f"{Path(image).name} reported '{errors[0].strip()}'")
    return text


def parse_search(text):
    """The outcome that logic_tb printed; anything short of one whole result raises."""
    results = RESULT.findall(text)
    if len(results) != 1:
        raise LogicError(f"expected one RESULT line from the search bench, found {len(results)}")
    code, count, windows, finished, failed = (int(value) for value in results[0])
    failures = FAIL.findall(text)
    if len(failures) != failed:
        raise LogicError(f"the search bench counted {failed} failures but printed {len(failures)}")
    if code >= CODES or count >= 4096:
        raise LogicError(f"code {code} or count {count} is out of range")
    listed = [(int(code), int(count), float(expected)) for code, count, expected in WINDOW.findall(text)]
    if len(listed) != windows:
        raise LogicError(f"the search bench counted {windows} windows but printed {len(listed)}")
    return Outcome(code, count, listed, finished == 1, failures)


def parse_reset(text):
    """(unknown output bits, outputs away from their reset values) from logic_reset_tb."""
    results = RESET.findall(text)
    if len(results) != 1:
        raise LogicError(f"expected one RESET line from the reset bench, found {len(results)}")
    unknowns, wrong = (int(value) for value in results[0])
    if len(FAIL.findall(text)) != wrong:
        raise LogicError("the reset bench's failure count does not match its FAIL lines")
    return unknowns, wrong


def run_case(case, image, folder):
    table = Path(folder) / f"{case.name}.hex"
    write_table(table, case.freqs)
    ref_half_fs = round(0.5 / case.f_ref * 1e15)
    arguments = [f"+table={table.name}", f"+ref_half_fs={ref_half_fs}", f"+win_cycles={case.win_cycles}",
                 f"+target={case.target}", f"+seed={case.seed}"]
    text = run_vvp(image, arguments, folder)
    (Path(folder) / f"{case.name}.log").write_text(text)
    return parse_search(text)


# JUDGEMENT

def judge(case, outcome):
    """(misses, distance in fine steps or None) of one case."""
    misses = [f"bench check: {message}" for message in outcome.failures]
    if not outcome.finished and not outcome.failures:
        misses.append("the search did not finish")
    for description, test in case.wanted:
        if not test(case.freqs):
            misses.append(f"the part does not have {description}")

    best = best_code(case.freqs)
    if best is None or not outcome.finished or case.place:
        return misses, None

    # At 16 cycles one count is 1%, more than a fine step, so the short window is judged in counts
    if case.short_window:
        scale = case.win_cycles / case.f_ref / PRESCALE
        nearest = min(abs(value * scale - case.target) for value in case.freqs)
        chosen = abs(case.freqs[outcome.code] * scale - case.target)
        if chosen > nearest + SHORT_SLACK_COUNTS:
            misses.append(f"code {outcome.code} is {chosen:.2f} counts from target, the nearest code {nearest:.2f}")
        return misses, None

    # Round-off leaves an adjacent code a hair over one step
    distance = steps_apart(case.freqs, outcome.code, best)
    if distance > 1 + 1e-9:
        misses.append(f"code {outcome.code} is {distance:.2f} fine steps from the best code {best}")
    return misses, distance


def summary(judged):
    """(failures, worst distance in fine steps or None) over the (misses, distance) of every case."""
    failures = sum(len(misses) for misses, _ in judged)
    distances = [distance for _, distance in judged if distance is not None]
    return failures, max(distances) if distances else None


def main():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        search_image = icarus.build_image(folder / "logic_tb.vvp", SEARCH_SOURCES)
        reset_image = icarus.build_image(folder / "logic_reset_tb.vvp", RESET_SOURCES)

        judged = []
        table_errors = []
        for case in cases():
            outcome = run_case(case, search_image, folder)
            misses, distance = judge(case, outcome)
            judged.append((misses, distance))
            best = best_code(case.freqs)
            if case.place:
                # A search that never ended leaves no chosen code, which reads as 100%
                error = error_pct(case.freqs, outcome.code) if outcome.finished else 100.0
                table_errors.append(error)
                shown = f"{case.place}, {error:.3f}% off 256 MHz against {error_pct(case.freqs, best):.3f}% at best"
            else:
                shown = ("no" if distance is None else f"{distance:.2f}") + " fine steps"
            print(f"case {case.name}: code {outcome.code}, best {best}, "
                  f"{len(outcome.windows)} windows, {shown}, {'FAIL' if misses else 'pass'}")
            for miss in misses:
                print(f"  miss: {miss}")

        unknowns, wrong = parse_reset(run_vvp(reset_image, [], folder))
        print(f"reset test: {unknowns} unknown output bits, {wrong} failed checks")

    failures, worst = summary(judged)
    if worst is None:
        raise LogicError("no case had a running best code")
    print(f"failures = {failures + wrong}")
    print(f"search_error_lsb = {worst:.3f}")
    print(f"reset_unknowns = {unknowns}")
    for error in table_errors:
        print(f"table_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "logic bench"))

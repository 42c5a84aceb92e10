"""Frequency and duty cycle at CLK over the interval that the deck printed."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powtick import measure, post  # noqa: E402


def main():
    vdd = post.supply()
    start = post.printed("clock_from")
    stop = post.printed("clock_to")
    time, waves = post.vectors("clock.dat", ["clk"])
    clk = waves["clk"]

    # A deck that found no clock prints -1 for both ends. The ring has stopped,
    # so CLK reads as its last level (0% or 100% duty) rather than as no figure.
    if start < 0 and stop < 0:
        print(f"duty_pct = {100.0 if clk[-1] > vdd / 2 else 0.0:.3f}")
        print("clk_freq_mhz = 0.0000")
        return 0
    if not 0 <= start < stop:
        raise measure.MeasureError(f"clock interval [{start}, {stop}] is not a run's interval")

    print(f"duty_pct = {measure.duty_pct(time, clk, vdd / 2, start, stop):.3f}")
    print(f"clk_freq_mhz = {measure.frequency(time, clk, vdd / 2, start, stop) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "clock measurement"))

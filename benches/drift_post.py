"""Duty cycle at CLK at each of the drift deck's supply and temperature points."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powtick import measure, post  # noqa: E402

# The deck's points after the trim itself, numbered as in its loop
POINTS = range(2, 10)
ROUNDING = 1e-4  # of the interval's end, above the deck's printed digits


def point_duty(time, clk, vdd, start, stop):
    """Duty in percent over [start, stop] at vdd / 2.

    The deck prints -1 for both ends when the point's ring did not run. CLK then
    reads as its last level (0% or 100%), so the point fails rather than drops out.
    """
    if start < 0 and stop < 0:
        return 100.0 if clk[-1] > vdd / 2 else 0.0
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"clock interval [{start}, {stop}] is not inside the run "
                                   f"[{time[0]}, {time[-1]}]")

    # The deck prints each end to five or six digits, which can leave it a few ps
    # inside the edge that it names, so the interval is widened by far less than a period.
    slack = ROUNDING * stop
    return measure.duty_pct(time, clk, vdd / 2, start - slack, stop + slack)


def main():
    results = []
    for point in POINTS:
        temp = post.printed(f"clock_temp_{point}")
        vdd = post.printed(f"clock_vdd_{point}")
        if not vdd > 0:
            raise measure.MeasureError(f"point {point}: supply {vdd} V is not positive")
        start = post.printed(f"clock_from_{point}")
        stop = post.printed(f"clock_to_{point}")
        time, waves = post.vectors(f"drift_clock_{point}.dat", ["clk"])
        results.append((temp, vdd, point_duty(time, waves["clk"], vdd, start, stop)))

    # Printed only once every point has been read, so a failure leaves no figure
    for temp, vdd, duty in results:
        print(f"duty temp {temp:g} vdd {vdd:g} duty_pct {duty:.3f}")
        print(f"duty_pct = {duty:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "drift duty measurement"))

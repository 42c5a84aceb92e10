"""Start-up figures of one run from EN: hold release, first edge and settling."""

import numpy as np

from powtick import measure

SETTLE_TOL = 0.01


def figures(time, clk, hold, vdd, enable_at):
    """release_ns, first_edge_ns and startup_us of one run, as the startup bench prints them.

    A ring that never starts or settles reads as the run's length from EN, and a
    missing edge or release as the time to the run's end, so every figure fails
    rather than going missing.
    """
    if not vdd > 0:
        raise measure.MeasureError(f"supply must be positive, not {vdd}")
    level = vdd / 2
    falls = measure.crossings(time, hold, level, "fall")
    rises = measure.crossings(time, clk, level, "rise")
    end = float(np.asarray(time, dtype=float)[-1])
    if not time[0] <= enable_at < end:
        raise measure.MeasureError(f"EN at {enable_at} lies outside the run [{time[0]}, {end}]")

    # HOLD RELEASE
    # Without a release the first edge counts from EN
    falls = falls[falls > enable_at]
    if falls.size:
        released_at = falls[0]
        release_ns = (released_at - enable_at) * 1e9
    else:
        released_at = enable_at
        release_ns = (end - enable_at) * 1e9

    # FIRST EDGE AND SETTLING
    rises = rises[rises > released_at]
    first = rises[0] if rises.size else end
    settle = measure.startup_time(time, clk, level, enable_at, SETTLE_TOL)
    return {"release_ns": release_ns,
            "first_edge_ns": (first - released_at) * 1e9,
            "startup_us": settle * 1e6}

"""Frequency and duty cycle at CLK over the interval that the deck printed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powtick import measure, spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    start = spice.printed(log, "clock_from")
    stop = spice.printed(log, "clock_to")
    time, waves = measure.load_wrdata(folder / "clock.dat", ["clk"])
    print(f"duty_pct = {measure.duty_pct(time, waves['clk'], vdd / 2, start, stop):.3f}")
    print(f"clk_freq_mhz = {measure.frequency(time, waves['clk'], vdd / 2, start, stop) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, spice.SpiceError, measure.MeasureError) as error:
        print(f"clock measurement failed: {error}", file=sys.stderr)
        sys.exit(1)

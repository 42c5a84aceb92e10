"""Plots frequency against coarse code at FINE 0 and 15 from a sweep bench log."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRIAL = re.compile(r"^trial (\d+) freq_mhz ([-+0-9.eE]+)\s*$")


def read_sweep(log_path):
    """Returns {code: MHz} for every window that the sweep printed."""
    freqs = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = TRIAL.match(line)
        if match:
            freqs[int(match.group(1))] = float(match.group(2)) / 1e6
    if len(freqs) != 64:
        raise ValueError(f"{log_path}: expected 64 sweep windows, found {len(freqs)}")
    return freqs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    freqs = read_sweep(args.log)

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for fine, style in ((0, "o-"), (15, "s-")):
        codes = list(range(32))
        values = [freqs[code * 16 + fine] for code in codes]
        axes.plot(codes, values, style, markersize=3, label=f"FINE = {fine}")
    axes.axhline(256, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency at CLK (MHz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Start-up time and first edge from the startup deck's two runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powtick import measure, spice  # noqa: E402

CODES = [0, 31]


def one_run(path, vdd, enable_at):
    time, waves = measure.load_wrdata(path, ["clk", "hold"])
    level = vdd / 2
    release = measure.crossings(time, waves["hold"], level, "fall")
    if len(release) == 0:
        raise measure.MeasureError(f"{path.name}: the start-up hold never released")
    first = measure.first_edge(time, waves["clk"], level, after=release[0])
    settle = measure.settle_time(time, waves["clk"], level, start=enable_at, rel_tol=0.01)
    return {"release_ns": (release[0] - enable_at) * 1e9,
            "first_edge_ns": (first - release[0]) * 1e9,
            "startup_us": settle * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    enable_at = spice.printed((folder / "run.log").read_text(errors="replace"), "en_at")
    results = {code: one_run(folder / f"startup_code{code}.dat", vdd, enable_at) for code in CODES}
    for code, result in results.items():
        for name, value in result.items():
            print(f"{name}_code{code} = {value:.4f}")
    for name in ("startup_us", "first_edge_ns"):
        worst = measure.worst(list(results.values()), key=lambda result: result[name])
        print(f"{name} = {worst[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, spice.SpiceError, measure.MeasureError) as error:
        print(f"start-up measurement failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Start-up time and first edge from the startup deck's two runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powtick import measure, post, startup  # noqa: E402

CODES = [0, 31]


def main():
    vdd = post.supply()
    enable_at = post.printed("en_at")
    results = {}
    for code in CODES:
        time, waves = post.vectors(f"startup_code{code}.dat", ["clk", "hold"])
        results[code] = startup.figures(time, waves["clk"], waves["hold"], vdd, enable_at)

    for code, result in results.items():
        for name, value in result.items():
            print(f"{name}_code{code} = {value:.4f}")
    for name in ("startup_us", "first_edge_ns"):
        worst = measure.worst(list(results.values()), key=lambda result: result[name])
        print(f"{name} = {worst[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(post.run(main, "start-up measurement"))

"""Crossing times of each phase edge, against the phase's own 50% point, from the clk_edges bench."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, falling_edges, read  # noqa: E402

LEVELS = (0.9, 0.7, 0.5, 0.3, 0.1)
EDGES = (("p2e", "fall"), ("p2", "fall"), ("p2b", "rise"), ("p1e", "rise"), ("p1", "rise"), ("p1b", "fall"),
         ("p1e", "fall"), ("p1", "fall"), ("p1b", "rise"), ("p2e", "rise"), ("p2", "rise"), ("p2b", "fall"))


def crossings(time, signal, level, direction):
    return falling_edges(time, signal if direction == "fall" else -signal, level if direction == "fall" else -level)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = read(folder / "clk.txt", [f"v({name})" for name in ("clk", "p1", "p1b", "p1e", "p2", "p2b", "p2e")])
    except MeasureError as error:
        print(f"clk_edges: {error}", file=sys.stderr)
        return 1
    time = wave["time"]
    vdd = np.max(wave["v(clk)"])

    # Take the last whole cycle, from the last rising CLK edge but one, in which each phase rises and falls once
    clk_rises = crossings(time, wave["v(clk)"], 0.5 * vdd, "rise")
    start = clk_rises[-2]
    print(f"clk_edges: crossings at {', '.join(f'{level:.0%}' for level in LEVELS)} of VDD, in ns after CLK rises")
    for name, direction in EDGES:
        signal = wave[f"v({name})"]
        times = []
        for level in LEVELS:
            found = crossings(time, signal, level * vdd, direction)
            found = found[found > start]
            times.append((found[0] - start) * 1e9 if len(found) else float("nan"))
        key = f"{name}_{direction}"
        print(f"{key}_ns = " + " ".join(f"{value:.3f}" for value in times))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

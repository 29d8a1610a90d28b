"""Time points of a filter transient against the clock phase."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, read  # noqa: E402


def histogram(time, period, first, last, bin_s=1e-9):
    """Points a cycle in each bin of the clock phase, over cycles first to last (CLK rises at whole cycles)."""
    inside = (time >= first * period) & (time < last * period)
    phase = np.mod(time[inside], period)
    bins = int(round(period / bin_s))
    counts, _ = np.histogram(phase, bins=bins, range=(0.0, period))
    return counts / (last - first)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file of the run, with its time column")
    parser.add_argument("--fclk", type=float, default=10e6)
    parser.add_argument("--cycles", type=int, nargs=2, default=(20, 40), metavar=("FIRST", "LAST"))
    parser.add_argument("--bin", type=float, default=1.0, help="bin width in ns")
    arguments = parser.parse_args()

    try:
        time = read(arguments.waveform, [])["time"]
    except MeasureError as error:
        print(f"time_points: {error}", file=sys.stderr)
        return 1
    period = 1 / arguments.fclk
    first, last = arguments.cycles
    if last * period > time[-1] or first >= last:
        print(f"time_points: the run ends at {time[-1] / period:.2f} cycles", file=sys.stderr)
        return 1

    # Count the points of each cycle, then their spread over the phase
    per_cycle = histogram(time, period, first, last, arguments.bin * 1e-9)
    print(f"points = {len(time)}")
    print(f"cycles = {time[-1] / period:.2f}")
    print(f"points_per_cycle = {per_cycle.sum():.1f} (cycles {first} to {last})")
    for index, count in enumerate(per_cycle):
        start = index * arguments.bin
        print(f"{start:6.1f} ns {count:7.2f} {'#' * int(round(count))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Plot of the sampled step response against the difference equation."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .biquad import coefficients, ratios, response
from .samples import sampled
from .step import SETTLED_SAMPLES, find_step
from .waveform import MeasureError


def main(argv):
    if len(argv) != 3:
        print("usage: python -m measure.plot_step RUN_FOLDER PNG", file=sys.stderr)
        return 2
    found = sorted(Path(argv[1]).rglob("step.txt"))
    if not found:
        print(f"plot_step: no step.txt under {argv[1]}", file=sys.stderr)
        return 1
    try:
        x, y, period = sampled(found[0])
        a, b, c = coefficients(**ratios())
    except MeasureError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1
    print(f"plot_step: plotting {found[0]}")

    # Align both responses on the settled output before the step
    k = find_step(x)
    start = k - SETTLED_SAMPLES
    step = x[k] - x[k - 1]
    measured = (y[start:] - np.mean(y[start:k + 1])) / step
    expected = response(x[start:] - x[k - 1], a, b, c) / step
    cycles = np.arange(len(measured)) - SETTLED_SAMPLES

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    top.plot(cycles, expected, "-", color="0.6", label="difference equation")
    top.plot(cycles, measured, "o", markersize=3, label="transistor level, sampled")
    top.set_ylabel("output / step")
    top.legend()
    top.grid(alpha=0.3)
    bottom.plot(cycles, 100 * (measured - expected), "o-", markersize=3)
    bottom.set_ylabel("error (% of step)")
    bottom.set_xlabel("clock cycles after the step")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Step response, {found[0].parent.name}")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    print(f"plot_step: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

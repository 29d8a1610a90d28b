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


def responses(folder):
    """Cycles, measured and expected step response of a run folder, each as a share of the step."""
    found = sorted(Path(folder).rglob("step.txt"))
    if not found:
        raise MeasureError(f"no step.txt under {folder}")
    x, y, period = sampled(found[0])
    a, b, c = coefficients(**ratios())
    print(f"plot_step: plotting {found[0]}")

    # Align both responses on the settled output before the step
    k = find_step(x)
    start = k - SETTLED_SAMPLES
    step = x[k] - x[k - 1]
    measured = (y[start:] - np.mean(y[start:k + 1])) / step
    expected = response(x[start:] - x[k - 1], a, b, c) / step
    return np.arange(len(measured)) - SETTLED_SAMPLES, measured, expected


def main(argv):
    if len(argv) < 3:
        print("usage: python -m measure.plot_step PNG RUN_FOLDER[=LABEL] ...", file=sys.stderr)
        return 2
    runs = [(text.split("=", 1) + [Path(text).name])[:2] for text in argv[2:]]
    try:
        curves = [(label, *responses(folder)) for folder, label in runs]
    except MeasureError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1

    # One column for each run, the response above its error
    figure, axes = plt.subplots(2, len(curves), figsize=(6 * len(curves), 5), sharex=True, sharey="row",
                                height_ratios=[2, 1], squeeze=False)
    for column, (label, cycles, measured, expected) in enumerate(curves):
        top, bottom = axes[0][column], axes[1][column]
        top.plot(cycles, expected, "-", color="0.6", label="difference equation")
        top.plot(cycles, measured, "o", markersize=3, label="transistor level, sampled")
        top.set_title(label)
        top.grid(alpha=0.3)
        bottom.plot(cycles, 100 * (measured - expected), "o-", markersize=3)
        bottom.set_xlabel("clock cycles after the step")
        bottom.grid(alpha=0.3)
    axes[0][0].set_ylabel("output / step")
    axes[0][0].legend()
    axes[1][0].set_ylabel("error (% of step)")
    figure.tight_layout()
    figure.savefig(argv[1], dpi=80)
    print(f"plot_step: wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

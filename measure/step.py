"""Step-response error against the difference equation, f0 and offset."""

import os
import sys
from pathlib import Path

import numpy as np

from .biquad import coefficients, fit_f0, ratios, response
from .samples import sampled
from .waveform import MeasureError

# samples before the step that set the settled output
SETTLED_SAMPLES = 4


def find_step(x):
    """Index of the first sample that carries the step."""
    jumps = np.abs(np.diff(x))
    if jumps.max() < 1e-3:
        raise MeasureError("the input has no step")
    return int(np.argmax(jumps)) + 1


def evaluate(x, y, period, a, b, c):
    """Figures of one step response: err_pct, f0_khz, offset_mv, fit residual."""
    k = find_step(x)
    if k < SETTLED_SAMPLES + 1 or len(x) - k < 20:
        raise MeasureError(f"the step lies at sample {k} of {len(x)}: too few samples on one side")
    start = k - SETTLED_SAMPLES
    x0, y0 = x[k - 1], float(np.mean(y[start:k + 1]))
    step = x[k] - x0
    xm, ym = x[start:] - x0, y[start:] - y0
    error = np.max(np.abs(ym - response(xm, a, b, c))) / abs(step)
    figures = {"err_pct": 100 * error, "offset_mv": 1e3 * y0, "step_v": step, "samples_after_step": len(x) - k}
    f0, residual = fit_f0(xm, ym, period, step)
    figures |= {"f0_khz": f0 / 1e3, "fit_residual_pct": 100 * residual}
    return figures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"step: reading {folder / 'step.txt'}", file=sys.stderr)
        x, y, period = sampled(folder / "step.txt")
        a, b, c = coefficients(**ratios())
        print(f"step: {len(y)} samples, clock {1e-6 / period:.3f} MHz, a={a:.6f} b={b:.6f} c={c:.6f}", file=sys.stderr)
        figures = evaluate(x, y, period, a, b, c)
    except MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

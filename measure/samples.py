"""Output samples that the bench's ADC sampler holds, and the input that each one answers."""

import numpy as np

from .waveform import MeasureError, at, falling_edges, read

# the sampler opens 2 ns after SMP falls, and the bench's held output keeps that value from then on
HOLD_READ_S = 7e-9

# phi2 is the low part of the clock, so its middle lies about 0.74 of a period before the next SMP fall
PHI2_MIDDLE = 0.74


def sampled(path):
    """(x, y, period): x[n] is the differential input integrated in the phi2 before the n-th SMP fall, y[n] the
    differential output that the sampler holds after it."""
    wave = read(path, ["v(smp)", "v(heldp)", "v(heldn)", "v(inp)", "v(inn)"])
    time, smp = wave["time"], wave["v(smp)"]
    edges = falling_edges(time, smp, 0.5 * np.max(smp))
    if len(edges) < 8:
        raise MeasureError(f"{path}: only {len(edges)} SMP falling edges, too few to sample")
    period = float(np.median(np.diff(edges)))
    if np.max(np.abs(np.diff(edges) - period)) > 0.05 * period:
        raise MeasureError(f"{path}: SMP falling edges are not evenly spaced")
    edges = edges[(edges - PHI2_MIDDLE * period > time[0]) & (edges + HOLD_READ_S < time[-1])]
    y = at(time, wave["v(heldp)"] - wave["v(heldn)"], edges + HOLD_READ_S)
    x = at(time, wave["v(inp)"] - wave["v(inn)"], edges - PHI2_MIDDLE * period)
    return x, y, period

"""Output samples that the bench's ADC sampler holds, and the input that each one answers."""

import numpy as np

from .waveform import MeasureError, at, falling_edges, read

# the sampler opens 2 ns after SMP falls, and the bench's held output keeps that value from then on
HOLD_READ_S = 7e-9

# the applied input ahead of the source resistors, and the early phase whose fall ends CR1's phi2 charge
INPUT_COLUMNS = ["v(inp_src)", "v(inn_src)"]
BRANCH_OPEN = "v(xdut.xcore.p2e)"


def held(path, columns=()):
    """(wave, edges, y, period): the SMP falling edges that have a held output after them, that output, and the
    waveform with the named columns as well."""
    wave = read(path, ["v(smp)", "v(heldp)", "v(heldn)", *columns])
    time, smp = wave["time"], wave["v(smp)"]
    edges = falling_edges(time, smp, 0.5 * np.max(smp))
    if len(edges) < 8:
        raise MeasureError(f"{path}: only {len(edges)} SMP falling edges, too few to sample")
    period = float(np.median(np.diff(edges)))
    if np.max(np.abs(np.diff(edges) - period)) > 0.05 * period:
        raise MeasureError(f"{path}: SMP falling edges are not evenly spaced")
    edges = edges[edges + HOLD_READ_S < time[-1]]
    y = at(time, wave["v(heldp)"] - wave["v(heldn)"], edges + HOLD_READ_S)
    return wave, edges, y, period


def sampled(path):
    """(x, y, period): x[n] is the applied differential input when the input branch opened (P2E falling) in the
    phi2 before the n-th SMP fall, y[n] the differential output that the sampler holds after it.

    The input is read ahead of the source resistors, because the pins carry the input branch's kick while P2 and
    P2E switch, and at 20 MHz a pin read in phi2 lands on it."""
    wave, edges, y, period = held(path, [*INPUT_COLUMNS, BRANCH_OPEN])
    time, branch = wave["time"], wave[BRANCH_OPEN]
    opens = falling_edges(time, branch, 0.5 * np.max(branch))
    if len(opens) < 2:
        raise MeasureError(f"{path}: {BRANCH_OPEN} never falls, so the input branch never opens")
    index = np.searchsorted(opens, edges) - 1
    first = np.nonzero(index >= 0)[0]
    if first.size == 0:
        raise MeasureError(f"{path}: no {BRANCH_OPEN} fall before an SMP fall")
    edges, y, index = edges[first[0]:], y[first[0]:], index[first[0]:]
    lead = edges - opens[index]
    if np.any(lead <= 0) or np.any(lead >= period):
        raise MeasureError(f"{path}: the input branch does not open once in every period before SMP falls")
    applied = wave[INPUT_COLUMNS[0]] - wave[INPUT_COLUMNS[1]]
    x = at(time, applied, opens[index])
    return x, y, period

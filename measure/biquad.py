"""The charge-balance biquad's difference equation, its coefficients and a second-order fit."""

import re
from pathlib import Path

import numpy as np

from .waveform import MeasureError

# cap_cmim nominal density in the kit's model card (cmim_core: CJ and CJSW)
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

# largest fit residual, as a share of the step, that still counts as a second-order response
FIT_RESIDUAL_LIMIT = 0.01

# one unit of an array: xcip_3, xcr1n_f and so on
_CAP = re.compile(r"(?im)^x(ci|cr[1-4])([pn])_\w+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s*\$.*)?$")


def capacitance(width_um, length_um):
    return AREA_F_PER_UM2 * width_um * length_um + EDGE_F_PER_UM * 2 * (width_um + length_um)


def capacitor_sizes(root="."):
    """{(name, half): [(width_um, length_um) of each unit]} of both integrators' networks, CI named ci1 and ci2."""
    sizes = {}
    for stage in (1, 2):
        path = Path(root, "cells", f"hq_sc{stage}.spice")
        if not path.is_file():
            raise MeasureError(f"{path}: no such schematic")
        for name, half, width, length in _CAP.findall(path.read_text()):
            key = "ci%d" % stage if name.lower() == "ci" else name.lower()
            sizes.setdefault((key, half.lower()), []).append((float(width), float(length)))
    return sizes


def ratios(root="."):
    """a1 to a4 from the integrators' capacitor sizes, each half of a differential pair averaged."""
    sizes = {}
    for (key, _), units in capacitor_sizes(root).items():
        sizes.setdefault(key, []).append(sum(capacitance(*unit) for unit in units))
    wanted = ["ci1", "ci2", "cr1", "cr2", "cr3", "cr4"]
    if any(len(sizes.get(key, [])) != 2 for key in wanted):
        raise MeasureError(f"expected a p and an n capacitor for each of {', '.join(wanted)}, found {sorted(sizes)}")
    value = {key: float(np.mean(sizes[key])) for key in wanted}
    return {"a1": value["cr1"] / value["ci1"], "a4": value["cr4"] / value["ci1"],
            "a2": value["cr2"] / value["ci2"], "a3": value["cr3"] / value["ci2"]}


def coefficients(a1, a2, a3, a4):
    """(a, b, c) of H(z) = -c z^-1 / (z^-2 - a z^-1 + b)."""
    return 2 + a3 - a2 * a4, 1 + a3, a1 * a2


def response(x, a, b, c):
    """v_o2,n = (a/b) v_o2,n-1 - (1/b) v_o2,n-2 - (c/b) v_i,n-1, run from zero state."""
    y = np.zeros(len(x))
    for n in range(1, len(x)):
        y[n] = (a * y[n - 1] - (y[n - 2] if n > 1 else 0.0) - c * x[n - 1]) / b
    return y


def pole_coefficients(f0, q, period):
    """(a, b, c) for poles mapped exactly by z = exp(sT) and unity DC gain."""
    s = 2 * np.pi * f0 * complex(-1 / (2 * q), np.sqrt(1 - 1 / (4 * q * q)))
    z = np.exp(s * period)
    b = 1 / abs(z) ** 2
    a = 2 * b * z.real
    return a, b, 1 - a + b


def fit_f0(x, y, period, step):
    """f0 of y[n] = al y[n-1] + be y[n-2] + ga x[n-1], fitted by least squares. Refuses a response that isn't that."""
    rows = np.column_stack([y[1:-1], y[:-2], x[1:-1]])
    target = y[2:]
    solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
    residual = np.max(np.abs(rows @ solution - target)) / abs(step)
    if residual > FIT_RESIDUAL_LIMIT:
        raise MeasureError(f"fit residual {100 * residual:.2f}% of step: the response is not the second-order one "
                           "(a sample lead or lag, or a broken circuit), so it gives no f0")
    alpha, beta = solution[0], solution[1]
    poles = np.roots([1.0, -alpha, -beta])
    if np.any(np.abs(poles) >= 1) or np.any(np.abs(poles) <= 0):
        raise MeasureError(f"fitted poles {poles} are not those of a stable low-pass")
    return float(np.max(np.abs(np.log(poles.astype(complex)))) / (2 * np.pi * period)), float(residual)

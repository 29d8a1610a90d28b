"""Capacitor mismatch Monte Carlo of the difference equation."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .biquad import capacitance, capacitor_sizes, coefficients, ratios, response
from .step import evaluate
from .waveform import MeasureError

# cap_cmim in the kit's mismatch library: 1% / sqrt(area in um2) for each instance
SIGMA_PER_SQRT_UM2 = 0.01

# as the step bench: 10 MHz, 0.3 V step with 26 samples before it and 40 after
PERIOD = 100e-9
STEP_V = 0.3
SAMPLES_BEFORE = 26
SAMPLES_AFTER = 40

STEP_LIMIT_PCT = 0.5
DRAWS = 10000
SEED = 20240
MISMATCH_SAMPLES = 6

NAMES = ["ci1", "cr1", "cr4", "ci2", "cr2", "cr3"]


def instances(root="."):
    """{(name, half): [(width_um, length_um) of each unit]} of every capacitor of both integrators."""
    sizes = capacitor_sizes(root)
    wanted = [(name, half) for name in NAMES for half in "pn"]
    missing = [f"{name}{half}" for name, half in wanted if (name, half) not in sizes]
    if missing:
        raise MeasureError(f"no capacitor found for {', '.join(missing)}")
    return {key: sizes[key] for key in wanted}


def draw(sizes, draws, rng, scale=1.0):
    """{(name, half): capacitance of each draw}, every unit of an array drawn on its own."""
    values = {}
    for key, units in sizes.items():
        values[key] = np.zeros(draws)
        for width, length in units:
            sigma = scale * SIGMA_PER_SQRT_UM2 / np.sqrt(width * length)
            values[key] += capacitance(width, length) * (1 + sigma * rng.standard_normal(draws))
    return values


def half_coefficients(values, half):
    """(a, b, c) of one half's difference equation, one entry for each draw."""
    a1 = values[("cr1", half)] / values[("ci1", half)]
    a4 = values[("cr4", half)] / values[("ci1", half)]
    a2 = values[("cr2", half)] / values[("ci2", half)]
    a3 = values[("cr3", half)] / values[("ci2", half)]
    return coefficients(a1, a2, a3, a4)


def half_responses(x, a, b, c):
    """biquad.response for every draw at once: rows are draws."""
    y = np.zeros((len(a), len(x)))
    for n in range(1, len(x)):
        earlier = y[:, n - 2] if n > 1 else 0.0
        y[:, n] = (a * y[:, n - 1] - earlier - c * x[n - 1]) / b
    return y


def differential_responses(x, values):
    """Sampled differential step response VO2 = OUTP - OUTN of each mismatched draw.

    Every capacitor of a half stays in that half: INP reaches VO1P through CR1P, VO1P reaches OUTP through CR2P
    into CI2P, and OUTP returns to VO1P through CR4P, with CR3P across CI2P. Each half therefore runs its own
    difference equation with its own ratios (a1 = CR1/CI1 and so on, both from that half), driven by its half of
    the input, +x/2 on the P half and -x/2 on the N half, and the differential response is the P output less the
    N output. The OTAs are ideal, with both virtual grounds at one voltage and the output common mode held by the
    common-mode feedback. The two halves then couple only through the OTA's input common mode, which a mismatch
    moves by the mismatch times the signal, and its effect on the differential output is of second order in the
    mismatch, so it is left out. With equal halves the result is exactly the nominal difference equation.
    """
    positive = half_responses(0.5 * x, *half_coefficients(values, "p"))
    negative = half_responses(-0.5 * x, *half_coefficients(values, "n"))
    return positive - negative


def step_input():
    x = np.zeros(SAMPLES_BEFORE + SAMPLES_AFTER)
    x[SAMPLES_BEFORE:] = STEP_V
    return x


def run(draws=DRAWS, seed=SEED, scale=1.0, root="."):
    """Step error and f0 of each draw, judged as the transistor run is, against the nominal equation."""
    sizes = instances(root)
    rng = np.random.default_rng(seed)
    values = draw(sizes, draws, rng, scale)
    nominal = coefficients(**ratios(root))
    x = step_input()
    y = differential_responses(x, values)
    errors = np.full(draws, np.nan)
    f0 = np.full(draws, np.nan)
    for index in range(draws):
        try:
            figures = evaluate(x, y[index], PERIOD, *nominal)
        except MeasureError:
            continue
        errors[index], f0[index] = figures["err_pct"], figures["f0_khz"]
    return errors, f0


def nominal_f0(root="."):
    a, b, c = coefficients(**ratios(root))
    x = step_input()
    return evaluate(x, response(x, a, b, c), PERIOD, a, b, c)["f0_khz"]


def summary(errors, f0, root="."):
    """Figures of one Monte Carlo run; a draw that gives no figure counts as a miss."""
    judged = ~np.isnan(errors)
    within = float(np.mean(np.where(judged, errors, np.inf) <= STEP_LIMIT_PCT))
    fitted = f0[~np.isnan(f0)]
    if len(fitted) < 2:
        raise MeasureError(f"only {len(fitted)} of {len(f0)} draws gave an f0")
    return {
        "draws": len(errors),
        "unjudged_draws": int(np.sum(~judged)),
        "within_limit_pct": 100 * within,
        "six_samples_within_pct": 100 * within ** MISMATCH_SAMPLES,
        "err_mean_pct": float(np.nanmean(errors)),
        "err_sigma_pct": float(np.nanstd(errors)),
        "err_max_pct": float(np.nanmax(errors)),
        "f0_nominal_khz": nominal_f0(root),
        "f0_mean_khz": float(np.mean(fitted)),
        "f0_sigma_khz": float(np.std(fitted)),
        "f0_min_khz": float(np.min(fitted)),
        "f0_max_khz": float(np.max(fitted)),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.montecarlo")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--scale", type=float, default=1.0, help="multiplies the kit's sigma")
    parser.add_argument("--output", help="file for the figures, as well as standard output")
    parser.add_argument("--root", default=".")
    options = parser.parse_args(argv[1:])
    print(f"montecarlo: {options.draws} draws, seed {options.seed}, sigma x{options.scale:g}", file=sys.stderr)
    try:
        errors, f0 = run(options.draws, options.seed, options.scale, options.root)
        figures = summary(errors, f0, options.root)
    except MeasureError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    lines = [f"# cap_cmim mismatch on each capacitor of both integrators, {options.draws} draws, step error against "
             f"the nominal difference equation (limit {STEP_LIMIT_PCT}%)", f"seed = {options.seed}",
             f"sigma_scale = {options.scale:g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    print("\n".join(lines))
    if options.output:
        Path(options.output).parent.mkdir(parents=True, exist_ok=True)
        Path(options.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Tests of the capacitor mismatch Monte Carlo."""

from pathlib import Path

import numpy as np
import pytest

from measure import biquad, montecarlo, step
from measure.waveform import MeasureError

ROOT = Path(__file__).parent.parent
DRAWS = 400


def test_zero_sigma_gives_the_nominal_response():
    print("zero sigma against the nominal difference equation")
    errors, f0 = montecarlo.run(draws=20, scale=0.0, root=ROOT)
    a, b, c = biquad.coefficients(**biquad.ratios(ROOT))
    x = montecarlo.step_input()
    nominal = step.evaluate(x, biquad.response(x, a, b, c), montecarlo.PERIOD, a, b, c)
    assert np.all(errors == 0)
    assert np.all(f0 == nominal["f0_khz"])


def test_equal_halves_cancel_exactly():
    print("equal halves give the nominal response sample for sample")
    sizes = montecarlo.instances(ROOT)
    values = montecarlo.draw(sizes, 3, np.random.default_rng(1), scale=0.0)
    x = montecarlo.step_input()
    y = montecarlo.differential_responses(x, values)
    expected = biquad.response(x, *biquad.coefficients(**biquad.ratios(ROOT)))
    assert np.array_equal(y[0], expected)


@pytest.mark.parametrize("scale", [10, 100])
def test_spread_scales_with_sigma(scale):
    print(f"sigma x{scale} against the kit's sigma")
    errors, f0 = montecarlo.run(draws=DRAWS, scale=1.0, root=ROOT)
    scaled_errors, scaled_f0 = montecarlo.run(draws=DRAWS, scale=float(scale), root=ROOT)
    assert not np.any(np.isnan(scaled_f0))
    assert np.std(scaled_f0) / np.std(f0) == pytest.approx(scale, rel=0.1)
    assert np.mean(scaled_errors) / np.mean(errors) == pytest.approx(scale, rel=0.1)


def test_fixed_seed_repeats():
    print("one seed twice, then another seed")
    first = montecarlo.run(draws=50, seed=7, root=ROOT)
    again = montecarlo.run(draws=50, seed=7, root=ROOT)
    other = montecarlo.run(draws=50, seed=8, root=ROOT)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


def test_mismatch_of_one_half_moves_the_response():
    print("CR3P 1% high alone")
    sizes = montecarlo.instances(ROOT)
    values = montecarlo.draw(sizes, 1, np.random.default_rng(1), scale=0.0)
    values[("cr3", "p")] = values[("cr3", "p")] * 1.01
    x = montecarlo.step_input()
    y = montecarlo.differential_responses(x, values)[0]
    a, b, c = biquad.coefficients(**biquad.ratios(ROOT))
    figures = step.evaluate(x, y, montecarlo.PERIOD, a, b, c)
    # Half the input sees a 1% higher a3, so the error lies between zero and that of a3 1% high on both halves.
    both = step.evaluate(x, biquad.response(x, *biquad.coefficients(**(biquad.ratios(ROOT) | {
        "a3": 1.01 * biquad.ratios(ROOT)["a3"]}))), montecarlo.PERIOD, a, b, c)
    assert 0.3 * both["err_pct"] < figures["err_pct"] < 0.7 * both["err_pct"]


def test_missing_schematic_fails(tmp_path):
    print("no integrator schematics")
    with pytest.raises(MeasureError):
        montecarlo.instances(tmp_path)


def test_schematic_without_a_half_fails(tmp_path):
    print("an integrator schematic without CR3N")
    (tmp_path / "cells").mkdir()
    for stage in (1, 2):
        text = (ROOT / "cells" / f"hq_sc{stage}.spice").read_text()
        lines = [line for line in text.splitlines() if not line.lower().startswith("xcr3n_")]
        (tmp_path / "cells" / f"hq_sc{stage}.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="cr3n"):
        montecarlo.instances(tmp_path)

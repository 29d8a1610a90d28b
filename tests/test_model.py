"""Tests of the real-number model against the difference equation, in Icarus."""

import re
from pathlib import Path

import numpy as np
import pytest

from measure import biquad, model, step
from measure.waveform import MeasureError

PERIOD = 100e-9
ROOT = Path(__file__).parent.parent
RATIOS = {name.upper(): value for name, value in biquad.ratios(ROOT).items()}
COEFFICIENTS = biquad.coefficients(**biquad.ratios(ROOT))

# typical block figures, close to the schematic's at tt
TYPICAL = {"GAIN_OTA1": 2300.0, "GAIN_OTA2": 2300.0, "GAIN_LEVEL_OTA1": 2150.0, "GAIN_LEVEL_OTA2": 2150.0,
           "GAIN_LEVEL": 0.3,
           **{f"FC_OTA{ota}_PHI{phase}": 100e6 for ota in (1, 2) for phase in (1, 2)},
           **{f"SLEW_OTA{ota}_PHI{phase}": 200e6 for ota in (1, 2) for phase in (1, 2)},
           "USABLE_PHASE": 44e-9}


def step_input(length=60, at=12, height=0.3):
    x = np.zeros(length)
    x[at:] = height
    return x


def run(x, **changes):
    parameters = {**RATIOS, **TYPICAL, **changes}
    recorded, y = model.run(x, parameters)
    assert np.max(np.abs(recorded - x)) < 1e-12, "the model integrated another input"
    return y


def test_ideal_blocks_reproduce_the_difference_equation():
    print("ideal OTAs, step and seeded random input")
    generator = np.random.default_rng(7)
    for x in (step_input(), np.concatenate([np.zeros(4), generator.uniform(-0.35, 0.35, 200)])):
        y = run(x, **model.IDEAL)
        expected = biquad.response(x, *COEFFICIENTS)
        assert np.max(np.abs(y - expected)) < 1e-12


def test_ideal_model_reads_its_own_f0_and_no_error():
    print("ideal OTAs through the step measurement")
    x = step_input()
    figures = step.evaluate(x, run(x, **model.IDEAL), PERIOD, *COEFFICIENTS)
    assert figures["err_pct"] < 1e-9
    assert figures["f0_khz"] == pytest.approx(500, abs=0.5)


def test_finite_gain_of_1000_reads_0p30_percent():
    print("OTA gain 1000, settling and slew ideal")
    x = step_input()
    ideal = {name: value for name, value in model.IDEAL.items() if not name.startswith("GAIN")}
    y = run(x, GAIN_OTA1=1000.0, GAIN_OTA2=1000.0, GAIN_LEVEL_OTA1=1000.0, GAIN_LEVEL_OTA2=1000.0, **ideal)
    figures = step.evaluate(x, y, PERIOD, *COEFFICIENTS)
    assert figures["err_pct"] == pytest.approx(0.30, abs=0.005)


def test_settled_output_meets_the_charge_balance_with_the_gain_at_the_level():
    print("gain 1000 at VCM and 400 at 0.3 V, constant input, settling ideal")
    ideal = {name: value for name, value in model.IDEAL.items() if not name.startswith("GAIN")}
    gains = {"GAIN_OTA1": 1000.0, "GAIN_OTA2": 1000.0, "GAIN_LEVEL_OTA1": 400.0, "GAIN_LEVEL_OTA2": 400.0,
             "GAIN_LEVEL": 0.3}
    x = np.full(400, 0.3)
    y = run(x, **gains, **ideal)

    # Virtual ground that holds the output at v: the integral of the inverse gain, quadratic in the output
    def drive(v):
        return v / 1000.0 + (1 / 400.0 - 1 / 1000.0) * v ** 3 / (3 * 0.3 ** 2)

    # Solve both integrators' charge balances at DC: INT2's gives VO1 from VO2, and INT1's is bisected for VO2
    a1, a2, a3, a4 = (RATIOS[name] for name in ("A1", "A2", "A3", "A4"))

    def int1_residual(vo2):
        vo1 = (a3 * vo2 + (a2 + a3) * drive(vo2)) / a2
        return (a1 + a4) * drive(vo1) + a1 * 0.3 + a4 * vo2

    low, high = -1.0, 0.0
    for _ in range(200):
        vo2 = 0.5 * (low + high)
        low, high = (low, vo2) if int1_residual(vo2) > 0 else (vo2, high)
    print(f"settled {y[-1]:.9f} V, charge balance {vo2:.9f} V")
    assert y[-1] == pytest.approx(vo2, abs=1e-9)


def test_gain_falling_with_the_output_reads_a_larger_error():
    print("gain 2300 at VCM, 2300 and 1000 at 0.3 V")
    x = step_input()
    flat = step.evaluate(x, run(x, GAIN_LEVEL_OTA1=2300.0, GAIN_LEVEL_OTA2=2300.0), PERIOD, *COEFFICIENTS)
    falling = step.evaluate(x, run(x, GAIN_LEVEL_OTA1=1000.0, GAIN_LEVEL_OTA2=1000.0), PERIOD, *COEFFICIENTS)
    print(f"err_pct {flat['err_pct']:.4f}% flat, {falling['err_pct']:.4f}% falling")
    assert falling["err_pct"] > flat["err_pct"] + 0.02


def test_typical_blocks_read_below_the_budget():
    print("typical block figures")
    x = step_input()
    figures = step.evaluate(x, run(x), PERIOD, *COEFFICIENTS)
    assert 0.05 < figures["err_pct"] < 0.3
    assert figures["f0_khz"] == pytest.approx(500, abs=1)


def test_slow_crossover_reads_a_larger_error():
    print("20 MHz crossover in every loop")
    x = step_input()
    typical = step.evaluate(x, run(x), PERIOD, *COEFFICIENTS)["err_pct"]
    slow = {f"FC_OTA{ota}_PHI{phase}": 20e6 for ota in (1, 2) for phase in (1, 2)}
    figures = step.evaluate(x, run(x, **slow), PERIOD, *COEFFICIENTS)
    print(f"err_pct {typical:.4f}% typical, {figures['err_pct']:.4f}% slow")
    assert figures["err_pct"] > 5 * typical
    assert figures["err_pct"] > 0.5


def test_slow_slew_reads_a_larger_error():
    print("slew rate of 5 V/us in every phase")
    x = step_input()
    slow = {f"SLEW_OTA{ota}_PHI{phase}": 5e6 for ota in (1, 2) for phase in (1, 2)}
    error = np.max(np.abs(run(x, **slow) - biquad.response(x, *COEFFICIENTS))) / 0.3
    assert error > 0.1

    # The fit refuses a response this far from second order
    with pytest.raises(MeasureError, match="no f0"):
        step.evaluate(x, run(x, **slow), PERIOD, *COEFFICIENTS)


def test_slewing_step_follows_the_slew_rate():
    print("one cycle of a large input, slew-limited")
    x = np.zeros(8)
    x[3] = 0.3
    ideal = dict(model.IDEAL)
    fast = run(x, **ideal)
    ideal["SLEW_OTA1_PHI2"] = 1e6
    slow = run(x, **ideal)
    # VO1 can move only 44 mV in a 44 ns phase, against the 66 mV that a1 = 0.22 asks for
    assert slow[5] / fast[5] == pytest.approx(1e6 * 44e-9 / (RATIOS["A1"] * 0.3), rel=1e-6)


def test_reset_holds_the_output_at_vcm():
    print("input held during reset")
    x = np.full(6, 0.3)
    y = run(x)
    assert np.all(y[:2] == 0.0)
    assert y[3] != 0.0


def test_defaults_are_the_schematic_ratios():
    print("model defaults against the schematic")
    text = (ROOT / "model" / "hq_model.sv").read_text()
    for name, value in RATIOS.items():
        default = re.search(rf"parameter real {name} = ([-+0-9.eE]+)", text)
        assert default, f"no default for {name}"
        assert float(default.group(1)) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("name, value", [("GAIN_OTA1", -10.0), ("FC_OTA2_PHI2", float("nan")), ("NOKIT", 1.0)])
def test_bad_parameter_fails(name, value):
    print(f"model parameter {name} = {value}")
    with pytest.raises(MeasureError):
        model.run(step_input(), {**RATIOS, **TYPICAL, name: value})

"""Tests of the step and SFDR measurements on inputs with a known answer."""

from pathlib import Path

import numpy as np
import pytest

from measure import biquad, noise, samples, sfdr, step
from measure.waveform import MeasureError

PERIOD = 100e-9
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def design_coefficients(f0=500e3):
    return biquad.pole_coefficients(f0, 1 / np.sqrt(2), PERIOD)


def step_input(length=60, at=12, height=0.3):
    x = np.zeros(length)
    x[at:] = height
    return x


def finite_gain_response(x, gain, a1=0.220329, a2=0.55938, a3=0.55938, a4=0.220329):
    """Both integrators' charge balance with an OTA of finite gain (virtual ground at -vout/gain)."""
    slack = 1 + 1 / gain
    vo1 = vo2 = 0.0
    y = np.zeros(len(x))
    for n in range(1, len(x)):
        vo2 = (slack * vo2 + a2 * vo1) / (slack + a2 / gain + a3 * slack)
        vo1 = (slack * vo1 - a1 * x[n] - a4 * vo2) / (slack + (a1 + a4) / gain)
        y[n] = vo2
    return y


def write_waveform(path, x, y, period=PERIOD, rising=False, kick=0.0):
    """A wrdata file as the step bench writes it: SMP, the held output, the input pins, the applied input and P2E.

    A kick pulls the pins' differential input down by that much for 4 ns at 0.74 of a period before each SMP fall,
    in the middle of phi2, where the step measurement once read the input."""
    step_s = 0.5e-9
    time = np.arange(0, len(x) * period, step_s)
    phase = (time % period) / period
    smp = np.where((phase > 0.02) & (phase < 0.44), 1.2, 0.0)
    p2e = np.where((phase > 0.52) & (phase < 0.97), 1.2, 0.0)
    index = np.clip(np.floor(time / period).astype(int), 0, len(x) - 1)
    since_fall = time - (index * period + 0.44 * period)
    held = (since_fall >= 2e-9) & (since_fall < 12e-9)
    tracking = smp > 0
    # The sampler leaves its reset level at SMP rise and tracks with a 3 ns time constant.
    since_rise = np.maximum(time - (index * period + 0.02 * period), 0.0)
    output = np.where(held, y[index], np.where(tracking, y[index] * (1 - np.exp(-since_rise / 3e-9)), 0.0))
    # Each input value x[n] is present in the phi2 before the n-th SMP fall, so it changes in the phi1 before that.
    later = np.clip(np.where(phase < 0.24, index, index + 1), 0, len(x) - 1)
    applied = x[later]
    pins = applied - kick * (np.abs(phase - 0.70) < 0.02)
    columns = [time, smp, 0.6 + output / 2, 0.6 - output / 2, 0.6 + pins / 2, 0.6 - pins / 2,
               0.6 + applied / 2, 0.6 - applied / 2, p2e]
    if rising:
        columns[1] = 1.2 - smp
    header = "time v(smp) v(heldp) v(heldn) v(inp) v(inn) v(inp_src) v(inn_src) v(xdut.xcore.p2e)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_ideal_response_reads_500_khz():
    print("ideal 500 kHz response")
    a, b, c = design_coefficients()
    x = step_input()
    figures = step.evaluate(x, biquad.response(x, a, b, c), PERIOD, a, b, c)
    assert figures["f0_khz"] == pytest.approx(500, rel=1e-3)
    assert figures["err_pct"] < 1e-6


def test_250_khz_response_reads_250():
    print("250 kHz response against the 500 kHz equation")
    x = step_input(length=90)
    y = biquad.response(x, *design_coefficients(250e3))
    figures = step.evaluate(x, y, PERIOD, *design_coefficients())
    assert figures["f0_khz"] == pytest.approx(250, rel=1e-3)
    assert figures["err_pct"] > 10


def test_finite_gain_of_1000_reads_0p30_percent():
    print("finite-gain recursion, A = 1000")
    x = step_input()
    a, b, c = biquad.coefficients(0.220329, 0.55938, 0.55938, 0.220329)
    figures = step.evaluate(x, finite_gain_response(x, 1000.0), PERIOD, a, b, c)
    assert figures["err_pct"] == pytest.approx(0.30, abs=0.005)


@pytest.mark.parametrize("shift", [1, -1], ids=["lead", "lag"])
def test_sample_lead_or_lag_gives_no_f0(shift):
    print(f"response shifted by {shift} sample")
    a, b, c = design_coefficients()
    x = step_input()
    y = np.roll(biquad.response(x, a, b, c), -shift)
    y[-1 if shift > 0 else 0] = y[-2 if shift > 0 else 1]
    with pytest.raises(MeasureError, match="no f0"):
        step.evaluate(x, y, PERIOD, a, b, c)


def test_sign_flip_gives_large_error():
    print("inverted output")
    a, b, c = design_coefficients()
    x = step_input()
    figures = step.evaluate(x, -biquad.response(x, a, b, c), PERIOD, a, b, c)
    assert figures["err_pct"] > 150


def test_offset_is_removed_and_reported():
    print("response with a 3 mV offset")
    a, b, c = design_coefficients()
    x = step_input()
    figures = step.evaluate(x, biquad.response(x, a, b, c) + 3e-3, PERIOD, a, b, c)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["err_pct"] < 1e-6


def test_waveform_file_is_sampled_on_the_falling_edge(tmp_path):
    print("synthetic bench waveform, 500 kHz")
    a, b, c = design_coefficients()
    x = step_input(length=70, at=20)
    path = write_waveform(tmp_path / "step.txt", x, biquad.response(x, a, b, c) + 1e-3)
    read_x, read_y, period = samples.sampled(path)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    figures = step.evaluate(read_x, read_y, period, a, b, c)
    assert figures["f0_khz"] == pytest.approx(500, rel=1e-3)
    assert figures["err_pct"] < 0.01
    assert figures["offset_mv"] == pytest.approx(1.0, abs=1e-6)


def test_swapped_sampling_edge_reads_a_large_error(tmp_path):
    print("synthetic bench waveform with SMP inverted")
    a, b, c = design_coefficients()
    x = step_input(length=70, at=20)
    path = write_waveform(tmp_path / "step.txt", x, biquad.response(x, a, b, c), rising=True)
    read_x, read_y, period = samples.sampled(path)
    assert step.evaluate(read_x, read_y, period, a, b, c)["err_pct"] > 5


def test_kick_at_the_old_read_instant_changes_nothing(tmp_path):
    print("synthetic bench waveform with and without a 30 mV kick on the pins in the middle of phi2")
    a, b, c = design_coefficients()
    x = step_input(length=70, at=20)
    y = biquad.response(x, a, b, c)
    quiet = step.evaluate(*samples.sampled(write_waveform(tmp_path / "quiet.txt", x, y)), a, b, c)
    path = write_waveform(tmp_path / "kicked.txt", x, y, kick=0.03)
    kicked = step.evaluate(*samples.sampled(path), a, b, c)
    assert kicked == quiet
    assert quiet["err_pct"] < 0.01

    # The pins at the old read instant do carry the kick, so the case would catch a pin read.
    wave, edges, _, period = samples.held(path, ["v(inp)", "v(inn)"])
    pins = np.interp(edges - 0.74 * period, wave["time"], wave["v(inp)"] - wave["v(inn)"])
    assert np.min(pins - x[:len(pins)]) == pytest.approx(-0.03, abs=1e-9)


def test_input_is_read_when_the_branch_opens(tmp_path):
    print("synthetic bench waveform, input read at P2E falling")
    x = step_input(length=70, at=20)
    path = write_waveform(tmp_path / "step.txt", x, np.zeros(70))
    read_x, read_y, _ = samples.sampled(path)

    # The first SMP fall has no phi2 before it, so the samples start at the second.
    assert len(read_x) == len(read_y) == len(x) - 1
    assert np.allclose(read_x, x[1:], rtol=0, atol=1e-12)


def test_missing_branch_phase_fails(tmp_path):
    print("waveform without P2E")
    path = write_waveform(tmp_path / "step.txt", step_input(), np.zeros(60))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="no column"):
        samples.sampled(path)


def test_branch_phase_that_never_falls_fails(tmp_path):
    print("waveform whose P2E stays high")
    path = write_waveform(tmp_path / "step.txt", step_input(), np.zeros(60))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [" ".join(line.split()[:-1] + ["1.2"]) for line in lines[1:]]) + "\n")
    with pytest.raises(MeasureError, match="never falls"):
        samples.sampled(path)


def test_schematic_ratios_match_the_design():
    print("capacitor ratios from the integrator schematics")
    value = biquad.ratios(ROOT)
    assert value["a1"] == pytest.approx(0.220329, rel=2e-3)
    assert value["a4"] == pytest.approx(0.220329, rel=2e-3)
    assert value["a2"] == pytest.approx(0.55938, rel=2e-3)
    assert value["a3"] == pytest.approx(0.55938, rel=2e-3)


def test_missing_file_fails(tmp_path):
    print("missing waveform file")
    with pytest.raises(MeasureError, match="no such"):
        samples.sampled(tmp_path / "absent.txt")
    assert step.main(["step", str(tmp_path)]) == 1


def test_garbled_file_fails():
    print("garbled waveform file")
    with pytest.raises(MeasureError, match="unreadable"):
        samples.sampled(CASES / "garbled_step.txt")


def tone(spurs):
    n = np.arange(64)
    y = 0.3 * np.sin(2 * np.pi * n / 64)
    for bin_number, level_db in spurs:
        y += 0.3 * 10 ** (level_db / 20) * np.sin(2 * np.pi * bin_number * n / 64 + 0.4)
    return np.concatenate([np.zeros(64), y])


def test_sfdr_reads_a_known_spur():
    print("tone with one spur at -70 dBc")
    value, spur_bin, amplitude = sfdr.sfdr_db(tone([(3, -70)]))
    assert value == pytest.approx(70, abs=0.01)
    assert spur_bin == 3
    assert amplitude == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("spurs", [[(3, -65), (5, -72)], [(3, -72), (5, -65)]], ids=["larger-first", "larger-last"])
def test_sfdr_takes_the_largest_spur_in_either_order(spurs):
    print(f"two spurs {spurs}")
    value, spur_bin, _ = sfdr.sfdr_db(tone(spurs))
    assert value == pytest.approx(65, abs=0.01)
    assert spur_bin == [bin_number for bin_number, level in spurs if level == -65][0]


def test_sfdr_refuses_a_record_without_a_tone():
    print("record without a tone")
    with pytest.raises(MeasureError, match="no tone"):
        sfdr.sfdr_db(np.zeros(128))


def test_noise_passband_share_of_white_noise():
    print("white sequence, share below f0")
    impulse = np.zeros(4096)
    impulse[0] = 1.0
    assert noise.passband_gain(impulse, 500e3, 10e6) == pytest.approx(0.1, rel=5e-3)


def test_noise_shaping_of_the_input_follows_the_butterworth_response():
    print("input noise through the filter, share below f0")
    a = biquad.ratios(ROOT)
    impulse = noise.impulse_response("input", **a)
    assert np.sum(impulse) == pytest.approx(-1.0, rel=1e-3)
    # |H|^2 = 1 / (1 + (f/f0)^4) integrates to 0.86697 f0 from DC to f0
    assert noise.passband_gain(impulse, 500e3, 10e6) == pytest.approx(2 * 0.86697 * 0.05, rel=0.02)


def test_noise_log_without_totals_fails(tmp_path):
    print("noise log without its totals")
    log = tmp_path / "run.log"
    log.write_text("vn_phi2_ci1_v2 = 1e-9\nvn_phi2_ci2_v2 = nan\n")
    with pytest.raises(MeasureError):
        noise.read_totals(log)
    with pytest.raises(MeasureError, match="no such"):
        noise.read_totals(tmp_path / "absent.log")

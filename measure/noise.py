"""Passband output noise of the sampled filter, estimated from .noise and kT/C.

Each noise source is sampled once a cycle when a switch opens, so it enters the difference equations as a white
sequence added to one integrator's state. Its variance comes from ngspice's .noise in a phase held static (the
total noise across an integrating capacitor at the end of phi2, which its charge keeps, and of VO1 in phi1, which
CR2 samples) or from kT/C of a capacitor reset in phi1. Each
sequence is shaped by its own transfer to the sampled output and integrated from DC to f0.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .biquad import capacitance, capacitor_sizes, ratios
from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
IMPULSE_LENGTH = 4096


def impulse_response(point, a1, a2, a3, a4, length=IMPULSE_LENGTH):
    """Sampled VO2 after a unit kick at sample 1: on the input, or as charge into the first or second integrator
    (in volts on its integrating capacitor)."""
    vo1 = vo2 = 0.0
    out = np.zeros(length)
    for n in range(1, length):
        kick = 1.0 if n == 1 else 0.0
        vo2 = (vo2 + a2 * vo1 + (kick if point == "vo2" else 0.0)) / (1 + a3)
        vo1 = vo1 - a1 * (kick if point == "input" else 0.0) - a4 * vo2 + (kick if point == "vo1" else 0.0)
        out[n] = vo2
    return out


def passband_gain(impulse, f0, fclk):
    """Share of a white sequence's variance that reaches the output between DC and f0."""
    spectrum = np.abs(np.fft.rfft(impulse)) ** 2
    frequency = np.fft.rfftfreq(len(impulse), 1 / fclk)
    inside = (frequency > 0) & (frequency <= f0)
    return float(2 * np.sum(spectrum[inside]) / len(impulse))


def read_totals(path):
    """The .noise totals that the deck prints, as {name: V^2}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = dict(re.findall(r"(?m)^(vn_\w+_v2) = ([-+0-9.eE]+)\s*$", path.read_text(errors="replace")))
    wanted = ["vn_phi2_ci1_v2", "vn_phi2_ci2_v2", "vn_phi1_vo1_v2"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} in the log")
    values = {name: float(found[name]) for name in wanted}
    if any(not np.isfinite(value) or value <= 0 for value in values.values()):
        raise MeasureError(f"{path}: a noise total that is not a positive number: {values}")
    return values


def estimate(totals, temperature_c, capacitors, fclk=10e6, f0=500e3):
    """Passband output noise in V rms, and each contribution in V^2."""
    a = ratios()
    kt = BOLTZMANN * (temperature_c + 273.15)
    gain = {point: passband_gain(impulse_response(point, **a), f0, fclk) for point in ("vo1", "vo2")}
    # A kick into an integrator is its charge over the integrating capacitor. The second integrator's recursion
    # carries CR3's share too, so its kick is (1 + a3) times the voltage that CI2 keeps. A capacitor reset in phi1
    # holds 2kT/C across the differential pair and dumps it through its own ratio.
    contributions = {
        "phi2 settled, CI1": totals["vn_phi2_ci1_v2"] * gain["vo1"],
        "phi2 settled, CI2": totals["vn_phi2_ci2_v2"] * (1 + a["a3"]) ** 2 * gain["vo2"],
        "CR1 reset": 2 * kt / capacitors["cr1"] * a["a1"] ** 2 * gain["vo1"],
        "CR4 reset": 2 * kt / capacitors["cr4"] * a["a4"] ** 2 * gain["vo1"],
        "CR3 reset": 2 * kt / capacitors["cr3"] * a["a3"] ** 2 * gain["vo2"],
        "CR2 sample": (2 * kt / capacitors["cr2"] + totals["vn_phi1_vo1_v2"]) * a["a2"] ** 2 * gain["vo2"],
    }
    return float(np.sqrt(sum(contributions.values()))), contributions


def schematic_capacitors(root="."):
    """Branch capacitors of the integrators in F, each the sum of its P half's units, from the networks' schematics."""
    sizes = {name: sum(capacitance(*unit) for unit in units)
             for (name, half), units in capacitor_sizes(root).items() if half == "p" and name.startswith("cr")}
    if sorted(sizes) != ["cr1", "cr2", "cr3", "cr4"]:
        raise MeasureError(f"branch capacitors found: {sorted(sizes)}")
    return sizes


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(temperature):
            raise MeasureError("SIGNOFF_TEMP is not set, so kT is unknown")
        print(f"noise: reading {folder / 'run.log'}", file=sys.stderr)
        total, contributions = estimate(read_totals(folder / "run.log"), temperature, schematic_capacitors())
    except (MeasureError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in contributions.items():
        print(f"noise: {name}: {1e6 * np.sqrt(value):.1f} uVrms", file=sys.stderr)
    print(f"vn_uvrms = {1e6 * total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

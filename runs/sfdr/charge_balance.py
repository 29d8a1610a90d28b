"""Third harmonic of an SFDR run traced through the integrators' charge balance, cycle by cycle."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure.sfdr import RECORD  # noqa: E402
from measure.waveform import MeasureError, at, falling_edges, read  # noqa: E402

CORE = "xdut.xcore"
A1 = A4 = 0.2203
A2 = A3 = 0.5594
SETTLED_S = (1e-9, 2e-9)
PLATES = {
    "cr1": ("xint1", "1"),
    "cr4": ("xint1", "4"),
    "cr2": ("xint2", "2"),
    "cr3": ("xint2", "3"),
}


def node(name):
    return f"v({CORE}.{name})"


def differential(wave, plus, minus):
    return wave[node(plus)] - wave[node(minus)]


def rising_edges(time, signal, level):
    return falling_edges(time, -signal, -level)


def third(values, reference_angle):
    """Bin 3 of the last record as a peak phasor, turned by three times the held output's bin-1 angle."""
    return np.fft.rfft(values[-RECORD:])[3] * 2 / RECORD * np.exp(-3j * reference_angle)


def first(values):
    return abs(np.fft.rfft(values[-RECORD:])[1]) * 2 / RECORD


def text(phasor):
    return f"{abs(phasor) * 1e6:7.2f} uV at {np.degrees(np.angle(phasor)):5.0f} deg"


def output_gain(where):
    """Bin-3 response of the held output to a unit error added to one integrator in one phase."""
    count = RECORD * 40
    error = np.exp(2j * np.pi * 3 * np.arange(count) / RECORD)
    vo1 = vo2 = 0j
    held = []
    for k in range(count):
        vo2 = (vo2 + A2 * vo1 + (error[k] if where == "int2 phi2" else 0)) / (1 + A3)
        vo1 = vo1 - A4 * vo2 + (error[k] if where == "int1 phi2" else 0)
        vo1 += error[k] if where == "int1 hold" else 0
        vo2 += error[k] if where == "int2 hold" else 0
        held.append(vo2)
    return np.fft.fft(held[-RECORD:])[3] / RECORD


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder holding probes.txt")
    arguments = parser.parse_args()

    # Read the run and find each cycle's phase changes
    phases = [node(name) for name in ("p1", "p1e", "p2", "p2e")]
    outputs = [node("vo1p"), node("vo1n"), "v(outp)", "v(outn)",
               node("xint1.vgn"), node("xint1.vgp"), node("xint2.vgn"), node("xint2.vgp")]
    try:
        wave = read(arguments.folder / "probes.txt", ["v(smp)", *phases, *outputs])
    except MeasureError as error:
        print(f"charge_balance: {error}", file=sys.stderr)
        return 1
    header = (arguments.folder / "probes.txt").read_text().split("\n", 1)[0].split()
    plates = all(node(f"{block}.t{index}p") in header for block, index in PLATES.values())
    if plates:
        names = [node(f"{block}.{side}{index}{pole}") for block, index in PLATES.values()
                 for side in "st" for pole in "pn"]
        wave.update(read(arguments.folder / "probes.txt", names))
    time = wave["time"]
    half = 0.5 * np.max(wave[node("p1")])
    smp_falls = falling_edges(time, wave["v(smp)"], half)
    smp_falls = smp_falls[smp_falls + 1.1e-7 < time[-1]][-(RECORD + 2):]
    edges = {
        "p1e fall": falling_edges(time, wave[node("p1e")], half),
        "p1 fall": falling_edges(time, wave[node("p1")], half),
        "p2e rise": rising_edges(time, wave[node("p2e")], half),
        "p2e fall": falling_edges(time, wave[node("p2e")], half),
        "p2 fall": falling_edges(time, wave[node("p2")], half),
        "p1e rise": rising_edges(time, wave[node("p1e")], half),
    }
    cycle = {name: np.array([times[times > start][0] for start in smp_falls]) for name, times in edges.items()}
    for name in ("p2e fall", "p2 fall", "p1e rise"):
        cycle[name] = np.array([times[times > start + 30e-9][0] for start, times
                                in zip(smp_falls, [edges[name]] * len(smp_falls))])

    # Settled integrator outputs at the end of each phase
    vo1 = differential(wave, "vo1p", "vo1n")
    vo2 = wave["v(outp)"] - wave["v(outn)"]
    end1_vo1, end1_vo2 = (at(time, signal, smp_falls - SETTLED_S[0]) for signal in (vo1, vo2))
    end2_vo1, end2_vo2 = (at(time, signal, cycle["p2e fall"] - SETTLED_S[1]) for signal in (vo1, vo2))
    angle = np.angle(np.fft.rfft(end1_vo2[1:][-RECORD:])[1])
    print(f"charge_balance: {len(time)} points, {arguments.folder}")
    print(f"  held output (end of phi1) VO2  {first(end1_vo2[1:]) * 1e3:8.3f} mV, third {text(third(end1_vo2[1:], angle))}")
    print(f"  end of phi1               VO1  {first(end1_vo1[1:]) * 1e3:8.3f} mV, third {text(third(end1_vo1[1:], angle))}")
    print(f"  end of phi2               VO1  {first(end2_vo1[1:]) * 1e3:8.3f} mV, third {text(third(end2_vo1[1:], angle))}")
    print(f"  end of phi2               VO2  {first(end2_vo2[1:]) * 1e3:8.3f} mV, third {text(third(end2_vo2[1:], angle))}")

    # Charge left on each branch's floating plate in the two non-overlap gaps, as volts across the branch
    # (read once the early phase has fallen to 10%, while the phase still holds the branch's other plate, and again
    # in the middle of the gap, after both switches have opened; the floating plate alone is given too)
    if plates:
        early_low = {
            "p1e": falling_edges(time, wave[node("p1e")], 0.2 * half),
            "p2e": falling_edges(time, wave[node("p2e")], 0.2 * half),
        }
        gaps = {
            "phi1 to phi2": (np.array([early_low["p1e"][early_low["p1e"] > start][0] for start in smp_falls]),
                             0.5 * (cycle["p1 fall"] + cycle["p2e rise"])),
            "phi2 to phi1": (np.array([early_low["p2e"][early_low["p2e"] > start + 30e-9][0] for start in smp_falls]),
                             0.5 * (cycle["p2 fall"] + cycle["p1e rise"])),
        }
        print("  branch plates, top less bottom: at the early phase's 10% | in the gap | top plate alone in the gap")
        for gap, (opened, middle) in gaps.items():
            for branch, (block, index) in PLATES.items():
                top = differential(wave, f"{block}.t{index}p", f"{block}.t{index}n")
                across = top - differential(wave, f"{block}.s{index}p", f"{block}.s{index}n")
                cells = []
                for signal, moments in ((across, opened), (across, middle), (top, middle)):
                    values = at(time, signal, moments)[1:]
                    cells.append(f"{first(values) * 1e3:8.3f} mV, third {text(third(values, angle))}")
                print(f"  {gap} gap, {branch}: " + " | ".join(cells))

    # Errors of each integrator in each phase against the difference equation, and their share of the output
    start = at(time, 0.3 * np.sin(2 * np.pi * 1e7 / 64 * (time - 2.24e-7)), cycle["p2e fall"])
    quadrature = np.gradient(start)
    steps = {
        "int1 phi2": end2_vo1 - end1_vo1 + A4 * end2_vo2,
        "int2 phi2": end2_vo2 - end1_vo2 - A2 * end1_vo1 + A3 * end2_vo2,
        "int1 hold": np.r_[end1_vo1[1:] - end2_vo1[:-1], 0.0],
        "int2 hold": np.r_[end1_vo2[1:] - end2_vo2[:-1], 0.0],
    }
    inputs = np.c_[start, quadrature]
    fit, *_ = np.linalg.lstsq(inputs, steps["int1 phi2"], rcond=None)
    steps["int1 phi2"] = steps["int1 phi2"] - inputs @ fit
    total = 0
    for name, residual in steps.items():
        values = residual[1:] if "phi2" in name else residual[:-1]
        gain = output_gain(name)
        share = third(values, angle) * gain
        total += share
        print(f"  {name} error third {text(third(values, angle))}, to the output x{abs(gain):4.2f}: {text(share)}")
    print(f"  sum of the shares {text(total)}")

    # Read the nodes through both phase changes of the cycle nearest the tone's positive peak
    tone_phase = np.mod((smp_falls - 2.24e-7) * 1e7 / 64, 1.0)
    peak = int(np.argmin(np.abs(tone_phase[-RECORD:] - 0.25))) + len(smp_falls) - RECORD
    signals = {"vo1": vo1, "vo2": vo2, "vg1": differential(wave, "xint1.vgn", "xint1.vgp"),
               "vg2": differential(wave, "xint2.vgn", "xint2.vgp")}
    print("  tone's peak, differential mV: before, largest excursion and its time (ns after the early phase falls), after")
    for change, early, after in (("phi1 to phi2", cycle["p1e fall"][peak], cycle["p2e fall"][peak] - SETTLED_S[1]),
                                 ("phi2 to phi1", cycle["p2e fall"][peak], smp_falls[peak + 1] - SETTLED_S[0])):
        window = (time >= early - 1e-9) & (time <= early + 8e-9)
        cells = []
        for label, signal in signals.items():
            before = at(time, signal, [early - 1e-9])[0]
            swing = signal[window] - before
            index = int(np.argmax(np.abs(swing)))
            cells.append(f"{label} {before * 1e3:8.3f} {swing[index] * 1e3:+8.3f} at {(time[window][index] - early) * 1e9:4.2f}"
                         f" {at(time, signal, [after])[0] * 1e3:8.3f}")
        print(f"  {change}: " + " | ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model agreement bench."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from command import DeckError, run_deck, signoff_inputs  # noqa: E402
from measure import model  # noqa: E402
from measure.biquad import coefficients, ratios  # noqa: E402
from measure.samples import sampled  # noqa: E402
from measure.step import evaluate  # noqa: E402
from measure.waveform import MeasureError, read  # noqa: E402

BENCHES = ROOT / "benches"

# Cycles of the short step: from the reset release to the step, and after the step
# The model and the transistors see the same input, and no mismatch offset has to settle, so four cycles before the
# step give the fit its settled samples. The error peaks about 11 samples after the step, and the measurement needs
# 20 samples after it.
SETTLE_CYCLES = 4
STEP_CYCLES = 21

# Large step for the slew rates: 1.2 V differential, the input pins driven to the rails, 3 cycles after it
SLEW_STEP_V = 1.2
SLEW_CYCLES = 3

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)")


class BenchError(Exception):
    """The bench can't be built or run."""


def inline(path, leaves, seen=()):
    """A deck's text with its includes filled in, leaving out the leaf cells that the netlist supplies.

    Leaf cells are included as cells/NAME.spice from the project's root, which no deck's own folder holds, or by a
    file named after a subcircuit of the netlist."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: included from itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if target.stem.lower() in leaves:
            continue
        if target.is_file():
            lines.append(inline(target, leaves, (*seen, path)))
        elif re.match(r"^cells/hq_\w+\.spice$", match.group(1)):
            continue
        else:
            raise BenchError(f"{path}: no file {match.group(1)} to include")
    return "\n".join(lines)


def compose(deck_path, header, netlist, edit=None):
    """Title, signoff's header and cells, then the deck's body with its includes filled in."""
    leaves = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    text = inline(deck_path, leaves).replace("$ROOT", str(ROOT))
    if edit:
        text = edit(text)
    title, _, body = text.partition("\n")
    return "\n".join([title, header, netlist, body, ""])


def simulate(folder, name, text):
    """Runs one deck in ngspice and returns its printed figures and its log."""
    stdout, log = run_deck(folder, name, text, "model")
    if re.search(r"(?i)transient op", log):
        raise BenchError(f"{name}.sp fell back to a transient operating point, see {name}.log")
    return {key: float(value) for key, value in FIGURE.findall(stdout)}, log


def need(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]


def without_boosters(text):
    """loop.sp with its gain-boost loop breaks left out, which need the split copy of loop.py."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(r"^\s*\*\s*Break each gain-boost loop", line)), None)
    close = next((i for i in range(len(lines) - 1, -1, -1) if lines[i].strip().lower() == ".endc"), None)
    if start is None or close is None:
        raise BenchError("loop.sp: no gain-boost section or no .endc")
    ends = [i for i in range(start, close) if lines[i].strip().lower() == "end"]
    if not ends:
        raise BenchError("loop.sp: the phase loop has no end")
    cut = lines[start:ends[-1]]
    if not any("boost_pm_deg" in line for line in cut) or any("vbb" in line for line in lines[ends[-1]:]):
        raise BenchError("loop.sp: the gain-boost section is not where the bench expects it")
    return "\n".join(lines[:start] + lines[ends[-1]:])


def short_step(text):
    """step.sp with its step 4.24 cycles after the reset release (trst), in phi1, ending 21 cycles after the
    step."""
    for name in ("trst", "tstep", "tstop"):
        if not re.search(rf"(?m)^\.param\s+{name}\s*=", text):
            raise BenchError(f"step.sp: no .param {name}")
    text = re.sub(r"(?m)^\.param\s+tstep\s*=.*$", f".param tstep={{trst+{SETTLE_CYCLES + 0.24}*tper}}", text)
    return re.sub(r"(?m)^\.param\s+tstop\s*=.*$", f".param tstop={{tstep+{STEP_CYCLES - 0.24}*tper}}", text)


def large_step(text):
    """step.sp with a rail-to-rail input step 2 cycles after the reset release (trst), ending 3 cycles after the
    step.

    The step deck's measurements are left out, because their windows reach back before the reset release."""
    for name in ("trst", "tstep", "tstop", "vstep"):
        if not re.search(rf"(?m)^\.param\s+{name}\s*=", text):
            raise BenchError(f"step.sp: no .param {name}")
    text = re.sub(r"(?m)^\.param\s+vstep\s*=.*$", f".param vstep={SLEW_STEP_V}", text)
    text = re.sub(r"(?m)^\.param\s+tstep\s*=.*$", ".param tstep={trst+2*tper}", text)
    text = re.sub(r"(?m)^\.param\s+tstop\s*=.*$", f".param tstop={{tstep+{SLEW_CYCLES + 0.76}*tper}}", text)
    text = re.sub(r"(?m)^\.meas\s.*$", "", text)
    text, count = re.subn(r"(?m)^(\s*wrdata\s+)step\.txt", r"\1slew.txt", text)
    if count != 1:
        raise BenchError("step.sp: no wrdata of step.txt")
    return text


def slew_rates(folder):
    """Largest differential output slope (V/us) of each OTA in each phase over the cycles after a large step.

    Each slope is taken over 0.5 ns. In phi1 it includes the charge sharing through the switches that CR2 and
    the ADC's capacitors start with, so it is an upper bound of the OTA's own slew there."""
    path = folder / "slew.txt"
    header = path.read_text().partition("\n")[0].split() if path.is_file() else []
    first = {side: next((name for name in header if re.fullmatch(rf"v\((\w+\.)*vo1{side}\)", name)), None)
             for side in "pn"}
    if None in first.values():
        raise BenchError(f"{path}: no column of VO1")
    wave = read(path, ["v(smp)", "v(outp)", "v(outn)", first["p"], first["n"], "v(inp)", "v(inn)"])
    time = wave["time"]
    grid = np.arange(time[0], time[-1], 0.1e-9)
    smp = np.interp(grid, time, wave["v(smp)"]) > 0.5 * np.max(wave["v(smp)"])
    drive = np.interp(grid, time, wave["v(inp)"] - wave["v(inn)"])
    start = np.nonzero(np.abs(drive - drive[0]) > 0.5 * SLEW_STEP_V)[0]
    if start.size == 0:
        raise BenchError("slew.txt: the input never steps")
    after = grid >= grid[start[0]]
    rates = {}
    for ota, (plus, minus) in {1: (first["p"], first["n"]), 2: ("v(outp)", "v(outn)")}.items():
        output = np.interp(grid, time, wave[plus] - wave[minus])
        slope = np.abs(output[5:] - output[:-5]) / 0.5e-9
        for phase, inside in ((1, smp), (2, ~smp)):
            window = (after & inside)[5:]
            if not window.any():
                raise BenchError(f"slew.txt: no phi{phase} after the step")
            rates[(ota, phase)] = float(np.max(slope[window])) / 1e6
            print(f"slew_ota{ota}_phi{phase}_v_per_us = {rates[(ota, phase)]:.6g}")
    return rates


def data_rows(log):
    rows = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)
    if not rows:
        raise BenchError("the step log gives no number of data rows")
    return int(rows[-1])


def main():
    folder, header, netlist = signoff_inputs("model")

    decks = {"model_ota": (BENCHES / "ota.sp", None),
             "model_loop": (BENCHES / "loop.sp", without_boosters),
             "model_slew": (BENCHES / "step.sp", large_step),
             "model_clk": (BENCHES / "clk.sp", None),
             "model_step": (BENCHES / "step.sp", short_step)}
    try:
        # Run the block benches and the short transistor step at once, one ngspice each, so that a corner takes
        # about as long as its step
        texts = {name: compose(path, header, netlist, edit) for name, (path, edit) in decks.items()}
        with ThreadPoolExecutor(max_workers=len(texts)) as pool:
            runs = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
            results = {name: run.result() for name, run in runs.items()}

        # Read the OTA gains under their integrator load
        figures = results["model_ota"][0]
        gain_db = {ota: need(figures, f"gain_ota{ota}_db", "ota.sp") for ota in (1, 2)}

        # Read each differential loop's crossover in both phases
        figures = results["model_loop"][0]
        fc_mhz = {(ota, phase): need(figures, f"fc_ota{ota}_phi{phase}_dm_mhz", "loop.sp")
                  for ota in (1, 2) for phase in (1, 2)}

        # Measure the slew rates after a large step
        slew = slew_rates(folder)

        # Take the usable phase from the clock generator
        usable_ns = need(results["model_clk"][0], "usable_min_ns", "clk.sp")

        # Read the short transistor step
        rows = data_rows(results["model_step"][1])
        x, y, period = sampled(folder / "step.txt")

        # Run the model on the same input
        capacitor_ratios = ratios(ROOT)
        a, b, c = coefficients(**capacitor_ratios)
        parameters = model.block_parameters(gain_db, fc_mhz, slew, usable_ns, capacitor_ratios)
        parameters |= {"PERIOD": 1e9 * period, "DUTY": 0.48}
        recorded_x, model_y = model.run(x, parameters, folder)
        if np.max(np.abs(recorded_x - x)) > 1e-12:
            raise BenchError("the model integrated another input than the one it was given")

        transistor = evaluate(x, y, period, a, b, c)
        modelled = evaluate(x, model_y, period, a, b, c)
    except (BenchError, DeckError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for ota in (1, 2):
        print(f"gain_ota{ota}_db = {gain_db[ota]:.6g}")
        for phase in (1, 2):
            print(f"fc_ota{ota}_phi{phase}_dm_mhz = {fc_mhz[(ota, phase)]:.6g}")
    print(f"usable_phase_ns = {usable_ns:.6g}")
    print(f"step_data_rows = {rows}")
    print(f"step_samples = {len(y)}")
    print(f"transistor_err_pct = {transistor['err_pct']:.6g}")
    print(f"transistor_f0_khz = {transistor['f0_khz']:.6g}")
    print(f"transistor_fit_residual_pct = {transistor['fit_residual_pct']:.6g}")
    print(f"model_step_err_pct = {modelled['err_pct']:.6g}")
    print(f"model_f0_khz = {modelled['f0_khz']:.6g}")
    print(f"f0_err_pct = {100 * abs(modelled['f0_khz'] - transistor['f0_khz']) / transistor['f0_khz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

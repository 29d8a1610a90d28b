"""Model agreement bench."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from command import BenchError, DeckError, compose, data_row_counts, run_deck, signoff_inputs  # noqa: E402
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
    """loop.sp with its gain-boost and VBN follower loop breaks left out, which need the split copies of loop.py."""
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


def step_height(path=BENCHES / "step.sp"):
    """The step deck's input step (V, differential), which is also the output level that the step reaches."""
    match = re.search(r"(?m)^\.param\s+vstep\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text())
    if not match:
        raise BenchError(f"{path}: no .param vstep")
    return abs(float(match.group(1)))


def with_gain_level(level):
    """An edit of ota.sp that takes each gain again with the outputs held at the level (V, differential)."""
    def edit(text):
        text, count = re.subn(r"(?m)^(vh[12])([pn])(\s+hold[12][pn]\s+vcm)\s+0\s*$",
                              lambda match: f"{match[1]}{match[2]}{match[3]} "
                                            f"{{{'' if match[2] == 'p' else '-'}hold_level/2}}", text)
        if count != 4:
            raise BenchError(f"ota.sp: found {count} of the four output hold sources")
        close = [match.start() for match in re.finditer(r"(?im)^\.endc\s*$", text)]
        if len(close) != 1 or "gain_ota{$ota}_db" not in text:
            raise BenchError("ota.sp: no single .endc, or no gain loop")
        again = f"""
* Take each gain again with the outputs held {level} V apart
alterparam hold_level={level}
reset
option noopiter=0
set before = $curplot
op
strcmp same $curplot $before
if $same = 0
 echo "Error: no operating point at the output level"
 quit 1
end
foreach ota 1 2
 let hold = 1e6*(i(v.xfilter.vh{{$ota}}p) + i(v.xfilter.vh{{$ota}}n))
 echo "hold_level_ua = $&hold (OTA$ota)"
 if abs(hold) > holdlimit
  echo "Error: OTA$ota needs $&hold uA to hold its output CM at the level"
  quit 1
 end
end
foreach ota 1 2
 reset
 option noopiter=0
 alter vdrvp{{$ota}} acmag = 0.5
 alter vdrvn{{$ota}} acmag = -0.5
 set before = $curplot
 ac lin 1 100 100
 strcmp same $curplot $before
 if $same = 0
  echo "Error: no AC solution for OTA$ota at the output level"
  quit 1
 end
 let gain = (v(drv{{$ota}}p) - v(drv{{$ota}}n))/(v(vg{{$ota}}p) - v(vg{{$ota}}n))
 let gdb = db(gain)
 echo "gain_level_ota{{$ota}}_db = $&gdb"
end
"""
        text = text[:close[0]] + again.lstrip("\n") + text[close[0]:]
        title, _, body = text.partition("\n")
        return f"{title}\n.param hold_level=0\n{body}"
    return edit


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
    rows = data_row_counts(log)
    if not rows:
        raise BenchError("the step log gives no number of data rows")
    return rows[-1]


def block_figures(results, folder, level):
    """The block figures of this corner, by the names that the bench prints."""
    figures = {}

    # Read the OTA gains under their integrator load, at VCM and at the output level
    ota = results["model_ota"][0]
    for index in (1, 2):
        figures[f"gain_ota{index}_db"] = need(ota, f"gain_ota{index}_db", "ota.sp")
        figures[f"gain_level_ota{index}_db"] = need(ota, f"gain_level_ota{index}_db", "ota.sp")
    figures["gain_level_v"] = level

    # Read each differential loop's crossover in both phases
    loop = results["model_loop"][0]
    for index in (1, 2):
        for phase in (1, 2):
            name = f"fc_ota{index}_phi{phase}_dm_mhz"
            figures[name] = need(loop, name, "loop.sp")

    # Measure the slew rates after a large step
    for (index, phase), rate in slew_rates(folder).items():
        figures[f"slew_ota{index}_phi{phase}_v_per_us"] = rate

    # Take the usable phase from the clock generator
    figures["usable_phase_ns"] = need(results["model_clk"][0], "usable_min_ns", "clk.sp")
    return figures


def model_parameters(figures, capacitor_ratios, period):
    """The model's parameters from the block figures, the capacitor ratios and the clock period (s)."""
    pairs = [(index, phase) for index in (1, 2) for phase in (1, 2)]
    parameters = model.block_parameters(
        {index: figures[f"gain_ota{index}_db"] for index in (1, 2)},
        {pair: figures["fc_ota%d_phi%d_dm_mhz" % pair] for pair in pairs},
        {pair: figures["slew_ota%d_phi%d_v_per_us" % pair] for pair in pairs},
        figures["usable_phase_ns"], capacitor_ratios,
        {index: figures[f"gain_level_ota{index}_db"] for index in (1, 2)}, figures["gain_level_v"])
    return parameters | {"PERIOD": 1e9 * period, "DUTY": 0.48}


def run_model(figures, x, period, folder=None):
    """The model's output for the input x on these block figures, and the parameters that the model recorded."""
    parameters = model_parameters(figures, ratios(ROOT), period)
    recorded_x, model_y, given = model.simulate(x, parameters, folder)
    if np.max(np.abs(recorded_x - x)) > 1e-12:
        raise BenchError("the model integrated another input than the one it was given")
    changed = sorted(name for name, value in parameters.items() if name in given and given[name] != value)
    if changed:
        raise BenchError(f"the model recorded other values of {', '.join(changed)} than it was given")
    return model_y, given


def main():
    folder, header, netlist = signoff_inputs("model")

    try:
        level = step_height()
        decks = {"model_ota": (BENCHES / "ota.sp", with_gain_level(level)),
                 "model_loop": (BENCHES / "loop.sp", without_boosters),
                 "model_slew": (BENCHES / "step.sp", large_step),
                 "model_clk": (BENCHES / "clk.sp", None),
                 "model_step": (BENCHES / "step.sp", short_step)}

        # Run the block benches and the short transistor step at once, one ngspice each, so that a corner takes
        # about as long as its step
        texts = {name: compose(path, header, netlist, edit) for name, (path, edit) in decks.items()}
        with ThreadPoolExecutor(max_workers=len(texts)) as pool:
            runs = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
            results = {name: run.result() for name, run in runs.items()}
        figures = block_figures(results, folder, level)

        # Read the short transistor step
        rows = data_rows(results["model_step"][1])
        x, y, period = sampled(folder / "step.txt")

        # Run the model on the same input and the block figures of this corner
        model_y, _ = run_model(figures, x, period, folder)

        a, b, c = coefficients(**ratios(ROOT))
        transistor = evaluate(x, y, period, a, b, c)
        modelled = evaluate(x, model_y, period, a, b, c)
    except (BenchError, DeckError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not name.startswith("slew_"):
            print(f"{name} = {value:.6g}")
    print(f"step_data_rows = {rows}")
    print(f"step_samples = {len(y)}")
    print(f"transistor_err_pct = {transistor['err_pct']:.6g}")
    print(f"transistor_f0_khz = {transistor['f0_khz']:.6g}")
    print(f"transistor_fit_residual_pct = {transistor['fit_residual_pct']:.6g}")
    print(f"model_step_err_pct = {modelled['err_pct']:.6g}")
    print(f"model_f0_khz = {modelled['f0_khz']:.6g}")
    print(f"f0_err_pct = {100 * abs(modelled['f0_khz'] - transistor['f0_khz']) / transistor['f0_khz']:.6g}")
    print(f"step_err_diff_pct = {abs(modelled['err_pct'] - transistor['err_pct']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

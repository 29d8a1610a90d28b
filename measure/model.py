"""Runs of the real-number model hq_model in Icarus."""

import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from .waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "hq_model.sv", ROOT / "model" / "hq_model_tb.sv"]
TOP = "hq_model_tb"

# Ideal blocks: finite numbers large enough that the model's arithmetic rounds them to infinity
IDEAL = {"GAIN_OTA1": 1e300, "GAIN_OTA2": 1e300, "GAIN_LEVEL_OTA1": 1e300, "GAIN_LEVEL_OTA2": 1e300,
         **{f"FC_OTA{ota}_PHI{phase}": 1e300 for ota in (1, 2) for phase in (1, 2)},
         **{f"SLEW_OTA{ota}_PHI{phase}": 1e300 for ota in (1, 2) for phase in (1, 2)}}

NAMES = ["A1", "A2", "A3", "A4", "GAIN_OTA1", "GAIN_OTA2", "GAIN_LEVEL_OTA1", "GAIN_LEVEL_OTA2", "GAIN_LEVEL",
         "FC_OTA1_PHI1", "FC_OTA1_PHI2", "FC_OTA2_PHI1", "FC_OTA2_PHI2",
         "SLEW_OTA1_PHI1", "SLEW_OTA1_PHI2", "SLEW_OTA2_PHI1", "SLEW_OTA2_PHI2",
         "USABLE_PHASE", "PERIOD", "DUTY", "VCM_LEVEL", "RESET_CYCLES"]


def block_parameters(gain_db, fc_mhz, slew_v_per_us, usable_ns, ratios, gain_level_db, level_v):
    """Model parameters from block figures: gains in dB by OTA, crossovers in MHz and slew rates in V/us by
    (OTA, phase), the usable phase in ns, the ratios a1 to a4, and the gains in dB by OTA with the output held at
    level_v (V, differential)."""
    parameters = {name.upper(): value for name, value in ratios.items()}
    parameters["GAIN_LEVEL"] = float(level_v)
    for ota in (1, 2):
        parameters[f"GAIN_OTA{ota}"] = 10 ** (gain_db[ota] / 20)
        parameters[f"GAIN_LEVEL_OTA{ota}"] = 10 ** (gain_level_db[ota] / 20)
        for phase in (1, 2):
            parameters[f"FC_OTA{ota}_PHI{phase}"] = 1e6 * fc_mhz[(ota, phase)]
            parameters[f"SLEW_OTA{ota}_PHI{phase}"] = 1e6 * slew_v_per_us[(ota, phase)]
    parameters["USABLE_PHASE"] = 1e-9 * usable_ns
    return parameters


def run(x, parameters, folder=None):
    """The model's differential output at each SMP fall for one differential input value per phi2."""
    recorded_x, y, _ = simulate(x, parameters, folder)
    return recorded_x, y


def simulate(x, parameters, folder=None):
    """As run, and the parameters that the model recorded it was given, by name."""
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise MeasureError(f"no model parameter {', '.join(unknown)}")
    for name, value in parameters.items():
        if not math.isfinite(float(value)) or float(value) <= 0 and name not in ("A1", "A2", "A3", "A4"):
            raise MeasureError(f"model parameter {name} = {value} is not a positive finite number")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("Icarus Verilog (iverilog, vvp) is not installed")

    with tempfile.TemporaryDirectory() as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        stimulus, record, binary = work / "model_stimulus.txt", work / "model_record.txt", work / "hq_model.vvp"
        reported = work / "model_parameters.txt"
        np.savetxt(stimulus, np.asarray(x, dtype=float), fmt="%.17g")
        overrides = [f"-P{TOP}.{name}={float(value):.17g}" if name != "RESET_CYCLES"
                     else f"-P{TOP}.{name}={int(value)}" for name, value in parameters.items()]
        compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", TOP, *overrides,
                                      *map(str, SOURCES)], capture_output=True, text=True)
        if compile_run.returncode != 0:
            raise MeasureError(f"iverilog failed: {compile_run.stderr.strip()}")
        sim = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+record={record}",
                              f"+parameters={reported}"], capture_output=True, text=True)
        if sim.returncode != 0 or "Error" in sim.stdout or not record.is_file() or not reported.is_file():
            raise MeasureError(f"vvp failed: {(sim.stdout + sim.stderr).strip()}")
        table = np.loadtxt(record, ndmin=2)
        given = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", reported.read_text())}
    if table.shape != (len(x), 2):
        raise MeasureError(f"the model recorded {table.shape[0]} samples for {len(x)} input values")
    missing = sorted(set(NAMES[:-4]) - set(given))
    if missing:
        raise MeasureError(f"the model recorded no {', '.join(missing)}")
    return table[:, 0], table[:, 1], given


def recorded_parameters(path, corner, capacitor_ratios):
    """Model parameters from the block figures that runs/model_corners.txt holds for one corner, with the ratios
    a1 to a4."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no record of the model bench")
    found = dict(re.findall(rf"(?m)^model\.{re.escape(corner)}\.(\w+) = (\S+)$", path.read_text()))
    try:
        gain_db = {ota: float(found[f"gain_ota{ota}_db"]) for ota in (1, 2)}
        gain_level_db = {ota: float(found[f"gain_level_ota{ota}_db"]) for ota in (1, 2)}
        level_v = float(found["gain_level_v"])
        fc_mhz = {(ota, phase): float(found[f"fc_ota{ota}_phi{phase}_dm_mhz"]) for ota in (1, 2) for phase in (1, 2)}
        slew = {(ota, phase): float(found[f"slew_ota{ota}_phi{phase}_v_per_us"]) for ota in (1, 2)
                for phase in (1, 2)}
        usable_ns = float(found["usable_phase_ns"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no usable block figure {error} at {corner}") from None
    return block_parameters(gain_db, fc_mhz, slew, usable_ns, capacitor_ratios, gain_level_db, level_v)

"""Tests that the model bench hands the model the block figures that it measured."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 100e-9

# Block figures as the decks print them, each value distinct
PRINTED = {
    "model_ota": {"gain_ota1_db": 67.25, "gain_ota2_db": 66.5, "gain_level_ota1_db": 65.75,
                  "gain_level_ota2_db": 64.125, "gain_db": 66.5},
    "model_loop": {"fc_ota1_phi1_dm_mhz": 131.5, "fc_ota1_phi2_dm_mhz": 142.25, "fc_ota2_phi1_dm_mhz": 126.75,
                   "fc_ota2_phi2_dm_mhz": 84.125, "fc_ota1_phi1_cm_mhz": 20.0, "pm_deg": 80.0},
    "model_clk": {"usable_min_ns": 44.625, "nonoverlap_min_ns": 1.5},
}
SLEW = {(1, 1): 761.5, (1, 2): 305.25, (2, 1): 388.75, (2, 2): 776.125}
LEVEL = 0.3

# Each printed figure, and the model parameter that it must become
EXPECTED = {
    "gain_ota1_db": ("GAIN_OTA1", lambda v: 10 ** (v / 20)),
    "gain_ota2_db": ("GAIN_OTA2", lambda v: 10 ** (v / 20)),
    "gain_level_ota1_db": ("GAIN_LEVEL_OTA1", lambda v: 10 ** (v / 20)),
    "gain_level_ota2_db": ("GAIN_LEVEL_OTA2", lambda v: 10 ** (v / 20)),
    "gain_level_v": ("GAIN_LEVEL", float),
    **{f"fc_ota{ota}_phi{phase}_dm_mhz": (f"FC_OTA{ota}_PHI{phase}", lambda v: 1e6 * v)
       for ota in (1, 2) for phase in (1, 2)},
    **{f"slew_ota{ota}_phi{phase}_v_per_us": (f"SLEW_OTA{ota}_PHI{phase}", lambda v: 1e6 * v)
       for ota in (1, 2) for phase in (1, 2)},
    "usable_phase_ns": ("USABLE_PHASE", lambda v: 1e-9 * v),
}


def measured(monkeypatch):
    """The bench's block figures from the printed figures above."""
    monkeypatch.setattr(bench, "slew_rates", lambda folder: dict(SLEW))
    results = {name: (figures, "") for name, figures in PRINTED.items()}
    return bench.block_figures(results, Path("."), LEVEL)


def step_input():
    x = np.zeros(30)
    x[6:] = 0.3
    return x


def test_bench_reads_every_block_figure(monkeypatch):
    print("printed block figures into the bench's figures")
    figures = measured(monkeypatch)
    assert set(figures) == set(EXPECTED)
    for name, value in figures.items():
        if name.startswith("slew_"):
            ota, phase = map(int, re.findall(r"\d", name))
            assert value == SLEW[(ota, phase)]
        elif name == "gain_level_v":
            assert value == LEVEL
        elif name == "usable_phase_ns":
            assert value == PRINTED["model_clk"]["usable_min_ns"]
        else:
            deck = "model_ota" if name.startswith("gain") else "model_loop"
            assert value == PRINTED[deck][name]


def test_model_records_exactly_the_measured_figures(monkeypatch, tmp_path):
    print("parameters that the model recorded against the bench's figures")
    figures = measured(monkeypatch)
    _, given = bench.run_model(figures, step_input(), PERIOD, tmp_path)
    for name, (parameter, convert) in EXPECTED.items():
        print(f"{name} = {figures[name]} -> {parameter} = {given[parameter]!r}")
        assert given[parameter] == convert(figures[name])
    ratios = bench.ratios(ROOT)
    for name, value in ratios.items():
        assert given[name.upper()] == value


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_one_changed_figure_changes_exactly_its_parameter(monkeypatch, tmp_path, name):
    print(f"{name} raised by 5%")
    figures = measured(monkeypatch)
    _, before = bench.run_model(figures, step_input(), PERIOD, tmp_path / "before")
    changed = dict(figures, **{name: 1.05 * figures[name]})
    _, after = bench.run_model(changed, step_input(), PERIOD, tmp_path / "after")
    differing = sorted(parameter for parameter in before if before[parameter] != after[parameter])
    assert differing == [EXPECTED[name][0]]
    assert after[EXPECTED[name][0]] == EXPECTED[name][1](changed[name])


def test_gain_level_edit_holds_the_outputs_apart():
    print("ota.sp with the gains taken again at the output level")
    text = (ROOT / "benches" / "ota.sp").read_text() + "\n" + (ROOT / "benches" / "filter_phase.inc").read_text()
    edited = bench.with_gain_level(0.3)(text)
    assert edited.splitlines()[1] == ".param hold_level=0"
    assert len(re.findall(r"(?m)^vh[12]p hold[12]p vcm \{hold_level/2\}$", edited)) == 2
    assert len(re.findall(r"(?m)^vh[12]n hold[12]n vcm \{-hold_level/2\}$", edited)) == 2
    assert "alterparam hold_level=0.3" in edited
    assert edited.index("gain_level_ota{$ota}_db") < edited.index(".endc")


def test_step_height_is_the_step_decks():
    print("output level from the step deck")
    text = (ROOT / "benches" / "step.sp").read_text()
    assert bench.step_height() == float(re.search(r"(?m)^\.param vstep=(\S+)$", text).group(1))

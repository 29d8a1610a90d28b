"""Tests of the ratio bench's netlist handling, reads and ratio arithmetic."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ratio  # noqa: E402

CASES = ROOT / "tests" / "cases"

NETLIST = """* cells
.subckt hq_sc2 VDD VSS INP INN VGP VGN OUTP OUTN CMC VCM VCMI VBN
+ P1 P1B P1E P2 P2B P2E RST RSTB
C0 VGN OUTP 2p
.ends hq_sc2
.subckt hq_tg A B EN ENB VDD VSS
.ends hq_tg
"""


def devices(path, name="hq_sc1"):
    """Device lines of a netlist's subcircuits, without comments, and the .subckt line's ports."""
    lines = [re.sub(r"\s+\$.*$", "", line).strip() for line in Path(path).read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    subckt = next(line for line in lines if line.lower().startswith(f".subckt {name} "))
    return sorted(line for line in lines if not line.startswith(".")), set(subckt.split()[2:])


# netlist handling

def test_ports_are_read_across_continuation_lines():
    ports = ratio.subckt_ports(NETLIST, "hq_sc2")
    assert ports[:3] == ["VDD", "VSS", "INP"] and ports[-1] == "RSTB" and len(ports) == 20


def test_a_missing_or_repeated_network_fails():
    with pytest.raises(ratio.BenchError, match="found 0"):
        ratio.subckt_ports(NETLIST, "hq_sc1")
    with pytest.raises(ratio.BenchError, match="found 2"):
        ratio.subckt_ports(NETLIST + NETLIST, "hq_sc2")


def test_ports_are_connected_by_name():
    nets = {"a": "n1", "b": "0", "c": "n3"}
    assert ratio.connection(["C", "A", "B"], nets) == ["n3", "n1", "0"]
    with pytest.raises(ratio.BenchError, match="port D"):
        ratio.connection(["A", "B", "C", "D"], nets)
    with pytest.raises(ratio.BenchError, match="no port c"):
        ratio.connection(["A", "B"], nets)


def test_deck_takes_only_the_cells_that_the_netlist_lacks():
    text = ratio.deck(ratio.NETWORKS["hq_sc2"], "* header", NETLIST)
    assert text.startswith("Hutquad hq_sc2 charge ratios\n* header\n")
    assert len(re.findall(r"(?im)^\.subckt hq_tg\b", text)) == 1
    for name in ["hq_nsw", *ratio.LOAD_CELLS]:
        assert len(re.findall(rf"(?im)^\.subckt {name}\b", text)) == 1
    instance = next(line for line in text.splitlines() if line.startswith("xnet "))
    assert instance.split()[1:4] == ["vdd", "0", "inp"] and instance.split()[-1] == "hq_sc2"
    assert "fbp" not in text
    assert "num_threads=1" in text


def test_reordered_ports_reach_the_same_nets():
    schematic = ratio.deck(ratio.NETWORKS["hq_sc1"], "", ratio.cell_text(["hq_sc1"]))
    reordered = ratio.deck(ratio.NETWORKS["hq_sc1"], "", (CASES / "hq_sc1_reordered.spice").read_text())
    first = next(line for line in schematic.splitlines() if line.startswith("xnet ")).split()[1:-1]
    second = next(line for line in reordered.splitlines() if line.startswith("xnet ")).split()[1:-1]
    assert second == list(reversed(first))


def test_clock_phases_keep_their_gap_and_early_lead():
    assert ratio.P2_RISE - (ratio.P1_FALL + ratio.EDGE) >= 1e-9
    assert ratio.PERIOD - (ratio.P2_FALL + ratio.EDGE) >= 1e-9
    assert ratio.P1_FALL - ratio.P1E_FALL == pytest.approx(0.6e-9)
    assert ratio.P2_FALL - ratio.P2E_FALL == pytest.approx(0.6e-9)
    text = ratio.phases()
    assert len(re.findall(r"(?m)^vp\w+ p\w+ 0 pulse\(", text)) == 6


# test cases

@pytest.mark.parametrize("name, added", [("hq_sc1", "ccouple s1p VGN 4.4f"), ("hq_sc2", "ccouple t3p s3p 11.2f")])
def test_coupled_case_is_the_cell_and_one_capacitor(name, added):
    cell, cell_ports = devices(ROOT / "cells" / f"{name}.spice", name)
    case, case_ports = devices(CASES / f"{name}_coupled.spice", name)
    assert case_ports == cell_ports
    assert sorted(set(case) - set(cell)) == [added]
    assert set(cell) <= set(case)


@pytest.mark.parametrize("name", ["hq_sc1", "hq_sc2"])
def test_reordered_case_is_the_cell(name):
    cell, cell_ports = devices(ROOT / "cells" / f"{name}.spice", name)
    case, case_ports = devices(CASES / f"{name}_reordered.spice", name)
    assert case == cell and case_ports == cell_ports


# reads

def test_window_mean_is_exact_on_a_piecewise_linear_wave():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert ratio.window_mean(time, signal, 0.5, 3.0) == pytest.approx((0.75 + 2.0 + 1.5) / 2.5)
    with pytest.raises(ratio.BenchError, match="outside"):
        ratio.window_mean(time, signal, 3.0, 5.0)


def test_each_cycle_is_read_at_the_end_of_both_phases():
    # The output takes the cycle's number in phi2 and its tenth in phi1, so each read tells its phase
    time = np.arange(0, 5 * ratio.PERIOD, 0.1e-9)
    cycle = np.floor(time / ratio.PERIOD)
    in_phi2 = (time - cycle * ratio.PERIOD) >= ratio.P1_FALL
    signal = np.where(in_phi2, cycle, (cycle - 1) + 0.1)
    assert ratio.held(time, signal, 4, "phi2") == pytest.approx([0, 1, 2, 3])
    assert ratio.held(time, signal, 4, "phi1") == pytest.approx([0.1, 1.1, 2.1, 3.1])


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "ratio.txt"
    path.write_text("time v(outp) v(outn)\n0 0.6 0.6\n1e-9 0.6 nan\n2e-9 0.6 0.6\n")
    with pytest.raises(ratio.BenchError, match="finite"):
        ratio.read_output(path)
    path.write_text("time v(outp)\n0 0.6\n1e-9 0.6\n2e-9 0.6\n")
    with pytest.raises(ratio.BenchError, match="header"):
        ratio.read_output(path)
    with pytest.raises(ratio.BenchError, match="no waveform"):
        ratio.read_output(tmp_path / "missing.txt")


# ratio arithmetic

def sc1_output(a1, a4, step, drift, start=0.01, cycles=ratio.NETWORKS["hq_sc1"].cycles):
    output = [start]
    for cycle in range(1, cycles):
        change = drift
        if cycle == ratio.SC1_INPUT:
            change -= a1 * step
        if cycle == ratio.SC1_FEEDBACK:
            change += a4 * step
        output.append(output[-1] + change)
    return np.array(output)


def test_sc1_ratios_come_back_with_the_drift_taken_off():
    found = ratio.sc1_ratios(sc1_output(0.2203, 0.2211, 0.4, drift=3e-5), 0.4)
    assert found["a1"] == pytest.approx(0.2203, rel=1e-12)
    assert found["a4"] == pytest.approx(0.2211, rel=1e-12)


def sc2_output(a2, a3, step, charge, start, cycles=ratio.NETWORKS["hq_sc2"].cycles):
    output = [start]
    for cycle in range(1, cycles):
        drive = step if cycle == ratio.SC2_INPUT else 0.0
        output.append((output[-1] + a2 * drive) / (1 + a3) + charge)
    return np.array(output)


def test_sc2_ratios_come_back_from_an_unsettled_start():
    found = ratio.sc2_ratios(sc2_output(0.5594, 0.5601, 0.5, charge=2e-5, start=3e-3), 0.5)
    assert found["a2"] == pytest.approx(0.5594, rel=1e-10)
    assert found["a3"] == pytest.approx(0.5601, rel=1e-10)


def test_sc2_ratios_follow_the_cells_formula_when_settled():
    # With no offset, a3 = Vo(1)/Vo(2) - 1 and a2 = Vo(1)(1 + a3)/Vstep
    output = sc2_output(0.55935, 0.55935, 0.5, charge=0.0, start=0.0)
    first, second = output[ratio.SC2_INPUT], output[ratio.SC2_INPUT + 1]
    found = ratio.sc2_ratios(output, 0.5)
    assert found["a3"] == pytest.approx(first / second - 1, rel=1e-10)
    assert found["a2"] == pytest.approx(first * (1 + found["a3"]) / 0.5, rel=1e-10)


def test_a_growing_output_fails():
    output = sc2_output(0.5594, -0.1, 0.5, charge=0.0, start=1e-3)
    with pytest.raises(ratio.BenchError, match="keeps"):
        ratio.sc2_ratios(output, 0.5)


def test_a_ratio_far_from_its_design_value_fails():
    network = ratio.NETWORKS["hq_sc1"]
    assert ratio.checked_ratios(network, {"a1": 0.221, "a4": 0.220}, "test")
    with pytest.raises(ratio.BenchError, match="a4"):
        ratio.checked_ratios(network, {"a1": 0.221, "a4": -0.220}, "test")


def test_report_gives_the_worst_move_over_ratios_and_reads():
    schematic = {"phi1": {"a1": 0.22, "a4": 0.22}, "phi2": {"a1": 0.22, "a4": 0.22}}
    netlist = {"phi1": {"a1": 0.22, "a4": 0.22 * 1.0002}, "phi2": {"a1": 0.22 * (1 - 0.0004), "a4": 0.22}}
    lines = ratio.report(ratio.NETWORKS["hq_sc1"], {"netlist": (netlist, 3000, 12.0),
                                                      "schematic": (schematic, 3001, 11.5)})
    figures = dict(re.match(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert float(figures["a4_phi1_move_pct"]) == pytest.approx(0.02, abs=1e-5)
    assert float(figures["a1_phi2_move_pct"]) == pytest.approx(-0.04, abs=1e-5)
    assert float(figures["ratio_move_pct"]) == pytest.approx(0.04, abs=1e-5)
    assert "a1, read at the end of phi2" in lines[-1]
    assert figures["time_points_netlist"] == "3000"


def test_data_rows_must_be_counted_once():
    assert ratio.data_rows("No. of Data Rows : 2841\n") == 2841
    with pytest.raises(ratio.BenchError, match="0 counts"):
        ratio.data_rows("no transient\n")

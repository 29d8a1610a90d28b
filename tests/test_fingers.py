"""Merging the parallel fingers of an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell VDD VSS A B
X0 A G VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=12u l=1u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=3p pd=6u as=4p ps=20u w=12u l=1u pre_layout=0
X2 B G VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=12u l=1u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=12u l=0.5u pre_layout=0
X4 A G VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=6u l=1u pre_layout=0
X5 A B cap_cmim l=9u w=9u
Cw0 A B 1.5e-15
.ends cell
"""


def parameters(line):
    return {token.split("=")[0]: token.split("=")[1] for token in line.split()[6:]}


def test_parallel_fingers_become_one_device():
    print("two fingers of one device, drawn in opposite orientations")
    text, before, after = fingers.merge(NETLIST)
    assert (before, after) == (5, 4)
    merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
    assert merged.split()[1:5] == ["A", "G", "VSS", "VSS"]
    values = {key: fingers.value(text) for key, text in parameters(merged).items() if key != "pre_layout"}
    assert values["w"] == pytest.approx(24e-6)
    assert values["ng"] == 2
    # X1 runs source to drain the other way, so its drain area (3p) joins X0's source area (1p)
    assert values["as"] == pytest.approx(1e-12 + 3e-12)
    assert values["ad"] == pytest.approx(2e-12 + 4e-12)
    assert values["ps"] == pytest.approx(5e-6 + 6e-6)
    assert values["pd"] == pytest.approx(10e-6 + 20e-6)
    assert "X1 " not in text


def test_other_nets_lengths_and_widths_stay_apart():
    print("a finger on another net, of another length and of another width")
    text, _, _ = fingers.merge(NETLIST)
    for name in ("X2", "X3", "X4"):
        line = [line for line in text.splitlines() if line.startswith(name + " ")][0]
        assert "ng=1" in line


def test_capacitors_and_other_lines_pass_through():
    print("capacitors, the subcircuit lines and the comment unchanged")
    text, _, _ = fingers.merge(NETLIST)
    for line in ("X5 A B cap_cmim l=9u w=9u", "Cw0 A B 1.5e-15", ".subckt cell VDD VSS A B", ".ends cell"):
        assert line in text.splitlines()
    assert text.splitlines()[0] == "* cell, extracted by Magic"


def test_garbled_parameter_fails():
    print("a finger with a width that is no number")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(NETLIST.replace("w=6u", "w=six"))


def test_device_with_fingers_already_fails():
    print("a device that already carries ng")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(NETLIST.replace("w=6u l=1u", "w=6u l=1u ng=2"))


def test_netlist_without_transistors_fails(tmp_path):
    print("an extraction with no MOS device")
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A B\nX5 A B cap_cmim l=9u w=9u\n.ends cell\n")
    assert fingers.main(["fingers.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    print("no extraction to read")
    assert fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

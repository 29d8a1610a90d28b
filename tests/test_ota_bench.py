"""Tests of the ota bench's device matching and operating point reads on small netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ota  # noqa: E402

# A cut-down OTA with one device of each kind that the tests need
SCHEMATIC = """.subckt hq_ota VDD VSS INP OUTP VBP VBN
xsrcp SRCP VBP VDD VDD sg13_lv_pmos w=36u l=1u ng=9 $ 9 P_u
xpcp OUTP GPP SRCP VDD sg13_lv_pmos w=72u l=0.25u ng=12
xsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=24u l=1u
+ ng=12
xbnpl GPP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1
.ends hq_ota
.subckt hq_otacm VDD VSS INP OUTP VBP VBN
xota VDD VSS INP OUTP VBP VBN hq_ota
.ends hq_otacm
"""
NAMES = ["xsrcp", "xpcp", "xsinkp"]

# The same cell as an extraction: renumbered, xsrcp cut into three units of other widths, drain and source swapped
EXTRACTED = """.subckt hq_otacm VDD VSS INP OUTP VBP VBN
X0 VDD VBP xota_srcp VDD sg13_lv_pmos w=4u l=1u
X1 xota_srcp VBP VDD VDD sg13_lv_pmos w=4u l=1u
X2 xota_srcp VBP VDD VDD sg13_lv_pmos w=28u l=1u
X3 OUTP xota_gpp xota_srcp VDD sg13_lv_pmos w=72u l=0.25u
X4 VSS VBN xota_foldp VSS sg13_lv_nmos w=24u l=1u
X5 xota_gpp VBP VDD VDD sg13_lv_pmos w=4u l=1u
X6 xota_srcp xota_srcp xota_srcp xota_srcp sg13_lv_pmos w=4u l=1u
.ends hq_otacm
"""


def devices(text):
    return ota.flatten(ota.subcircuits(ota.uncommented(text)), "hq_otacm")


def found(netlist=EXTRACTED, schematic=SCHEMATIC):
    return ota.match(devices(schematic), devices(netlist), NAMES)


def readings(found, values):
    """Printed reads of every unit at every case, from {unit: (vds, vdss)}."""
    lines = []
    for case in ota.CASES:
        for index in (1, 2):
            for units in found.values():
                for unit in units:
                    vds, vdss = values[unit.path.lower()]
                    lines.append(f"opread {case} {index} {unit.path.lower()} {vds} {vdss}")
    return "\n".join(lines)


def test_schematic_and_extraction_name_nets_alike():
    print("flattened schematic against the extraction's net names")
    schematic = {device.path: device.terminals() for device in devices(SCHEMATIC)}
    assert schematic["xota.xsrcp"] == ("sg13_lv_pmos", "vbp", frozenset({"xota_srcp", "vdd"}), "vdd")
    assert schematic["xota.xsinkp"] == ("sg13_lv_nmos", "vbn", frozenset({"xota_foldp", "vss"}), "vss")


def test_units_are_found_by_terminals_not_width():
    print("xsrcp cut into three units of other widths, one with drain and source swapped")
    units = found()
    assert sorted(unit.path for unit in units["xsrcp"]) == ["X0", "X1", "X2"]
    assert [unit.path for unit in units["xpcp"]] == ["X3"]
    assert [unit.path for unit in units["xsinkp"]] == ["X4"]


def test_schematic_netlist_finds_each_device_once():
    print("the schematic as the netlist")
    units = found(netlist=SCHEMATIC)
    assert {name: [unit.path for unit in units[name]] for name in NAMES} == {
        "xsrcp": ["xota.xsrcp"], "xpcp": ["xota.xpcp"], "xsinkp": ["xota.xsinkp"]}


def test_device_missing_from_the_netlist_fails():
    print("xpcp left out of the extraction")
    netlist = EXTRACTED.replace("X3 OUTP xota_gpp xota_srcp VDD sg13_lv_pmos w=72u l=0.25u\n", "")
    with pytest.raises(ota.BenchError, match="xpcp"):
        found(netlist=netlist)


def test_device_on_other_nets_fails():
    print("xsinkp's drain on an unlabelled net")
    with pytest.raises(ota.BenchError, match="xsinkp"):
        found(netlist=EXTRACTED.replace("VSS VBN xota_foldp VSS", "VSS VBN a_12_34# VSS"))


def test_device_missing_from_the_schematic_fails():
    print("xpcp renamed in the schematic")
    with pytest.raises(ota.BenchError, match="0 devices named xpcp"):
        found(schematic=SCHEMATIC.replace("xpcp OUTP", "xpcq OUTP"))


def test_devices_with_the_same_terminals_fail():
    print("a second source on xsrcp's nets")
    twin = SCHEMATIC.replace(".ends hq_ota\n", "xsrcq SRCP VBP VDD VDD sg13_lv_pmos w=4u l=1u\n.ends hq_ota\n", 1)
    with pytest.raises(ota.BenchError, match="xsrcq"):
        found(schematic=twin)


def test_split_device_reports_its_worst_unit():
    print("xsrcp's units at three margins")
    units = found()
    values = {"x0": (0.25, 0.2), "x1": (0.21, 0.235), "x2": (0.24, 0.2), "x3": (0.3, 0.15), "x4": (0.25, 0.19)}
    worst = ota.margins(readings(units, values), units)
    margin, vds, vdss, unit = worst[("vcm", 1, "xsrcp")]
    print(f"xsrcp worst {unit}: {1e3 * margin:.1f} mV")
    assert unit == "X1"
    assert margin == pytest.approx(-0.025)
    lines = ota.report(worst, units)
    assert "headroom_vcm_mv = -25 (OTA1 xsrcp, vcm)" in lines
    assert any(line.startswith("headroom_swing_p_ota2_xsrcp_mv = -25 ") and "worst of 3 units X1" in line
               for line in lines)


def test_pmos_signs_are_handled():
    print("PMOS reads negative, NMOS positive")
    units = found()
    values = {"x0": (-0.25, -0.2), "x1": (-0.26, -0.2), "x2": (-0.27, -0.2), "x3": (-0.2, -0.15),
              "x4": (0.25, 0.19)}
    worst = ota.margins(readings(units, values), units)
    assert worst[("swing_n", 2, "xsrcp")][0] == pytest.approx(0.05)
    assert worst[("vcm", 1, "xpcp")][0] == pytest.approx(0.05)
    assert worst[("vcm", 1, "xsinkp")][0] == pytest.approx(0.06)
    positive = {unit: (abs(vds), abs(vdss)) for unit, (vds, vdss) in values.items()}
    assert ota.margins(readings(units, positive), units) == worst


def test_swing_figure_takes_both_signs():
    print("xpcp short only with OUTP held low")
    units = found()
    values = {"x0": (0.25, 0.2), "x1": (0.25, 0.2), "x2": (0.25, 0.2), "x3": (0.3, 0.15), "x4": (0.25, 0.19)}
    text = readings(units, values).replace("opread swing_n 2 x3 0.3 0.15", "opread swing_n 2 x3 0.14 0.15")
    lines = ota.report(ota.margins(text, units), units)
    assert "headroom_vcm_mv = 50 (OTA1 xsrcp, vcm)" in lines
    assert "headroom_swing_mv = -10 (OTA2 xpcp, swing_n)" in lines


@pytest.mark.parametrize("line", ["opread vcm 1 x3 0.3", "opread vcm 1 x3  ", "opread vcm 1 x3 0.3 0.1 0.2"])
def test_unparsed_read_fails(line):
    print(f"read printed as {line!r}")
    units = found()
    values = {"x0": (0.25, 0.2), "x1": (0.25, 0.2), "x2": (0.25, 0.2), "x3": (0.3, 0.15), "x4": (0.25, 0.19)}
    text = readings(units, values).replace("opread vcm 1 x3 0.3 0.15", line)
    with pytest.raises(ota.BenchError, match="unparsed"):
        ota.margins(text, units)


def test_read_without_a_number_fails():
    print("a read that printed a word")
    units = found()
    values = {"x0": (0.25, 0.2), "x1": (0.25, 0.2), "x2": (0.25, 0.2), "x3": (0.3, 0.15), "x4": (0.25, 0.19)}
    text = readings(units, values).replace("opread vcm 1 x3 0.3 0.15", "opread vcm 1 x3 0.3 nothing")
    with pytest.raises(ota.BenchError, match="without a number"):
        ota.margins(text, units)


def test_missing_read_fails():
    print("one unit's read left out")
    units = found()
    values = {"x0": (0.25, 0.2), "x1": (0.25, 0.2), "x2": (0.25, 0.2), "x3": (0.3, 0.15), "x4": (0.25, 0.19)}
    text = readings(units, values).replace("opread swing_p 2 x1 0.25 0.2\n", "")
    with pytest.raises(ota.BenchError, match="X1"):
        ota.margins(text, units)


def test_reads_go_in_at_both_marks_of_the_deck():
    print("ota.sp with the reads filled in")
    units = found()
    text = (ROOT / "benches" / "ota.sp").read_text()
    edited = ota.with_reads(units)(text)
    block = ota.reads(units)
    assert edited.count(block[0]) == 2
    assert "let opvds = @n.xfilter.xota2.x2.nsg13_lv_pmos[vds]" in block
    assert "let opvdss = @n.xfilter.xota1.x4.nsg13_lv_nmos[vdss]" in block
    with pytest.raises(ota.BenchError, match="marks"):
        ota.with_reads(units)(text.replace(ota.MARKER, "", 1))


def test_project_schematic_holds_every_listed_device():
    print("the project's hq_otacm against the listed devices")
    schematic = ota.flatten(ota.schematic_cells(), "hq_otacm")
    units = ota.match(schematic, schematic)
    assert set(units) == set(ota.DEVICES)
    assert all(len(found_units) == 1 for found_units in units.values())


def test_transient_operating_point_fails():
    print("a log in which the operating point fell back to a transient one")
    ota.checked("Note: Starting dynamic gmin stepping\nNote: Source stepping completed\n")
    with pytest.raises(ota.BenchError, match="transient"):
        ota.checked("Warning: source stepping failed\nNote: Transient op started\n")

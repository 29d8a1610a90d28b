"""Tests of the loop bench's booster breaks on small netlists."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import loop  # noqa: E402

OTA = """.subckt hq_ota VDD VSS A B
xbnpf VSS FOLDP BNPT BNPT sg13_lv_pmos w=4u l=0.25u ng=1
xbnnf VSS FOLDN BNNT BNNT sg13_lv_pmos w=4u l=0.25u ng=1
xbppf VDD SRCP BPPT VSS sg13_lv_nmos w=1u l=0.5u
+ ng=1
xbpnf VDD SRCN BPNT VSS sg13_lv_nmos w=1u l=0.5u ng=1
xpcp OUTP GPP SRCP VDD sg13_lv_pmos w=72u l=0.25u ng=12
.ends hq_ota
.subckt hq_otacm VDD VSS
xota VDD VSS a b hq_ota
.ends hq_otacm
"""


def test_schematic_gates_split_and_brought_out():
    copies = loop.split_breaks(loop.subcircuits(OTA))
    lines = copies.splitlines()
    assert "xbnpf VSS brk_foldp_gate BNPT BNPT sg13_lv_pmos w=4u l=0.25u ng=1" in lines
    assert "xbppf VDD brk_srcp_gate BPPT VSS sg13_lv_nmos w=1u l=0.5u ng=1" in lines
    # the cascode's source stays on SRCP: only gates are split
    assert "xpcp OUTP GPP SRCP VDD sg13_lv_pmos w=72u l=0.25u ng=12" in lines
    top = next(line for line in lines if line.startswith(".subckt hq_otacm_brk"))
    assert top.split()[4:] == ["brk_foldp_drive", "brk_foldp_gate", "brk_foldn_drive", "brk_foldn_gate",
                               "brk_srcp_drive", "brk_srcp_gate", "brk_srcn_drive", "brk_srcn_gate"]
    assert any(line.startswith("xota ") and line.endswith(" hq_ota_brk") for line in lines)


def test_extracted_names_are_found():
    flat = """.subckt hq_otacm VDD VSS
X0 VSS xota_FOLDP a a sg13_lv_pmos w=4u l=0.25u
X1 VSS xota_FOLDN b b sg13_lv_pmos w=4u l=0.25u
X2 VDD xota_SRCP c VSS sg13_lv_nmos w=1u l=0.5u
X3 VDD xota_SRCN d VSS sg13_lv_nmos w=1u l=0.5u
.ends hq_otacm
"""
    head = loop.split_breaks(loop.subcircuits(flat)).splitlines()[0]
    assert head.split()[4:6] == ["xota_FOLDP", "brk_foldp_gate"]


def test_missing_booster_input_fails():
    with pytest.raises(loop.BenchError, match="SRCN"):
        loop.split_breaks(loop.subcircuits(OTA.replace("VDD SRCN BPNT", "VDD BPNM BPNT")))


def test_booster_input_on_two_nets_fails():
    twice = OTA.replace(".ends hq_ota\n", "xextra VSS x.FOLDP q q sg13_lv_pmos w=1u l=1u\n.ends hq_ota\n", 1)
    with pytest.raises(loop.BenchError, match="two nets"):
        loop.split_breaks(loop.subcircuits(twice))


def test_booster_input_on_a_port_fails():
    with pytest.raises(loop.BenchError, match="already a port"):
        loop.split_breaks(loop.subcircuits(OTA.replace("hq_ota VDD VSS A B", "hq_ota VDD VSS FOLDP B")))


def test_no_core_fails():
    with pytest.raises(loop.BenchError, match="no subcircuit hq_otacm"):
        loop.split_breaks(loop.subcircuits(".subckt other A\n.ends other\n"))


BIAS = """.subckt hq_bias VDD VSS IREF PD VBN
xvbn_cascode1 vbn_diode VBNC vbn_cascode VSS sg13_lv_nmos w=2u l=0.5u ng=1
xvbn_sink1 vbn_cascode VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=2
xvbn_follow vbn_follow_top vbn_diode VBN VSS sg13_lv_nmos w=24u l=1u
+ ng=2
.ends hq_bias
"""


def test_follower_gate_split_and_brought_out():
    lines = loop.split_bias(loop.subcircuits(BIAS)).splitlines()
    assert lines[0] == ".subckt hq_bias_brk VDD VSS IREF PD VBN vbn_diode brk_vbn_gate"
    assert "xvbn_follow vbn_follow_top brk_vbn_gate VBN VSS sg13_lv_nmos w=24u l=1u ng=2" in lines
    # the cascode's drain stays on the diode node: only the gate is split
    assert "xvbn_cascode1 vbn_diode VBNC vbn_cascode VSS sg13_lv_nmos w=2u l=0.5u ng=1" in lines
    assert lines[-1] == ".ends hq_bias_brk"


def test_static_bench_breaks_the_follower():
    text = loop.static_bench()
    assert "xbias vdd 0 iref pd vbp vbpc vbnc vbn bvbn_drive bvbn_gate hq_bias_brk" in text.splitlines()
    assert "vbvbn bvbn_gate bvbn_drive dc 0 ac 0" in text.splitlines()


def test_missing_follower_fails():
    with pytest.raises(loop.BenchError, match="0 gates on vbn_diode"):
        loop.split_bias(loop.subcircuits(BIAS.replace("vbn_follow_top vbn_diode VBN", "vbn_follow_top VBP VBN")))


def test_second_gate_on_diode_node_fails():
    twice = BIAS.replace(".ends hq_bias\n", "xextra q vbn_diode VSS VSS sg13_lv_nmos w=1u l=1u\n.ends hq_bias\n")
    with pytest.raises(loop.BenchError, match="2 gates on vbn_diode"):
        loop.split_bias(loop.subcircuits(twice))


def test_no_bias_fails():
    with pytest.raises(loop.BenchError, match="no subcircuit hq_bias"):
        loop.split_bias(loop.subcircuits(OTA))

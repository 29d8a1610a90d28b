"""Tests of the layout rules script on drawn cases with a known count."""

import subprocess
import sys
from pathlib import Path

import pytest

from cases.rules_layouts import boxes, write

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"
RULES = ["lu_b"] + [f"m{n}_{rule}" for n in range(1, 6) for rule in "ef"] + ["tm2_br"]


def run(path, *more):
    command = [sys.executable, str(SCRIPT), str(path), *map(str, more)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def counts(path):
    """Run the script and return its figures, after checking that it printed one for every rule."""
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    assert set(figures) == {"violations"} | {f"{rule}_violations" for rule in RULES}
    assert figures["violations"] == sum(value for name, value in figures.items() if name != "violations")
    return {name.removesuffix("_violations"): value for name, value in figures.items()}


def only(**expected):
    """Every rule's count: zero but for those named."""
    figures = {rule: 0 for rule in RULES}
    figures.update(expected)
    figures["violations"] = sum(expected.values())
    return figures


def refused(path, reason, *more):
    result = run(path, *more)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert reason in result.stderr
    assert "Traceback" not in result.stderr


# Clean block

def test_clean_block(tmp_path):
    # No Metal3 to TopMetal2 at all, so nothing to violate there
    assert counts(write(tmp_path / "clean.gds")) == only()


def test_clean_with_every_metal(tmp_path):
    shapes = {f"Metal{n}": boxes(0, 20, 0.5, 5, 0.3, 0.2, 3) for n in range(2, 6)}
    shapes["TopMetal2"] = boxes(0, 40, 6, 80, 6, 2, 60)
    assert counts(write(tmp_path / "metals.gds", shapes)) == only()


# LU.b

def test_lu_b_far_end_and_island(tmp_path):
    # A strip that starts 1 um from the tie and runs 30 um, so only its far end is out of reach, and a lone area
    shapes = {"Activ": [(5, 0, 35, 1), (0, 30, 1, 31)]}
    assert counts(write(tmp_path / "lu_b.gds", shapes)) == only(lu_b=2)


def test_lu_b_at_limit(tmp_path):
    shapes = {"Activ": [(5, 0, 24, 1)]}
    assert counts(write(tmp_path / "lu_b_limit.gds", shapes)) == only()


def test_lu_b_past_limit(tmp_path):
    shapes = {"Activ": [(5, 0, 24.005, 1)]}
    assert counts(write(tmp_path / "lu_b_past.gds", shapes)) == only(lu_b=1)


def test_lu_b_without_ties(tmp_path):
    shapes = {"Activ": [(0, 0, 2, 1), (5, 0, 6, 1)], "pSD": [(10, 10, 11, 11)], "Metal1": [(0, 0, 2, 0.2)]}
    assert counts(write(tmp_path / "lu_b_no_tie.gds", shapes, block=False)) == only(lu_b=2)


@pytest.mark.parametrize("offset, expected", [(14.1, 0), (14.8, 1)])
def test_lu_b_reach_is_round(tmp_path, offset, expected):
    # Far corner diagonal from the tie corner at (4, 1): 19.94 um passes, 20.93 um does not
    shapes = {"Activ": [(3 + offset, offset, 4 + offset, 1 + offset)]}
    assert counts(write(tmp_path / "lu_b_round.gds", shapes)) == only(lu_b=expected)


def test_lu_b_ignores_n_well_ties(tmp_path):
    shapes = {"NWell": [(-1, 28, 3, 33)], "Activ": [(0, 30, 1, 31)]}
    assert counts(write(tmp_path / "lu_b_ntap.gds", shapes)) == only()


def test_lu_b_p_plus_in_n_well_is_no_tie(tmp_path):
    shapes = {"Activ": [(0, 30, 1, 31), (0, 33, 1, 34)], "pSD": [(-0.2, 32.8, 1.2, 34.2)], "NWell": [(-1, 32.5, 2, 35)]}
    assert counts(write(tmp_path / "lu_b_ptap_in_well.gds", shapes)) == only(lu_b=1)


# Metal1

def test_m1_e(tmp_path):
    shapes = {"Metal1": boxes(0, 10, 0.31, 5, 0.21, 0.2, 2)}
    assert counts(write(tmp_path / "m1_e.gds", shapes)) == only(m1_e=1)


@pytest.mark.parametrize("width, space, run", [(0.31, 0.22, 2), (0.30, 0.21, 2), (0.31, 0.21, 1.0)])
def test_m1_e_at_limit(tmp_path, width, space, run):
    shapes = {"Metal1": boxes(0, 10, width, 5, space, 0.2, run)}
    assert counts(write(tmp_path / "m1_e_limit.gds", shapes)) == only()


def test_m1_e_past_run_limit(tmp_path):
    shapes = {"Metal1": boxes(0, 10, 0.31, 5, 0.21, 0.2, 1.005)}
    assert counts(write(tmp_path / "m1_e_run.gds", shapes)) == only(m1_e=1)


def test_m1_e_jogged_neighbour(tmp_path):
    # Three steps of 0.8 um each: no single edge runs 1 um, the neighbour does
    wide = (0, 10, 5, 10.4)
    steps = [(0.5, 10.6, 1.3, 10.8), (1.3, 10.61, 2.1, 10.81), (2.1, 10.6, 2.9, 10.8)]
    assert counts(write(tmp_path / "m1_e_jog.gds", {"Metal1": [wide] + steps})) == only(m1_e=1)


def test_m1_e_notch(tmp_path):
    # Two wide arms of one shape, 0.2 um apart over 2 um
    shapes = {"Metal1": [(0, 10, 3, 10.5), (0, 10.5, 0.5, 12.5), (0.7, 10.5, 1.2, 12.5)]}
    assert counts(write(tmp_path / "m1_e_notch.gds", shapes)) == only(m1_e=1)


def test_m1_f(tmp_path):
    shapes = {"Metal1": boxes(0, 10, 10.5, 20, 0.5, 0.3, 12)}
    assert counts(write(tmp_path / "m1_f.gds", shapes)) == only(m1_f=1)


@pytest.mark.parametrize("width, space, run", [(10.5, 0.6, 12), (10.0, 0.5, 12), (10.5, 0.5, 10.0)])
def test_m1_f_at_limit(tmp_path, width, space, run):
    shapes = {"Metal1": boxes(0, 10, width, 20, space, 0.3, run)}
    assert counts(write(tmp_path / "m1_f_limit.gds", shapes)) == only()


# Metal2 to Metal5

@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_mn_e(tmp_path, number):
    shapes = {f"Metal{number}": boxes(0, 10, 0.4, 5, 0.23, 0.2, 2) + boxes(0, 20, 0.4, 5, 0.22, 0.2, 3)}
    assert counts(write(tmp_path / "mn_e.gds", shapes)) == only(**{f"m{number}_e": 2})


@pytest.mark.parametrize("width, space, run", [(0.4, 0.24, 2), (0.39, 0.23, 2), (0.4, 0.23, 1.0)])
def test_mn_e_at_limit(tmp_path, width, space, run):
    shapes = {"Metal3": boxes(0, 10, width, 5, space, 0.2, run)}
    assert counts(write(tmp_path / "mn_e_limit.gds", shapes)) == only()


@pytest.mark.parametrize("number", [2, 5])
def test_mn_f(tmp_path, number):
    shapes = {f"Metal{number}": boxes(0, 10, 10.5, 20, 0.5, 0.3, 12)}
    assert counts(write(tmp_path / "mn_f.gds", shapes)) == only(**{f"m{number}_f": 1})


def test_mn_f_at_limit(tmp_path):
    shapes = {"Metal4": boxes(0, 10, 10.5, 20, 0.6, 0.3, 12)}
    assert counts(write(tmp_path / "mn_f_limit.gds", shapes)) == only()


# TopMetal2

def test_tm2_br(tmp_path):
    shapes = {"TopMetal2": boxes(0, 10, 6, 80, 4, 2, 55)}
    assert counts(write(tmp_path / "tm2_br.gds", shapes)) == only(tm2_br=1)


@pytest.mark.parametrize("width, space, run", [(6, 5, 55), (5, 4, 55), (6, 4, 50)])
def test_tm2_br_at_limit(tmp_path, width, space, run):
    shapes = {"TopMetal2": boxes(0, 10, width, 80, space, 2, run)}
    assert counts(write(tmp_path / "tm2_br_limit.gds", shapes)) == only()


def test_tm2_br_skips_inductor(tmp_path):
    shapes = {"TopMetal2": boxes(0, 10, 6, 80, 4, 2, 55), "IND": [(-5, 5, 85, 30)]}
    assert counts(write(tmp_path / "tm2_br_ind.gds", shapes)) == only()


# Several rules at once

def test_total(tmp_path):
    shapes = {
        "Activ": [(5, 0, 35, 1), (0, 30, 1, 31)],
        "Metal1": boxes(0, 10, 0.31, 5, 0.21, 0.2, 2),
        "Metal2": boxes(0, 10, 0.4, 5, 0.23, 0.2, 2),
        "TopMetal2": boxes(0, 40, 6, 80, 4, 2, 55),
    }
    assert counts(write(tmp_path / "total.gds", shapes)) == only(lu_b=2, m1_e=1, m2_e=1, tm2_br=1)


# Files that can't be measured

def test_missing_file(tmp_path):
    refused(tmp_path / "absent.gds", "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    refused(path, "unreadable")


def test_truncated_file(tmp_path):
    whole = write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    refused(path, "unreadable")


def test_two_top_cells(tmp_path):
    refused(write(tmp_path / "two_tops.gds", tops=2), "exactly one top cell")


def test_no_metal1(tmp_path):
    shapes = {"Activ": [(0, 0, 2, 1), (3, 0, 4, 1)], "pSD": [(2.9, -0.1, 4.1, 1.1)]}
    refused(write(tmp_path / "no_metal1.gds", shapes, block=False), "no shapes on Metal1")


def test_other_layer_map(tmp_path):
    # Metal alone, as a file written with another layer map would read
    refused(write(tmp_path / "no_activ.gds", {"Metal1": [(0, 0, 5, 1)]}, block=False), "no shapes on Activ")


# The layout against the netlist that is judged

def netlist(tmp_path, line):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n{line}\nxm1 A B 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n")
    return path


def test_every_port_labelled(tmp_path):
    layout = write(tmp_path / "ports.gds", labels=["A", "B"])
    result = run(layout, netlist(tmp_path, ".subckt case A\n+ B"))
    assert result.returncode == 0, result.stderr
    assert "violations = 0" in result.stdout.splitlines()


def test_port_without_label(tmp_path):
    layout = write(tmp_path / "ports.gds", labels=["A"])
    refused(layout, "no label for port B", netlist(tmp_path, ".subckt case A B"))


def test_top_cell_not_in_netlist(tmp_path):
    layout = write(tmp_path / "ports.gds", labels=["A", "B"])
    refused(layout, "no .subckt case", netlist(tmp_path, ".subckt other A B"))


def test_missing_netlist(tmp_path):
    refused(write(tmp_path / "ports.gds", labels=["A"]), "no such netlist", tmp_path / "none.spice")

"""Tests of the switched-capacitor networks' capacitor arrays, without KLayout."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from sc_arrays import (ArrangementError, arrange, centroid, describe, group_capacitors,  # noqa: E402
                       read_network, split_balanced)

# (pairs with their units of each, height of the fractional pair in row pitches)
CASES = {
    "hq_sc1 today": ([("cip", "cin", 8), ("cr1p", "cr1n", 2), ("cr4p", "cr4n", 2)], 1.23),
    "hq_sc2 today": ([("cip", "cin", 6), ("cr2p", "cr2n", 4), ("cr3p", "cr3n", 4)], 1.41),
    "odd integrator": ([("cip", "cin", 9), ("cr1p", "cr1n", 2), ("cr4p", "cr4n", 2)], 1.23),
    "odd branches": ([("cip", "cin", 8), ("cr1p", "cr1n", 3), ("cr4p", "cr4n", 3)], 1.23),
    "unequal branches": ([("cip", "cin", 6), ("cr2p", "cr2n", 5), ("cr3p", "cr3n", 3)], 1.41),
    "all odd": ([("cip", "cin", 7), ("cr1p", "cr1n", 3), ("cr4p", "cr4n", 5)], 0.0),
    "one pair": ([("cip", "cin", 10)], 0.0),
    "two small pairs": ([("a_p", "a_n", 2), ("b_p", "b_n", 3)], 0.0),
    "large": ([("cip", "cin", 16), ("cr1p", "cr1n", 4), ("cr4p", "cr4n", 6)], 1.23),
}


@pytest.fixture(params=sorted(CASES), name="case")
def fixture_case(request):
    pairs, height = CASES[request.param]
    arrangement = arrange(pairs, height)
    print(f"{request.param}: {arrangement['rows']} rows, {arrangement['half_columns']} columns a half")
    for line in describe(arrangement):
        print("  " + line)
    return pairs, height, arrangement


def test_centroids_coincide(case):
    pairs, _, arrangement = case
    for first, second, _ in pairs:
        p_x, p_y = centroid(arrangement, first)
        n_x, n_y = centroid(arrangement, second)
        assert p_x == pytest.approx(n_x, abs=1e-9), first
        assert p_y == pytest.approx(n_y, abs=1e-9), first


def test_centroids_on_the_axis(case):
    pairs, _, arrangement = case
    for first, second, _ in pairs:
        assert centroid(arrangement, first)[0] == pytest.approx(0, abs=1e-9)
        assert centroid(arrangement, second)[0] == pytest.approx(0, abs=1e-9)


def test_pairs_mirrored(case):
    pairs, _, arrangement = case
    swap = {}
    for first, second, _ in pairs:
        swap[first], swap[second] = second, first
    grid = arrangement["grid"]
    for (column, row), token in grid.items():
        other = grid[(-column, row)]
        if isinstance(token, tuple):
            assert other == ("unit", swap[token[1]])
        else:
            assert other == token


def test_dummy_ring_complete(case):
    _, _, arrangement = case
    grid = arrangement["grid"]
    rows, half = arrangement["rows"], arrangement["half_columns"]
    ring = [(c, r) for c in range(-(half + 2), half + 3) for r in (-1, rows)]
    ring += [(c, r) for c in (-(half + 2), half + 2) for r in range(rows)]
    assert all(grid[place] == "dummy" for place in ring)
    inside = [(c, r) for c in range(-(half + 1), half + 2) for r in range(rows)]
    assert set(grid) == set(ring) | set(inside)


def test_every_unit_placed_once(case):
    pairs, _, arrangement = case
    grid = arrangement["grid"]
    for first, second, units in pairs:
        assert list(grid.values()).count(("unit", first)) == units
        assert list(grid.values()).count(("unit", second)) == units
    names = {name for first, second, _ in pairs for name in (first, second)}
    assert {t[1] for t in grid.values() if isinstance(t, tuple)} == names


def test_fillers_reach_the_ring(case):
    _, _, arrangement = case
    grid = arrangement["grid"]
    rows = arrangement["rows"]
    for (column, row), token in grid.items():
        if token != "filler":
            continue
        below = all(grid[(column, r)] == "filler" for r in range(0, row))
        above = all(grid[(column, r)] == "filler" for r in range(row + 1, rows))
        assert below or above


def test_fractions_mirrored(case):
    _, height, arrangement = case
    if not height:
        assert arrangement["fractions"] == {}
        return
    p_column, p_row = arrangement["fractions"]["P"]
    n_column, n_row = arrangement["fractions"]["N"]
    assert p_column == -n_column and p_row == n_row
    assert p_row == pytest.approx((arrangement["rows"] - 1) / 2)
    # the rows that the fractional units cover hold nothing else
    for column in (p_column, n_column):
        covered = [r for r in range(arrangement["rows"]) if abs(r - p_row) < (height + 1) / 2]
        assert covered and all(arrangement["grid"][(column, r)] == "empty" for r in covered)


@pytest.mark.parametrize("units", [0, 1])
def test_unbalanced_count_fails(units):
    # One unit a side can't share its centroid with its mirrored twin: the script must stop.
    with pytest.raises(ArrangementError):
        arrange([("cip", "cin", 8), ("cr1p", "cr1n", units)], 1.23)


def test_split_balanced():
    chosen = split_balanced([1, 2, 3])
    assert sum([1, 2, 3][k] for k in chosen) == 3
    assert split_balanced([1, 1, 1]) is None
    assert split_balanced([2]) is None


@pytest.mark.parametrize("cell", ["hq_sc1", "hq_sc2"])
def test_schematic_networks(cell):
    ports, caps, switches, devices = read_network(ROOT / "cells", cell)
    pairs, fraction, unit = group_capacitors(caps)
    print(f"{cell}: {pairs}, fractional {fraction}, unit {unit} nm")
    assert fraction is not None
    for first, second, units in pairs:
        assert units >= 2
    arrangement = arrange(pairs, 1.3)
    for first, second, _ in pairs:
        assert centroid(arrangement, first) == pytest.approx(centroid(arrangement, second))
    assert {"VGP", "VGN", "OUTP", "OUTN"} <= set(ports)
    assert {s["kind"] for s in switches.values()} == {"hq_tg", "hq_nsw"}
    assert sum(len(group) for group in devices.values()) == 3


def test_unpaired_capacitor_refused():
    caps = {"xcip_1": {"top": "VGN", "bottom": "OUTP", "w": 1, "l": 1},
            "xcip_2": {"top": "VGN", "bottom": "OUTP", "w": 1, "l": 1}}
    with pytest.raises(ArrangementError):
        group_capacitors(caps)

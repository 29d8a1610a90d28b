"""Tests of hq_otacm's unit sequences and device twins, without KLayout."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from arrays import (ARRAYS, HALVES, ArrangementError, array_sequence, centroid, find_twins,  # noqa: E402
                    partition, read_devices, unit_choices)

# (pairs with their unit counts, centre slots, units between taps, slots of a tap, units from the axis to a tap)
CASES = {
    "input pair today": ([("xinp", "xinn", 4)], 0, None, 1, None),
    "sinks today": ([("xsinkp", "xsinkn", 6), ("xcmp", "xcmn", 3)], 2, 5, 1, 4),
    "sources today": ([("xsrcp", "xsrcn", 9)], 2, 10, 1, 7),
    "sinks 5, cmc 3": ([("xsinkp", "xsinkn", 5), ("xcmp", "xcmn", 3)], 2, None, 1, None),
    "sinks 5, cmc 3 with taps": ([("xsinkp", "xsinkn", 5), ("xcmp", "xcmn", 3)], 2, 4, 1, 3),
    "sinks 7, cmc 4": ([("xsinkp", "xsinkn", 7), ("xcmp", "xcmn", 4)], 2, 5, 2, 4),
    "sinks twice": ([("xsinkp", "xsinkn", 12), ("xcmp", "xcmn", 6)], 2, 5, 1, 4),
    "sources twice": ([("xsrcp", "xsrcn", 18)], 2, 10, 1, 7),
    "sources 11": ([("xsrcp", "xsrcn", 11)], 2, 6, 1, 4),
    "input pair 3": ([("xinp", "xinn", 3)], 0, None, 1, None),
    "input pair 6": ([("xinp", "xinn", 6)], 0, None, 1, None),
    "three pairs": ([("a_p", "a_n", 4), ("b_p", "b_n", 3), ("c_p", "c_n", 5)], 1, None, 1, None),
}


@pytest.fixture(params=sorted(CASES), name="case")
def fixture_case(request):
    pairs, centre, tap_every, tap_slots, reach = CASES[request.param]
    sequence = array_sequence(pairs, centre, tap_every, tap_slots, reach)
    print(f"{request.param}: {' '.join(sequence)}")
    return pairs, sequence


def test_centroids_coincide(case):
    pairs, sequence = case
    for first, second, _ in pairs:
        assert centroid(sequence, first) == pytest.approx(centroid(sequence, second), abs=1e-9)
        assert centroid(sequence, first) == pytest.approx((len(sequence) - 1) / 2, abs=1e-9)


def test_dummies_at_both_ends(case):
    _, sequence = case
    assert sequence[0] == "dummy" and sequence[-1] == "dummy"
    assert sequence.count("dummy") == 2


def test_every_unit_placed_once(case):
    pairs, sequence = case
    names = {name for first, second, _ in pairs for name in (first, second)}
    for first, second, units in pairs:
        assert sequence.count(first) == units
        assert sequence.count(second) == units
    assert set(sequence) <= names | {"dummy", "tap", "centre"}


def test_halves_mirrored(case):
    pairs, sequence = case
    swap = {"dummy": "dummy", "tap": "tap", "centre": "centre"}
    for first, second, _ in pairs:
        swap[first], swap[second] = second, first
    assert [swap[token] for token in reversed(sequence)] == sequence


def test_taps_within_reach():
    pairs, centre, tap_every, tap_slots, reach = CASES["sinks twice"]
    sequence = array_sequence(pairs, centre, tap_every, tap_slots, reach)
    left = sequence[1:sequence.index("centre")]
    right = list(reversed(sequence[len(sequence) - sequence[::-1].index("centre"):-1]))
    for half in (left, right):
        runs = [len(run.split()) for run in " ".join(reversed(half)).split("tap")]
        assert runs[0] <= reach
        assert max(runs) <= tap_every


@pytest.mark.parametrize("units", [1, 2])
def test_unbalanced_count_fails(units):
    # One or two units a side can never share a centroid in mirrored halves: the script must stop.
    with pytest.raises(ArrangementError):
        array_sequence([("xcmp", "xcmn", units)], 0)
    with pytest.raises(ArrangementError):
        array_sequence([("xcmp", "xcmn", units)], 2, 5, 1, 4)


def test_partition():
    first, second = partition([1, 3, 5, 7])
    assert sum(first) == sum(second) and first | second == {1, 3, 5, 7}
    assert partition([3, 5]) is None
    assert partition([2, 4, 8]) is None


def test_unit_choices():
    assert unit_choices(12, 2) == [2, 1]
    assert unit_choices(9, 4) == [3, 1]
    assert unit_choices(6, 4) == [3, 2, 1]


def schematic():
    _, devices = read_devices(ROOT / "cells")
    return devices


def test_schematic_arrays_balance():
    devices = schematic()
    for name, spec in ARRAYS.items():
        pairs = []
        for first, second, preferred in spec["pairs"]:
            assert devices[first]["ng"] == devices[second]["ng"], name
            pairs.append((first, second, devices[first]["ng"] // unit_choices(devices[first]["ng"], preferred)[0]))
        sequence = array_sequence(pairs, len(spec["centre"]))
        print(f"{name}: {' '.join(sequence)}")
        for first, second, _ in pairs:
            assert centroid(sequence, first) == pytest.approx(centroid(sequence, second))


def test_schematic_twins():
    devices = schematic()
    twins, halves = find_twins(devices)
    assert set(halves) == set(HALVES)
    shared = {"xtail", "xnrefd", "xnrefc", "xnrefs", "xprefs", "xprefc", "xprefd", "xtdn"}
    assert set(devices) - set(twins) == shared
    for name, twin in twins.items():
        assert twins[twin] == name
    assert twins["xinp"] == "xinn" and twins["xrtpp"] == "xrtnp" and twins["xbppt"] == "xbpnt"


def test_added_booster_devices_are_paired():
    # a cascode added to each NMOS cascode booster's output brings new nets of its own
    devices = schematic()
    size = {"kind": "nmos", "w": 1000, "l": 500, "ng": 1}
    devices["xbnpc"] = dict(size, d="GNP", g="VBNC", s="BNPC", b="VSS")
    devices["xbnnc"] = dict(size, d="GNN", g="VBNC", s="BNNC", b="VSS")
    twins, halves = find_twins(devices)
    assert twins["xbnpc"] == "xbnnc"
    assert ("BNPC", "BNNC") in halves

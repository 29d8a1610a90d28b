"""Tests of the controller bench's reading of its testbench figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import ctrl  # noqa: E402

GATE_RUN = """case: 400 random actions, seed 20261224
random: 100 actions, 0 failures
READY rose 148 times, output settling checked 144 times, 1129632 checks
gate_failures = 3
"""


def test_gate_figure_is_read_apart_from_the_rtl_figure():
    assert ctrl.one_figure(GATE_RUN, "gate_failures") == 3
    with pytest.raises(ctrl.BenchError, match="found 0"):
        ctrl.one_figure(GATE_RUN, "failures")


def test_missing_or_repeated_figure_fails():
    with pytest.raises(ctrl.BenchError, match="found 0"):
        ctrl.one_figure("random: 100 actions, 0 failures\n", "failures")
    with pytest.raises(ctrl.BenchError, match="found 2"):
        ctrl.one_figure("failures = 0\nfailures = 0\n", "failures")


def test_testbench_runs_the_given_controller_and_model():
    sources = ctrl.testbench_sources([Path("a.v"), Path("b.v")], "other_model.sv")
    assert sources[:3] == [Path("a.v"), Path("b.v"), Path("other_model.sv")]
    assert sources[-1].name == "hq_ctrl_tb.sv"

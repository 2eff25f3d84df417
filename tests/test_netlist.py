import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from lonsac.measure import MeasureError  # noqa: E402
from lonsac.netlist import non_flop_bits  # noqa: E402


def netlist():
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "a": {"direction": "input", "bits": [3]}},
        "cells": {
            "flop": {"type": "$_DFF_PN0_", "port_directions": {"C": "input", "D": "input", "R": "input", "Q": "output"},
                     "connections": {"C": [2], "D": [5], "R": [3], "Q": [4]}},
            "gate": {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                     "connections": {"A": [4], "B": [3], "Y": [5]}},
        },
        "netnames": {"q": {"bits": [4]}, "y": {"bits": [5]}, "a": {"bits": [3]}, "k": {"bits": ["0"]},
                     "pair": {"bits": [4, 5]}, "loose": {"bits": [9]}},
    }}}


def test_flop_output_passes():
    assert non_flop_bits(netlist(), "top", ["q"]) == {"q": []}


def test_gate_output_fails():
    assert non_flop_bits(netlist(), "top", ["y"])["y"] == [(0, "$_AND_ Y")]


def test_flop_input_side_is_not_its_output():
    # bit 5 reaches the flop's D, but the gate drives it
    assert non_flop_bits(netlist(), "top", ["y"])["y"]


def test_input_constant_and_undriven_fail():
    found = non_flop_bits(netlist(), "top", ["a", "k", "loose"])
    assert found["a"] == [(0, "input a")]
    assert found["k"] == [(0, "constant 0")]
    assert found["loose"] == [(0, "nothing")]


def test_only_the_bad_bit_of_a_bus_is_listed():
    assert non_flop_bits(netlist(), "top", ["pair"])["pair"] == [(1, "$_AND_ Y")]


def test_missing_net_or_module_fails():
    with pytest.raises(MeasureError):
        non_flop_bits(netlist(), "top", ["nonet"])
    with pytest.raises(MeasureError):
        non_flop_bits(netlist(), "other", ["q"])

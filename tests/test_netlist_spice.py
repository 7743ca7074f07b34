#------------------------------------------------------------------
# test_netlist_spice.py  kit-cell netlist writer
#------------------------------------------------------------------
import json

import pytest

from tools import netlist_spice

CELLS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
         "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]}


def netlist(cell_type="sg13g2_inv_1", connections=None):
    connections = connections or {"A": [2], "Y": [3]}
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3]}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}},
        "cells": {"u1": {"type": cell_type, "connections": connections}}}}}


def test_pins_follow_the_kit_order():
    text = netlist_spice.convert(netlist(), "top", CELLS)
    assert ".subckt top a y VDD VSS" in text
    assert "X0 y a VDD VSS sg13g2_inv_1" in text


def test_constants_tie_to_rails():
    text = netlist_spice.convert(netlist(connections={"A": ["1"], "Y": [3]}), "top", CELLS)
    assert "X0 y VDD VDD VSS sg13g2_inv_1" in text


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="not a kit cell"):
        netlist_spice.convert(netlist(cell_type="nokit_inv"), "top", CELLS)


def test_missing_pin_fails():
    with pytest.raises(ValueError, match="unconnected"):
        netlist_spice.convert(netlist(connections={"Y": [3]}), "top", CELLS)


def test_undriven_bit_fails():
    with pytest.raises(ValueError, match="undriven"):
        netlist_spice.convert(netlist(connections={"A": ["x"], "Y": [3]}), "top", CELLS)


def test_kit_ports_read_from_spice(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert netlist_spice.kit_ports(path) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}

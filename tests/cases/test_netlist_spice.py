# ---------------------------------------------------------------------------
# test_netlist_spice.py  Tests of the gate-level SPICE writer
# ---------------------------------------------------------------------------
import json

import pytest

from rtl import netlist_spice

LIBRARY = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def module(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]},
                      "b": {"direction": "input", "bits": [3]},
                      "y": {"direction": "output", "bits": [4]}}
    return {"modules": {"top": {"ports": ports, "cells": cells,
                                "netnames": {"mid": {"bits": [5]}}}}}


def run(tmp_path, netlist, ports="a b y"):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "top.json").write_text(json.dumps(netlist))
    out = tmp_path / "top.spice"
    code = netlist_spice.main([str(tmp_path / "top.json"), "--library", str(tmp_path / "cells.spice"),
                               "--top", "top", "--ports", ports, "--output", str(out)])
    return code, out


def test_pins_follow_the_library_order(tmp_path):
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
             "g2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}}
    code, out = run(tmp_path, module(cells))
    assert code == 0
    lines = out.read_text().splitlines()
    assert ".subckt top VDD VSS a b y" in lines
    assert "X0 mid a b VDD VSS sg13g2_nand2_1" in lines
    assert "X1 y mid VDD VSS sg13g2_inv_1" in lines


def test_unknown_cell_fails(tmp_path):
    cells = {"g1": {"type": "nokit_inv_1", "connections": {"A": [2], "Y": [4]}}}
    assert run(tmp_path, module(cells))[0] == 1


def test_constant_pin_fails(tmp_path):
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [4]}}}
    assert run(tmp_path, module(cells))[0] == 1


def test_ports_on_one_net_fail(tmp_path):
    ports = {"a": {"direction": "input", "bits": [2]},
             "b": {"direction": "input", "bits": [3]},
             "y": {"direction": "output", "bits": [2]}}
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}
    assert run(tmp_path, module(cells, ports))[0] == 1


def test_wrong_port_order_fails(tmp_path):
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}}}
    assert run(tmp_path, module(cells), ports="a y")[0] == 1


def test_garbled_json_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "top.json").write_text("{not json")
    assert netlist_spice.main([str(tmp_path / "top.json"), "--library", str(tmp_path / "cells.spice"),
                               "--top", "top", "--ports", "a", "--output", str(tmp_path / "o")]) == 1

"""Tests of the SPICE writer for synthesised logic."""

import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import spice_netlist  # noqa: E402

CELLS = """\
* two cells in the kit's pin order
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""

# A flop whose output feeds a NAND with the second input, on a 2-bit bus port.
DESIGN = {
    "modules": {
        "top": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "rst_n": {"direction": "input", "bits": [3]},
                "a": {"direction": "input", "bits": [4]},
                "y": {"direction": "output", "bits": [5, 6]},
            },
            "cells": {
                "_1_": {
                    "type": "sg13g2_nand2_1",
                    "connections": {"A": [7], "B": [4], "Y": [5]},
                },
                "_2_": {
                    "type": "sg13g2_dfrbpq_1",
                    "connections": {"CLK": [2], "D": [5], "Q": [7], "RESET_B": [3]},
                },
                "_3_": {
                    "type": "sg13g2_nand2_1",
                    "connections": {"A": [4], "B": [7], "Y": [6]},
                },
            },
            "netnames": {
                "_0_": {"bits": [7]},
                "clk": {"bits": [2]},
                "y": {"bits": [5, 6]},
            },
        }
    }
}


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return path


def run(tmp_path, cells, design):
    netlist = tmp_path / "top.json"
    netlist.write_text(json.dumps(design) if isinstance(design, dict) else design)
    output = tmp_path / "top.spice"
    status = spice_netlist.main(
        [str(netlist), "--top", "top", "--cells", str(cells), "--source", "rtl/top.sv", "-o", str(output)]
    )
    return status, output


def test_pin_order_follows_library(cells):
    pins = spice_netlist.read_cell_pins(cells)
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_known_netlist(tmp_path, cells):
    status, output = run(tmp_path, cells, DESIGN)
    assert status == 0
    lines = output.read_text().splitlines()

    assert lines[0].startswith("* Generated from rtl/top.sv by make")
    assert "flow/spice_netlist.py" in lines[0]
    assert ".subckt top vdd vss clk rst_n a y0 y1" in lines
    assert "x1 y0 n0 a vdd vss sg13g2_nand2_1" in lines
    assert "x2 n0 clk y0 rst_n vdd vss sg13g2_dfrbpq_1" in lines
    assert "x3 y1 a n0 vdd vss sg13g2_nand2_1" in lines
    assert lines[-1] == ".ends top"


def test_swapped_pins_change_the_line(tmp_path, cells):
    design = copy.deepcopy(DESIGN)
    connections = design["modules"]["top"]["cells"]["_1_"]["connections"]
    connections["A"], connections["B"] = connections["B"], connections["A"]
    status, output = run(tmp_path, cells, design)
    assert status == 0
    assert "x1 y0 a n0 vdd vss sg13g2_nand2_1" in output.read_text().splitlines()


@pytest.mark.parametrize(
    "breakage",
    ["open_pin", "constant", "unknown_cell", "extra_pin", "shared_ports", "missing_top"],
)
def test_bad_netlist_fails(tmp_path, cells, breakage):
    design = copy.deepcopy(DESIGN)
    module = design["modules"]["top"]
    if breakage == "open_pin":
        del module["cells"]["_1_"]["connections"]["B"]
    elif breakage == "constant":
        module["cells"]["_1_"]["connections"]["B"] = ["0"]
    elif breakage == "unknown_cell":
        module["cells"]["_1_"]["type"] = "nokit_nand2"
    elif breakage == "extra_pin":
        module["cells"]["_1_"]["connections"]["C"] = [4]
    elif breakage == "shared_ports":
        module["ports"]["y"]["bits"] = [5, 5]
    elif breakage == "missing_top":
        design["modules"]["other"] = design["modules"].pop("top")
    status, output = run(tmp_path, cells, design)
    assert status != 0
    assert not output.exists()


def test_garbled_json_fails(tmp_path, cells):
    status, output = run(tmp_path, cells, '{"modules": {"top": ')
    assert status != 0
    assert not output.exists()


def test_empty_library_fails(tmp_path, cells):
    cells.write_text("* nothing here\n")
    status, output = run(tmp_path, cells, DESIGN)
    assert status != 0

# ----------------------------------------------------------------------
# test_logic_netlist.py  Yosys cell netlist to SPICE
# ----------------------------------------------------------------------
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from suggestsar.logic import netlist

ROOT = Path(__file__).resolve().parents[1]
DRAFT = ROOT / "benches" / "loop_draft"

LIBRARY = """* two cells
.subckt cell_nand Y A B VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u
XN2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt cell_inv Y A VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def design(cells, ports=None, nets=None):
    ports = ports or {"A": {"direction": "input", "bits": [2]},
                      "Q": {"direction": "output", "bits": [4, 3]}}
    nets = nets or {"A": {"bits": [2]}, "Q": {"bits": [4, 3]}, "mid": {"bits": [5]},
                    "$auto$x": {"bits": [5], "hide_name": 1}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": nets}}}


def library(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    return netlist.read_library(tmp_path / "cells.spice")


def test_library_port_order_and_transistors(tmp_path):
    found = library(tmp_path)
    assert found.ports["cell_nand"] == ("Y", "A", "B", "VDD", "VSS")
    assert found.transistors == {"cell_nand": 4, "cell_inv": 2}


def test_subcircuit_in_the_kit_port_order(tmp_path):
    cells = {"u1": {"type": "cell_nand", "connections": {"B": [2], "A": ["1"], "Y": [5]}},
             "u2": {"type": "cell_inv", "connections": {"A": [5], "Y": [3]}},
             "u3": {"type": "cell_inv", "connections": {"A": [3], "Y": [4]}}}
    (tmp_path / "d.json").write_text(json.dumps(design(cells)))
    found = netlist.subcircuit(tmp_path / "d.json", "top", library(tmp_path))
    assert found.ports == ("A", "Q1", "Q0", "VDD", "VSS")
    assert "Xu1 mid VDD A VDD VSS cell_nand" in found.text
    assert "Xu2 Q1 mid VDD VSS cell_inv" in found.text
    assert "Xu3 Q0 Q1 VDD VSS cell_inv" in found.text
    assert found.transistors == 8 and found.cells == {"cell_nand": 1, "cell_inv": 2}


@pytest.mark.parametrize("cells, message", [
    ({"u1": {"type": "cell_nor", "connections": {"A": [2], "Y": [5]}}}, "not a kit stdcell"),
    ({"u1": {"type": "cell_inv", "connections": {"Y": [5]}}}, "pin A unconnected"),
    ({"u1": {"type": "cell_inv", "connections": {"A": [2], "Y": [5], "Z": [3]}}}, "unknown pins"),
    ({"u1": {"type": "cell_inv", "connections": {"A": [9], "Y": [5]}}}, "unnamed or undriven"),
    ({"u1": {"type": "cell_inv", "connections": {"A": ["x"], "Y": [5]}}}, "unnamed or undriven"),
])
def test_bad_cells_fail(tmp_path, cells, message):
    (tmp_path / "d.json").write_text(json.dumps(design(cells)))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuit(tmp_path / "d.json", "top", library(tmp_path))


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}', '{"modules": {"top": {"ports": {}}}}'])
def test_garbled_json_fails(tmp_path, text):
    (tmp_path / "d.json").write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(tmp_path / "d.json", "top", library(tmp_path))


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (".subckt a Y A\n.subckt b Y A\n.ends\n", "unbalanced"),
    (".ends\n", "without .subckt"),
    (".subckt a Y A\n", "not closed"),
])
def test_garbled_library_fails(tmp_path, text, message):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_library(tmp_path / "cells.spice")


def test_missing_library_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read_library(tmp_path / "none.spice")


def test_the_kit_library_holds_the_draft_cells():
    found = netlist.read_library()
    assert found.ports["sg13g2_a21oi_1"] == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    assert found.transistors["sg13g2_a21oi_1"] == 6
    assert found.transistors["sg13g2_dlygate4sd3_1"] == 8


def test_draft_logic_maps_under_400_transistors(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on PATH"
    environment = dict(os.environ, LOGIC_JSON=str(tmp_path / "logic.json"), TMPDIR="/tmp")
    subprocess.run([yosys, "-q", "-c", str(DRAFT / "synth.tcl")], env=environment, check=True,
                   capture_output=True, timeout=120)
    found = netlist.subcircuit(tmp_path / "logic.json", "sar8_logic_draft", netlist.read_library())
    assert found.transistors < 400
    assert found.ports[:14] == ("CLKS", "RDY", "OUTP", "CMPCLK", "DONE",
                                *[f"D{bit}" for bit in range(8, -1, -1)])
    assert "sg13g2_dfrbp_1" not in found.cells

import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "json2spice.py"
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {
        "modules": {
            "top": {
                "ports": ports,
                "cells": cells,
                "netnames": {
                    "a": {"bits": [2], "hide_name": 0},
                    "y": {"bits": [3], "hide_name": 0},
                    "$abc$n4": {"bits": [4], "hide_name": 1},
                },
            }
        }
    }


def run(tmp_path, data, text=None):
    source = tmp_path / "in.json"
    source.write_text(text if text is not None else json.dumps(data))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(kit), str(output), "--top", "top"],
        capture_output=True,
        text=True,
    )
    return result, output


def test_pins_follow_the_kit_order(tmp_path):
    cells = {
        "g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [4], "Y": [3]}},
        "g0": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}},
    }
    result, output = run(tmp_path, netlist(cells))
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt top a y vdd vss"
    assert lines[2] == "x0 abc_n4 a vdd vss sg13g2_inv_1"
    assert lines[3] == "x1 y a abc_n4 vdd vss sg13g2_nand2_1"
    assert lines[4] == ".ends top"


def test_unknown_cell_fails(tmp_path):
    cells = {"g0": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "Y": [3]}}}
    result, _ = run(tmp_path, netlist(cells))
    assert result.returncode != 0
    assert "sg13g2_xor9_1" in result.stderr


def test_open_pin_fails(tmp_path):
    cells = {"g0": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [3]}}}
    result, _ = run(tmp_path, netlist(cells))
    assert result.returncode != 0
    assert "pin B" in result.stderr


def test_constant_pin_fails(tmp_path):
    cells = {"g0": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": ["1"], "Y": [3]}}}
    result, _ = run(tmp_path, netlist(cells))
    assert result.returncode != 0


def test_vector_port_fails(tmp_path):
    ports = {"a": {"direction": "input", "bits": [2, 4]}, "y": {"direction": "output", "bits": [3]}}
    cells = {"g0": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}}
    result, _ = run(tmp_path, netlist(cells, ports))
    assert result.returncode != 0


@pytest.mark.parametrize("text", ["", "{\"modules\": {}}", "not json"])
def test_garbled_netlist_fails(tmp_path, text):
    result, _ = run(tmp_path, None, text=text)
    assert result.returncode != 0

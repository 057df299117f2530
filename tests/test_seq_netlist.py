# Sequencer netlist writer

import json
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "seq_netlist.py"

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
"""


def design(cells, ports, netnames=None):
    module = {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": ports,
        "cells": cells,
        "netnames": netnames or {},
    }
    return {"modules": {"seq": module}}


PORTS = {
    "clk": {"direction": "input", "bits": [2]},
    "pd": {"direction": "input", "bits": [3]},
    "q": {"direction": "output", "bits": [4]},
}
FLOP = {
    "$abc$1$inv": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [5]}},
    "$auto$dff": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [6], "Q": [4], "RESET_B": [5]}},
    "$abc$2$inv": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [6]}},
}


def run(tmp_path, data):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    source = tmp_path / "seq.json"
    source.write_text(json.dumps(data))
    out = tmp_path / "seq.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(out), "--kit-spice", str(kit)],
        capture_output=True, text=True, timeout=60,
    )
    return result, out


def body(out):
    return [line for line in out.read_text().splitlines() if line and not line.startswith("*")]


def test_kit_pin_order_and_plain_names(tmp_path):
    result, out = run(tmp_path, design(FLOP, PORTS, {"state_n": {"bits": [6], "hide_name": 0}}))
    assert result.returncode == 0, result.stderr
    assert "wrote" in result.stdout
    lines = body(out)
    assert lines[0] == ".subckt seq clk pd q VDD VSS"
    assert "X1 n5 pd VDD VSS sg13g2_inv_1" in lines
    assert "X2 q clk state_n n5 VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X3 state_n q VDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends seq"
    assert "$" not in out.read_text()


def test_aliased_and_constant_outputs_are_driven(tmp_path):
    ports = dict(PORTS, q_copy={"direction": "output", "bits": [4]}, one={"direction": "output", "bits": ["1"]})
    result, out = run(tmp_path, design(FLOP, ports))
    assert result.returncode == 0, result.stderr
    lines = body(out)
    assert lines[0] == ".subckt seq clk pd q q_copy one VDD VSS"
    assert any(line.endswith(" q_copy q VDD VSS sg13g2_buf_1") for line in lines)
    assert any(line.endswith("tie_hi VDD VSS sg13g2_tiehi") for line in lines)
    assert any(line.endswith(" one tie_hi VDD VSS sg13g2_buf_1") for line in lines)
    assert "buffered aliased ports: q_copy, one" in result.stdout


def test_constant_input_pin_uses_a_tie_cell(tmp_path):
    cells = dict(FLOP)
    cells["$auto$dff"] = {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": ["0"], "Q": [4], "RESET_B": [5]}}
    result, out = run(tmp_path, design(cells, PORTS))
    assert result.returncode == 0, result.stderr
    assert any(line.endswith(" q clk tie_lo n5 VDD VSS sg13g2_dfrbpq_1") for line in body(out))
    assert any(line.endswith(" tie_lo VDD VSS sg13g2_tielo") for line in body(out))


def test_unused_output_gets_its_own_node(tmp_path):
    cells = {"$dff": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [3], "RESET_B": [3]}}}
    result, out = run(tmp_path, design(cells, PORTS))
    assert result.returncode == 0, result.stderr
    assert any(line.startswith("X1 open_1_q clk pd pd") for line in body(out))


@pytest.mark.parametrize(
    "cells, message",
    [
        ({"$x": {"type": "sg13g2_nokit_1", "connections": {"A": [2]}}}, "not a kit cell"),
        ({"$x": {"type": "$_DFF_P_", "connections": {"C": [2]}}}, "unmapped Yosys cells"),
        ({"$x": {"type": "sg13g2_inv_1", "connections": {"B": [2], "Y": [4]}}}, "no pin B"),
        ({"$x": {"type": "sg13g2_inv_1", "connections": {"A": ["x"], "Y": [4]}}}, "undefined constant"),
        ({"$x": {"type": "sg13g2_inv_1", "connections": {"A": [2, 3], "Y": [4]}}}, "2 bits wide"),
    ],
)
def test_unmappable_design_fails(tmp_path, cells, message):
    result, out = run(tmp_path, design(cells, PORTS))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_garbled_json_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    source = tmp_path / "seq.json"
    source.write_text("{not json")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(tmp_path / "o.spice"), "--kit-spice", str(kit)],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "cannot read" in result.stderr

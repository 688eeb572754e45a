# ============================================================================
# test_verilog_to_spice.py  converter tests on small netlists
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
CASES = ROOT / "tests" / "cases" / "verilog_to_spice"
NODE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def convert(name, tmp_path):
    output = tmp_path / (Path(name).stem + ".spice")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / name),
         "--kit-spice", str(CASES / "cells.spice"),
         "--liberty", str(CASES / "cells.lib"),
         "-o", str(output)],
        capture_output=True, text=True)
    return result, output


def cards(output):
    lines = []
    for line in output.read_text().splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def test_two_cells_give_exact_lines(tmp_path):
    result, output = convert("two_cells.v", tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines() == [
        "* pair  converted from two_cells.v",
        ".subckt pair A B Y VDD VSS",
        "Xg1 A B VSS VSS VDD VDD n1 sky130_fd_sc_hd__nand2_1",
        "Xg2 n1 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1",
        ".ends pair",
    ]


def test_escaped_names_become_legal_nodes(tmp_path):
    result, output = convert("escaped_names.v", tmp_path)
    assert result.returncode == 0, result.stderr
    instances = [line.split() for line in cards(output) if line.startswith("X")]
    assert [words[0] for words in instances] == [
        "Xu_core_state_reg_2", "X_07_", "X_08_", "X_09_", "X_10_", "X_11_"]
    for words in instances:
        for node in words[1:-1]:
            assert NODE.match(node), node

    flop, nand, first, second, _, tie = instances
    assert flop[1:4] == ["CLK", "u_core_next_1", "RST_N"]
    assert flop[-2] == "u_core_state_2"
    assert nand[1:3] == ["u_core_state_2", "tie"]
    assert nand[-2] == first[1] == "_auto_alumacc_cc_485_12"
    assert first[-2] == second[1] == "u_core_next_1"
    assert second[-2] == "u_core_next_0"
    assert tie[-3] == "tie"
    assert tie[-2] not in {"tie", "VDD", "VSS"}


def test_bus_bits_map_to_port_names(tmp_path):
    result, output = convert("bus_ports.v", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = cards(output)
    assert lines[0] == ".subckt buses CODE1 CODE0 LENGTH3 LENGTH2 LENGTH1 LENGTH0 VDD VSS"
    assert lines[1] == "X_1_ LENGTH2 LENGTH0 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "X_2_ LENGTH3 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.v", "unknown cell sky130_fd_sc_hd__inv_7"),
    ("missing_pin.v", "pin B missing"),
    ("unknown_pin.v", "unknown pin Z"),
    ("garbled.v", "line 12: expected ',', found '.'"),
    ("assign.v", "assign statement"),
    ("constant.v", "constant 1'h1"),
])
def test_bad_netlists_fail(tmp_path, name, message):
    result, output = convert(name, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result, output = convert("no_such_netlist.v", tmp_path)
    assert result.returncode != 0
    assert "no_such_netlist.v" in result.stderr
    assert not output.exists()

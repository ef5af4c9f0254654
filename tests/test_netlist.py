# ==============================================================================
# test_netlist.py  Yosys JSON to SPICE conversion
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from habit import netlist

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def kit_cells():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    path = Path(os.environ["PDK_ROOT"]) / netlist.KIT_CELLS
    assert path.is_file(), f"kit cell file missing: {path}"
    return path


def mutated(tmp_path, change):
    design = json.loads((CASES / "netlist_small.json").read_text())
    change(design["modules"]["pulse_gate"]["cells"])
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


def fails(json_path, cells_path, tmp_path, capsys, words):
    code = netlist.main([str(json_path), "--cells", str(cells_path),
                         "-o", str(tmp_path / "out.spice")])
    message = capsys.readouterr().err
    assert code != 0
    assert words in message
    assert not (tmp_path / "out.spice").exists()


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------

def test_small_netlist_lines(kit_cells, tmp_path):
    output = tmp_path / "pulse_gate.spice"
    assert netlist.main([str(CASES / "netlist_small.json"), "--cells", str(kit_cells),
                         "-o", str(output)]) == 0

    # sg13g2_dfrbpq_1 lists Q CLK D RESET_B, which is not alphabetical
    assert output.read_text().splitlines() == [
        "* pulse_gate on standard cells, written by habit.netlist",
        "",
        ".subckt pulse_gate CLK RST_N D0 D1 EN Q0 Q1 VDD VSS",
        "XU1 n9 D0 D1 VDD VSS sg13g2_nand2_1",
        "Xflop0 Q0 CLK n9 RST_N VDD VSS sg13g2_dfrbpq_1",
        "Xflop1 Q1 CLK both VDD VDD VSS sg13g2_dfrbpq_1",
        "Xg_out_gate EN Q0 Q1 VSS VDD VSS sg13g2_a21oi_1",
        "XU2 both D1 VDD VSS sg13g2_inv_1",
        ".ends pulse_gate",
    ]


def test_wrapped_subckt_lines():
    assert netlist.read_subckts(CASES / "netlist_cells.spice") == {
        "case_mux": ["Z", "S", "I0", "I1", "VDD", "VSS"],
        "case_tie": ["HI", "VDD", "VSS"],
    }


def test_command_line(kit_cells, tmp_path):
    output = tmp_path / "out.spice"
    command = [sys.executable, "-m", "habit.netlist", str(CASES / "netlist_small.json"),
               "--cells", str(kit_cells), "-o", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".ends pulse_gate" in output.read_text()


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_missing_netlist(kit_cells, tmp_path, capsys):
    fails(CASES / "absent.json", kit_cells, tmp_path, capsys, "cannot read netlist")


def test_missing_cell_file(tmp_path, capsys):
    fails(CASES / "netlist_small.json", CASES / "absent.spice", tmp_path, capsys,
          "cannot read cell file")


def test_missing_file_exit_code(tmp_path):
    command = [sys.executable, "-m", "habit.netlist", str(CASES / "absent.json"),
               "--cells", str(CASES / "netlist_cells.spice"), "-o", str(tmp_path / "out.spice")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "habit.netlist: error:" in result.stderr


def test_garbled_netlist(kit_cells, tmp_path, capsys):
    fails(CASES / "netlist_garbled.json", kit_cells, tmp_path, capsys, "not a Yosys JSON netlist")


def test_unknown_cell(kit_cells, tmp_path, capsys):
    fails(CASES / "netlist_unknown_cell.json", kit_cells, tmp_path, capsys,
          "(sg13g2_inv_3) is not defined in the cell file")


def test_unknown_pin(kit_cells, tmp_path, capsys):
    def change(cells):
        cells["flop0"]["connections"]["SET_B"] = [3]
        cells["flop0"]["port_directions"]["SET_B"] = "input"
    fails(mutated(tmp_path, change), kit_cells, tmp_path, capsys, "pin SET_B is not a pin")


def test_unconnected_pin(kit_cells, tmp_path, capsys):
    def change(cells):
        del cells["flop1"]["connections"]["RESET_B"]
    fails(mutated(tmp_path, change), kit_cells, tmp_path, capsys, "pin RESET_B is left unconnected")


def test_undefined_constant(kit_cells, tmp_path, capsys):
    def change(cells):
        cells["g_out.gate"]["connections"]["B1"] = ["x"]
    fails(mutated(tmp_path, change), kit_cells, tmp_path, capsys, "constant 'x' has no rail")


def test_unmapped_cell(kit_cells, tmp_path, capsys):
    def change(cells):
        cells["flop0"]["type"] = "$_DFF_PN0_"
    fails(mutated(tmp_path, change), kit_cells, tmp_path, capsys, "is not mapped to the kit")


# ------------------------------------------------------------------------------
# Cell texts and instances
# ------------------------------------------------------------------------------

def test_subckt_texts():
    texts = netlist.subckt_texts(CASES / "netlist_cells.spice")
    assert sorted(texts) == ["case_mux", "case_tie"]
    assert texts["case_mux"].splitlines() == [".subckt case_mux Z S", "+ I0 I1", "+ VDD VSS", ".ends case_mux"]


def test_subckt_without_ends_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt open A Y\nXN Y A VSS VSS sg13_lv_nmos w=1u\n")
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.subckt_texts(path)


def test_instance_models():
    text = "X1 a b\n+ VDD VSS sg13g2_inv_1 m=2\nXN y a 0 0 sg13_lv_nmos w=1u l=0.13u\nR1 a b 1k\nAX [a] [b] sense\n"
    assert netlist.instance_models(text) == {"sg13g2_inv_1", "sg13_lv_nmos"}

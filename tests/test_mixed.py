# ==============================================================================
# test_mixed.py  Control logic with XSPICE flip-flops and latches
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from habit import mixed, netlist, retention, state

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def kit_cells():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    path = Path(os.environ["PDK_ROOT"]) / netlist.KIT_CELLS
    assert path.is_file(), f"kit cell file missing: {path}"
    return path


def written(kit_cells, tmp_path, json_path=CASES / "mixed_small.json"):
    output = tmp_path / "mixed.spice"
    assert mixed.main(["logic", str(json_path), "--cells", str(kit_cells), "-o", str(output)]) == 0
    return output.read_text().splitlines()


def mutated(tmp_path, change):
    design = json.loads((CASES / "mixed_small.json").read_text())
    change(design["modules"]["phase_gate"]["cells"])
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


def fails(arguments, tmp_path, capsys, words):
    code = mixed.main(arguments + ["-o", str(tmp_path / "out.spice")])
    assert code != 0
    assert words in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def card(lines, name):
    text = " ".join(line.lstrip("+ ") for line in lines if line.startswith((".model", "+")))
    match = re.search(rf"\.model {name} (\w+)\(([^)]*)\)", text)
    assert match, f"no model {name}"
    return match.group(1), dict(word.split("=", 1) for word in match.group(2).split())


# ------------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------------

def test_digital_cells_and_bridges(kit_cells, tmp_path):
    lines = written(kit_cells, tmp_path)
    assert lines[2] == ".subckt phase_gate_mixed CLK RST_N D0 D1 EN Q0 Q1 PH VDD VSS"
    assert [line for line in lines if line.startswith("A")] == [
        "ACLK_sense [CLK] [CLK_sensed] stage_sense",
        "AD0_sense [D0] [D0_sensed] stage_sense",
        "ARST_N_sense [RST_N] [RST_N_sensed] stage_sense",
        "AEN_sense [EN] [EN_sensed] stage_sense",
        "AD1_sense [D1] [D1_sensed] stage_sense",
        "Atie_high [VDD] [tie_high] stage_sense",
        "Aflop0 D0_sensed CLK_sensed NULL ~RST_N_sensed Q0_logic Q0_inverse sg13g2_dfrbpq_1_logic",
        "Alatch0 EN_sensed ~CLK_sensed NULL ~RST_N_sensed NULL en_latched_inverse sg13g2_dllrq_1_logic",
        "AU1 [D1_sensed n11_logic] both_logic sg13g2_and2_1_logic",
        "AU2 Q0_logic n11_logic sg13g2_inv_1_logic",
        "Aflop1 both_logic CLK_sensed NULL ~tie_high NULL Q1_inverse sg13g2_dfrbpq_1_logic",
        "Aflop0_bridge [Q0_inverse] [Q0_drive] stage_drive",
        "Alatch0_bridge [en_latched_inverse] [en_latched_drive] stage_drive",
        "Aflop1_bridge [Q1_inverse] [Q1_drive] stage_drive",
    ]


def test_kit_cells_and_loads(kit_cells, tmp_path):
    lines = written(kit_cells, tmp_path)
    assert [line for line in lines if line.startswith("X")] == [
        "Xphase_gate PH CLK en_latched VDD VSS sg13g2_nand2_1",
        "XCLK_load CLK VSS cparasitic c=7.71f",
        "XD0_load D0 VSS cparasitic c=1.42f",
        "XRST_N_load RST_N VSS cparasitic c=8.07f",
        "XEN_load EN VSS cparasitic c=2.04f",
        "XD1_load D1 VSS cparasitic c=2.54f",
        "Xflop0_output Q0 Q0_drive VDD VSS sg13g2_inv_1",
        "Xlatch0_output en_latched en_latched_drive VDD VSS sg13g2_inv_1",
        "Xflop1_output Q1 Q1_drive VDD VSS sg13g2_inv_1",
    ]
    assert lines[-1] == ".ends phase_gate_mixed"


def test_load_is_the_replaced_pins(kit_cells, tmp_path):
    lines = written(kit_cells, tmp_path)
    load = next(line for line in lines if line.startswith("XCLK_load"))
    assert float(load.split("c=")[1].rstrip("f")) == pytest.approx(2 * 2.770 + 2.171, abs=0.005)


def test_delays_follow_the_liberty(kit_cells, tmp_path):
    lines = written(kit_cells, tmp_path)
    kind, flop = card(lines, "sg13g2_dfrbpq_1_logic")
    assert kind == "d_dff" and flop["ic"] == "0"
    assert flop["rise_delay"] == flop["fall_delay"] == "1.0p"
    clock = float(re.search(r"speed\*(\S+)\}", flop["clk_delay"]).group(1))
    assert clock * 1e12 + 1 + mixed.STAGES_PS == pytest.approx((156.3 + 154.3) / 2, abs=0.2)
    kind, latch = card(lines, "sg13g2_dllrq_1_logic")
    assert kind == "d_dlatch" and latch["ic"] == "0"
    enable = float(re.search(r"speed\*(\S+)\}", latch["enable_delay"]).group(1))
    assert enable * 1e12 + 1 + mixed.STAGES_PS == pytest.approx((208.6 + 157.5) / 2, abs=0.2)
    kind, gate = card(lines, "sg13g2_and2_1_logic")
    assert gate["rise_delay"] == "{speed*6.85e-11}" and gate["fall_delay"] == "{speed*5.89e-11}"


def test_speed_follows_the_supply(kit_cells, tmp_path):
    lines = written(kit_cells, tmp_path)
    line = next(line for line in lines if line.startswith(".param speed"))
    expression = line.split("=", 1)[1].strip().strip("{}")
    python = re.sub(r"\((.*?)\) \? (\S+) : \(\((.*?)\) \? (\S+) : (\S+)\)", r"\2 if \1 else (\4 if \3 else \5)",
                    expression)
    speeds = {vdd: eval(python, {"vdd": vdd}) for vdd in (1.08, 1.2, 1.32)}
    assert speeds == {1.08: 1.55, 1.2: 1, 1.32: 0.68}


def test_bridges_swing_the_supply(kit_cells, tmp_path):
    lines = written(kit_cells, tmp_path)
    kind, sense = card(lines, "stage_sense")
    assert kind == "adc_bridge" and sense["in_low"] == sense["in_high"] == "{vdd/2}"
    kind, drive = card(lines, "stage_drive")
    assert kind == "dac_bridge" and drive["out_high"] == "{vdd}" and drive["t_rise"] == "30.0p"


def test_gate_that_drives_a_kit_cell_stays(kit_cells, tmp_path):
    def change(cells):
        cells["phase_gate"]["connections"]["B"] = [12]
    lines = written(kit_cells, tmp_path, mutated(tmp_path, change))
    assert "XU1 both D1 n11 VDD VSS sg13g2_and2_1" in lines
    assert "XU2 n11 Q0 VDD VSS sg13g2_inv_1" in lines
    assert not any(line.startswith("AU") for line in lines)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
def test_unknown_sequential_cell_fails(kit_cells, tmp_path, capsys, kind):
    def change(cells):
        cells["flop1"]["type"] = kind
    fails(["logic", str(mutated(tmp_path, change)), "--cells", str(kit_cells)], tmp_path, capsys,
          f"flop1 ({kind}) is a flip-flop or latch without a digital model")


def test_unknown_kit_cell_fails(kit_cells, tmp_path, capsys):
    def change(cells):
        cells["phase_gate"]["type"] = "sg13g2_nand2_3"
    fails(["logic", str(mutated(tmp_path, change)), "--cells", str(kit_cells)], tmp_path, capsys,
          "(sg13g2_nand2_3) is not defined in the cell file")


def test_cell_file_without_output_stage_fails(tmp_path, capsys):
    fails(["logic", str(CASES / "mixed_small.json"), "--cells", str(CASES / "netlist_cells.spice")],
          tmp_path, capsys, "no sg13g2_inv_1")


def test_garbled_netlist_fails(kit_cells, tmp_path, capsys):
    fails(["logic", str(CASES / "netlist_garbled.json"), "--cells", str(kit_cells)], tmp_path, capsys,
          "not a Yosys JSON netlist")


def test_missing_file_exit_code(tmp_path):
    command = [sys.executable, "-m", "habit.mixed", "macro", str(CASES / "absent.spice"),
               "-o", str(tmp_path / "out.spice")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "habit.mixed: error: cannot read macro netlist" in result.stderr


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def test_macro_copy(tmp_path):
    output = tmp_path / "macro.spice"
    assert mixed.main(["macro", str(CASES / "mixed_macro.spice"), "-o", str(output)]) == 0
    source = (CASES / "mixed_macro.spice").read_text().splitlines()
    lines = output.read_text().splitlines()
    changed = [(old, new) for old, new in zip(source, lines) if old != new]
    assert len(lines) == len(source)
    assert changed == [(".subckt habit_macro CLK A0 SEL", ".subckt habit_macro_mixed CLK A0 SEL"),
                       ("+ AL0 VDD VSS habit_ctrl", "+ AL0 VDD VSS habit_ctrl_mixed"),
                       (".ends habit_macro", ".ends habit_macro_mixed")]


def test_product_macro_keeps_every_block():
    source = (ROOT / "cells/habit_macro.spice").read_text()
    copy = mixed.macro(source)
    assert copy.count("\n") == source.count("\n") + (0 if source.endswith("\n") else 1)
    for block in ("XDEC", "XROW", "XWD", "XARR", "XSEN", "XVPP"):
        assert re.search(rf"^{block}\s", copy, re.M)
    assert "habit_ctrl_mixed" in copy and ".ends habit_macro_mixed" in copy


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("habit_ctrl\n", "habit_other\n"), "is a habit_other, not a habit_ctrl"),
    (lambda text: text.replace("XCTRL", "XLOGIC"), "0 XCTRL instances"),
    (lambda text: text.replace("habit_macro", "habit_block"), "0 definitions of habit_macro"),
])
def test_macro_errors(change, words):
    text = change((CASES / "mixed_macro.spice").read_text())
    with pytest.raises(netlist.NetlistError, match=words):
        mixed.macro(text)


# ------------------------------------------------------------------------------
# Bench states and the hold deck's kit cells
# ------------------------------------------------------------------------------

def test_mixed_benches_hint_only_analog_nodes():
    for name in ("pattern", "disturb", "hold"):
        text = state.deck_lines(name)
        assert "v(xmac.xctrl.dq15_drive)={vdd}" in text and "v(xmac.xctrl.write_flag_drive)={vdd}" in text
        assert "v(xmac.dq15)=0" in text
        assert not re.search(r"_(sensed|logic|inverse)\)", text)
    assert "_drive" not in state.deck_lines("power")
    assert "v(xmac.xctrl.write_flag)=0" in state.deck_lines("power")


def test_kit_cells_added_after_the_netlist(tmp_path):
    run_netlist = tmp_path / "netlist.spice"
    run_netlist.write_text(".subckt case_mux Z S I0 I1 VDD VSS\n.ends case_mux\n")
    logic = tmp_path / "logic.spice"
    logic.write_text(".subckt logic A Y VDD VSS\nXT HI VDD VSS case_tie\nXM Y A HI\n+ A VDD VSS case_mux m=2\n"
                     "XN Y A VSS VSS sg13_lv_nmos w=1u\n.ends logic\n")
    text = f"title\n.include {run_netlist}\n.include {logic}\nX1 a y vdd 0 logic\n.end\n"
    lines = retention.with_kit_cells(text, run_netlist, CASES / "netlist_cells.spice").splitlines()
    at = lines.index(f".include {run_netlist}")
    assert lines[at + 2:at + 5] == ["* kit cells of the included netlists", ".SUBCKT case_tie HI VDD VSS w=1u",
                                   ".ENDS case_tie"]
    assert "case_mux" not in " ".join(lines[at + 1:at + 6])
    assert lines[-1] == ".end"


def test_kit_cells_need_the_included_files(tmp_path):
    run_netlist = tmp_path / "netlist.spice"
    run_netlist.write_text("* empty\n")
    text = f"title\n.include {run_netlist}\n.include {tmp_path / 'absent.spice'}\n.end\n"
    with pytest.raises(retention.BenchError, match="cannot read included netlist"):
        retention.with_kit_cells(text, run_netlist, CASES / "netlist_cells.spice")
    with pytest.raises(retention.BenchError, match="does not include the run's netlist"):
        retention.with_kit_cells("title\n.end\n", run_netlist, CASES / "netlist_cells.spice")

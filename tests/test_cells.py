# ==============================================================================
# test_cells.py  Supply ports and dangling nets of the cell netlists
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from habit import cells
from habit.cells import CellError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
CELL_FILES = sorted((ROOT / "cells").glob("*.spice"))


def faults_of(name):
    return cells.check([CASES / name])


# ------------------------------------------------------------------------------
# Parser on small cases
# ------------------------------------------------------------------------------

def test_known_good_cells():
    subckts = cells.read_cells(CASES / "cells_good.spice")
    assert list(subckts) == ["case_inv", "case_buffer"]

    buffer = subckts["case_buffer"]
    assert buffer.ports == ["A", "Y", "VRD", "VDD", "VSS"]
    assert [(part.name, part.nets, part.model) for part in buffer.devices] == [
        ("X1",  ["A", "MID", "VDD", "VSS"],  "case_inv"),
        ("X2",  ["MID", "Y", "VDD", "VSS"],  "case_inv"),
        ("XPK", ["Y", "VSS", "VRD", "VSS"],  "sg13_lv_nmos"),
        ("XR",  ["VDD", "MID", "VSS"],       "rppd"),
        ("C1",  ["MID", "0"],                "2f"),
    ]
    assert faults_of("cells_good.spice") == []


def test_continuation_lines_and_comments():
    subckts = cells.read_cells(CASES / "cells_continuation.spice")
    split = subckts["case_split"]
    assert split.ports == ["IN", "OUT", "VDD", "VSS"]
    assert [(part.name, part.nets, part.line) for part in split.devices] == [
        ("XP", ["OUT", "IN", "VDD", "VDD"],  9),
        ("XN", ["OUT", "IN", "VSS", "VSS"], 13),
        ("M1", ["OUT", "IN", "VSS", "VSS"], 14),
        ("R1", ["IN", "VSS"],               15),
    ]
    assert faults_of("cells_continuation.spice") == []


def test_unported_supply():
    assert faults_of("cells_unported_vrd.spice") == [
        "case_park: supply vrd of XPK is not a port",
        "case_park: net vrd has a single connection (XPK)",
    ]


def test_dangling_net_and_unused_port():
    assert faults_of("cells_dangling.spice") == [
        "case_open: port SPARE is used by no device",
        "case_open: net TAIL has a single connection (XN)",
    ]


def test_instance_port_count():
    assert faults_of("cells_port_count.spice") == [
        "case_top: X1 connects 4 nets to case_leaf, which has 5 ports",
    ]


def test_cut_off_file():
    with pytest.raises(CellError, match=r"case_cut \(line 5\) has no \.ends"):
        cells.read_cells(CASES / "cells_garbled.spice")


def test_missing_file():
    with pytest.raises(CellError, match="cannot read cell file .*absent.spice"):
        cells.read_cells(CASES / "absent.spice")


def test_unknown_device_letter():
    with pytest.raises(CellError, match="device E1: letter E is not handled"):
        cells.read_cells(CASES / "cells_unknown_device.spice")


def test_command_line():
    command = [sys.executable, "-m", "habit.cells", str(CASES / "cells_unported_vrd.spice")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "supply vrd of XPK is not a port" in result.stdout

    command[-1] = str(CASES / "absent.spice")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "habit.cells: error: cannot read cell file" in result.stderr


# ------------------------------------------------------------------------------
# Project cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def project_cells():
    known = {}
    for path in CELL_FILES:
        known.update(cells.read_cells(path))
    return known


def test_cell_files_present():
    assert CELL_FILES, f"no .spice file in {ROOT / 'cells'}"


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.name)
def test_cell_connectivity(path, project_cells):
    found = [message for subckt in cells.read_cells(path).values()
             for message in cells.faults(subckt, project_cells)]
    assert found == []

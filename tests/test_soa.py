# ==============================================================================
# test_soa.py  Overstress count of the soa bench log
# ==============================================================================

import os
import shutil

import pytest

from habit import soa
from habit.soa import Exceedance, SoaError, State

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def figures_of(name):
    return dict(soa.figures(soa.read_states(case(name))))


def run_main(monkeypatch, capsys, directory):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    status = soa.main()
    return status, capsys.readouterr()


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_known_count():
    assert figures_of("soa_known.log") == {
        "dc_overstress":       6,
        "hv_bulk_cards":       4,
        "dc_overstress_idle":  0,
        "hv_bulk_cards_idle":  2,
        "dc_overstress_write": 5,
        "hv_bulk_cards_write": 1,
        "dc_overstress_read":  1,
        "hv_bulk_cards_read":  2,
    }


def test_hv_bulk_voltages_kept_apart():
    states = soa.read_states(case("soa_known.log"))
    read = states["read"].settled
    # hv Vdb and Vsb are bulk cards, lv Vdb and hv Vgs are true overstress
    assert read[("xmac.xrow.x0.xln1", "Vdb")].bulk_card
    assert read[("xmac.xrow.x3.xon", "Vsb")].bulk_card
    assert not read[("xmac.xsen.xs0.xcl", "Vdb")].bulk_card
    assert not states["write"].settled[("xmac.xrow.x5.xln2", "Vgs")].bulk_card


def test_duplicate_counted_once():
    assert figures_of("soa_duplicate.log") == {
        "dc_overstress":       2,
        "hv_bulk_cards":       0,
        "dc_overstress_idle":  1,
        "hv_bulk_cards_idle":  0,
        "dc_overstress_write": 2,
        "hv_bulk_cards_write": 0,
        "dc_overstress_read":  1,
        "hv_bulk_cards_read":  0,
    }


def test_warnings_outside_markers_ignored():
    assert set(figures_of("soa_outside.log").values()) == {0}


def test_newton_excursions_dropped():
    states = soa.read_states(case("soa_excursion.log"))
    write = states["write"]
    assert write.passes == 6
    assert write.dropped == 2
    assert list(write.settled) == [("xmac.xarr.xr5.xc0.xw", "Vgs")]
    # the settled value is the last one, not the excursion to 1.70176
    assert write.settled[("xmac.xarr.xr5.xc0.xw", "Vgs")].value == pytest.approx(1.62069)


def test_parse_sign_and_kind():
    line = ("OSDI(debug) n.xmac.xrow.x5.xw1p.nsg13_lv_pmos: PSP103VA: "
            "Vgd=-2.10106 has exceeded Vgd_max=1.6")
    item = soa.parse_warning(line, 1)
    assert item == Exceedance("xmac.xrow.x5.xw1p", "lv", "Vgd", -2.10106, 1.6)
    assert item.excess == pytest.approx(0.50106)


# ------------------------------------------------------------------------------
# Worst list
# ------------------------------------------------------------------------------

def make_states(first, second):
    settled = {item.key: item for item in (first, second)}
    empty = State(5, {}, 0)
    return {"idle": empty, "write": State(5, settled, 0), "read": empty}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_first_in_both_orders(order):
    small = Exceedance("xmac.xarr.xr5.xc0.xw", "lv", "Vgs", 1.62, 1.6)
    large = Exceedance("xmac.xrow.x5.xrn", "lv", "Vgs", -1.9, 1.6)
    pair = (small, large) if order == 0 else (large, small)
    ranked = soa.worst(make_states(*pair), bulk_card=False)
    assert [item.instance for _, item in ranked] == ["xmac.xrow.x5.xrn", "xmac.xarr.xr5.xc0.xw"]


def test_worst_keeps_classes_apart():
    bulk = Exceedance("xmac.xrow.x0.xln1", "hv", "Vdb", 2.5, 1.6)
    lv = Exceedance("xmac.xarr.xr5.xc0.xw", "lv", "Vgb", 1.62, 1.6)
    states = make_states(bulk, lv)
    assert [item for _, item in soa.worst(states, bulk_card=False)] == [lv]
    assert [item for _, item in soa.worst(states, bulk_card=True)] == [bulk]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_prints_figures(monkeypatch, capsys, tmp_path):
    shutil.copy(case("soa_known.log"), tmp_path / "run.log")
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert "dc_overstress = 6\n" in output.out
    assert "hv_bulk_cards = 4\n" in output.out
    assert "xmac.xrow.x5.xln2" in output.err


def test_missing_log_fails(monkeypatch, capsys, tmp_path):
    status, output = run_main(monkeypatch, capsys, tmp_path)
    assert status != 0
    assert "cannot read" in output.err
    assert output.out == ""


def test_missing_directory_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert soa.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Broken logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("soa_missing_end.log",   "begins inside state write"),
    ("soa_missing_state.log", "state read has no begin marker"),
    ("soa_garbled.log",       "cannot parse warning"),
    ("soa_unreached.log",     "state write was not reached"),
    ("soa_few_passes.log",    "state read holds 2 model evaluations"),
])
def test_broken_log_fails(name, message):
    with pytest.raises(SoaError, match=message):
        soa.read_states(case(name))


def test_unknown_device_fails():
    line = "OSDI(debug) n.xmac.xr1.rppd: PSP103VA: Vgs=1.7 has exceeded Vgs_max=1.6"
    with pytest.raises(SoaError, match="unknown device"):
        soa.parse_warning(line, 7)


def test_value_within_limit_fails():
    line = ("OSDI(debug) n.xmac.xarr.xr5.xc0.xw.nsg13_lv_pmos: PSP103VA: "
            "Vgs=1.5 has exceeded Vgs_max=1.6")
    with pytest.raises(SoaError, match="within its own limit"):
        soa.parse_warning(line, 3)

# ==============================================================================
# test_model.py  Cell model and characterisation input
# ==============================================================================

import json
import math

import numpy as np
import pytest

from habit import characterise, trim
from habit.model import Model, ModelDie, ModelError

GRID = np.round(np.arange(0.0, 1.5001, 0.01), 4)
VPP  = [1.20 + 0.04 * code for code in range(8)]
SWING = 0.05


def synthetic(one_leak, zero_leak, capacitance=10e-15, channel=1e-15, resistance=None):
    """A characterisation with constant leakage currents per code.

    Ones lose one_leak[code] and zeros gain zero_leak[code]. The read current
    rises linearly above 0.3 V, so a one fails below 0.75 V and a zero above it.
    A write-device channel leakage of channel * exp(-VPP/SWING) rides on top.
    """
    leak = {}
    for level in ("low", "park", "high"):
        sweeps = []
        for code in range(8):
            part = channel * math.exp(-(VPP[code] - VPP[0]) / SWING)
            if resistance:
                total = GRID / resistance
            elif level == "low":
                total = np.full(len(GRID), one_leak[code])
            else:
                total = np.full(len(GRID), -zero_leak[code])
            sweeps.append({"data": (total + part).tolist(), "data_bitline": np.full(len(GRID), part).tolist(),
                           "reference": np.zeros(len(GRID)).tolist(),
                           "reference_bitline": np.zeros(len(GRID)).tolist()})
        leak[level] = sweeps
    read = np.clip(GRID - 0.3, 0, None) * 40e-6
    return {
        "corner": {"name": "tt"},
        "vpp": VPP,
        "wwl": VPP,
        "grid": GRID.tolist(),
        "leak": leak,
        "read": {"v": GRID.tolist(), "data": read.tolist(), "reference": (4 * read).tolist()},
        "capacitance": {"v": [0.0, 1.5], "data": [capacitance] * 2, "reference": [4 * capacitance] * 2},
        "written": {"one": [1.2] * 8, "zero": [0.3] * 8, "reference": [1.2] * 8},
        "coupling": {"v": [0.0, 1.5], "data": [0.0, 0.0], "reference": [0.0, 0.0]},
        "sigma": {"storage": 0.0, "write": 0.0, "reference": 0.0, "write_swing": SWING},
        "sense": {"reference_current": 36e-6, "offsets": [0.0, 0.0, 0.0, 0.0]},
    }


def peaked(best, scale=1e-12):
    """Ones worsen and zeros improve with the code; the worse value is best at code best."""
    ones = [scale * math.exp(code - best) for code in range(8)]
    zeros = [scale * math.exp(best - code) for code in range(8)]
    return synthetic(ones, zeros)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_decay_with_known_time_constant():
    resistance, capacitance = 1e12, 10e-15
    model = Model(synthetic([0] * 8, [0] * 8, capacitance=capacitance, channel=0.0, resistance=resistance)
)
    levels = model.trajectory("data", 4, 1, 1.0)[0]
    tau = resistance * capacitance
    for seconds in (1e-3, 5e-3, 20e-3):
        expected = 1.2 * math.exp(-seconds / tau)
        assert np.interp(seconds, model.times, levels) == pytest.approx(expected, rel=0.01)


def test_constant_leakage_retention():
    one, zero = 2e-12, 1e-12
    model = Model(synthetic([one] * 8, [zero] * 8, channel=0.0))
    die = ModelDie(model, nominal=True)
    # 10 fF over 0.45 V
    assert np.min(die.retention(4, 1)) == pytest.approx(10e-15 * 0.45 / one, rel=0.02)
    assert np.min(die.retention(4, 0)) == pytest.approx(10e-15 * 0.45 / zero, rel=0.02)


def test_write_shift_scales_channel_leakage():
    model = Model(synthetic([0.0] * 8, [0.0] * 8, channel=1e-12))
    plain = ModelDie(model, nominal=True)
    leaky = ModelDie(model, nominal=True)
    leaky.write_shift[0, 0] = SWING * math.log(2)
    ratio = plain.retention(0, 1)[0, 0] / leaky.retention(0, 1)[0, 0]
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_swing_fit_on_synthetic_curve():
    gate = np.arange(1.0, 1.6, 0.005)
    shifts = np.linspace(-0.02, 0.02, 9)
    currents = np.array([1e-12 * np.exp(-(gate - shift) / 0.047) for shift in shifts]).T
    assert characterise.subthreshold_swing(gate, currents, 1.36) == pytest.approx(0.047, rel=1e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.subthreshold_swing(gate, currents[::-1], 1.36)


def test_threshold_spread_on_known_shifts():
    gate = np.arange(0.0, 1.5, 0.005)
    shifts = np.random.default_rng(7).normal(0, 0.01, 64)
    currents = np.array([1e-6 * np.clip(gate - 0.4 - shift, 0, None) ** 2 + 1e-15 for shift in shifts]).T
    expected = np.std(shifts, ddof=1)
    assert characterise.threshold_spread(gate, currents, 1e-7) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("ones_worse", [True, False])
def test_worst_value_in_both_orders(ones_worse):
    strong, weak = 1e-12, 4e-12
    one, zero = (weak, strong) if ones_worse else (strong, weak)
    die = ModelDie(Model(synthetic([one] * 8, [zero] * 8, channel=0.0)), nominal=True)
    assert die.worst_retention(3) == pytest.approx(10e-15 * 0.45 / weak, rel=0.02)


def test_storage_shift_moves_the_one_earlier():
    model = Model(synthetic([1e-12] * 8, [1e-12] * 8, channel=0.0))
    die = ModelDie(model, nominal=True)
    die.storage[2, 3] = 0.1
    retention = die.retention(4, 1)
    # the shifted cell fails at 0.85 V instead of 0.75 V
    assert retention[2, 3] == pytest.approx(10e-15 * 0.35 / 1e-12, rel=0.02)
    assert np.argmin(retention) == 2 * 16 + 3


# ------------------------------------------------------------------------------
# Trim on model dies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("best", range(8))
def test_trim_finds_the_known_code_on_model_dies(best):
    die = ModelDie(Model(peaked(best)), nominal=True)
    assert trim.trim(die).code == best


def test_trim_on_a_die_with_mismatch():
    data = peaked(5)
    data["sigma"] = {"storage": 0.01, "write": 0.007, "reference": 0.005, "write_swing": SWING}
    data["sense"]["offsets"] = [1e-7, -1e-7, 2e-7, 0.0]
    die = ModelDie(Model(data), seed=3)
    assert trim.trim(die).code == 5


def test_model_die_read_before_write_fails():
    die = ModelDie(Model(peaked(3)), nominal=True)
    with pytest.raises(ModelError):
        die.read()


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["grid", "vpp", "wwl", "leak", "read", "capacitance", "written", "sigma", "sense"])
def test_missing_entry_fails(key):
    data = peaked(3)
    del data[key]
    with pytest.raises(ModelError):
        Model(data)


def test_garbled_entries_fail():
    data = peaked(3)
    data["leak"]["low"][2]["data"][5] = float("nan")
    with pytest.raises(ModelError):
        Model(data)
    data = peaked(3)
    data["vpp"] = VPP[:7]
    with pytest.raises(ModelError):
        Model(data)
    data = peaked(3)
    data["grid"] = data["grid"][::-1]
    with pytest.raises(ModelError):
        Model(data)
    data = peaked(3)
    data["capacitance"]["data"] = [-1e-15, -1e-15]
    with pytest.raises(ModelError):
        Model(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(peaked(3))[:-20])
    with pytest.raises(ModelError):
        Model.load(path)
    with pytest.raises(ModelError):
        Model.load(tmp_path / "missing.json")


def test_corner_settings_must_be_complete():
    with pytest.raises(characterise.CharacterisationError):
        characterise.corner_from_environment({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(characterise.CharacterisationError):
        characterise.corner_from_environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                                              "SIGNOFF_VDD": "one", "SIGNOFF_VDD18": "1.8",
                                              "SIGNOFF_VRD": "0.6", "SIGNOFF_VREF": "0.6",
                                              "SIGNOFF_VBB": "-0.3", "SIGNOFF_TEMP": "27"})


def test_sweep_file_must_parse(tmp_path):
    path = tmp_path / "leak.dat"
    path.write_text("v-sweep i(vsn)\n0 1e-12\n0.01 oops\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(path, 1)
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(tmp_path / "none.dat", 1)


def test_netlist_without_the_cell_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.cell_library(".subckt habit_sense A B\n.ends\n")


def test_cell_taken_from_the_extracted_array(tmp_path):
    text = (tmp_path / "array.spice")
    lines = [".subckt habit_array WWL8 RWL8 WBL8 RBL8 WBLR RBLR VDD VSS",
             "X1 xr8_xc8_sn WWL8 WBL8 VDD sg13_lv_pmos w=0.15u l=0.5u",
             "X2 RBL8 xr8_xc8_sn RWL8 VSS sg13_lv_nmos w=0.3u l=1u",
             "X3 xr8_xc8_sn VSS cap_cmim l=2u w=2u",
             "C1 xr8_xc8_sn xr8_xc9_sn 1e-16",
             "X4 xr8_xc9_sn WWL8 WBL9 VDD sg13_lv_pmos w=0.15u l=0.5u",
             "X5 xr8_xcr_sn WWL8 WBLR VDD sg13_lv_pmos w=0.15u l=0.5u",
             "X6 RBLR xr8_xcr_sn RWL8 VSS sg13_lv_nmos w=0.3u l=1u",
             ".ends"]
    text.write_text("\n".join(lines) + "\n")
    library = characterise.cell_library(text.read_text())
    cell = library.split(".ends habit_char_cell")[0]
    assert "X1 SN WWL WBL VDD sg13_lv_pmos" in cell
    assert "X2 RBL SN RWL VSS sg13_lv_nmos" in cell
    assert "C1 SN VSS 1e-16" in cell
    assert "X4" not in cell
    reference = library.split(".ends habit_char_cell")[1]
    assert "X6 RBL SN RWL VSS sg13_lv_nmos" in reference


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_failing_deck_raises(tmp_path):
    deck = "failing deck\nV1 a 0 1\nR1 a 0 nosuchmodel_value\n.control\nop\necho @v $&v(a)\n.endc\n.end\n"
    with pytest.raises(characterise.CharacterisationError):
        characterise.run_deck(tmp_path, "failing", deck)


def test_deck_values_are_read(tmp_path):
    deck = "divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho @b $&v(b)\n.endc\n.end\n"
    assert characterise.run_deck(tmp_path, "divider", deck)["b"] == pytest.approx(0.9)


def test_garbled_printed_value_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.printed("@b 0.9x\n", r"^@(\S+)\s+(\S+)\s*$", "deck")


def test_bench_deck_replaces_parameters_and_includes(tmp_path):
    from habit import retention
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include cells/habit_vpp.spice\n.include build/state/x.inc\n"
                    ".param thold      = 20u\n.param other = 1\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    text = retention.bench_deck(deck, header, tmp_path / "cells.spice", params={"thold": "1.5e-03"},
                                includes={"build/state/x.inc": tmp_path / "state.inc"})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".temp 85" in lines
    assert f".include {retention.ROOT / 'cells/habit_vpp.spice'}" in lines
    assert f".include {tmp_path / 'state.inc'}" in lines
    assert ".param thold      = 1.5e-03" in lines
    assert ".param other = 1" in lines

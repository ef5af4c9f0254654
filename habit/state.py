# ==============================================================================
# state.py  Stored data and operating-point hints of the benches
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from habit import cells

CELLS = Path(__file__).resolve().parent.parent / "cells"

ROWS    = 16
COLUMNS = 16

ONE  = "{one_level}"
ZERO = "{zero_level}"
LOW  = "0"
HIGH = "{vdd}"


class StateError(Exception):
    pass


# ------------------------------------------------------------------------------
# Stored data
# ------------------------------------------------------------------------------

def checkerboard_bit(row, column, inverse=0):
    return (row + column + inverse) % 2


def grid(value):
    """Level of every data cell, value(row, column) -> level."""
    return [[value(row, column) for column in range(COLUMNS)] for row in range(ROWS)]


def opposite(bit):
    return ZERO if bit else ONE


def column_data(row, column):
    """One among zeros, zero among ones, solid ones, solid zeros, then ones."""
    if column == 0:
        return ONE if row == 0 else ZERO
    if column == 1:
        return ZERO if row == 0 else ONE
    if column == 3:
        return ZERO
    return ONE


def disturb_first(row, column):
    return 0 if (row, column) == (5, 9) else 1


# name: (hierarchy prefix, cell levels, reference level, Q bits at the start)
# Q bits start opposite to the first value read, so a read that does not
# happen counts as an error. Cells start opposite to the first value written,
# so a write that does not happen shows.
BENCHES = {
    "column":     ("",      grid(column_data),                              ONE,
                   [0, 1, 0, 1] + [0] * 12),
    "sense_trip": ("",      grid(lambda row, column: ZERO),                 ONE,
                   [0] * 16),
    "access":     ("",      grid(column_data),                              ONE,
                   [0, 1, 0, 1] + [0] * 12),
    "hold_cell":  ("",      grid(lambda row, column: {(0, 0): ZERO, (0, 1): ONE}.get((row, column), ONE)), ONE,
                   [0, 1] + [0] * 14),
    "pattern":    ("xmac.", grid(lambda row, column: opposite(checkerboard_bit(row, column))), ZERO,
                   [1 - checkerboard_bit(0, column) for column in range(COLUMNS)]),
    "power":      ("xmac.", grid(lambda row, column: opposite(checkerboard_bit(row, column))), ZERO,
                   [1 - checkerboard_bit(0, column) for column in range(COLUMNS)]),
    "hold":       ("xmac.", grid(lambda row, column: opposite(checkerboard_bit(row, column))), ZERO,
                   [1 - checkerboard_bit(0, column) for column in range(COLUMNS)]),
    "disturb":    ("xmac.", grid(lambda row, column: opposite(disturb_first(row, column))), ZERO,
                   [0] * 16),
    "soa":        ("xmac.", grid(lambda row, column: HIGH if checkerboard_bit(row, column) else LOW), HIGH,
                   [0] * 16),
}


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def chunks(words, size=6):
    return [words[index:index + size] for index in range(0, len(words), size)]


def storage_node(prefix, row, column):
    """Storage node as the extracted array names it (xr0/xc1/sn becomes xr0_xc1_sn).

    The benches simulate the drawn array's extracted netlist, and signoff maps
    schematic paths onto it only for a top-level instance, so the flat name is
    written out for the instance inside the macro too.
    """
    return f"{prefix}xarr.xr{row}_xc{column}_sn"


def cell_lines(prefix, levels, reference):
    if len(levels) != ROWS or any(len(row) != COLUMNS for row in levels):
        raise StateError("the array needs 16 rows of 16 levels")
    words = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            words.append(f"v({storage_node(prefix, row, column)})={levels[row][column]}")
        words.append(f"v({storage_node(prefix, row, 'r')})={reference}")
    return [".ic " + " ".join(group) for group in chunks(words)]


def output_lines(prefix, bits):
    if len(bits) != COLUMNS or any(bit not in (0, 1) for bit in bits):
        raise StateError("the outputs need 16 bits of 0 or 1")
    words = []
    for column, bit in enumerate(bits):
        level, complement = (HIGH, LOW) if bit else (LOW, HIGH)
        words.append(f"v(q{column})={level}")
        words.append(f"v({prefix}xsen.xs{column}.xla.qi)={level}")
        words.append(f"v({prefix}xsen.xs{column}.xla.qb)={complement}")
    return [".ic " + " ".join(group) for group in chunks(words)]


def row_hints(prefix):
    lines = []
    for row in range(ROWS):
        base = f"{prefix}xrow.x{row}."
        lines.append(f".nodeset v({base}lsx)={{vbb+1.66}} v({base}lsy)={{vbb}} v({base}lsb)={{vbb}}"
                     f" v({base}wsb)={{vdd}} v({base}rsb)={{vdd}} v({base}rdrv)=0")
    return lines


def sense_hints(prefix):
    base = f"{prefix}xsen."
    idle = {"d1": HIGH, "d2": LOW, "d3": HIGH, "d4": LOW, "saeb": HIGH, "sae": LOW,
            "rphb": HIGH, "rphx": HIGH, "rphd": LOW, "rphdb": HIGH, "bda": HIGH,
            "ce1": LOW, "ce2": HIGH, "cen": LOW, "lg": "{vdd18}", "vl": "{vrd}", "sr": "{vrd}",
            "rblx": "{vrd}", "vclamp": "{vrd+0.35}", "xcb.1": "{vdd}"}
    words = [f"v({base}{node})={level}" for node, level in idle.items()]
    for column in range(COLUMNS):
        inner = f"{base}xs{column}."
        words += [f"v({inner}sd)={{vrd}}", f"v({inner}xfe.bs)=0", f"v({inner}xla.pt)=0"]
        words += [f"v({inner}xla.{node})={{vdd}}" for node in ("ap", "an", "xp", "xn", "outp", "outn")]
    for front in ("xfr1", "xfr2", "xfr3", "xfr4", "xfx1", "xfx2", "xfx3", "xfx4"):
        words.append(f"v({base}{front}.bs)=0")
    return [".nodeset " + " ".join(group) for group in chunks(words)]


def resistor_paths(subckts, name, path):
    """Instance paths of every rppd below subckt name, in hierarchy order."""
    found = []
    for device in subckts[name].devices:
        model = device.model.lower()
        inner = f"{path}{device.name.lower()}"
        if model == "rppd":
            found.append(inner)
        elif model in subckts:
            found += resistor_paths(subckts, model, inner + ".")
    return found


def trim_hints(prefix, code):
    """Static trim decode of the regulator for a code."""
    base = f"{prefix}xvpp.xstage."
    words = []
    for bit in range(3):
        high = (code >> bit) & 1
        words += [f"v({base}t{bit})={HIGH if high else LOW}", f"v({base}t{bit}b)={LOW if high else HIGH}"]
    for tap in range(8):
        chosen = tap == code
        words += [f"v({base}xt{tap}.sel)={HIGH if chosen else LOW}",
                  f"v({base}xt{tap}.selb)={LOW if chosen else HIGH}"]
    return [".nodeset " + " ".join(group) for group in chunks(words)]


def block_hints(prefix):
    """Thermal nodes of every rppd and the regulator's main levels.

    The kit's rppd has a thermal node that only a tiny conductance holds, and
    the regulator is a high-gain loop; from a zero start the operating point
    then needs gmin stepping, which cost several times the read transient.
    """
    subckts = {}
    for name in ("habit_sense", "habit_vpp_ota", "habit_vpp_stage"):
        subckts.update(cells.read_cells(CELLS / f"{name}.spice"))
    paths = resistor_paths(subckts, "habit_sense", f"{prefix}xsen.")
    paths += resistor_paths(subckts, "habit_vpp_ota", f"{prefix}xvpp.xota.")
    paths += resistor_paths(subckts, "habit_vpp_stage", f"{prefix}xvpp.xstage.")
    words = [f"v({path}.dt)=0" for path in paths]
    levels = {"fb": "{vref}", "biasp": "{vdd18-0.95}", "xota.tail": "{vref+0.6}",
              "xota.diode": "0.6", "xstage.gate": "{vdd18-0.6}"}
    words += [f"v({prefix}xvpp.{node})={level}" for node, level in levels.items()]
    return [".nodeset " + " ".join(group) for group in chunks(words)]


def write_driver_hints(prefix):
    """Idle write drivers: enable low, both output gates off."""
    words = [f"v({prefix}xwd.denb)={{vdd}}", f"v({prefix}xwd.deni)=0"]
    for column in [str(index) for index in range(COLUMNS)] + ["r"]:
        base = f"{prefix}xwd.xc{column}."
        words += [f"v({base}pg)={{vdd}}", f"v({base}ng)=0", f"v({base}dm)={{vdd}}"]
    return [".nodeset " + " ".join(group) for group in chunks(words)]


def deck_lines(name):
    try:
        prefix, levels, reference, bits = BENCHES[name]
    except KeyError:
        raise StateError(f"no state for bench {name}") from None
    lines = [
        "* " + "=" * 78,
        f"* {name}_state.inc  initial state of the {name} bench",
        "* " + "=" * 78,
        f"* Generated by python3 -m habit.state {name}. Do not edit.",
        "",
        "* stored data",
    ]
    lines += cell_lines(prefix, levels, reference)
    lines += ["", "* outputs and output latches"]
    lines += output_lines(prefix, bits)
    lines += ["", "* idle levels of the row drivers and the sense timing"]
    lines += row_hints(prefix)
    lines += sense_hints(prefix)
    lines += write_driver_hints(prefix)
    lines += block_hints(prefix)
    lines += trim_hints(prefix, 7 if name == "soa" else 4)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habit.state",
                                     description="Write the initial state of a bench.")
    parser.add_argument("bench")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        text = deck_lines(args.bench)
    except StateError as error:
        print(f"state: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# state.py  Stored data and operating-point hints of the benches
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from habit import cells

CELLS = Path(__file__).resolve().parent.parent / "cells"

ROWS    = 16
COLUMNS = 16

ONE  = "{one_level}"
ZERO = "{zero_level}"
LOW  = "0"
HIGH = "{vdd}"

MIDDLE_CODE = 4
VPP_BASE    = 1.20
VPP_STEP    = 0.04

# trim code taken from the deck parameter of that name
CODE = "code"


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


# disturb levels, set by the deck parameter inverse
SOLID   = "{solid_level}"
LONE    = "{lone_level}"
INVERSE = "inverse"


def disturb_data(row, column):
    """Solid ones with a zero at row 5, column 9, or the inverse."""
    return LONE if (row, column) == (5, 9) else SOLID


@dataclass(frozen=True)
class Bench:
    prefix:    str
    levels:    list
    reference: str
    outputs:   list
    code:      int = MIDDLE_CODE
    decoder:   bool = True
    kept:      tuple = ()
    rows:      tuple = ()
    mixed:     bool = False


LOAD = "load"

# Slices keep the sense and write columns under test, their neighbours and
# column 15 beside the reference. The other columns share one of each with m.
READ_KEPT = (0, 1, 2, 3, 4, 15)

# The column, sense_trip and hold_cell slices drive their selects from the
# bench, so they also keep only the accessed row and its neighbour. The other
# rows hold the same data and share one row driver with m on tied word lines.
READ_ROWS = (0, 1)

# The regulator bench writes row 15 and holds the other rows alike.
VPP_ROWS = (15,)


def checkerboard_outputs():
    return [1 - checkerboard_bit(0, column) for column in range(COLUMNS)]


def checkerboard_levels():
    return grid(lambda row, column: opposite(checkerboard_bit(row, column)))


# Outputs start opposite to the first value read, so a read that does not
# happen counts as an error. Cells start opposite to the first value written,
# so a write that does not happen shows. The disturb bench writes nothing: its
# cells and reference cells start at the levels that writes leave, and the deck
# parameter inverse picks the pattern.
BENCHES = {
    "column":     Bench("", grid(column_data), ONE, [0, 1, 0, 1] + [0] * 12, decoder=False, kept=READ_KEPT,
                        rows=READ_ROWS),
    "sense_trip": Bench("", grid(lambda row, column: ZERO), ONE, [0] * 16, decoder=False, kept=(0, 1, 15),
                        rows=READ_ROWS),
    "access":     Bench("", grid(column_data), ONE, [0, 1, 0, 1] + [0] * 12, kept=READ_KEPT),
    "hold_cell":  Bench("", grid(lambda row, column: {(0, 0): ZERO, (0, 1): ONE}.get((row, column), ONE)),
                        ONE, [0, 1] + [0] * 14, decoder=False, kept=(0, 1, 2, 15), rows=READ_ROWS),
    "pattern":    Bench("xmac.", checkerboard_levels(), ZERO, checkerboard_outputs(), mixed=True),
    "power":      Bench("xmac.", checkerboard_levels(), ZERO, checkerboard_outputs()),
    "hold":       Bench("xmac.", checkerboard_levels(), ZERO, checkerboard_outputs(), mixed=True),
    "disturb":    Bench("xmac.", grid(disturb_data), ONE, [INVERSE] * 16, mixed=True),
    "soa":        Bench("xmac.", grid(lambda row, column: HIGH if checkerboard_bit(row, column) else LOW),
                        HIGH, [0] * 16, code=7),
}


# ------------------------------------------------------------------------------
# Periphery paths
# ------------------------------------------------------------------------------

def column_groups(kept=()):
    """Sense and write column instances as (name, columns).

    With no kept columns the deck holds the whole sense and write blocks. A
    slice holds the kept columns by number and the rest as one instance, named
    load, whose copies all see the same bitline.
    """
    if not kept:
        return [(str(column), [column]) for column in range(COLUMNS)]
    if any(column not in range(COLUMNS) for column in kept) or len(set(kept)) != len(kept):
        raise StateError(f"kept columns {list(kept)} are not distinct columns of 0 to {COLUMNS - 1}")
    loading = [column for column in range(COLUMNS) if column not in kept]
    groups = [(str(column), [column]) for column in sorted(kept)]
    if loading:
        groups.append((LOAD, loading))
    return groups


def sense_root(prefix, kept=()):
    """Path of the nets that habit_sense shares between its parts."""
    return prefix if kept else f"{prefix}xsen."


def write_root(prefix, kept=()):
    return prefix if kept else f"{prefix}xwd."


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def chunks(words, size=6):
    return [words[index:index + size] for index in range(0, len(words), size)]


def storage_node(prefix, row, cell):
    """Storage node as the extracted array names it (xr0/xc1/sn becomes xr0_xc1_sn).

    The benches simulate the drawn array's extracted netlist. signoff maps
    schematic paths onto it only for a top-level instance, so the flat name is
    written for every bench, inside the macro or not.
    """
    return f"{prefix}xarr.xr{row}_x{cell}_sn"


def cell_lines(prefix, levels, reference):
    if len(levels) != ROWS or any(len(row) != COLUMNS for row in levels):
        raise StateError("the array needs 16 rows of 16 levels")
    words = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            words.append(f"v({storage_node(prefix, row, f'c{column}')})={levels[row][column]}")
        words.append(f"v({storage_node(prefix, row, 'cr')})={reference}")
    return [".ic " + " ".join(group) for group in chunks(words)]


def output_levels(bit):
    """Output and its complement for a bit of 0, 1 or the deck parameter inverse."""
    if bit == INVERSE:
        return f"{{vdd*{INVERSE}}}", f"{{vdd*(1-{INVERSE})}}"
    return (HIGH, LOW) if bit else (LOW, HIGH)


def output_lines(prefix, bits, kept=()):
    if len(bits) != COLUMNS or any(bit not in (0, 1, INVERSE) for bit in bits):
        raise StateError("the outputs need 16 bits of 0, 1 or inverse")
    root = sense_root(prefix, kept)
    words = []
    for name, columns in column_groups(kept):
        if len({bits[column] for column in columns}) != 1:
            raise StateError(f"columns {columns} share one sense column but start at different outputs")
        level, complement = output_levels(bits[columns[0]])
        words.append(f"v(q{name})={level}")
        words.append(f"v({root}xs{name}.xla.qi)={level}")
        words.append(f"v({root}xs{name}.xla.qb)={complement}")
        words.append(f"v({root}xs{name}.xla.qx)={complement}")
    return [".ic " + " ".join(group) for group in chunks(words)]


def nodesets(words):
    return [".nodeset " + " ".join(group) for group in chunks(words)]


def level(bit):
    return HIGH if bit else LOW


def vpp_level(code):
    return VPP_BASE + VPP_STEP * code


def vpp_hint(code):
    """Idle VPP of a code, or an expression of the deck parameter."""
    if code == CODE:
        return f"{{{VPP_BASE:.2f}+{VPP_STEP:.2f}*{CODE}}}"
    return f"{vpp_level(code):.2f}"


def row_groups(kept=()):
    """Row driver instances as (name, rows), as column_groups does for columns."""
    if not kept:
        return [(str(row), [row]) for row in range(ROWS)]
    if any(row not in range(ROWS) for row in kept) or len(set(kept)) != len(kept):
        raise StateError(f"kept rows {list(kept)} are not distinct rows of 0 to {ROWS - 1}")
    loading = [row for row in range(ROWS) if row not in kept]
    groups = [(str(row), [row]) for row in sorted(kept)]
    if loading:
        groups.append((LOAD, loading))
    return groups


def check_shared_rows(levels, kept):
    """Rows that share one driver must hold the same data, or their word lines would differ."""
    for name, rows in row_groups(kept):
        if len({tuple(levels[row]) for row in rows}) != 1:
            raise StateError(f"rows {rows} share one row driver but hold different data")


def row_hints(prefix, code, kept=()):
    """Idle rows: RWL at VRD, WWL at VPP."""
    lines = []
    for name, _ in row_groups(kept):
        base = f"{prefix}xr{name}." if kept else f"{prefix}xrow.x{name}."
        lines.append(f".nodeset v({base}lsx)={{vbb+1.66}} v({base}lsy)={{vbb}} v({base}lsb)={{vbb}}"
                     f" v({base}wsb)={{vdd}} v({base}rsb)={{vdd}} v({base}rdrv)=0"
                     f" v({prefix}rwl{name})={{vrd}} v({prefix}wwl{name})={vpp_hint(code)}")
    return lines


def write_hints(prefix, kept=()):
    """Write drivers disabled, both output gates off, every write bitline parked at VRD."""
    root = write_root(prefix, kept)
    names = [name for name, _ in column_groups(kept)]
    words = [f"v({root}denb)={HIGH}", f"v({root}deni)={LOW}"]
    for name in names + ["r"]:
        base = f"{root}xc{name}."
        words += [f"v({base}pg)={HIGH}", f"v({base}ng)={LOW}", f"v({base}dm)={HIGH}"]
    words += [f"v({prefix}wbl{name})={{vrd}}" for name in names]
    words.append(f"v({prefix}wblr)={{vrd}}")
    return nodesets(words)


def control_hints(prefix, mixed=False):
    """Control logic held in reset: latches and flags cleared, both phases low.

    In the mixed logic (habit.mixed) every net named here is still analog,
    the output of a kit gate or of an output stage. The XSPICE flip-flops and
    latches take no hints and start cleared by their own initial state, so
    the bridges into their output stages start high.
    """
    base = f"{prefix}xctrl."
    words = [f"v({prefix}{net})={LOW}" for net in ["rph", "wph", "den"] + [f"al{bit}" for bit in range(4)]]
    words += [f"v({prefix}dq{column})={LOW}" for column in range(COLUMNS)]
    words += [f"v({base}{net})={LOW}" for net in ("ce_latched", "we_latched", "read_latched", "write_latched",
                                                  "write_flag")]
    words += [f"v({base}clk_delayed{stage})={LOW}" for stage in range(1, 6)]
    words += [f"v({base}read_phase_n)={HIGH}", f"v({base}write_phase_n)={HIGH}"]
    if mixed:
        outputs = [f"al{bit}" for bit in range(4)] + [f"dq{column}" for column in range(COLUMNS)]
        words += [f"v({base}{net}_drive)={HIGH}" for net in outputs + ["ce_latched", "we_latched", "write_flag"]]
    return nodesets(words)


def decoder_hints(prefix, address=0):
    """Decoder levels with both phases low; every bench starts at row 0."""
    base = f"{prefix}xdec."
    bits = [(address >> bit) & 1 for bit in range(4)]
    words = [f"v({base}a{bit}b)={level(1 - bits[bit])}" for bit in range(4)]
    words += [f"v({base}rphb)={HIGH}", f"v({base}wphb)={HIGH}"]
    low, high = address & 3, address >> 2
    for index in range(4):
        words += [f"v({base}pl{index}b)={level(index != low)}", f"v({base}pl{index})={level(index == low)}",
                  f"v({base}ph{index}b)={level(index != high)}", f"v({base}ph{index})={level(index == high)}"]
    for row in range(ROWS):
        words += [f"v({base}xrow{row}.rowb)={level(row != address)}",
                  f"v({prefix}rsel{row})={LOW}", f"v({prefix}wsel{row})={LOW}"]
    return nodesets(words)


def trim_words(stage, code):
    """Trim decode at rest: each bit and its complement, and the one tap selected.

    For the deck parameter, every level is an expression of it, and alterparam
    with reset moves the hints with the code.
    """
    words = []
    for bit in range(3):
        if code == CODE:
            value = f"(floor({CODE}/{2 ** bit})-2*floor({CODE}/{2 ** (bit + 1)}))"
            high, low = f"{{vdd*{value}}}", f"{{vdd*(1-{value})}}"
        else:
            value = (code >> bit) & 1
            high, low = level(value), level(1 - value)
        words += [f"v({stage}t{bit})={high}", f"v({stage}t{bit}b)={low}"]
    for tap in range(8):
        if code == CODE:
            selected, other = f"{{{CODE}=={tap}?vdd:0}}", f"{{{CODE}=={tap}?0:vdd}}"
        else:
            selected, other = level(tap == code), level(tap != code)
        words += [f"v({stage}xt{tap}.sel)={selected}", f"v({stage}xt{tap}.selb)={other}"]
    return words


def regulator_hints(prefix, code, gate="{vdd18-0.6}"):
    """VPP regulator settled at its code: FB at VREF, trim decode static.

    The whole macro converges directly with every node of the loop hinted, and
    the slices (no prefix) with the main levels, the OTA output and the soft
    start at rest: at ss_cold the full set sent the column bench's operating
    point into gmin stepping (857 against 202 iterations).
    """
    base = f"{prefix}xvpp."
    stage = f"{base}xstage."
    if prefix:
        vpp = vpp_level(code)
        words = [f"v(vpp)={vpp:.2f}", f"v({stage}xch.1)={vpp:.2f}",
                 f"v({base}fb)={{vref}}", f"v({base}biasp)={{vdd18-0.97}}", f"v({base}xota.tail)={{vref+0.65}}",
                 f"v({base}xota.diode)={{vref}}", f"v({base}drive)={{vref}}", f"v({base}xota.lag)={{vref}}",
                 f"v({base}xota.xcz.1)={{vref}}", f"v({stage}gate)={gate}"]
        words += [f"v({stage}tap{tap})={{vref*{vpp / vpp_level(tap):.4f}}}" for tap in range(8)]
    else:
        words = [f"v({base}fb)={{vref}}", f"v({base}biasp)={{vdd18-0.95}}", f"v({base}xota.tail)={{vref+0.6}}",
                 f"v({base}xota.diode)=0.6", f"v({stage}gate)={gate}"]
        # OTA output at or below its level at every corner, two slow hv
        # source-gate voltages under VDD18. Left free or hinted above its
        # level, it sent ff and fs into gmin stepping (design notes, 6.8).
        words.append(f"v({base}drive)={{vdd18-1.4}}")
        # soft start idle: comparator low, its switch open
        words += [f"v({base}xota.sdiv)={{vdd18*0.37}}", f"v({base}xota.scmp)={LOW}", f"v({base}xota.smir)=0.7",
                  f"v({base}xota.stail)={{vref+0.8}}", f"v({base}xota.ssd)={{vref+0.6}}"]
    words += trim_words(stage, code)
    return nodesets(words)


def sense_hints(prefix, kept=()):
    """Sense amplifier idle: timing chain at rest, sense nodes parked at VRD."""
    root = sense_root(prefix, kept)
    bias = f"{root}xbias."
    shared = {"sae": LOW, "rphd": LOW, "rphdb": HIGH, "cen": LOW, "vl": "{vrd}", "sr": "{vrd}",
              "vclamp": "{vrd+0.35}"}
    inner = {"d1": HIGH, "d2": LOW, "d3": HIGH, "d4": LOW, "saeb": HIGH, "rphb": HIGH, "rphx": HIGH,
             "bda": HIGH, "ce1": LOW, "ce2": HIGH, "lg": "{vdd18}", "rblx": "{vrd}", "xcb.1": HIGH}
    words = [f"v({root}{node})={level}" for node, level in shared.items()]
    words += [f"v({bias}{node})={level}" for node, level in inner.items()]
    for name, _ in column_groups(kept):
        column = f"{root}xs{name}."
        words += [f"v({column}sd)={{vrd}}", f"v({column}xfe.bs)={LOW}", f"v({column}xla.pt)={LOW}"]
        words += [f"v({column}xla.{node})={HIGH}" for node in ("ap", "an", "xp", "xn", "outp", "outn")]
    for front in ("xfr1", "xfr2", "xfr3", "xfr4", "xfx1", "xfx2", "xfx3", "xfx4"):
        words.append(f"v({bias}{front}.bs)={LOW}")
    return nodesets(words)


SENSE_FILES = ("habit_sense", "habit_sense_bias", "habit_sense_column", "habit_sense_front")


def sense_cells():
    """Every subcircuit of the sense amplifier, keyed by lower-case name."""
    subckts = {}
    for name in SENSE_FILES:
        subckts.update(cells.read_cells(CELLS / f"{name}.spice"))
    return subckts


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


def thermal_hints(prefix, kept=(), sense=True):
    """Thermal node of every rppd in the sense amplifier and the regulator.

    The kit's rppd has a thermal node that only a tiny conductance holds; from
    a zero start the operating point then needs gmin stepping, which cost
    several times the read transient.
    """
    subckts = sense_cells()
    for name in ("habit_vpp_ota", "habit_vpp_stage"):
        subckts.update(cells.read_cells(CELLS / f"{name}.spice"))
    if not sense:
        paths = []
    elif kept:
        paths = resistor_paths(subckts, "habit_sense_bias", f"{prefix}xbias.")
        for name, _ in column_groups(kept):
            paths += resistor_paths(subckts, "habit_sense_column", f"{prefix}xs{name}.")
    else:
        paths = resistor_paths(subckts, "habit_sense", f"{prefix}xsen.")
    paths += resistor_paths(subckts, "habit_vpp_ota", f"{prefix}xvpp.xota.")
    paths += resistor_paths(subckts, "habit_vpp_stage", f"{prefix}xvpp.xstage.")
    return nodesets([f"v({path}.dt)=0" for path in paths])


def banner(name):
    return [
        "* " + "=" * 78,
        f"* {name}_state.inc  initial state of the {name} bench",
        "* " + "=" * 78,
        f"* Generated by python3 -m habit.state {name}. Do not edit.",
        "",
    ]


def vpp_lines():
    """Regulator bench: rows idle and the regulator at the deck parameter's code.

    Every storage node is held at VRD, the level that the write bitlines of
    the bench leave, through each operating point. With only leakage on them
    the matrix is singular at ss_cold, and the plain operating point fails
    there. The pass gate is hinted 0.7 V under VDD18, because with the average
    write current drawn the slice hint of 0.6 V sent ss_cold into gmin
    stepping.
    """
    lines = banner("vpp")
    lines.append("* stored data, held through each operating point")
    lines += cell_lines("", grid(lambda row, column: "{vrd}"), "{vrd}")
    lines += ["", f"* idle rows and the regulator settled at the deck parameter {CODE}"]
    lines += row_hints("", CODE, VPP_ROWS)
    lines += regulator_hints("", CODE, gate="{vdd18-0.7}")
    lines += ["", "* thermal nodes of the resistors"]
    lines += thermal_hints("", sense=False)
    return "\n".join(lines) + "\n"


def deck_lines(name, code=None):
    if name == "vpp":
        return vpp_lines()
    try:
        bench = BENCHES[name]
    except KeyError:
        raise StateError(f"no state for bench {name}") from None
    if code is not None:
        if code not in range(8):
            raise StateError(f"no trim code {code}")
        bench = replace(bench, code=code)
    lines = banner(name) + ["* stored data"]
    lines += cell_lines(bench.prefix, bench.levels, bench.reference)
    if bench.rows:
        check_shared_rows(bench.levels, bench.rows)
    lines += ["", "* outputs and output latches"]
    lines += output_lines(bench.prefix, bench.outputs, bench.kept)
    if bench.prefix:
        lines += ["", "* control logic in reset"]
        lines += control_hints(bench.prefix, bench.mixed)
    lines += ["", "* idle levels of the decoder, the row and write drivers and the sense timing"]
    if bench.decoder:
        lines += decoder_hints(bench.prefix)
    lines += row_hints(bench.prefix, bench.code, bench.rows)
    lines += write_hints(bench.prefix, bench.kept)
    lines += sense_hints(bench.prefix, bench.kept)
    lines += ["", f"* regulator settled at trim code {bench.code}"]
    lines += regulator_hints(bench.prefix, bench.code)
    lines += ["", "* thermal nodes of the resistors"]
    lines += thermal_hints(bench.prefix, bench.kept)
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

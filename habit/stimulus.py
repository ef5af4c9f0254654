# ==============================================================================
# stimulus.py  Input waveforms for the whole-macro benches
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

PERIOD_NS = 10.0
START_NS  = 20.0
SETTLE_NS = 1.0
EDGE_NS   = 0.1
RESET_NS  = 5.0
PACE_NS   = 0.5
READ_PACE_NS = 0.06
READ_WINDOW_NS = (1.9, 4.3)
ROWS      = 16
COLUMNS   = 16


class StimulusError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    enable: int
    write:  int
    row:    int
    data:   int


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def checkerboard(row, inverse):
    """Data word of a checkerboard row: bit c is (row + c + inverse) mod 2."""
    word = 0
    for column in range(COLUMNS):
        if (row + column + inverse) % 2:
            word |= 1 << column
    return word


def pattern():
    """Checkerboard written and read on every row, then its inverse."""
    cycles = []
    for inverse in (0, 1):
        cycles += [Cycle(1, 1, row, checkerboard(row, inverse)) for row in range(ROWS)]
        cycles += [Cycle(1, 0, row, 0) for row in range(ROWS)]
    return cycles


def power():
    """Alternating writes and reads of a checkerboard, 32 cycles."""
    cycles = []
    for row in range(ROWS):
        cycles.append(Cycle(1, 1, row, checkerboard(row, 0)))
        cycles.append(Cycle(1, 0, row, 0))
    return cycles


def disturb():
    """Every row read once, under each pattern that the bench state stores."""
    return [Cycle(1, 0, row, 0) for row in range(ROWS)]


def hold():
    """Checkerboard written on every row, then read back after the hold."""
    cycles = [Cycle(1, 1, row, checkerboard(row, 0)) for row in range(ROWS)]
    return cycles + [Cycle(1, 0, row, 0) for row in range(ROWS)]


HOLD_NS = 20000.0

# name: (sequence, index of the first cycle after the stopped clock, stop in ns)
SEQUENCES = {
    "pattern": (pattern, None, 0.0),
    "power":   (power,   None, 0.0),
    "disturb": (disturb, None, 0.0),
    "hold":    (hold,    ROWS, HOLD_NS),
}

# Benches that take their reads with default truncation control and read
# pacing. Power averages supply currents, which moved by 0.3 % without
# trtol = 1, and hold keeps its held levels at trtol = 1.
READ_PACED = ("pattern", "disturb")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def levels(cycles):
    """Logic level of every input pin in every cycle."""
    if not cycles:
        raise StimulusError("empty sequence")
    pins = {"CE": [], "WE": []}
    pins.update({f"A{bit}": [] for bit in range(4)})
    pins.update({f"D{bit}": [] for bit in range(COLUMNS)})
    for cycle in cycles:
        if not 0 <= cycle.row < ROWS:
            raise StimulusError(f"row {cycle.row} out of range")
        if not 0 <= cycle.data < 1 << COLUMNS:
            raise StimulusError(f"data {cycle.data:#x} out of range")
        pins["CE"].append(cycle.enable)
        pins["WE"].append(cycle.write)
        for bit in range(4):
            pins[f"A{bit}"].append((cycle.row >> bit) & 1)
        for bit in range(COLUMNS):
            pins[f"D{bit}"].append((cycle.data >> bit) & 1)
    return pins


def edge_times(count, resume=None, stop_ns=0.0):
    """Rising-edge times in ns; edges from index resume on come stop_ns later."""
    if count < 1:
        raise StimulusError("the clock needs at least one edge")
    if stop_ns < 0:
        raise StimulusError("a negative clock stop")
    times = []
    for index in range(count):
        delay = stop_ns if resume is not None and index >= resume else 0.0
        times.append(START_NS + index * PERIOD_NS + delay)
    return times


def pwl(values, edges):
    """PWL points for a pin that takes values[n] 1 ns after rising edge n-1.

    The value of cycle 0 is present from time zero. Later values change during
    the high phase of the cycle before, while the input latches are closed.
    """
    if len(values) != len(edges):
        raise StimulusError("one value per edge is needed")
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        change = edges[index - 1] + SETTLE_NS
        points.append((change, values[index - 1]))
        points.append((change + EDGE_NS, values[index]))
    return points


def clock_points(edges):
    points = [(0.0, 0)]
    for edge in edges:
        rise = edge - EDGE_NS / 2
        fall = edge + PERIOD_NS / 2 - EDGE_NS / 2
        points += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
    return points


def continued(words):
    """Eight words a line, on SPICE continuation lines."""
    return "\n+ ".join(" ".join(words[index:index + 8]) for index in range(0, len(words), 8))


def format_points(points):
    return continued([f"{time:.10g}n {{{'vdd' if level else '0'}}}" for time, level in points])


def pacing_points(edges, resume):
    """Corners every PACE_NS over the cycles before and after the stop, alternating 0 and 1 mV.

    The stop itself gets no corner, so the run takes it at whatever step the
    truncation error allows.
    """
    windows = [(edges[0] - 1.0, edges[resume - 1] + PERIOD_NS), (edges[resume] - 1.0, edges[-1] + PERIOD_NS)]
    points = []
    for start, end in windows:
        count = int(round((end - start) / PACE_NS))
        points += [(start + index * PACE_NS, index % 2) for index in range(count + 1)]
    return points


def read_pacing_points(cycles, edges):
    """Corners every READ_PACE_NS over the sense window of every read, alternating 0 and 1 mV.

    The window runs from before the earliest SAE edge (2.1 ns at ff_hot) to
    after the latest StrongARM decision (3.9 ns at ss_hot). The pattern bench
    then puts 15 (ff_hot) to 30 (ss_hot) time points through each
    regeneration.
    """
    start, end = READ_WINDOW_NS
    count = math.ceil((end - start) / READ_PACE_NS - 1e-9)
    points = []
    for cycle, edge in zip(cycles, edges):
        if cycle.enable and not cycle.write:
            points += [(edge + start + index * READ_PACE_NS, index % 2) for index in range(count + 1)]
    if not points:
        raise StimulusError("a sequence without reads needs no read pacing")
    return points


def deck_lines(name, cycles, resume=None, stop_ns=0.0):
    """SPICE lines of the clock, reset and input sources of a sequence."""
    edges = edge_times(len(cycles), resume, stop_ns)
    lines = [
        "* " + "=" * 78,
        f"* {name}.inc  inputs of the {name} bench",
        "* " + "=" * 78,
        f"* Generated by python3 -m habit.stimulus {name}. Do not edit.",
        "",
        f".param first_edge = {edges[0]:g}n",
        f".param last_edge  = {edges[-1]:g}n",
        f".param period     = {PERIOD_NS:g}n",
        f".param stop_time  = {stop_ns:g}n",
        "",
        f"VCLKS clk_s 0 pwl({format_points(clock_points(edges))})",
        "RCLK  clk_s clk 50",
        f"VRSTS rst_s 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vdd}})",
        "RRST  rst_s rst_n 200",
    ]
    for pin, values in levels(cycles).items():
        source = pin.lower()
        lines.append(f"V{pin}S {source}_s 0 pwl({format_points(pwl(values, edges))})")
        lines.append(f"R{pin}  {source}_s {source} 200")
    if resume is not None:
        corners = continued([f"{time:.10g}n {level}m" for time, level in pacing_points(edges, resume)])
        lines += [
            "",
            f"* Step pacing: every corner of this source is a time point, {PACE_NS:g} ns apart over",
            "* the cycles before and after the stop and none in it. After each corner the",
            f"* step starts at a tenth of the spacing, so no step exceeds {0.4 * PACE_NS:g} ns there. It",
            "* drives nothing of the macro.",
            f"VPACE pace 0 pwl({corners})",
            "RPACE pace 0 1meg",
        ]
    if name in READ_PACED:
        corners = continued([f"{time:.10g}n {level}m" for time, level in read_pacing_points(cycles, edges)])
        lines += [
            "",
            f"* Read pacing: corners {READ_PACE_NS * 1e3:g} ps apart from {READ_WINDOW_NS[0]:g} to {READ_WINDOW_NS[1]:g} ns after the",
            "* edge of every read, over the SAE edge and the StrongARM decision at every",
            "* corner. It drives nothing of the macro.",
            f"VPACR pacr 0 pwl({corners})",
            "RPACR pacr 0 1meg",
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habit.stimulus",
                                     description="Write the inputs of a whole-macro bench.")
    parser.add_argument("sequence", choices=sorted(SEQUENCES))
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    sequence, resume, stop_ns = SEQUENCES[args.sequence]
    try:
        text = deck_lines(args.sequence, sequence(), resume, stop_ns)
    except StimulusError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

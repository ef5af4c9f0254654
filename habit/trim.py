# ==============================================================================
# trim.py  VPP trim code search by retention
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

SHORTEST_HOLD = 1e-6
LONGEST_HOLD  = 0.1
HOLD_STEP     = 2.0
RESOLUTION    = 0.01
MAX_READS     = 32
VALUES        = (1, 0)


class TrimError(Exception):
    pass


@dataclass
class CodeRetention:
    code: int
    ones: float
    zeros: float

    @property
    def worse(self):
        return min(self.ones, self.zeros)

    @property
    def weaker(self):
        """Data value with the shorter retention, None when both are equal."""
        if self.ones == self.zeros:
            return None
        return 1 if self.ones < self.zeros else 0


@dataclass
class TrimResult:
    code: int
    rows: list
    tied: list = field(default_factory=list)
    resolution: float = RESOLUTION
    reads: int = 0

    def table(self):
        lines = [f"{'code':>4}  {'ones/us':>10}  {'zeros/us':>10}  {'worse/us':>10}"]
        for row in self.rows:
            mark = "  picked" if row.code == self.code else ("  tied" if row.code in self.tied else "")
            lines.append(f"{row.code:>4}  {row.ones * 1e6:>10.3f}  {row.zeros * 1e6:>10.3f}"
                         f"  {row.worse * 1e6:>10.3f}{mark}")
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reading the die
# ------------------------------------------------------------------------------

class Probe:
    """Write, hold and read on one die, with every read counted and checked."""

    def __init__(self, die, cells=None):
        self.die = die
        self.cells = cells
        self.reads = 0

    def holds(self, code, value, hold):
        self.die.write(value)
        self.die.hold(hold)
        try:
            bits = self.die.read()
        except Exception as error:
            raise TrimError(f"read failed at code {code}, data {value}, "
                            f"hold {hold:.3e} s: {error!r}") from error
        self.reads += 1
        bits = self.check(bits, code)
        return bool(np.all(bits == value))

    def check(self, bits, code):
        try:
            bits = np.asarray(bits)
        except Exception as error:
            raise TrimError(f"read at code {code} returned no array: {error!r}") from error

        if bits.ndim != 1 or bits.size == 0:
            raise TrimError(f"read at code {code} returned shape {bits.shape}, "
                            "not one bit per cell")
        if self.cells is None:
            self.cells = bits.size
        elif bits.size != self.cells:
            raise TrimError(f"read at code {code} returned {bits.size} bits, "
                            f"the die has {self.cells} cells")

        if bits.dtype.kind not in "biuf" or not np.all((bits == 0) | (bits == 1)):
            strange = bits[~((bits == 0) | (bits == 1))] if bits.dtype.kind in "biuf" else bits
            raise TrimError(f"read at code {code} returned values other than 0 and 1 "
                            f"(first {strange[:3].tolist()})")
        return bits


# ------------------------------------------------------------------------------
# Retention of one data value
# ------------------------------------------------------------------------------

def check_settings(shortest, longest, step, resolution, max_reads):
    if not 0 < shortest <= longest:
        raise TrimError(f"hold range {shortest} to {longest} s is empty")
    if step <= 1 or resolution <= 0:
        raise TrimError(f"hold step {step} and resolution {resolution} must exceed 1 and 0")
    if max_reads < 1:
        raise TrimError(f"read budget {max_reads} holds no read")


def measure(probe, code, value, shortest, longest, step, resolution, max_reads):
    budget = probe.reads + max_reads

    def passes(hold):
        if probe.reads >= budget:
            raise TrimError(f"code {code}, data {value}: {max_reads} reads spent "
                            f"before {resolution:.1%} resolution")
        return probe.holds(code, value, hold)

    probe.die.set_code(code)

    # step up
    if not passes(shortest):
        return 0.0
    good = shortest
    bad = None
    while good < longest:
        hold = min(good * step, longest)
        if passes(hold):
            good = hold
        else:
            bad = hold
            break
    if bad is None:
        return good

    # narrow down
    while bad > good * (1 + resolution):
        hold = math.sqrt(good * bad)
        if passes(hold):
            good = hold
        else:
            bad = hold
    return good


def retention(die, code, value, shortest=SHORTEST_HOLD, longest=LONGEST_HOLD,
              step=HOLD_STEP, resolution=RESOLUTION, max_reads=MAX_READS, cells=None):
    """Longest hold in seconds at which every cell reads value back, 0.0 when
    even the shortest hold fails and longest when no hold fails."""
    check_settings(shortest, longest, step, resolution, max_reads)
    if value not in VALUES:
        raise TrimError(f"data value {value!r} is neither 0 nor 1")
    return measure(Probe(die, cells), code, value, shortest, longest, step,
                   resolution, max_reads)


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def runs(codes):
    """Runs of adjacent codes, in code order."""
    grouped = []
    for code in codes:
        if grouped and code == grouped[-1][-1] + 1:
            grouped[-1].append(code)
        else:
            grouped.append([code])
    return grouped


def pick(rows, resolution):
    """Best code by worse-value retention, with the tie rule applied.

    Each figure can read up to one resolution step low, so codes within two
    steps of the best are taken as tied. The longest run of adjacent tied codes
    wins (the lower one if two are equally long), and within it the middle code,
    the lower of the two middles for an even run to keep the boost lower."""
    best = max(row.worse for row in rows)
    if best <= 0:
        raise TrimError("die retains no data value at any code, "
                        "not even at the shortest hold")

    tied = sorted(row.code for row in rows if row.worse * (1 + resolution) ** 2 >= best)
    longest_run = max(runs(tied), key=len)
    return longest_run[(len(longest_run) - 1) // 2], tied


def trim(die, shortest=SHORTEST_HOLD, longest=LONGEST_HOLD, step=HOLD_STEP,
         resolution=RESOLUTION, max_reads=MAX_READS, cells=None):
    check_settings(shortest, longest, step, resolution, max_reads)
    codes = sorted(int(code) for code in die.codes)
    if not codes:
        raise TrimError("die offers no VPP code")

    probe = Probe(die, cells)
    rows = []
    for code in codes:
        ones, zeros = (measure(probe, code, value, shortest, longest, step,
                               resolution, max_reads) for value in VALUES)
        rows.append(CodeRetention(code, ones, zeros))

    code, tied = pick(rows, resolution)
    return TrimResult(code, rows, tied, resolution, probe.reads)

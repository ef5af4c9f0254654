# ==============================================================================
# test_trim.py  Trim procedure on dies with a known best code
# ==============================================================================

import numpy as np
import pytest

from habit import trim
from habit.trim import TrimError

CODES  = range(8)
CELLS  = 256
PEAK   = 40e-6
SLOPE  = 0.4
MARGIN = 1.1


class TableDie:
    """Die whose cells each keep a one or a zero for a tabled time per code."""

    def __init__(self, ones, zeros, seed=3):
        rng = np.random.default_rng(seed)
        self.retention = {}
        for value, weakest in ((1, ones), (0, zeros)):
            # The weakest cell sits exactly on the table, so the table alone sets the best code.
            spread = rng.lognormal(0.0, 0.3, CELLS)
            spread /= spread.min()
            self.retention[value] = np.outer(np.asarray(weakest, dtype=float), spread)
        self.codes = list(CODES)
        self.code = None
        self.value = None
        self.held = 0.0
        self.log = []

    def set_code(self, code):
        self.code = code

    def write(self, value):
        self.value = value
        self.held = 0.0
        self.log.append((self.code, value))

    def hold(self, seconds):
        self.held += seconds

    def read(self):
        lost = self.retention[self.value][self.code] < self.held
        return np.where(lost, 1 - self.value, self.value)


def known_best(ones, zeros):
    worse = np.minimum(ones, zeros)
    assert np.count_nonzero(worse == worse.max()) == 1
    return int(np.argmax(worse))


def mirrored(ones, zeros, mirror):
    return (zeros, ones) if mirror else (ones, zeros)


def peaked(best, ones_worse):
    """Ones rising and zeros falling with the code, crossing at best."""
    offset = np.arange(8) - best
    ones = PEAK * np.exp(SLOPE * offset)
    zeros = PEAK * np.exp(-SLOPE * offset)
    if ones_worse:
        zeros *= MARGIN
    else:
        ones *= MARGIN
    return ones, zeros


def run(ones, zeros, **settings):
    die = TableDie(ones, zeros)
    return die, trim.trim(die, **settings)


# ------------------------------------------------------------------------------
# Best code at every position
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ones_worse", [True, False], ids=["ones_worse", "zeros_worse"])
@pytest.mark.parametrize("best", CODES)
def test_best_code_found(best, ones_worse):
    ones, zeros = peaked(best, ones_worse)
    assert known_best(ones, zeros) == best
    die, result = run(ones, zeros)
    assert result.code == best
    assert result.tied == [best]

    row = result.rows[best]
    assert row.weaker == (1 if ones_worse else 0)
    assert row.worse == pytest.approx(PEAK, rel=trim.RESOLUTION)
    assert row.worse <= PEAK


@pytest.mark.parametrize("best", CODES)
def test_mirrored_die(best):
    zeros, ones = peaked(best, ones_worse=True)
    assert known_best(ones, zeros) == best
    assert run(ones, zeros)[1].code == best


def test_table_values_measured():
    ones, zeros = peaked(3, ones_worse=True)
    result = run(ones, zeros)[1]
    for row in result.rows:
        assert row.ones == pytest.approx(ones[row.code], rel=trim.RESOLUTION)
        assert row.zeros == pytest.approx(zeros[row.code], rel=trim.RESOLUTION)
        assert row.ones <= ones[row.code] and row.zeros <= zeros[row.code]
        assert row.worse == min(row.ones, row.zeros)
    assert "picked" in result.table().splitlines()[4]


def test_ones_then_zeros_at_every_code():
    die, result = run(*peaked(5, ones_worse=False))
    firsts = [entry for index, entry in enumerate(die.log) if index == 0 or die.log[index - 1] != entry]
    assert firsts == [(code, value) for code in CODES for value in (1, 0)]
    assert result.reads == len(die.log)
    assert result.reads <= len(CODES) * 2 * trim.MAX_READS


# ------------------------------------------------------------------------------
# Flat and near-flat optimum
# ------------------------------------------------------------------------------

# worse retention per code in units of PEAK, the other value 1.5 times higher
FLAT = [
    ("even_run",        [0.3, 0.6, 1.0,   1.0,   1.0,   1.0,   0.6, 0.3], 3),
    ("odd_run",         [0.2, 0.4, 0.7,   1.0,   1.0,   1.0,   0.7, 0.4], 4),
    ("nearly_equal",    [0.3, 0.6, 1.004, 0.998, 1.0,   1.003, 0.6, 0.3], 3),
    ("at_top_edge",     [0.2, 0.3, 0.4,   0.5,   0.7,   1.0,   1.0, 1.0], 6),
    ("at_bottom_edge",  [1.0, 1.0, 0.8,   0.6,   0.4,   0.3,   0.2, 0.1], 0),
    ("two_runs",        [1.0, 1.0, 0.8,   1.0,   1.0,   1.0,   0.8, 0.6], 4),
    ("near_flat_4pct",  [0.3, 0.6, 1.0,   1.0,   1.0,   1.04,  0.6, 0.3], 5),
    ("near_flat_5pct",  [0.3, 0.6, 1.0,   1.05,  1.0,   1.0,   1.0, 0.3], 3),
    ("near_flat_edge",  [1.04, 1.0, 1.0,  1.0,   0.6,   0.4,   0.2, 0.1], 0),
]


@pytest.mark.parametrize("ones_worse", [True, False], ids=["ones_worse", "zeros_worse"])
@pytest.mark.parametrize("worse, expected", [case[1:] for case in FLAT],
                         ids=[case[0] for case in FLAT])
def test_flat_optimum(worse, expected, ones_worse):
    worse = PEAK * np.array(worse)
    ones, zeros = mirrored(worse, 1.5 * worse, not ones_worse)
    result = run(ones, zeros)[1]
    assert result.code == expected


# ------------------------------------------------------------------------------
# Worse value changing with the code
# ------------------------------------------------------------------------------

# even crossing, then steep against slow so the crossing sits off the middle
STEEP = PEAK * np.array([0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2, 6.4])
SLOW  = PEAK * np.array([1.5, 1.4, 1.3, 1.2, 1.1, 1.0, 0.9, 0.8])
RISE  = PEAK * np.array([0.15, 0.3, 0.6, 1.0, 1.6, 2.5, 4.0, 6.0])
FALL  = PEAK * np.array([5.0, 3.5, 2.2, 1.2, 0.7, 0.4, 0.2, 0.1])


@pytest.mark.parametrize("mirror", [False, True], ids=["ones_rise", "zeros_rise"])
@pytest.mark.parametrize("ones, zeros, best", [
    (RISE,           FALL,           3),
    (STEEP,          SLOW,           5),
    (SLOW[::-1],     STEEP[::-1],    2),
    (STEEP * 0.3,    SLOW,           6),
], ids=["even_crossing", "steep_ones", "steep_zeros", "late_crossing"])
def test_worse_value_changes(ones, zeros, best, mirror):
    ones, zeros = mirrored(ones, zeros, mirror)
    assert known_best(ones, zeros) == best
    result = run(ones, zeros)[1]
    assert result.code == best

    weaker = {row.weaker for row in result.rows}
    assert weaker == {0, 1}


@pytest.mark.parametrize("ones_worse", [True, False], ids=["ones_worse", "zeros_worse"])
def test_same_value_worse_everywhere(ones_worse):
    weak = PEAK * np.array([0.2, 0.5, 0.8, 0.9, 1.0, 0.7, 0.4, 0.1])
    ones, zeros = mirrored(weak, 10 * PEAK * np.ones(8), not ones_worse)
    result = run(ones, zeros)[1]
    assert result.code == 4
    assert {row.weaker for row in result.rows} == {1 if ones_worse else 0}


def test_single_retaining_code():
    ones = PEAK * np.array([0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 2.0, 0.1])
    zeros = np.full(8, PEAK)
    zeros[:6] = 0.5e-6
    result = run(ones, zeros)[1]
    assert result.code == 6
    assert [row.worse for row in result.rows[:6]] == [0.0] * 6


# ------------------------------------------------------------------------------
# Retention of one value
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seconds", [1.3e-6, 37e-6, 2.2e-3, 0.09])
def test_retention_within_resolution(seconds):
    die = TableDie(np.full(8, seconds), np.full(8, seconds))
    measured = trim.retention(die, 2, 1)
    assert seconds / (1 + trim.RESOLUTION) <= measured <= seconds


def test_retention_above_longest_hold_capped():
    die = TableDie(np.full(8, 1.0), np.full(8, 1.0))
    assert trim.retention(die, 0, 0) == trim.LONGEST_HOLD
    assert die.held <= trim.LONGEST_HOLD


def test_read_budget_spent_fails():
    die = TableDie(np.full(8, PEAK), np.full(8, PEAK))
    with pytest.raises(TrimError, match="reads spent"):
        trim.retention(die, 0, 1, max_reads=6)


# ------------------------------------------------------------------------------
# Failing dies and reads
# ------------------------------------------------------------------------------

class BrokenDie(TableDie):

    def __init__(self, answer, after=0):
        super().__init__(np.full(8, PEAK), np.full(8, PEAK))
        self.answer = answer
        self.after = after
        self.reads = 0

    def read(self):
        self.reads += 1
        if self.reads <= self.after:
            return super().read()
        return self.answer(super().read())


def raise_timeout(bits):
    raise TimeoutError("sense output never settled")


@pytest.mark.parametrize("ones, zeros", [
    (np.full(8, 0.2e-6), np.full(8, 0.2e-6)),
    (np.full(8, 0.2e-6), np.full(8, 1.0)),
    (np.full(8, 1.0),    np.full(8, 0.2e-6)),
], ids=["both", "ones", "zeros"])
def test_die_never_retains(ones, zeros):
    with pytest.raises(TrimError, match="retains no data value"):
        run(ones, zeros)


@pytest.mark.parametrize("answer, after, message", [
    (raise_timeout,                         0,  "read failed"),
    (raise_timeout,                         40, "read failed"),
    (lambda bits: bits[:-1],                0,  "the die has 256 cells"),
    (lambda bits: bits[:-1],                40, "the die has 256 cells"),
    (lambda bits: np.append(bits, 0),       40, "the die has 256 cells"),
    (lambda bits: bits[:0],                 0,  "not one bit per cell"),
    (lambda bits: bits.reshape(16, 16),     0,  "not one bit per cell"),
    (lambda bits: None,                     0,  "not one bit per cell"),
    (lambda bits: bits + 2,                 40, "other than 0 and 1"),
    (lambda bits: bits - 0.5,               0,  "other than 0 and 1"),
    (lambda bits: np.full(bits.size, np.nan), 0, "other than 0 and 1"),
    (lambda bits: np.where(bits, "1", "0"), 0,  "other than 0 and 1"),
], ids=["raises", "raises_later", "short", "short_later", "long_later", "empty",
        "matrix", "none", "two", "half", "nan", "text"])
def test_bad_read_fails(answer, after, message):
    die = BrokenDie(answer, after)
    with pytest.raises(TrimError, match=message):
        trim.trim(die, cells=CELLS)


def test_cell_count_learned_from_first_read():
    die = BrokenDie(lambda bits: bits[:-1], after=1)
    with pytest.raises(TrimError, match="the die has 256 cells"):
        trim.trim(die)


def test_empty_code_list_fails():
    die = TableDie(np.full(8, PEAK), np.full(8, PEAK))
    die.codes = []
    with pytest.raises(TrimError, match="no VPP code"):
        trim.trim(die)

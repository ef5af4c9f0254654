# ==============================================================================
# model.py  Storage-node decay, read decision and mismatch of the array
# ==============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROWS    = 16
COLUMNS = 16
CODES   = range(8)

# hold time grid of the decision, log-spaced
TIME_FIRST  = 1e-9
TIME_LAST   = 1.0
TIME_POINTS = 481

# hold bitlines: every cell sees the opposite data written to other rows
HOLD_BITLINE = {1: "low", 0: "high", "reference": "high"}


class ModelError(Exception):
    pass


def _array(data, key, length=None):
    try:
        value = np.asarray(data[key], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"characterisation has no usable {key!r}: {error!r}") from None
    if value.ndim != 1 or not np.all(np.isfinite(value)) or (length is not None and len(value) != length):
        raise ModelError(f"characterisation entry {key!r} is garbled")
    return value


# ------------------------------------------------------------------------------
# Cell parameters
# ------------------------------------------------------------------------------

@dataclass
class Cell:
    """One storage node: C(V) dV/dt = -(I_other(V) + k I_channel(V)), k = exp(dVp/S).

    S is the write device's gate voltage per e-fold of its subthreshold current.
    """
    voltage:     np.ndarray
    capacitance: np.ndarray
    other:       dict
    channel:     dict
    read:        np.ndarray
    coupling:    np.ndarray
    written:     dict

    def read_current(self, level, shift=0.0):
        """Read current at the clamped bitline, after the RWL edge, with a threshold shift."""
        level = np.asarray(level)
        after = level + np.interp(level, self.voltage, self.coupling) - shift
        return np.interp(after, self.voltage, self.read)


class Model:
    """Cell, reference cell and sense path of one corner, from its characterisation."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("characterisation is not a table")
        grid = _array(data, "grid")
        if len(grid) < 10 or np.any(np.diff(grid) <= 0):
            raise ModelError("characterisation grid is not rising")
        self.grid = grid
        self.vpp = _array(data, "vpp", 8)
        self.wwl = _array(data, "wwl", 8)
        try:
            leak, read, capacitance = data["leak"], data["read"], data["capacitance"]
            coupling, written = data["coupling"], data["written"]
            sigma, sense, corner = data["sigma"], data["sense"], data["corner"]
        except (KeyError, TypeError) as error:
            raise ModelError(f"characterisation lacks {error}") from None
        self.corner = corner
        self.cells = {}
        for kind, bitline_key in (("data", "data_bitline"), ("reference", "reference_bitline")):
            other, channel = {}, {}
            for level in ("low", "park", "high"):
                try:
                    sweeps = leak[level]
                except (KeyError, TypeError):
                    raise ModelError(f"characterisation lacks leakage at bitline {level}") from None
                if len(sweeps) != 8:
                    raise ModelError(f"leakage at bitline {level} needs eight codes")
                total = [_array(sweep, kind, len(grid)) for sweep in sweeps]
                part = [_array(sweep, bitline_key, len(grid)) for sweep in sweeps]
                other[level] = [a - b for a, b in zip(total, part)]
                channel[level] = part
            read_grid = _array(read, "v")
            cap = np.interp(grid, _array(capacitance, "v"), _array(capacitance, kind))
            if np.any(cap <= 0):
                raise ModelError(f"{kind} storage capacitance is not positive")
            self.cells[kind] = Cell(
                voltage=grid, capacitance=cap, other=other, channel=channel,
                read=np.interp(grid, read_grid, _array(read, kind, len(read_grid))),
                coupling=np.interp(grid, _array(coupling, "v"), _array(coupling, kind)),
                written={1: _array(written, "one" if kind == "data" else "reference", 8),
                         0: _array(written, "zero", 8)})
        self.sigma_storage = float(sigma["storage"])
        self.sigma_write = float(sigma["write"])
        self.sigma_reference = float(sigma["reference"])
        self.reference_current = float(sense["reference_current"])
        offsets = _array(sense, "offsets")
        if len(offsets) < 4:
            raise ModelError("too few sense offsets to take a spread")
        self.offset_mean = float(np.mean(offsets))
        self.offset_sigma = float(np.std(offsets, ddof=1))
        # write-device gate voltage per e-fold of its channel leakage
        self.swing = float(sigma["write_swing"])
        if not self.swing > 0:
            raise ModelError("the write device's subthreshold swing is not positive")
        self.times = np.geomspace(TIME_FIRST, TIME_LAST, TIME_POINTS)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read characterisation {path}: {error}") from None
        return cls(data)

    # --------------------------------------------------------------------------
    # Decay
    # --------------------------------------------------------------------------

    def trajectory(self, kind, code, value, scale):
        """Storage-node level on the time grid, one row per channel-leakage scale."""
        cell = self.cells[kind]
        bitline = HOLD_BITLINE["reference" if kind == "reference" else value]
        scale = np.atleast_1d(np.asarray(scale, dtype=float))
        start = cell.written[value][code]
        base = -cell.other[bitline][code] / cell.capacitance
        slope = -cell.channel[bitline][code] / cell.capacitance
        return self._decay(start, base, slope, scale)

    def _decay(self, start, base, slope, scale):
        """Integrate dt = dV / (dV/dt) along the grid from the written level.

        The rate of each row is base + scale * slope, so both are interpolated
        once for every row. A node stops where its rate changes sign, at the
        level where its leakages balance.
        """
        grid = self.grid
        direction = np.sign(np.median(np.interp(start, grid, base) + scale * np.interp(start, grid, slope)))
        if direction == 0:
            return np.full((len(scale), len(self.times)), start)
        path = np.concatenate(([start], grid[grid < start][::-1] if direction < 0 else grid[grid > start]))
        speed = (np.interp(path, grid, base)[None, :] + np.multiply.outer(scale, np.interp(path, grid, slope)))
        speed = speed * direction
        speed = np.where(np.minimum.accumulate(speed, axis=1) > 0, speed, 0.0)
        with np.errstate(divide="ignore"):
            inverse = np.where(speed > 0, 1.0 / np.maximum(speed, 1e-300), np.inf)
        step = np.abs(np.diff(path))
        elapsed = np.concatenate((np.zeros((len(scale), 1)),
                                  np.cumsum(step * 0.5 * (inverse[:, 1:] + inverse[:, :-1]), axis=1)), axis=1)
        levels = np.empty((len(scale), len(self.times)))
        for row in range(len(scale)):
            reached = np.isfinite(elapsed[row])
            levels[row] = np.interp(self.times, elapsed[row][reached], path[reached])
        return levels

    # --------------------------------------------------------------------------
    # Decision
    # --------------------------------------------------------------------------

    def retention(self, code, value, storage, write, reference_storage, reference_write, offset):
        """Hold time at which each cell first reads wrong, in seconds (inf if never on the grid).

        storage, write, offset: arrays (rows, columns); reference_*: arrays (rows,).
        """
        data, reference = self.cells["data"], self.cells["reference"]
        rows, columns = np.shape(storage)
        cell_level = self.trajectory("data", code, value, np.exp(np.ravel(write) / self.swing))
        cell_current = data.read_current(cell_level, np.ravel(storage)[:, None])
        reference_level = self.trajectory("reference", code, 1, np.exp(np.asarray(reference_write) / self.swing))
        reference_current = reference.read_current(reference_level, np.asarray(reference_storage)[:, None])
        trip = (np.repeat(reference_current, columns, axis=0) / 8 + np.ravel(offset)[:, None])
        margin = cell_current - trip if value == 1 else trip - cell_current
        return self._first_failure(margin).reshape(rows, columns)

    def _first_failure(self, margin):
        """First crossing below zero of each row, interpolated in log time."""
        failing = margin < 0
        result = np.full(len(margin), np.inf)
        rows = np.nonzero(failing.any(axis=1))[0]
        index = np.argmax(failing[rows], axis=1)
        result[rows[index == 0]] = 0.0
        rows, index = rows[index > 0], index[index > 0]
        before, after = margin[rows, index - 1], margin[rows, index]
        fraction = before / (before - after)
        low, high = np.log(self.times[index - 1]), np.log(self.times[index])
        result[rows] = np.exp(low + fraction * (high - low))
        return result


# ------------------------------------------------------------------------------
# Dies
# ------------------------------------------------------------------------------

class ModelDie:
    """A die of the model, with threshold draws on every cell, reference cell and sense column.

    It answers write, hold and read as the trim procedure expects. During a hold
    every bitline stands at the opposite data level, as writes to other rows
    would leave it.
    """

    def __init__(self, model, seed=None, nominal=False):
        self.model = model
        self.codes = list(CODES)
        shape = (ROWS, COLUMNS)
        if nominal:
            self.storage = np.zeros(shape)
            self.write_shift = np.zeros(shape)
            self.reference_storage = np.zeros(ROWS)
            self.reference_write = np.zeros(ROWS)
            self.offset = np.full(shape, model.offset_mean)
        else:
            rng = np.random.default_rng(seed)
            self.storage = rng.normal(0, model.sigma_storage, shape)
            self.write_shift = rng.normal(0, model.sigma_write, shape)
            self.reference_storage = rng.normal(0, model.sigma_reference, ROWS)
            self.reference_write = rng.normal(0, model.sigma_write / 2, ROWS)
            columns = rng.normal(model.offset_mean, model.offset_sigma, COLUMNS)
            self.offset = np.broadcast_to(columns, shape).copy()
        self.code = 4
        self.value = None
        self.elapsed = 0.0
        self._retention = {}

    def retention(self, code, value):
        key = (code, value)
        if key not in self._retention:
            self._retention[key] = self.model.retention(code, value, self.storage, self.write_shift,
                                                        self.reference_storage, self.reference_write,
                                                        self.offset)
        return self._retention[key]

    def set_code(self, code):
        if code not in self.codes:
            raise ModelError(f"no trim code {code}")
        self.code = code

    def write(self, value):
        if value not in (0, 1):
            raise ModelError(f"cannot write {value!r}")
        self.value = value
        self.elapsed = 0.0

    def hold(self, seconds):
        self.elapsed += seconds

    def read(self):
        if self.value is None:
            raise ModelError("read before any write")
        held = self.elapsed < self.retention(self.code, self.value)
        return np.where(held, self.value, 1 - self.value).ravel()

    def worst_retention(self, code):
        return min(float(np.min(self.retention(code, value))) for value in (0, 1))

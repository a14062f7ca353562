"""Drain-current tables: reading them and interpolating one device at any size and temperature."""

import functools
import json
import math
from pathlib import Path

import numpy

WRITTEN_BY = "isoquart fit --tables-only"
INDEX = "index.json"
FOLDER = "build/tables"
THRESHOLD_DRAIN = 0.9  # V, where the threshold is taken, as vt_tangent of the fits
EDGE = 1e-9            # relative slack at the ends of a grid


class TableError(ValueError):
    """Drain-current tables that are missing, garbled, or asked outside their range."""


def weights(grid, x, what, order=4, edges=()):
    """First index and Lagrange weights of the ORDER grid points nearest X, none of them across one of
    EDGES (grid values where the kit's model bins meet); X outside GRID is refused."""
    span = grid[-1] - grid[0]
    if not grid[0] - EDGE * abs(span) <= x <= grid[-1] + EDGE * abs(span):
        raise TableError(f"{what} is outside the tables ({grid[0]:g} to {grid[-1]:g})")
    low, high = 0, len(grid) - 1
    for i, value in enumerate(grid):
        if any(abs(value - edge) <= EDGE * abs(span) for edge in edges):
            if value <= x + EDGE * abs(span) and i < high:
                low = max(low, i)
            if value > x + EDGE * abs(span):
                high = min(high, i)
    if low == high:
        return low, [1.0]
    size = high - low + 1
    count = min(order, size)
    below = low + sum(1 for value in grid[low:high + 1] if value <= x) - 1
    first = min(max(below - (count - 1) // 2, low), high + 1 - count)
    nodes = grid[first:first + count]
    found = []
    for i, node in enumerate(nodes):
        weight = 1.0
        for j, other in enumerate(nodes):
            if j != i:
                weight *= (x - other) / (node - other)
        found.append(weight)
    return first, found


def uniform_weights(start, step, count, x):
    """Cubic Lagrange weights on a uniform grid, as weights() but without a search."""
    position = (x - start) / step
    first = min(max(int(math.floor(position)) - 1, 0), count - 4)
    t = position - first
    return first, ((t - 1) * (t - 2) * (t - 3) / -6, t * (t - 2) * (t - 3) / 2,
                   t * (t - 1) * (t - 3) / -2, t * (t - 1) * (t - 2) / 6)


class Tables:
    """The tables of one folder, as written by `isoquart fit --tables-only`."""

    def __init__(self, folder=FOLDER):
        self.folder = Path(folder)
        path = self.folder / INDEX
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise TableError(f"{path}: no drain-current tables ({error.strerror}); `make tables` builds them") \
                from None
        except json.JSONDecodeError as error:
            raise TableError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
        if not isinstance(data, dict) or not str(data.get("written_by", "")).startswith(f"{WRITTEN_BY} from "):
            raise TableError(f"{path}: not an index written by {WRITTEN_BY}")
        for key in ("lengths", "widths", "length_edges", "width_edges", "temps", "gate", "drain", "files", "layout",
                    "quantity", "threshold_step", "threshold_files"):
            if key not in data:
                raise TableError(f"{path}: no {key}; `make tables` rebuilds the tables")
        try:
            self.lengths = [float(value) for value in data["lengths"]]
            self.widths = [float(value) for value in data["widths"]]
            self.temps = [float(value) for value in data["temps"]]
            self.length_edges = [math.log(float(value)) for value in data["length_edges"]]
            self.width_edges = [math.log(float(value)) for value in data["width_edges"]]
            self.gate = tuple(float(data["gate"][key]) for key in ("start", "step")) + (int(data["gate"]["count"]),)
            self.drain = tuple(float(data["drain"][key]) for key in ("start", "step")) + (
                int(data["drain"]["count"]),)
            self.threshold_step = float(data["threshold_step"])
        except (TypeError, ValueError, KeyError) as error:
            raise TableError(f"{path}: a grid that is not a list of numbers ({error})") from None
        for name, grid in (("lengths", self.lengths), ("widths", self.widths), ("temps", self.temps)):
            if not grid or any(b <= a for a, b in zip(grid, grid[1:])):
                raise TableError(f"{path}: {name} are not rising")
        if self.gate[2] < 4 or self.drain[2] < 4:
            raise TableError(f"{path}: fewer than four gate or drain points")
        if not 0 < self.threshold_step < self.gate[1]:
            raise TableError(f"{path}: threshold_step {self.threshold_step:g} V is not between 0 and the gate step")
        self.index = data
        self.shape = (len(self.lengths), len(self.widths), self.gate[2], self.drain[2])
        self._arrays = {}

    @property
    def drains(self):
        start, step, count = self.drain
        return numpy.array([start + i * step for i in range(count)])

    def array(self, device, process, temp, raised=False):
        """ln(Id / Vds) of one finger at one device, process and swept temperature; RAISED, with its threshold
        raised by threshold_step."""
        key = (device, process, temp, raised)
        if key not in self._arrays:
            files = self.index["threshold_files" if raised else "files"]
            if device not in files:
                raise TableError(f"{self.folder}: no table of {device} (tabled: {', '.join(files)})")
            if process not in files[device]:
                raise TableError(f"{self.folder}: no table of {device} at process {process} "
                                 f"(tabled: {', '.join(files[device])})")
            name = files[device][process].get(f"{temp:g}")
            if name is None:
                raise TableError(f"{self.folder}: no table of {device} {process} at {temp:g} C")
            path = self.folder / name
            try:
                values = numpy.load(path)
            except (OSError, ValueError) as error:
                raise TableError(f"{path}: can't read the table ({error})") from None
            if values.shape != self.shape:
                raise TableError(f"{path}: shape {values.shape}, the index gives {self.shape}")
            if not numpy.all(numpy.isfinite(values)):
                raise TableError(f"{path}: a value that is not finite")
            self._arrays[key] = values.astype(numpy.float64)
        return self._arrays[key]

    def device(self, device, process, temp, l, finger_w, fingers):
        """One device of FINGERS fingers at any length, finger width and temperature inside the tables."""
        first_t, weights_t = weights(self.temps, temp, f"{temp:g} C")
        first_l, weights_l = weights([math.log(v) for v in self.lengths], math.log(l), f"length {l:g} um",
                                     edges=self.length_edges)
        first_w, weights_w = weights([math.log(v) for v in self.widths], math.log(finger_w),
                                     f"finger width {finger_w:g} um", edges=self.width_edges)
        outer = numpy.outer(weights_l, weights_w)

        def interpolated(raised):
            values = numpy.zeros(self.shape[2:])
            for k, weight_t in enumerate(weights_t):
                if weight_t == 0:
                    continue
                block = self.array(device, process, self.temps[first_t + k], raised)[
                    first_l:first_l + len(weights_l), first_w:first_w + len(weights_w)]
                values += weight_t * numpy.einsum("ij,ijgd->gd", outer, block)
            return values

        return Channel(interpolated(False), fingers, self.gate, self.drain,
                       f"{device} {process} {temp:g} C L {l:g} W {finger_w:g} x {fingers}",
                       raised=lambda: interpolated(True), threshold_step=self.threshold_step)


@functools.lru_cache(maxsize=4)
def _open(folder):
    return Tables(folder)


def open_tables(folder=FOLDER):
    """The tables of FOLDER, read once per process."""
    return _open(str(Path(folder).resolve()))


class Channel:
    """Drain current of one device from its interpolated table: |Id| at |Vgs| and |Vds| of an nfet."""

    def __init__(self, values, fingers, gate, drain, where, raised=None, threshold_step=None):
        self.values = values
        self.fingers = fingers
        self.gate = gate
        self.drain = drain
        self.where = where
        self.drains = [drain[0] + i * drain[1] for i in range(drain[2])]
        self.vt = self._threshold()
        self._raised = raised   # the values with the threshold raised by threshold_step, read on first use
        self.threshold_step = threshold_step

    def _check_gate(self, vgs):
        start, step, count = self.gate
        top = start + step * (count - 1)
        if not start - 1e-9 <= vgs <= top + 1e-9:
            raise TableError(f"{self.where}: gate at {vgs:.4g} V is outside the tables ({start:g} to {top:g} V)")

    def log_row(self, vgs, values=None):
        """ln(Id / Vds) along the drain grid at VGS, for the whole device."""
        self._check_gate(vgs)
        first, found = uniform_weights(*self.gate, vgs)
        values = self.values if values is None else values
        return numpy.dot(found, values[first:first + 4]) + math.log(self.fingers)

    def row_current(self, row, vds):
        """Id at VDS from one log_row; below the first drain point the current is linear in vds."""
        start, step, count = self.drain
        if vds <= 0:
            return 0.0
        if vds <= start:
            return vds * math.exp(row[0])
        if vds > start + step * (count - 1) + 1e-9:
            raise TableError(f"{self.where}: drain at {vds:.4g} V is outside the tables")
        first, found = uniform_weights(start, step, count, vds)
        return vds * math.exp(found[0] * row[first] + found[1] * row[first + 1]
                              + found[2] * row[first + 2] + found[3] * row[first + 3])

    def current(self, vgs, vds):
        return self.row_current(self.log_row(vgs), vds)

    def gm(self, vgs, vds, step=1e-3):
        return (self.current(vgs + step, vds) - self.current(vgs - step, vds)) / (2 * step)

    def threshold_slope(self, vgs, vds):
        """-dId/dVth, the current lost to a raised threshold at VGS and VDS.

        The kit's mobility falls with Vgsteff + 2 Vth, so a raised threshold lowers the mobility where a lowered
        gate raises it, and at 1 V of overdrive the slope exceeds gm by about 30 %. It is taken as gm times the
        ratio of two one-sided differences of one step, the threshold's and the gate's, whose curvature cancels.
        """
        if self._raised is None:
            raise TableError(f"{self.where}: no table with the threshold raised")
        if not isinstance(self._raised, numpy.ndarray):
            self._raised = self._raised()
        step = self.threshold_step
        current = self.current(vgs, vds)
        raised = self.row_current(self.log_row(vgs, self._raised), vds)
        return self.gm(vgs, vds) * (current - raised) / (current - self.current(vgs - step, vds))

    def _threshold(self):
        """Where the steepest tangent of sqrt(Id) against Vgs crosses zero, at THRESHOLD_DRAIN."""
        start, step, count = self.gate
        column = round((THRESHOLD_DRAIN - self.drain[0]) / self.drain[1])
        roots = numpy.sqrt(self.fingers * THRESHOLD_DRAIN * numpy.exp(self.values[:, column]))
        slopes = (roots[2:] - roots[:-2]) / (2 * step)
        steepest = int(numpy.argmax(slopes)) + 1
        if slopes[steepest - 1] <= 0:
            raise TableError(f"{self.where}: the drain current never rises with the gate")
        return start + steepest * step - roots[steepest] / slopes[steepest - 1]

"""Device look-up tables"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from warmvt.report import provenance

COLUMNS = ("vgs", "vds", "vbs", "id", "gm", "gds")
UNITS = ("V", "V", "V", "A", "S", "S")
FIGURES = ("id", "gm", "gds")
SIGNS = ("# signs: an nfet's own; a pfet's voltages are source-referenced and turned, "
         "vgs = vs - vg, vds = vs - vd, vbs = vs - vb, and id flows from source to drain")
DEVICE_LINE = re.compile(r"^# device (\S+), W ([0-9.eE+-]+) um, L ([0-9.eE+-]+) um, "
                         r"temperature (-?[0-9.]+) C, process (\w+)$")


class LutError(ValueError):
    pass


def file_name(device, temp):
    """nfet_01v8_025C.csv, nfet_01v8_n40C.csv, as the kit names its corners"""
    if temp < 0:
        return f"{device}_n{-temp:g}C.csv"
    return f"{device}_{f'{temp:g}':0>3}C.csv"


@dataclass
class Table:
    device: str
    w: float
    l: float
    temp: float
    process: str
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    values: dict

    def at(self, vgs, vds, vbs, figure="id"):
        """Trilinear interpolation; a point outside the grid is an error, never extrapolated."""
        if figure not in FIGURES:
            raise LutError(f"no figure {figure!r}; a table holds {', '.join(FIGURES)}")
        weights = []
        for name, axis, value in (("vds", self.vds, vds), ("vbs", self.vbs, vbs), ("vgs", self.vgs, vgs)):
            if not math.isfinite(value) or not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
                raise LutError(f"{self.device} at {self.temp:g} C: {name} {value} lies outside "
                               f"{axis[0]:g} to {axis[-1]:g} V")
            index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
            weights.append((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
        values = self.values[figure]
        total = 0.0
        for corner in range(8):
            weight = 1.0
            where = []
            for axis, (index, fraction) in enumerate(weights):
                upper = (corner >> axis) & 1
                weight *= fraction if upper else 1 - fraction
                where.append(index + upper)
            total += weight * values[tuple(where)]
        return float(total)


def _body(table):
    lines = [f"# device {table.device}, W {table.w:g} um, L {table.l:g} um, "
             f"temperature {table.temp:g} C, process {table.process}",
             SIGNS,
             "# units " + ",".join(UNITS),
             ",".join(COLUMNS)]
    for i, vds in enumerate(table.vds):
        for j, vbs in enumerate(table.vbs):
            for k, vgs in enumerate(table.vgs):
                figures = ",".join(f"{table.values[name][i, j, k]:.6e}" for name in FIGURES)
                lines.append(f"{vgs:.6g},{vds:.6g},{vbs:.6g},{figures}")
    return "\n".join(lines)


def write(path, table, command="python -m warmvt devices"):
    """Write a table by rename; a file whose figures are unchanged is left alone."""
    return provenance.write(path, command, _body(table), prefix="# ")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LutError(f"{path}: no such look-up table")
    lines = path.read_text(errors="replace").splitlines()
    header = [line for line in lines if line.startswith("#")]
    found = next((DEVICE_LINE.match(line) for line in header if DEVICE_LINE.match(line)), None)
    if not found:
        raise LutError(f"{path}: no '# device' line")
    if "# units " + ",".join(UNITS) not in header:
        raise LutError(f"{path}: units line missing or not {','.join(UNITS)}")

    # rows
    rows = []
    columns = None
    for number, line in enumerate(lines, 1):
        if line.startswith("#") or not line.strip():
            continue
        if columns is None:
            columns = line.strip().split(",")
            if tuple(columns) != COLUMNS:
                raise LutError(f"{path}: line {number}: columns {line.strip()!r}, not {','.join(COLUMNS)}")
            continue
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise LutError(f"{path}: line {number}: {line[:60]!r} is not six numbers") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise LutError(f"{path}: line {number}: {line[:60]!r} is not six finite numbers")
        rows.append(row)
    if columns is None or not rows:
        raise LutError(f"{path}: no rows")

    # grid
    data = np.array(rows)
    axes = [np.unique(data[:, column]) for column in range(3)]
    if min(len(axis) for axis in axes) < 2:
        raise LutError(f"{path}: every axis needs two points at least")
    shape = (len(axes[1]), len(axes[2]), len(axes[0]))
    if len(rows) != shape[0] * shape[1] * shape[2]:
        raise LutError(f"{path}: {len(rows)} rows do not fill a {shape[2]} x {shape[0]} x {shape[1]} grid")
    index = (np.searchsorted(axes[1], data[:, 1]), np.searchsorted(axes[2], data[:, 2]),
             np.searchsorted(axes[0], data[:, 0]))
    seen = np.zeros(shape, dtype=int)
    np.add.at(seen, index, 1)
    if not np.all(seen == 1):
        raise LutError(f"{path}: a grid point is repeated or missing")
    values = {}
    for column, name in enumerate(FIGURES, 3):
        grid = np.empty(shape)
        grid[index] = data[:, column]
        values[name] = grid
    device, w, l, temp, process = found.groups()
    return Table(device, float(w), float(l), float(temp), process, axes[0], axes[1], axes[2], values)


def threshold(table, vds=0.05, vbs=0.0, per_square=1e-7):
    """Constant-current threshold: the vgs where id reaches per_square times W/L.

    The current is interpolated on a log scale between the two grid points around the
    crossing, where it is close to exponential.
    """
    target = per_square * table.w / table.l
    current = np.array([table.at(vgs, vds, vbs) for vgs in table.vgs])
    above = np.nonzero(current >= target)[0]
    if not above.size or above[0] == 0 or current[above[0] - 1] <= 0:
        raise LutError(f"{table.device} at {table.temp:g} C: id never crosses {target:.3g} A "
                       f"inside the table at vds {vds:g} V, vbs {vbs:g} V")
    upper = above[0]
    low, high = np.log(current[upper - 1]), np.log(current[upper])
    fraction = (np.log(target) - low) / (high - low)
    return float(table.vgs[upper - 1] + fraction * (table.vgs[upper] - table.vgs[upper - 1]))


def sample(table, vgs_step=4, vds=(0.05, 0.5, 1.8), vbs=(-0.3, 0.0, 0.3)):
    """A small table cut from a full one, for the repository."""
    pick = lambda axis, wanted: [int(np.argmin(abs(axis - value))) for value in wanted]
    rows, columns, gates = pick(table.vds, vds), pick(table.vbs, vbs), list(range(0, len(table.vgs), vgs_step))
    values = {name: table.values[name][np.ix_(rows, columns, gates)] for name in FIGURES}
    return Table(table.device, table.w, table.l, table.temp, table.process,
                 table.vgs[gates], table.vds[rows], table.vbs[columns], values)

"""NLDM table look-up"""

import numpy as np


class TableError(ValueError):
    pass


def check(index_1, index_2, values):
    """Return the table as float arrays, or raise TableError if it is malformed."""
    axes = []
    for name, axis in (("index_1", index_1), ("index_2", index_2)):
        try:
            axis = np.asarray(axis, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"{name}: {error}") from None
        if axis.ndim != 1 or axis.size == 0:
            raise TableError(f"{name}: must be a non-empty list, got shape {axis.shape}")
        if not np.all(np.isfinite(axis)):
            raise TableError(f"{name}: holds a value that is not finite")
        if np.any(np.diff(axis) <= 0):
            raise TableError(f"{name}: not strictly increasing {axis.tolist()}")
        axes.append(axis)
    index_1, index_2 = axes

    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"values: {error}") from None
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"values: shape {values.shape} does not match the index "
                         f"({index_1.size}, {index_2.size})")
    if not np.all(np.isfinite(values)):
        raise TableError("values: holds a value that is not finite")
    return index_1, index_2, values


def interval(axis, point):
    """Lower end and fraction of the interval used for a point.

    Points off the grid use the edge interval, so the fraction falls outside
    0 to 1 and the look-up extrapolates linearly, as OpenSTA does.
    """
    if axis.size == 1:
        return 0, 0.0
    lower = int(np.searchsorted(axis, point, side="right")) - 1
    lower = min(max(lower, 0), axis.size - 2)
    return lower, (point - axis[lower]) / (axis[lower + 1] - axis[lower])


def lookup(index_1, index_2, values, slew, load):
    """Value at (slew, load): bilinear inside the grid, linear beyond it."""
    index_1, index_2, values = check(index_1, index_2, values)
    points = []
    for name, point in (("slew", slew), ("load", load)):
        try:
            point = float(point)
        except (TypeError, ValueError):
            raise TableError(f"{name}: {point!r} is not a number") from None
        if not np.isfinite(point):
            raise TableError(f"{name}: {point!r} is not finite")
        points.append(point)

    row, fraction_1 = interval(index_1, points[0])
    column, fraction_2 = interval(index_2, points[1])
    next_row = min(row + 1, index_1.size - 1)
    next_column = min(column + 1, index_2.size - 1)

    return float((1 - fraction_1) * (1 - fraction_2) * values[row, column]
                 + fraction_1 * (1 - fraction_2) * values[next_row, column]
                 + (1 - fraction_1) * fraction_2 * values[row, next_column]
                 + fraction_1 * fraction_2 * values[next_row, next_column])

"""Table lookup as STA does it: bilinear in the two indices, linear extrapolation outside.

Along each axis the segment is the one holding x, or the first / last segment when x lies below /
above the index; the weight is then < 0 or > 1 and the same two-point line is extended. A one-point
axis is constant along that axis.
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from ..liberty.model import Table


class InterpError(ValueError):
    pass


def segment(index: Sequence[float], x: float) -> tuple[int, float]:
    """(i, w) such that the value at x is (1 - w) * v[i] + w * v[i + 1] (i = 0, w = 0 for one point)."""
    idx = [float(v) for v in index]
    if not idx:
        raise InterpError("empty index")
    if not math.isfinite(x):
        raise InterpError(f"lookup at {x}")
    if not all(math.isfinite(v) for v in idx):
        raise InterpError(f"index holds a value that is not finite: {idx}")
    if len(idx) == 1:
        return 0, 0.0
    if any(b <= a for a, b in zip(idx, idx[1:])):
        raise InterpError(f"index not strictly increasing: {idx}")
    i = int(np.searchsorted(idx, x, side="right")) - 1
    i = min(max(i, 0), len(idx) - 2)
    return i, (x - idx[i]) / (idx[i + 1] - idx[i])


def outside(index: Sequence[float], x: float) -> bool:
    """True when looking up x extrapolates along this axis."""
    return x < min(index) or x > max(index)


def on_grid(index: Sequence[float], x: float, rel: float = 1e-6) -> bool:
    return any(math.isclose(x, v, rel_tol=rel, abs_tol=0.0) for v in index)


# A held-out point counts as off a log-spaced grid (the fits' quarter-decade offsets, the kit's
# doubling slew and load indices) when it lies at least this far from every grid value, in decades:
# 12 % in the offset, so clock-to-Q there differs from the nearest fit point's by tau ln(10) 0.05 =
# 0.57 ps at the plain netlist's tau of 4.93 ps, above the 0.37 ps the held-out runs scatter about
# the fit (config.WINDOW_LN_TOL's note): such a point is a measurement of its own, not a fit point's.
OFF_GRID_MIN_DECADES = 0.05


def decades_off_grid(index: Sequence[float], x: float) -> float:
    """|log10(x / v)| to the nearest grid value v: 0.0 on the grid, 0.125 halfway between two
    quarter-decade points, 0.1505 halfway between two points of a doubling index."""
    if not index:
        raise InterpError("empty index")
    if not (math.isfinite(x) and x > 0) or any(not v > 0 for v in index):
        raise InterpError(f"a distance in decades needs positive values (x = {x}, index {list(index)})")
    return min(abs(math.log10(x / v)) for v in index)


def off_grid(index: Sequence[float], x: float, min_decades: float = OFF_GRID_MIN_DECADES) -> bool:
    """True when x lies at least min_decades from every grid value (a held-out point)."""
    return decades_off_grid(index, x) >= min_decades


def lookup(table: Table, x1: float, x2: float) -> float:
    """The table's value at (index_1 = x1, index_2 = x2). A table whose values do not fill its indices
    or hold a value that is not finite raises InterpError (a Table can be changed after it was made)."""
    v = np.asarray(table.values, dtype=float)
    if v.shape != (len(table.index_1), len(table.index_2)):
        raise InterpError(f"table values {v.shape} do not fill its indices "
                          f"({len(table.index_1)}, {len(table.index_2)})")
    if not np.all(np.isfinite(v)):
        at = tuple(int(k) for k in np.argwhere(~np.isfinite(v))[0])
        raise InterpError(f"table holds a value that is not finite at {at}")
    i, wi = segment(table.index_1, x1)
    j, wj = segment(table.index_2, x2)
    i1 = min(i + 1, v.shape[0] - 1)
    j1 = min(j + 1, v.shape[1] - 1)
    top = (1 - wj) * v[i, j] + wj * v[i, j1]
    bottom = (1 - wj) * v[i1, j] + wj * v[i1, j1]
    return float((1 - wi) * top + wi * bottom)


def lookup_by_variable(table: Table, values: dict[str, float]) -> float:
    """Look up by Liberty variable name, whatever order the table's template declares them in."""
    if len(set(table.variables)) != 2:
        raise InterpError(f"a table needs two different variables, not {table.variables}")
    missing = [name for name in table.variables if name not in values]
    if missing:
        raise InterpError(f"no value for table variable(s) {missing} (table has {table.variables})")
    return lookup(table, values[table.variables[0]], values[table.variables[1]])

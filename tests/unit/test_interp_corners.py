"""checks/interp.lookup and lookup_by_variable on a table whose four corners all differ in every cell,
at points off the grid with UNEQUAL weights along the two axes (no ngspice).

The table is 3 x 4 with index_1 (slew) != index_2 (load) in values and length, and curved along both
axes (each axis' segments have different slopes), so that:
  - swapping the two axes' weights gives another value (each case below states both),
  - clamping at an end, or extrapolating from the other end's segment, gives another value,
  - reading the table transposed is refused by its shape.
Every known answer is worked by hand in its comment: value = (1 - wi) [(1 - wj) v[i][j] + wj v[i][j+1]]
+ wi [(1 - wj) v[i+1][j] + wj v[i+1][j+1]] with the segment (i, j) holding the point, or the end segment
with a weight < 0 or > 1 outside the index (STA's linear extrapolation). The comparisons allow 1e-12
relative: float rounding of sums of a few ps, far below any gate's limit (DELAY_TOL's 2 ps floor).
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from ensettle.checks.interp import InterpError, lookup, lookup_by_variable
from ensettle.liberty.model import CONSTRAINT_VARS, DELAY_VARS, Table

PS, FF = 1e-12, 1e-15
SLEWS = (10 * PS, 30 * PS, 90 * PS)  # index_1: segments 20 ps and 60 ps wide
LOADS = (1 * FF, 3 * FF, 11 * FF, 19 * FF)  # index_2: segments 2, 8 and 8 fF wide
VALUES = np.array([[2.0, 5.0, 11.0, 23.0],  # slew 10 ps
                   [3.0, 8.0, 17.0, 36.0],  # slew 30 ps
                   [7.0, 13.0, 29.0, 60.0]]) * PS  # slew 90 ps


def table() -> Table:
    return Table(DELAY_VARS, SLEWS, LOADS, VALUES.copy())


# (slew ps, load fF, known value ps, the value with the two weights swapped, ps)
INSIDE = [
    # first x first: wi = 0.2 (14 ps), wj = 0.7 (2.4 fF); corners 2, 5 / 3, 8:
    # rows 0.3*2 + 0.7*5 = 4.1, 0.3*3 + 0.7*8 = 6.5 -> 0.8*4.1 + 0.2*6.5 = 4.58.
    # Swapped (wi 0.7 = 24 ps, wj 0.2 = 1.4 fF): rows 2.6, 4.0 -> 0.3*2.6 + 0.7*4.0 = 3.58
    pytest.param(14, 2.4, 4.58, (24, 1.4, 3.58), id="first-first"),
    # last x last: wi = 0.2 (42 ps on 30..90), wj = 0.7 (16.6 fF on 11..19); corners 17, 36 / 29, 60:
    # rows 0.3*17 + 0.7*36 = 30.3, 0.3*29 + 0.7*60 = 50.7 -> 0.8*30.3 + 0.2*50.7 = 34.38.
    # Swapped (72 ps, 12.6 fF): rows 20.8, 35.2 -> 0.3*20.8 + 0.7*35.2 = 30.88
    pytest.param(42, 16.6, 34.38, (72, 12.6, 30.88), id="last-last"),
    # first slew segment x middle load segment: 14 ps, 8.6 fF (wj 0.7 on 3..11); corners 5, 11 / 8, 17:
    # rows 0.3*5 + 0.7*11 = 9.2, 0.3*8 + 0.7*17 = 14.3 -> 0.8*9.2 + 0.2*14.3 = 10.22.
    # Swapped (24 ps, 4.6 fF): rows 0.8*5 + 0.2*11 = 6.2, 0.8*8 + 0.2*17 = 9.8 -> 0.3*6.2 + 0.7*9.8 = 8.72
    pytest.param(14, 8.6, 10.22, (24, 4.6, 8.72), id="first-middle"),
    # last slew segment x first load segment: 42 ps, 2.4 fF; corners 3, 8 / 7, 13:
    # rows 0.3*3 + 0.7*8 = 6.5, 0.3*7 + 0.7*13 = 11.2 -> 0.8*6.5 + 0.2*11.2 = 7.44.
    # Swapped (72 ps, 1.4 fF): rows 0.8*3 + 0.2*8 = 4.0, 0.8*7 + 0.2*13 = 8.2 -> 0.3*4 + 0.7*8.2 = 6.94
    pytest.param(42, 2.4, 7.44, (72, 1.4, 6.94), id="last-first"),
]


@pytest.mark.parametrize("slew, load, known, swapped", INSIDE)
def test_unequal_weights_inside_every_kind_of_segment(slew, load, known, swapped):
    """The known value at wi = 0.2, wj = 0.7, and the value at the weights swapped, which the table
    tells apart by 0.4 ps or more: a lookup exchanging the two axes' weights fails here."""
    t = table()
    assert lookup(t, slew * PS, load * FF) == pytest.approx(known * PS, rel=1e-12)
    s2, l2, v2 = swapped
    assert lookup(t, s2 * PS, l2 * FF) == pytest.approx(v2 * PS, rel=1e-12)
    assert abs(v2 - known) >= 0.4


# (slew ps, load fF, known ps, what clamping to the end would give, ps)
OUTSIDE = [
    # below index_1: 4 ps is wi = -0.3 on 10..30 (the first segment); load 2.4 fF (wj 0.7 on 1..3):
    # rows 4.1, 6.5 -> 1.3*4.1 - 0.3*6.5 = 3.38 (clamped: 4.1; from the 30..90 segment: 4.46)
    pytest.param(4, 2.4, 3.38, 4.1, id="below-index_1"),
    # above index_1: 108 ps is wi = 1.3 on 30..90 (the last segment): rows 6.5, 11.2 ->
    # -0.3*6.5 + 1.3*11.2 = 12.61 (clamped: 11.2; from the 10..30 segment, w 4.9: 15.86)
    pytest.param(108, 2.4, 12.61, 11.2, id="above-index_1"),
    # below index_2: 0.4 fF is wj = -0.3 on 1..3; slew 14 ps (wi 0.2): rows 1.3*2 - 0.3*5 = 1.1,
    # 1.3*3 - 0.3*8 = 1.5 -> 0.8*1.1 + 0.2*1.5 = 1.18 (clamped: 0.8*2 + 0.2*3 = 2.2)
    pytest.param(14, 0.4, 1.18, 2.2, id="below-index_2"),
    # above index_2: 21.4 fF is wj = 1.3 on 11..19: rows -0.3*11 + 1.3*23 = 26.6, -0.3*17 + 1.3*36 =
    # 41.7 -> 0.8*26.6 + 0.2*41.7 = 29.62 (clamped: 0.8*23 + 0.2*36 = 25.6)
    pytest.param(14, 21.4, 29.62, 25.6, id="above-index_2"),
    # above index_1 and below index_2: 108 ps (wi 1.3), 0.4 fF (wj -0.3): rows 1.3*3 - 0.3*8 = 1.5,
    # 1.3*7 - 0.3*13 = 5.2 -> -0.3*1.5 + 1.3*5.2 = 6.31 (clamped: v[2][0] = 7)
    pytest.param(108, 0.4, 6.31, 7.0, id="above-1-below-2"),
    # below index_1 and above index_2: 4 ps (wi -0.3), 21.4 fF (wj 1.3): rows 26.6, 41.7 ->
    # 1.3*26.6 - 0.3*41.7 = 22.07 (clamped: v[0][3] = 23)
    pytest.param(4, 21.4, 22.07, 23.0, id="below-1-above-2"),
]


@pytest.mark.parametrize("slew, load, known, clamped", OUTSIDE)
def test_extrapolation_extends_each_end_segment(slew, load, known, clamped):
    """Past each end of each axis the end segment's line is extended (a weight < 0 or > 1), as STA
    does; a lookup that clamps to the end differs from the known value by 0.6 ps or more."""
    assert lookup(table(), slew * PS, load * FF) == pytest.approx(known * PS, rel=1e-12)
    assert abs(clamped - known) >= 0.6


def test_the_last_grid_values_are_the_stored_corner():
    """At the far corner the last segments hold weight 1: the stored 60 ps, not an extrapolation."""
    assert lookup(table(), 90 * PS, 19 * FF) == pytest.approx(60 * PS, rel=1e-12)
    assert lookup(table(), 10 * PS, 19 * FF) == pytest.approx(23 * PS, rel=1e-12)


# -- the variables in either declared order ------------------------------------------------------
D_SLEWS = SLEWS  # constrained_pin_transition
CLK_SLEWS = (5 * PS, 15 * PS, 55 * PS, 95 * PS)  # related_pin_transition: other values than D's


def _declared(variables, first, second, reverse: bool) -> Table:
    if reverse:
        return Table(variables[::-1], second, first, VALUES.T.copy())
    return Table(variables, first, second, VALUES.copy())


@pytest.mark.parametrize("reverse", [False, True], ids=["declared", "reversed"])
@pytest.mark.parametrize("variables, first, second, unit_2", [
    (DELAY_VARS, SLEWS, LOADS, FF), (CONSTRAINT_VARS, D_SLEWS, CLK_SLEWS, PS)], ids=["delay", "constraint"])
@pytest.mark.parametrize("w_1, w_2, known, exchanged", [
    # wi 0.2 (14 ps), wj 0.7 (2.4 fF / 12 ps): 4.58 ps as in first-first above. Values exchanged
    # between the two variables (delay: slew 2.4 ps below the index, wi = -0.38; load 14 fF, wj 3/8
    # on 11..19 -> rows 0.625*11 + 0.375*23 = 15.5, 0.625*17 + 0.375*36 = 24.125 -> 1.38*15.5 -
    # 0.38*24.125 = 12.2225; constraint: D 12 ps, wi 0.1; CLK 14 ps, wj 0.9 -> rows 4.7, 7.5 ->
    # 0.9*4.7 + 0.1*7.5 = 4.98)
    pytest.param(0.2, 0.7, 4.58, {"delay": 12.2225, "constraint": 4.98}, id="inside"),
    # wi 1.3 (108 ps, last segment extended), wj -0.3 (0.4 fF / 2 ps): 6.31 ps as above
    pytest.param(1.3, -0.3, 6.31, None, id="extrapolated"),
])
def test_lookup_by_variable_follows_the_names_not_the_positions(variables, first, second, unit_2, reverse,
                                                                w_1, w_2, known, exchanged):
    """The same data declared in either order gives the known value at the named point; giving the
    two variables each other's values gives a different one (a lookup that ignored the names and
    took the values in a fixed order would pass only one of the two declared orders)."""
    i = 0 if w_1 < 1 else 1  # the first segment inside, the last one extended past the end
    x1 = first[i] + w_1 * (first[i + 1] - first[i])
    x2 = second[0] + w_2 * (second[1] - second[0])
    at = {variables[0]: x1, variables[1]: x2}
    t = _declared(variables, first, second, reverse)
    assert lookup_by_variable(t, at) == pytest.approx(known * PS, rel=1e-12)
    if exchanged is not None:
        kind = "delay" if variables == DELAY_VARS else "constraint"
        # put each value in the other's unit: a load in fF read as ps and back
        wrong = {variables[0]: x2 / unit_2 * PS, variables[1]: x1 / PS * unit_2}
        assert lookup_by_variable(t, wrong) == pytest.approx(exchanged[kind] * PS, rel=1e-12)
        assert abs(exchanged[kind] - known) > 0.3


# -- one-point axes (the model's 1-D tables) -----------------------------------------------------
@pytest.mark.parametrize("x, known", [
    (14, 2.2),  # w 0.2 on 10..30: 2 + 0.2*1
    (42, 3.8),  # w 0.2 on 30..90 (last): 3 + 0.2*4
    (4, 1.7),  # w -0.3 on 10..30: 2 - 0.3*1
    (108, 8.2),  # w 1.3 on 30..90: 3 + 1.3*4
])
@pytest.mark.parametrize("along", ["index_1", "index_2"])
def test_one_point_axis_is_constant_and_the_other_interpolates(along, x, known):
    """A table with one column (or one row) of [2, 3, 7] ps over 10, 30, 90: the long axis is linear
    inside and extended from its end segment outside; the one-point axis reads the same at any value
    (0.5x, 1x and 20x its only point)."""
    one = (2 * FF,)
    col = np.array([[2.0], [3.0], [7.0]]) * PS
    t = Table(DELAY_VARS, SLEWS, one, col) if along == "index_1" else Table(DELAY_VARS, one, SLEWS, col.T)
    for other in (1 * FF, 2 * FF, 40 * FF):
        got = lookup(t, x * PS, other) if along == "index_1" else lookup(t, other, x * PS)
        assert got == pytest.approx(known * PS, rel=1e-12)


# -- garbled tables and points: a clear error, never a number -----------------------------------
def _nan_at(i, j):
    v = VALUES.copy()
    v[i, j] = math.nan
    return v


@pytest.mark.parametrize("values, message", [
    (_nan_at(2, 3), "not finite"),  # a corner the lookup below does not use
    (_nan_at(0, 0), "not finite"),  # one it does use
    (VALUES[:2], "do not"),  # the last row missing
    (VALUES[:, :3], "do not"),  # the last column missing
    (VALUES.T, "do not"),  # the table transposed
], ids=["nan-unused-corner", "nan-used-corner", "row-missing", "column-missing", "transposed"])
def test_a_garbled_table_is_refused_when_made_and_when_looked_up(values, message):
    """The Table refuses values that do not fill its indices or are not finite; a Table changed after
    it was made is refused by the lookup itself, wherever the bad entry lies (a NaN outside the four
    corners used is no more a pass than one inside them)."""
    with pytest.raises(ValueError, match=message):
        Table(DELAY_VARS, SLEWS, LOADS, values)
    t = table()
    t.values = values
    with pytest.raises(InterpError, match=message):
        lookup(t, 14 * PS, 2.4 * FF)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("bad, message", [
    (lambda ix: ix[::-1], "not strictly increasing"),  # decreasing
    (lambda ix: (ix[0], ix[0]) + ix[2:], "not strictly increasing"),  # a value repeated
    (lambda ix: (ix[0], math.nan) + ix[2:], "not finite"),
    (lambda ix: ix[:-1] + (math.inf,), "not finite"),
], ids=["decreasing", "repeated", "nan", "inf"])
def test_an_index_not_increasing_or_not_finite_is_refused(axis, bad, message):
    t = table()
    setattr(t, axis, bad(getattr(t, axis)))
    with pytest.raises(InterpError, match=message):
        lookup(t, 14 * PS, 2.4 * FF)


def test_an_empty_index_is_refused():
    t = Table(DELAY_VARS, (), LOADS, np.zeros((0, 4)))
    with pytest.raises(InterpError, match="empty index"):
        lookup(t, 14 * PS, 2.4 * FF)


@pytest.mark.parametrize("x1, x2", [(math.nan, 2.4 * FF), (14 * PS, math.nan), (math.inf, 2.4 * FF),
                                    (14 * PS, -math.inf)], ids=["nan-1", "nan-2", "inf-1", "inf-2"])
def test_a_point_that_is_not_finite_is_refused(x1, x2):
    with pytest.raises(InterpError, match="lookup at"):
        lookup(table(), x1, x2)
    with pytest.raises(InterpError, match="lookup at"):
        lookup_by_variable(table(), dict(zip(DELAY_VARS, (x1, x2))))


@pytest.mark.parametrize("variables, at, message", [
    (DELAY_VARS, {DELAY_VARS[0]: 14 * PS}, "no value for"),  # the load removed
    (DELAY_VARS, {DELAY_VARS[1]: 2.4 * FF}, "no value for"),  # the slew removed
    (DELAY_VARS, {"related_pin_transition": 14 * PS, DELAY_VARS[1]: 2.4 * FF}, "no value for"),  # wrong name
    ((DELAY_VARS[0], DELAY_VARS[0]), dict(zip(DELAY_VARS, (14 * PS, 2.4 * FF))), "two different"),
], ids=["load-removed", "slew-removed", "wrong-name", "named-twice"])
def test_a_variable_missing_or_named_twice_is_refused(variables, at, message):
    t = Table(variables, SLEWS, LOADS, VALUES.copy())
    with pytest.raises(InterpError, match=message):
        lookup_by_variable(t, at)

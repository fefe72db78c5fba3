"""Table lookup as STA does it, and the verify gates just inside and just past each limit."""
from __future__ import annotations

import math

import numpy as np
import pytest

from ensettle import config
from ensettle.checks.interp import InterpError, lookup, lookup_by_variable, on_grid, outside, segment
from ensettle.checks.verify import CONSTRAINT_POINTS_S, CONSTRAINT_SLEWS_S, LOADS_F, SLEWS_S, gate, midpoints
from ensettle.liberty.model import CONSTRAINT_VARS, DELAY_VARS, Table

PS, FF = 1e-12, 1e-15
SLEWS = tuple(s * PS for s in (10, 40, 160))
LOADS = tuple(c * FF for c in (1.44, 5.76, 23.04))


def bilinear_table(a, b, c, d) -> Table:
    """values = a + b*slew_ps + c*load_fF + d*slew_ps*load_fF (seconds): bilinear lookup is exact."""
    vals = [[(a + b * s / PS + c * l / FF + d * (s / PS) * (l / FF)) * PS for l in LOADS] for s in SLEWS]
    return Table(DELAY_VARS, SLEWS, LOADS, np.array(vals))


def test_grid_points_return_the_stored_values():
    t = Table(DELAY_VARS, SLEWS, LOADS, np.arange(9.0).reshape(3, 3) * PS)
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            assert lookup(t, s, c) == pytest.approx((3 * i + j) * PS, rel=1e-12)


def test_bilinear_inside_is_exact_for_a_bilinear_surface():
    t = bilinear_table(50.0, 0.2, 4.0, 0.01)
    # (20 ps, 2.88 fF): 50 + 4 + 11.52 + 0.576 = 66.096 ps
    assert lookup(t, 20 * PS, 2.88 * FF) == pytest.approx(66.096 * PS, rel=1e-12)
    # (80 ps, 11.52 fF): 50 + 16 + 46.08 + 9.216 = 121.296 ps
    assert lookup(t, 80 * PS, 11.52 * FF) == pytest.approx(121.296 * PS, rel=1e-12)


def test_bilinear_by_hand_on_a_curved_table():
    vals = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]]) * PS
    t = Table(DELAY_VARS, SLEWS, LOADS, vals)
    # slew 25 ps: halfway 10..40; load 3.6 fF: halfway 1.44..5.76 -> mean of 1, 2, 3, 5 = 2.75 ps
    assert lookup(t, 25 * PS, 3.6 * FF) == pytest.approx(2.75 * PS, rel=1e-12)
    # slew 100 ps: halfway 40..160; load 14.4 fF: halfway 5.76..23.04 -> mean of 5, 9, 11, 20 = 11.25
    assert lookup(t, 100 * PS, 14.4 * FF) == pytest.approx(11.25 * PS, rel=1e-12)


def test_extrapolation_extends_the_end_segments_linearly():
    vals = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]]) * PS
    t = Table(DELAY_VARS, SLEWS, LOADS, vals)
    # below: slew 0 ps, load 1.44 fF -> w = -1/3 on segment 10..40: 1 + (-1/3)(3 - 1) = 1/3 ps
    assert lookup(t, 0.0, 1.44 * FF) == pytest.approx(PS / 3, rel=1e-12)
    # above: slew 160 ps, load 40.32 fF -> w = 2 on 5.76..23.04: 11 + 2 (20 - 11) = 29 ps
    assert lookup(t, 160 * PS, 40.32 * FF) == pytest.approx(29 * PS, rel=1e-12)
    # both: slew 280 ps (w = 2 on 40..160), load 0.0 (w = -1/3 on 1.44..5.76)
    # rows 40: 3 + (-1/3)(2) = 7/3; 160: 6 + (-1/3)(5) = 13/3 -> 7/3 + 2 (13/3 - 7/3) = 19/3 ps
    assert lookup(t, 280 * PS, 0.0) == pytest.approx(19 / 3 * PS, rel=1e-12)
    assert outside(SLEWS, 280 * PS) and outside(LOADS, 0.0) and not outside(SLEWS, 20 * PS)


def test_one_point_axis_is_constant_and_bad_indices_are_refused():
    t = Table(DELAY_VARS, (20 * PS,), LOADS, np.array([[1.0, 2.0, 4.0]]) * PS)
    assert lookup(t, 500 * PS, 3.6 * FF) == pytest.approx(1.5 * PS, rel=1e-12)
    with pytest.raises(InterpError):
        segment((1.0, 1.0, 2.0), 1.5)
    with pytest.raises(InterpError):
        segment((1.0, 2.0), math.nan)


def test_lookup_by_variable_follows_the_declared_axis_order():
    vals = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]]) * PS
    t = Table(CONSTRAINT_VARS, SLEWS, SLEWS, vals)
    swapped = Table(CONSTRAINT_VARS[::-1], SLEWS, SLEWS, vals.T)
    at = {"constrained_pin_transition": 25 * PS, "related_pin_transition": 100 * PS}
    # index_1 25 ps: halfway rows 10/40; index_2 100 ps: halfway cols 40/160 -> mean of 2, 4, 5, 9 = 5 ps
    assert lookup_by_variable(t, at) == pytest.approx(5 * PS, rel=1e-12)
    assert lookup_by_variable(swapped, at) == pytest.approx(5 * PS, rel=1e-12)
    with pytest.raises(InterpError):
        lookup_by_variable(t, {"constrained_pin_transition": 25 * PS})


def test_verify_points_are_off_every_grid_and_inside_it():
    assert SLEWS_S == pytest.approx(tuple(s * 2 ** 0.5 * PS for s in (5, 10, 20, 40, 80, 160)), rel=1e-12)
    assert LOADS_F == pytest.approx(tuple(c * 2 ** 0.5 * FF for c in (0.72, 1.44, 2.88, 5.76, 11.52, 23.04)),
                                    rel=1e-12)
    assert CONSTRAINT_SLEWS_S == pytest.approx(SLEWS_S, rel=1e-12)  # the 7x7 index's midpoints
    for s in CONSTRAINT_SLEWS_S:
        assert not on_grid(config.CONSTRAINT_SLEW_GRID_S, s) and not outside(config.CONSTRAINT_SLEW_GRID_S, s)
    assert midpoints((1.0, 4.0, 16.0)) == pytest.approx((2.0, 8.0))
    for s in SLEWS_S:
        assert not on_grid(config.DELAY_SLEW_GRID_S, s) and not outside(config.DELAY_SLEW_GRID_S, s)
    for c in LOADS_F:
        assert not on_grid(config.DELAY_LOAD_GRID_F, c) and not outside(config.DELAY_LOAD_GRID_F, c)
    # (D slew, CLK slew): both indices off the grid
    # (D slew, CLK slew): both indices off the grid, one D slew below 10 ps
    assert [tuple(p) for p in CONSTRAINT_POINTS_S] == [pytest.approx((5 * 2 ** 0.5 * PS, 20 * 2 ** 0.5 * PS), rel=1e-12),
                                                      pytest.approx((160 * 2 ** 0.5 * PS, 5 * 2 ** 0.5 * PS), rel=1e-12),
                                                      pytest.approx((40 * 2 ** 0.5 * PS, 80 * 2 ** 0.5 * PS), rel=1e-12)]
    assert min(d for d, _ in CONSTRAINT_POINTS_S) < 10 * PS


# -- gates: just past each limit fails, just inside passes, on each side, for each kind -----------
JUST = 1e-6  # fraction of the limit by which a case lies past / inside it


def _cases(reference: float, limit: float) -> list[tuple[float, bool]]:
    """(Liberty value, should pass) just inside and just past the limit, above and below."""
    return [
        (reference + limit * (1 - JUST), True),
        (reference + limit * (1 + JUST), False),
        (reference - limit * (1 - JUST), True),
        (reference - limit * (1 + JUST), False),
    ]


@pytest.mark.parametrize("entry", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("reference, limit", [
    (100 * PS, 5 * PS),  # relative governs: 5 % of 100 ps
    (10 * PS, 2 * PS),  # absolute governs: 2 ps > 0.5 ps
])
def test_delay_gate(entry, reference, limit):
    assert config.DELAY_TOL.limit(reference) == pytest.approx(limit, rel=1e-12)
    for liberty, ok in _cases(reference, limit):
        assert gate(entry, liberty, reference) is ok, (entry, reference, liberty)


@pytest.mark.parametrize("entry", ["rise_constraint", "fall_constraint"])
@pytest.mark.parametrize("reference", [-5 * PS, 3 * PS, 500 * PS])  # absolute only, at any size
def test_constraint_gate(entry, reference):
    assert config.CONSTRAINT_TOL.limit(reference) == pytest.approx(2 * PS, rel=1e-12)
    for liberty, ok in _cases(reference, 2 * PS):
        assert gate(entry, liberty, reference) is ok, (entry, reference, liberty)


@pytest.mark.parametrize("reference", [0.5 * FF, 0.2 * FF])  # relative only
def test_capacitance_gate(reference):
    limit = 0.05 * reference
    assert config.CAP_TOL.limit(reference) == pytest.approx(limit, rel=1e-12)
    for liberty, ok in _cases(reference, limit):
        assert gate("capacitance", liberty, reference) is ok, (reference, liberty)


def test_the_faults_verify_must_catch_lie_far_past_the_gates():
    # factor of 2 and min for max (here: 0.5x) on a 66 ps delay, a 2 ps constraint moved by 1000x
    assert not gate("cell_rise", 2 * 66 * PS, 66 * PS)
    assert not gate("cell_rise", 0.5 * 66 * PS, 66 * PS)
    assert not gate("rise_constraint", 3 * PS * 1000, 3 * PS)
    assert not gate("capacitance", 2 * 0.47 * FF, 0.47 * FF)

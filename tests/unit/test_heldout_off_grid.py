"""Every fixed point `ensettle verify` and the agreement check call held-out lies off the grid its
fit or table was made on (no ngspice).

The grids are taken from the code that measures on them (Method B's walk, Method A's sweep, both
from config.META_*) and from config's kit indices, never retyped here. "Off" means at least
interp.OFF_GRID_MIN_DECADES (0.05 decade, 12 % in the offset) from every grid value: there clock-to-Q
differs from the nearest fit point's by more than the held-out runs scatter about the fit, so the
point is a measurement of its own. A point a fit measured is not held out, however the check is
named: the old TAU_CHECK_EXPONENTS had -16.5 on Method B's walk and TAU_A_CHECK_EXPONENTS -6.5 on
Method A's sweep.
"""
from __future__ import annotations

import math
from types import SimpleNamespace

import pytest

from ensettle import config
from ensettle.checks.interp import InterpError, OFF_GRID_MIN_DECADES, decades_off_grid, off_grid, outside
from ensettle.checks.verify import CONSTRAINT_POINTS_S, CONSTRAINT_SLEWS_S, LOADS_F, SLEWS_S, midpoints
from ensettle.checks.verify_meta import TAU_CHECK_EXPONENTS, heldout_offsets
from ensettle.checks.verify_pair import TAU_A_CHECK_EXPONENTS, heldout_offsets_v
from ensettle.procedures.meta_cell import walk_offsets
from ensettle.procedures.meta_pair import sweep_offsets_v

B_GRID_S = tuple(walk_offsets())  # |dt - dt_meta| Method B's walk measures at
A_GRID_V = tuple(sweep_offsets_v(config.TT.vdd_v / 2))  # |dV| Method A's sweep measures at (Vmeta ~ VDD/2)
OLD_TAU_CHECK_EXPONENTS = (-15.6, -15.9, -16.2, -16.5, -16.8)  # the sets before they moved off the grids
OLD_TAU_A_CHECK_EXPONENTS = (-4.9, -5.3, -5.7, -6.1, -6.5)


def test_the_grids_are_the_quarter_decades_config_names():
    """The walk and the sweep step a quarter decade from their configured start: the grids the
    held-out points below are kept off."""
    assert B_GRID_S[0] == config.META_FIT_D_START_S
    assert A_GRID_V[0] == pytest.approx(10.0 ** -config.META_A_K_START, rel=1e-12)
    for grid, per_decade in ((B_GRID_S, config.META_FIT_PER_DECADE), (A_GRID_V, config.META_A_PER_DECADE)):
        steps = [math.log10(a / b) for a, b in zip(grid, grid[1:])]
        assert steps == pytest.approx([1 / per_decade] * len(steps), rel=1e-9)


# -- the helper: planted points on each side of the bound ------------------------------------------
JUST = 1e-3  # decades by which a planted point lies past / inside OFF_GRID_MIN_DECADES


@pytest.mark.parametrize("grid, g", [(B_GRID_S, 10.0 ** -16.5), (A_GRID_V, 10.0 ** -6.5),
                                     (config.DELAY_SLEW_GRID_S, 40e-12)])
def test_a_point_on_the_grid_and_one_just_off_get_opposite_verdicts(grid, g):
    """Exactly on a grid value: distance 0, not off. Just past the bound on either side of it: off.
    Just inside the bound: not off (the bound, not mere inequality, decides)."""
    assert decades_off_grid(grid, g) == pytest.approx(0.0, abs=1e-12)
    assert not off_grid(grid, g)
    for sign in (1, -1):
        past = g * 10.0 ** (sign * (OFF_GRID_MIN_DECADES + JUST))
        inside = g * 10.0 ** (sign * (OFF_GRID_MIN_DECADES - JUST))
        assert off_grid(grid, past), (grid, past)
        assert not off_grid(grid, inside), (grid, inside)


def test_distance_is_in_decades_to_the_nearest_value():
    assert decades_off_grid((1.0, 10.0, 100.0), 2.0) == pytest.approx(math.log10(2.0), rel=1e-12)
    assert decades_off_grid((1.0, 10.0, 100.0), 7.0) == pytest.approx(math.log10(10 / 7), rel=1e-12)
    assert decades_off_grid((1.0, 2.0, 4.0), math.sqrt(2.0)) == pytest.approx(0.5 * math.log10(2.0), rel=1e-12)
    with pytest.raises(InterpError):
        decades_off_grid((1.0, 2.0), 0.0)
    with pytest.raises(InterpError):
        decades_off_grid((), 1.0)


def test_the_old_points_are_caught_on_their_grids():
    """The planted fault this file exists for: one old point of each set sits on its fit's grid."""
    assert not all(off_grid(B_GRID_S, 10.0 ** e) for e in OLD_TAU_CHECK_EXPONENTS)
    assert not all(off_grid(A_GRID_V, 10.0 ** e) for e in OLD_TAU_A_CHECK_EXPONENTS)


# -- the fixed points themselves -------------------------------------------------------------------
def _assert_held_out(grid, points, what):
    for x in points:
        assert off_grid(grid, x), f"{what} {x:.6e} is {decades_off_grid(grid, x):.4f} decade from the grid"
        assert not outside(grid, x), f"{what} {x:.6e} lies outside the grid's span"


def test_method_b_tau_check_offsets_are_off_the_walk():
    """verify_tau's |dt - dt_meta| = 10**e: five points, each off Method B's walk, spanning a decade."""
    assert len(TAU_CHECK_EXPONENTS) == 5
    _assert_held_out(B_GRID_S, [10.0 ** e for e in TAU_CHECK_EXPONENTS], "TAU_CHECK_EXPONENTS offset")
    assert max(TAU_CHECK_EXPONENTS) - min(TAU_CHECK_EXPONENTS) >= 1.0


def test_method_a_tau_check_offsets_are_off_the_sweep():
    """verify_tau_a's |dV| = 10**e: five points, each off Method A's sweep, spanning a decade."""
    assert len(TAU_A_CHECK_EXPONENTS) == 5
    _assert_held_out(A_GRID_V, [10.0 ** e for e in TAU_A_CHECK_EXPONENTS], "TAU_A_CHECK_EXPONENTS offset")
    assert max(TAU_A_CHECK_EXPONENTS) - min(TAU_A_CHECK_EXPONENTS) >= 1.0


def test_verify_delay_and_constraint_points_are_off_the_kit_grids():
    """verify's CLK slews and loads, and both slews of every CONSTRAINT_POINTS_S entry."""
    _assert_held_out(config.DELAY_SLEW_GRID_S, SLEWS_S, "delay slew")
    _assert_held_out(config.DELAY_LOAD_GRID_F, LOADS_F, "delay load")
    _assert_held_out(config.CONSTRAINT_SLEW_GRID_S, CONSTRAINT_SLEWS_S, "constraint slew")
    for d_slew, clk_slew in CONSTRAINT_POINTS_S:
        _assert_held_out(config.CONSTRAINT_SLEW_GRID_S, (d_slew, clk_slew), "constraint point slew")
    # a flop's own load index (verify._delay_loads): DFFHQNx2's reaches 92.16 fF
    wide = config.DELAY_LOAD_GRID_F + (92.16e-15,)
    _assert_held_out(wide, midpoints(wide), "delay load of a wider index")


@pytest.mark.parametrize("start, n", [(0, 6), (10, 9), (17, 12)])
def test_midpoints_of_fit_offsets_are_off_the_walk_and_the_sweep(start, n):
    """The agreement check's held-out points: geometric midpoints of consecutive fit offsets (a fit
    takes a contiguous run of its walk or sweep), half a step, 0.125 decade, from the grid."""
    edge = SimpleNamespace(fit=SimpleNamespace(d_s=B_GRID_S[start:start + n]))
    b = heldout_offsets(edge)
    _assert_held_out(B_GRID_S, b, "Method B midpoint")
    a = heldout_offsets_v(A_GRID_V[start:start + n])
    _assert_held_out(A_GRID_V, a, "Method A midpoint")
    for grid, pts in ((B_GRID_S, b), (A_GRID_V, a)):
        assert [decades_off_grid(grid, x) for x in pts] == pytest.approx([0.125] * (n - 1), rel=1e-9)

"""The simulated tests' own limits (tests/limits.py) at their edges, on constructed numbers: no ngspice.

Each check is tried just past its limit (must fail, with a message naming what failed) and just inside
(must pass) on each side it has and for each term; at the limit itself where the comparison's kind
(inclusive or strict) is the point; with one item past among passing ones where it takes a series; on
unequal inputs in both orders where it takes a max, min or median, so that a max taken as a min fails;
and with each input removed or garbled (None, NaN, a string, an empty series), which must fail with one
line, never pass. test_bounds_are_the_moved_ones pins each bound to the value the simulated test held
before it moved here: none is widened.

"Just" is a millionth of the limit's own size (JUST), far above float rounding (~1e-16) and far below
any bound's measured margin.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

import limits as L
from ensettle import config
from ensettle.procedures.flop_capture import TAIL_S

PS = 1e-12
JUST = 1e-6
UP, DOWN = 1 + JUST, 1 - JUST
VDD = 0.7
TH = 0.5 * VDD  # QN's 50 % threshold


def case(cid: str, fn, fails: str | None, *args, **kwargs):
    """One call of fn: `fails` is a part of the failure message, or None where it must pass."""
    return pytest.param(fn, args, kwargs, fails, id=f"{fn.__name__[6:]}-{cid}")


def _range_cases(fn, lead: tuple, lo: float, hi: float, what: str, tail: tuple = ()) -> list:
    """A strict range lo < x < hi: just past each end fails, at each end fails, just inside passes."""
    pre = "".join(f"{x}-" for x in lead)
    return [case(f"{pre}lo-past", fn, what, *lead, lo * DOWN, *tail),
            case(f"{pre}lo-at", fn, what, *lead, lo, *tail),
            case(f"{pre}lo-inside", fn, None, *lead, lo * UP, *tail),
            case(f"{pre}hi-past", fn, what, *lead, hi * UP, *tail),
            case(f"{pre}hi-at", fn, what, *lead, hi, *tail),
            case(f"{pre}hi-inside", fn, None, *lead, hi * DOWN, *tail)]


def _planted(n: int, good: float, bad: float, at: int) -> list[float]:
    v = [good] * n
    v[at] = bad
    return v


GRID = np.add.outer(np.arange(7.0), 2 * np.arange(7.0)) * PS + 10 * PS  # grows along both axes


def _grid_with(i: int, j: int, value: float) -> np.ndarray:
    g = GRID.copy()
    g[i, j] = value
    return g


FIT_TAU = 10 * PS
SLACK = config.SEARCH_RESOLUTION_S
SLACK_LIB = config.SEARCH_RESOLUTION_S + L.LIBERTY_ROUNDING_S
PO10 = GRID + 20 * PS


def _po5_with(i: int, j: int, value: float) -> np.ndarray:
    """A po5 table 1 ps above PO10 everywhere but at [i, j]."""
    t = PO10 + PS
    t[i, j] = value
    return t


LISTED = -1.77 * PS
SHIFT_UP = -1.49 * PS  # sign up's shift: 0.28 ps from the listed sign down
TOL = L.SHORT_C2Q_TOL_S
TARGET = 50 * PS
STOP = 1e-10
STOP_EDGE = STOP * (1 - L.STOP_TIME_REL)
LIM = 2 * PS  # a row's limit (CONSTRAINT_TOL's)
# a plain miss, a unit 1000x small, the constraint arcs at the other edge, a time unit 1000x large
MISS_TIMES = (L.MARGIN_MAX, L.UNIT_FAULT_MARGIN_MIN, L.WRONG_EDGE_CONSTRAINT_TIMES, L.UNIT_NS_FAULT_TIMES)


def _flags(n_missed: int, n: int = 1000) -> list[bool]:
    """n rows' missed flags, the first n_missed True."""
    return [True] * n_missed + [False] * (n - n_missed)


FLAGS_899 = _flags(899)


def _allowed(ref: float, rel: float, abs_tol: float) -> float:
    return max(rel * abs(ref), abs_tol)


# (name, rel, abs, expected, the term that decides there): the negedge times near 20 ps (NEGEDGE_ABS_S
# decides) and at 1 us (FORMULA_REL decides); the CLK arrival about 0; ln MTBF about 40
CLOSE_TERMS = [("negedge", L.FORMULA_REL, L.NEGEDGE_ABS_S, 20 * PS, "abs"),
               ("negedge", L.FORMULA_REL, L.NEGEDGE_ABS_S, 1e-6, "rel"),
               ("clk-arrival-rise", 0.0, L.CLK_ARRIVAL_ABS_S, 0.0, "abs"),
               ("clk-arrival-fall", 0.0, L.CLK_ARRIVAL_ABS_S, 105 * PS, "abs"),
               ("ln-mtbf", 0.0, L.LN_MTBF_ABS, 40.0, "abs")]
PATH_TIMES = [0.0, 20 * PS, 30 * PS, 210 * PS]
PATH_NAMES = ("0", "clock-to-Q", "arrival", "period")

EDGES = [
    # -- tau per netlist kind: both ends of both kinds; one tau of a series past
    *[c for kind, (lo, hi) in L.TAU_RANGE_S.items()
      for c in _range_cases(L.check_tau_plausible, (kind,), lo, hi, f"outside the {kind} range")],
    case("nokind", L.check_tau_plausible, "no tau range for netlist kind 'nokind'", "nokind", 5 * PS),
    *[case(f"cdl-one-of-many-{at}-past", L.check_tau_plausible, f"item [{at}]", "cdl",
           _planted(5, 5 * PS, 8e-12 * UP, at)) for at in (0, 2, 4)],
    *[case(f"cdl-one-of-many-{at}-past-lo", L.check_tau_plausible, f"item [{at}]", "cdl",
           _planted(5, 5 * PS, 3e-12 * DOWN, at)) for at in (0, 4)],
    case("cdl-many-inside", L.check_tau_plausible, None, "cdl", [3e-12 * UP, 5 * PS, 8e-12 * DOWN]),
    *_range_cases(L.check_tau_in_ps, (), *L.TAU_PS_RANGE_S, "not in ps"),
    # -- fit residuals, each term alone (the other inside)
    case("rms-past", L.check_fit_residuals, "fit rms", 0.03 * FIT_TAU * UP, 0, FIT_TAU),
    case("rms-at", L.check_fit_residuals, None, 0.03 * FIT_TAU, 0.06 * FIT_TAU, FIT_TAU),
    case("rms-inside", L.check_fit_residuals, None, 0.03 * FIT_TAU * DOWN, 0, FIT_TAU),
    case("max-past", L.check_fit_residuals, "max |residual|", 0, 0.06 * FIT_TAU * UP, FIT_TAU),
    case("max-inside", L.check_fit_residuals, None, 0, 0.06 * FIT_TAU * DOWN, FIT_TAU),
    case("rms-past-max-inside", L.check_fit_residuals, "fit rms", 0.03 * FIT_TAU * UP, 0.06 * FIT_TAU * DOWN,
         FIT_TAU),
    case("tau-zero", L.check_fit_residuals, "not positive", 0, 0, 0.0),
    # -- run budgets: the upper bound and the empty run
    *[c for budget in (L.RUNS_PER_EDGE_MAX, L.RUNS_PER_POINT_MAX)
      for c in (case(f"{budget}-past", L.check_run_budget, "outside (0", budget + 1, budget),
                case(f"{budget}-at", L.check_run_budget, None, budget, budget),
                case(f"{budget}-none-ran", L.check_run_budget, "outside (0", 0, budget),
                case(f"{budget}-one-ran", L.check_run_budget, None, 1, budget))],
    # -- median transients per value: past, at, inside; median, not max (pass) nor min (fail), both orders
    case("past", L.check_median_runs_per_value, "median", [1.0, 5.0 * UP, 9.0]),
    case("at", L.check_median_runs_per_value, None, [1.0, 5.0, 9.0]),
    case("inside", L.check_median_runs_per_value, None, [9.0, 5.0 * DOWN, 1.0]),
    case("orders-max-past", L.check_median_runs_per_value, None, [2.0, 5.0, 6.0]),
    case("orders-max-past-reversed", L.check_median_runs_per_value, None, [6.0, 5.0, 2.0]),
    case("orders-min-inside", L.check_median_runs_per_value, "median 6", [1.0, 6.0, 7.0]),
    case("orders-min-inside-reversed", L.check_median_runs_per_value, "median 6", [7.0, 6.0, 1.0]),
    # -- the miss side: QN high (above the threshold) and low (below), both rails, one extreme of many
    case("high-at-threshold", L.check_miss_side, "not above the threshold", [0.6, TH], VDD, TH, True),
    case("high-past-threshold", L.check_miss_side, "not above the threshold", [0.6, TH * DOWN], VDD, TH, True),
    case("high-inside-threshold", L.check_miss_side, None, [0.6, TH * UP], VDD, TH, True),
    case("low-at-threshold", L.check_miss_side, "not below the threshold", [0.1, TH], VDD, TH, False),
    case("low-past-threshold", L.check_miss_side, "not below the threshold", [0.1, TH * UP], VDD, TH, False),
    case("low-inside-threshold", L.check_miss_side, None, [0.1, TH * DOWN], VDD, TH, False),
    case("high-past-rail", L.check_miss_side, "outside", [0.6, 1.05 * VDD * UP], VDD, TH, True),
    case("high-at-rail", L.check_miss_side, "outside", [0.6, (1 + L.RAIL_OVERSHOOT_FRAC) * VDD], VDD, TH, True),
    case("low-at-rail", L.check_miss_side, "outside", [0.1, -L.RAIL_OVERSHOOT_FRAC * VDD], VDD, TH, False),
    case("high-inside-rail", L.check_miss_side, None, [0.6, 1.05 * VDD * DOWN], VDD, TH, True),
    case("low-past-rail", L.check_miss_side, "outside", [0.1, -0.05 * VDD * UP], VDD, TH, False),
    case("low-inside-rail", L.check_miss_side, None, [0.1, -0.05 * VDD * DOWN], VDD, TH, False),
    *[case(f"high-one-of-many-{at}", L.check_miss_side, f"item [{at}]", _planted(6, 0.6, TH * DOWN, at), VDD, TH,
           True) for at in (0, 3, 5)],
    *[case(f"low-one-of-many-{at}", L.check_miss_side, f"item [{at}]", _planted(6, 0.1, TH * UP, at), VDD, TH,
           False) for at in (0, 5)],
    *_range_cases(L.check_miss_tau, (), 0.5 * FIT_TAU, 1.5 * FIT_TAU, "miss-side tau / held-out tau", (FIT_TAU,)),
    case("past", L.check_unit_fault_margin, "not above 10", 10.0 * DOWN),
    case("at", L.check_unit_fault_margin, "not above 10", 10.0),
    case("inside", L.check_unit_fault_margin, None, 10.0 * UP),
    *_range_cases(L.check_window_ratio, (), *L.WINDOW_RATIO_RANGE, "window ratio"),
    case("past", L.check_floor_blown_up, "not above 100", 100 * 1e-20 * DOWN, 1e-20),
    case("at", L.check_floor_blown_up, "not above 100", 100 * 1e-20, 1e-20),
    case("inside", L.check_floor_blown_up, None, 100 * 1e-20 * UP, 1e-20),
    # -- Method A
    *_range_cases(L.check_vmeta_inside, (), 0.3 * VDD, 0.7 * VDD, "Vmeta", (VDD,)),
    case("past", L.check_loop_gain, "not above 100", 100 * DOWN),
    case("at", L.check_loop_gain, "not above 100", 100.0),
    case("inside", L.check_loop_gain, None, 100 * UP),
    case("below-listed-past", L.check_listed_shift, "from the listed", [LISTED - 0.1 * PS * UP], LISTED),
    case("below-listed-inside", L.check_listed_shift, None, [LISTED - 0.1 * PS * DOWN], LISTED),
    case("above-listed-past", L.check_listed_shift, "from the listed", [LISTED + 0.1 * PS * UP], LISTED),
    case("above-listed-inside", L.check_listed_shift, None, [LISTED + 0.1 * PS * DOWN], LISTED),
    case("tol-at", L.check_listed_shift, None, [-L.LISTED_TIME_TOL_S], 0.0),  # exact in binary: inclusive
    case("zero-at", L.check_listed_shift, "not below zero", [0.0], 0.0),
    case("zero-past", L.check_listed_shift, "not below zero", [JUST * PS], 0.0),
    case("zero-inside", L.check_listed_shift, None, [-JUST * PS], 0.0),
    case("orders-down-first", L.check_listed_shift, None, [LISTED, SHIFT_UP], LISTED),
    case("orders-up-first", L.check_listed_shift, None, [SHIFT_UP, LISTED], LISTED),
    case("orders-down-first-listed-up", L.check_listed_shift, "from the listed", [LISTED, SHIFT_UP], SHIFT_UP),
    case("orders-up-first-listed-up", L.check_listed_shift, "from the listed", [SHIFT_UP, LISTED], SHIFT_UP),
    # -- po5 against po10: measured and read back; one entry of a 7x7 table; the two tables exchanged
    case("past", L.check_po5_not_below_po10, "below po10", 20 * PS - SLACK * UP, 20 * PS),
    case("at", L.check_po5_not_below_po10, None, 20 * PS - SLACK, 20 * PS),
    case("inside", L.check_po5_not_below_po10, None, 20 * PS - SLACK * DOWN, 20 * PS),
    case("read-back-past", L.check_po5_not_below_po10, "below po10", 20 * PS - SLACK_LIB * UP, 20 * PS,
         L.LIBERTY_ROUNDING_S),
    case("read-back-inside", L.check_po5_not_below_po10, None, 20 * PS - SLACK_LIB * DOWN, 20 * PS,
         L.LIBERTY_ROUNDING_S),
    *[case(f"one-of-many-{i}{j}-past", L.check_po5_not_below_po10, f"at [{i}, {j}]",
           _po5_with(i, j, PO10[i, j] - SLACK * UP), PO10) for i, j in ((0, 0), (3, 5), (6, 6))],
    *[case(f"one-of-many-{i}{j}-inside", L.check_po5_not_below_po10, None,
           _po5_with(i, j, PO10[i, j] - SLACK * DOWN), PO10) for i, j in ((0, 0), (6, 6))],
    case("orders-po5-larger", L.check_po5_not_below_po10, None, PO10 + 2 * PS, PO10),
    case("orders-exchanged", L.check_po5_not_below_po10, "below po10", PO10, PO10 + 2 * PS),
    case("shapes-differ", L.check_po5_not_below_po10, "shape", PO10[:6], PO10),
    # -- delay tables grow: one flat step along each axis, one value not positive
    case("grows", L.check_table_grows, None, GRID, (1, 0)),
    case("one-of-many-flat-load", L.check_table_grows, "along axis 1", _grid_with(3, 4, GRID[3, 3]), (1,)),
    case("one-of-many-inside-load", L.check_table_grows, None, _grid_with(3, 4, GRID[3, 3] * UP), (1,)),
    case("one-of-many-flat-slew", L.check_table_grows, "along axis 0", _grid_with(4, 3, GRID[3, 3]), (1, 0)),
    case("one-of-many-inside-slew", L.check_table_grows, None, _grid_with(4, 3, GRID[3, 3] * UP), (1, 0)),
    case("slew-axis-not-asked", L.check_table_grows, None, _grid_with(4, 0, GRID[3, 0]), (1,)),
    case("zero", L.check_table_grows, "not positive", _grid_with(0, 0, 0.0), (1, 0)),
    case("just-positive", L.check_table_grows, None, _grid_with(0, 0, JUST * PS), (1, 0)),
    case("one-dimension", L.check_table_grows, "dimensions", GRID[0], (0,)),
    # -- pex over cdl: every point (one of many) and the median; the median in both orders
    *[case(f"one-of-many-{at}-at", L.check_parasitics_slow, f"at [{at}]", _planted(9, 1.03, 1.0, at))
      for at in (0, 4, 8)],
    case("one-of-many-past", L.check_parasitics_slow, "not above 1", _planted(9, 1.03, 1.0 * DOWN, 4)),
    case("one-of-many-inside", L.check_parasitics_slow, None, _planted(9, 1.03, 1.0 * UP, 4)),
    case("median-past", L.check_parasitics_slow, "median", [1.01, 1.02 * DOWN, 1.03]),
    case("median-at", L.check_parasitics_slow, "median", [1.01, 1.02, 1.03]),
    case("median-inside", L.check_parasitics_slow, None, [1.01, 1.02 * UP, 1.03]),
    case("orders-max-passes", L.check_parasitics_slow, "median", [1.001, 1.01, 1.5]),
    case("orders-max-passes-reversed", L.check_parasitics_slow, "median", [1.5, 1.01, 1.001]),
    case("orders-min-fails", L.check_parasitics_slow, None, [1.01, 1.03, 1.04]),
    case("orders-min-fails-reversed", L.check_parasitics_slow, None, [1.04, 1.03, 1.01]),
    # -- setup falls at each step (2 resolutions), the shipped table's strictly; one step of many
    case("past", L.check_falls_each_step, "falls by", [3 * PS, 3 * PS - L.SETUP_FALL_MIN_S * DOWN],
         L.SETUP_FALL_MIN_S),
    case("at", L.check_falls_each_step, "falls by", [3 * PS, 3 * PS - L.SETUP_FALL_MIN_S], L.SETUP_FALL_MIN_S),
    case("inside", L.check_falls_each_step, None, [3 * PS, 3 * PS - L.SETUP_FALL_MIN_S * UP], L.SETUP_FALL_MIN_S),
    case("shipped-flat", L.check_falls_each_step, "falls by", [3 * PS, 3 * PS], 0.0),
    case("shipped-falls", L.check_falls_each_step, None, [3 * PS, 3 * PS * DOWN], 0.0),
    case("one-of-many-past", L.check_falls_each_step, "step 3",
         [9 * PS, 8 * PS, 7 * PS, 6 * PS, 6 * PS - L.SETUP_FALL_MIN_S, 5 * PS], L.SETUP_FALL_MIN_S),
    case("orders-rising", L.check_falls_each_step, "step 0", [1 * PS, 2 * PS, 3 * PS], L.SETUP_FALL_MIN_S),
    case("orders-falling", L.check_falls_each_step, None, [3 * PS, 2 * PS, 1 * PS], L.SETUP_FALL_MIN_S),
    case("one-value", L.check_falls_each_step, "at least 2", [3 * PS], 0.0),
    # -- the departure from proportional: each term alone
    case("slope-past", L.check_departs_from_proportional, "slope", -0.05 * DOWN, 10 * PS, 1.5, 0.1 * PS),
    case("slope-at", L.check_departs_from_proportional, "slope", -0.05, 10 * PS, 1.5, 0.1 * PS),
    case("slope-inside", L.check_departs_from_proportional, None, -0.05 * UP, 10 * PS, 1.5, 0.1 * PS),
    case("intercept-past", L.check_departs_from_proportional, "intercept", -0.2, -JUST * PS, 1.5, 0.1 * PS),
    case("intercept-at", L.check_departs_from_proportional, "intercept", -0.2, 0.0, 1.5, 0.1 * PS),
    case("intercept-inside", L.check_departs_from_proportional, None, -0.2, JUST * PS, 1.5, 0.1 * PS),
    case("frac-past", L.check_departs_from_proportional, "largest slew", -0.2, 10 * PS, 1.0 * DOWN, 0.1 * PS),
    case("frac-at", L.check_departs_from_proportional, "largest slew", -0.2, 10 * PS, 1.0, 0.1 * PS),
    case("frac-inside", L.check_departs_from_proportional, None, -0.2, 10 * PS, 1.0 * UP, 0.1 * PS),
    case("rms-past", L.check_departs_from_proportional, "line rms", -0.2, 10 * PS, 1.5, 0.5 * PS * UP),
    case("rms-at", L.check_departs_from_proportional, "line rms", -0.2, 10 * PS, 1.5, 0.5 * PS),
    case("rms-inside", L.check_departs_from_proportional, None, -0.2, 10 * PS, 1.5, 0.5 * PS * DOWN),
    # -- the width ratio, last over first (not largest over smallest)
    case("past", L.check_width_ratio, "width ratio", [1 * PS, 2 * PS * UP]),
    case("at", L.check_width_ratio, "width ratio", [1 * PS, 2 * PS]),
    case("inside", L.check_width_ratio, None, [1 * PS, 1.5 * PS, 2 * PS * DOWN]),
    case("orders-growing", L.check_width_ratio, "width ratio", [1 * PS, 2.5 * PS]),
    case("orders-falling", L.check_width_ratio, None, [2.5 * PS, 1 * PS]),
    case("orders-max-over-min-would-fail", L.check_width_ratio, None, [1 * PS, 3 * PS, 1.5 * PS]),
    case("first-zero", L.check_width_ratio, "not positive", [0.0, 1 * PS]),
    # -- curve vs plain: either sign, one point of many, the largest in both orders
    case("above-past", L.check_curve_vs_plain, "curve vs plain", [0.2 * PS * UP]),
    case("above-at", L.check_curve_vs_plain, None, [0.2 * PS]),
    case("below-past", L.check_curve_vs_plain, "curve vs plain", [-0.2 * PS * UP]),
    case("below-inside", L.check_curve_vs_plain, None, [-0.2 * PS * DOWN]),
    *[case(f"one-of-many-{at}", L.check_curve_vs_plain, f"at item {at}", _planted(8, 0.05 * PS, 0.2 * PS * UP, at))
      for at in (0, 7)],
    case("one-of-many-inside", L.check_curve_vs_plain, None, _planted(8, -0.05 * PS, -0.2 * PS * DOWN, 3)),
    case("orders-small-first", L.check_curve_vs_plain, "curve vs plain", [0.05 * PS, 0.25 * PS]),
    case("orders-large-first", L.check_curve_vs_plain, "curve vs plain", [0.25 * PS, 0.05 * PS]),
    case("orders-both-inside", L.check_curve_vs_plain, None, [0.15 * PS, 0.05 * PS]),
    case("past", L.check_tail, "longer", L.LONG_TAIL_S * UP),
    case("at", L.check_tail, None, L.LONG_TAIL_S),
    # -- shorter transients: the passing end, the same clock-to-Q either way, the failing end's min
    case("past", L.check_passing_end, "above target", TARGET + TOL * UP, TARGET),
    case("at", L.check_passing_end, None, TARGET + TOL, TARGET),
    case("no-capture", L.check_passing_end, "does not capture", None, TARGET),
    case("above-past", L.check_same_c2q, "apart", TARGET + TOL * UP, TARGET),
    case("above-inside", L.check_same_c2q, None, TARGET + TOL * DOWN, TARGET),
    case("at", L.check_same_c2q, None, TOL, 0.0),  # exact in binary: inclusive
    case("below-past", L.check_same_c2q, "apart", TARGET - TOL * UP, TARGET),
    case("below-inside", L.check_same_c2q, None, TARGET - TOL * DOWN, TARGET),
    case("c2q-term-past", L.check_failing_end, "the smaller", TARGET, TARGET + TOL * UP, 1e-3),
    case("c2q-term-inside", L.check_failing_end, None, TARGET, TARGET + TOL * DOWN, 1e-3),
    case("c2q-term-at", L.check_failing_end, None, TOL, 0.0, 1e-3),  # exact in binary: inclusive
    case("offset-term-past", L.check_failing_end, "the smaller", TARGET, TARGET + PS, PS / (TOL * UP)),
    case("offset-term-inside", L.check_failing_end, None, TARGET, TARGET + PS, PS / (TOL * DOWN)),
    case("orders-c2q-smaller", L.check_failing_end, None, TARGET, TARGET - 0.5 * TOL, 1e-3),
    case("orders-offset-smaller", L.check_failing_end, None, TARGET, TARGET - 10 * PS, 1e6),
    case("slope-zero", L.check_failing_end, "not positive", TARGET, TARGET + PS, 0.0),
    *[case(f"one-of-many-{at}", L.check_crossings_moved, f"(item {at})",
           _planted(6, 0.01 * PS, L.CROSSING_MOVE_MAX_S * UP, at)) for at in (0, 5)],
    case("one-of-many-inside", L.check_crossings_moved, None, _planted(6, 0.01 * PS, L.CROSSING_MOVE_MAX_S, 2)),
    case("orders-small-first", L.check_crossings_moved, "moved", [0.01 * PS] * 3 + [0.06 * PS]),
    case("orders-large-first", L.check_crossings_moved, "moved", [0.06 * PS] + [0.01 * PS] * 3),
    case("below-past", L.check_crossings_moved, "moved", [0.01 * PS] * 3 + [-L.CROSSING_MOVE_MAX_S * UP]),
    case("too-few", L.check_crossings_moved, "fewer than 4", [0.01 * PS] * 3),
    # -- the point cache
    case("above-past", L.check_tmax_halved, "not below", TARGET + 0.05 * PS * UP, TARGET),
    case("above-at", L.check_tmax_halved, "not below", L.TMAX_HALVED_C2Q_MAX_S, 0.0),  # exact: strict
    case("above-inside", L.check_tmax_halved, None, TARGET + 0.05 * PS * DOWN, TARGET),
    case("below-past", L.check_tmax_halved, "not below", TARGET - 0.05 * PS * UP, TARGET),
    case("below-inside", L.check_tmax_halved, None, TARGET - 0.05 * PS * DOWN, TARGET),
    case("past", L.check_reaches_stop, "before its stop time", STOP * (1 - L.STOP_TIME_REL * (1 + 1e-3)), STOP),
    case("at", L.check_reaches_stop, None, STOP_EDGE, STOP),
    case("inside", L.check_reaches_stop, None, STOP * (1 - L.STOP_TIME_REL * (1 - 1e-3)), STOP),
    # -- agreement margins (one row of many) and listed percentages (either side, either sign)
    case("past", L.check_margins, "above 1", [1.0 * UP]),
    case("at", L.check_margins, None, [1.0]),
    *[case(f"one-of-many-{at}", L.check_margins, f"item {at} (row {at})", _planted(4, 0.2, 1.0 * UP, at),
           [f"row {k}" for k in range(4)]) for at in (0, 3)],
    case("one-of-many-inside", L.check_margins, None, _planted(4, 0.2, 1.0, 1)),
    case("above-past", L.check_listed_fraction, "point apart", 0.05, 5 + UP),
    case("above-inside", L.check_listed_fraction, None, 0.05, 5 + DOWN),
    case("below-past", L.check_listed_fraction, "point apart", 0.05, 5 - UP),
    case("below-inside", L.check_listed_fraction, None, 0.05, 5 - DOWN),
    case("signs-differ", L.check_listed_fraction, None, -0.05, 5.5),
    case("at", L.check_listed_fraction, None, 0.0, 100 * L.LISTED_FRACTION_TOL),  # exact: inclusive
    # -- relative agreement with no absolute floor, on fF and ps values, either side
    *[c for name, rel in (("pin-cap", L.PIN_CAP_KIT_REL), ("read-back", L.READ_BACK_REL),
                          ("formula", L.FORMULA_REL), ("margin", L.MARGIN_RECOMPUTE_REL),
                          ("sta-print", L.STA_PRINT_REL))
      for ref in (0.5e-15, 13 * PS)
      for c in (case(f"{name}-{ref:g}-above-past", L.check_rel_close, "relative", ref * (1 + rel * UP), ref, rel, "x"),
                case(f"{name}-{ref:g}-above-inside", L.check_rel_close, None, ref * (1 + rel * DOWN), ref, rel, "x"),
                case(f"{name}-{ref:g}-below-past", L.check_rel_close, "relative", ref * (1 - rel * UP), ref, rel, "x"),
                case(f"{name}-{ref:g}-below-inside", L.check_rel_close, None, ref * (1 - rel * DOWN), ref, rel, "x"))],
    case("pF-off-on-fF", L.check_rel_close, "relative", 0.5e-15 + 0.9e-12, 0.5e-15, L.PIN_CAP_KIT_REL, "x"),
    case("expected-zero", L.check_rel_close, "zero", 0.0, 0.0, L.FORMULA_REL, "x"),
    case("at", L.check_rel_close, None, 1.5, 1.0, 0.5, "x"),  # exact in binary: inclusive
    # -- the transparent state's charge, rise and fall each
    case("rise-past", L.check_transparent_state_wins, "rise", 1.1e-16 * DOWN, 2e-16, 1e-16, 1e-16),
    case("rise-at", L.check_transparent_state_wins, "rise", 1.1 * 1e-16, 2e-16, 1e-16, 1e-16),
    case("rise-inside", L.check_transparent_state_wins, None, 1.1e-16 * UP, 2e-16, 1e-16, 1e-16),
    case("fall-past", L.check_transparent_state_wins, "fall", 2e-16, 1.1e-16 * DOWN, 1e-16, 1e-16),
    case("fall-inside", L.check_transparent_state_wins, None, 2e-16, 1.1e-16 * UP, 1e-16, 1e-16),
    case("orders-exchanged", L.check_transparent_state_wins, "rise", 1e-16, 1e-16, 1.25e-16, 1.25e-16),
    # -- planted faults: at least one row caught
    case("none", L.check_caught, "the fault was not caught", 0),
    case("one", L.check_caught, None, L.MIN_CAUGHT_ROWS),
    # -- missed by `times` x the limit: each figure, either sign of error; the signed forms; one row of
    #    many; each row against its own limit (limits exchanged between rows fail)
    *[c for times in MISS_TIMES for sgn, side in ((1, "above"), (-1, "below"))
      for c in (case(f"x{times:g}-{side}-past", L.check_missed_by, "not above", [sgn * times * LIM * DOWN], [LIM],
                     times),
                case(f"x{times:g}-{side}-at", L.check_missed_by, "not above", [sgn * times * LIM], [LIM], times),
                case(f"x{times:g}-{side}-inside", L.check_missed_by, None, [sgn * times * LIM * UP], [LIM], times))],
    *[c for sgn in (1, -1)
      for c in (case(f"signed{sgn:+d}-inside", L.check_missed_by, None, [sgn * LIM * UP], [LIM], 1.0, sgn),
                case(f"signed{sgn:+d}-past", L.check_missed_by, "not above", [sgn * LIM * DOWN], [LIM], 1.0, sgn),
                case(f"signed{sgn:+d}-other-sign", L.check_missed_by, "not above", [-sgn * 3 * LIM], [LIM], 1.0, sgn))],
    *[case(f"one-of-many-{at}-past", L.check_missed_by, f"item [{at}] (row {at})",
           _planted(6, 3 * LIM, LIM * DOWN, at), [LIM] * 6, 1.0, 0, [f"row {k}" for k in range(6)]) for at in (0, 5)],
    case("one-of-many-inside", L.check_missed_by, None, _planted(6, 3 * LIM, LIM * UP, 2), [LIM] * 6, 1.0),
    case("orders-own-limits", L.check_missed_by, None, [3 * PS, 30 * PS], [2 * PS, 20 * PS], 1.0),
    case("orders-limits-exchanged", L.check_missed_by, "item [0]", [3 * PS, 30 * PS], [20 * PS, 2 * PS], 1.0),
    case("limit-zero", L.check_missed_by, "not positive", [3 * PS], [0.0], 1.0),
    case("shapes-differ", L.check_missed_by, "2 errors against 1 limits", [3 * PS, 3 * PS], [LIM], 1.0),
    case("sign-bad", L.check_missed_by, "not -1, 0 or +1", [3 * PS], [LIM], 1.0, 2),
    # -- the wrong clock edge answers late: every point below -100 ps, the largest one decides (both orders)
    case("past", L.check_answers_late, "not below", [-L.WRONG_EDGE_LATE_S * DOWN]),
    case("at", L.check_answers_late, "not below", [-L.WRONG_EDGE_LATE_S]),
    case("inside", L.check_answers_late, None, [-L.WRONG_EDGE_LATE_S * UP]),
    case("early", L.check_answers_late, "not below", [L.WRONG_EDGE_LATE_S * UP]),
    *[case(f"one-of-many-{at}", L.check_answers_late, f"item [{at}] (p{at})",
           _planted(5, -120 * PS, -L.WRONG_EDGE_LATE_S * DOWN, at), [f"p{k}" for k in range(5)]) for at in (0, 4)],
    case("orders-latest-first", L.check_answers_late, "item [1]", [-150 * PS, -99 * PS]),
    case("orders-latest-last", L.check_answers_late, "item [0]", [-99 * PS, -150 * PS]),
    # -- at least 90 % of the timed rows miss: at the fraction, one row short, one over; in either order
    case("past", L.check_missed_fraction, "899 of 1000", FLAGS_899),
    case("at", L.check_missed_fraction, None, _flags(900)),
    case("inside", L.check_missed_fraction, None, _flags(901)),
    case("orders-reversed-past", L.check_missed_fraction, "899 of 1000", FLAGS_899[::-1]),
    case("orders-reversed-at", L.check_missed_fraction, None, _flags(900)[::-1]),
    case("not-a-flag", L.check_missed_fraction, "not True or False", [1.0, 0.5]),
    # -- a SHORTFALLS row against this session: the median's 2 points and a time's 0.5 ps, either side,
    #    either sign of the measured error
    *[c for name, tol, ref in (("median", L.LISTED_MEDIAN_TOL, 0.387), ("time", L.LISTED_ERROR_TOL_S, 8.42 * PS))
      for c in (case(f"{name}-above-past", L.check_listed_near, "apart", ref + tol * UP, ref, tol, name),
                case(f"{name}-above-inside", L.check_listed_near, None, ref + tol * DOWN, ref, tol, name),
                case(f"{name}-below-past", L.check_listed_near, "apart", ref - tol * UP, ref, tol, name),
                case(f"{name}-below-inside", L.check_listed_near, None, ref - tol * DOWN, ref, tol, name),
                case(f"{name}-negative-error", L.check_listed_near, None, ref, -ref, tol, name),
                case(f"{name}-negative-error-past", L.check_listed_near, "apart", ref + tol * UP, -ref, tol, name))],
    case("at", L.check_listed_near, None, 0.5, 0.0, 0.5, "x"),  # exact in binary: inclusive
    # -- STA's figures: max(rel, abs), each term deciding in turn, either side; an absolute figure about 0
    *[c for name, rel, tol, ref, decides in CLOSE_TERMS
      for c in (case(f"{name}-{decides}-above-past", L.check_close, "apart", ref + _allowed(ref, rel, tol) * UP, ref,
                     rel, tol, "x"),
                case(f"{name}-{decides}-above-inside", L.check_close, None, ref + _allowed(ref, rel, tol) * DOWN, ref,
                     rel, tol, "x"),
                case(f"{name}-{decides}-below-past", L.check_close, "apart", ref - _allowed(ref, rel, tol) * UP, ref,
                     rel, tol, "x"),
                case(f"{name}-{decides}-below-inside", L.check_close, None, ref - _allowed(ref, rel, tol) * DOWN, ref,
                     rel, tol, "x"))],
    case("at", L.check_close, None, 1.5, 1.0, 0.0, 0.5, "x"),  # exact in binary: inclusive
    # -- two flops told apart: by tau or by T0 (either of the pair), not when both agree
    case("tau-apart", L.check_told_apart, None, [13 * PS * (1 + L.STA_PRINT_REL * UP), 1e-10], [13 * PS, 1e-10],
         L.STA_PRINT_REL, "tau and T0"),
    case("t0-apart", L.check_told_apart, None, [13 * PS, 1e-10 * (1 - L.STA_PRINT_REL * UP)], [13 * PS, 1e-10],
         L.STA_PRINT_REL, "tau and T0"),
    case("both-inside", L.check_told_apart, "cannot be told apart",
         [13 * PS * (1 + L.STA_PRINT_REL * DOWN), 1e-10 * (1 - L.STA_PRINT_REL * DOWN)], [13 * PS, 1e-10],
         L.STA_PRINT_REL, "tau and T0"),
    case("same", L.check_told_apart, "cannot be told apart", [13 * PS, 1e-10], [13 * PS, 1e-10], L.STA_PRINT_REL, "x"),
    case("shapes-differ", L.check_told_apart, "against", [13 * PS], [13 * PS, 1e-10], L.STA_PRINT_REL, "x"),
    # -- 0 < clock-to-Q < arrival < period: each neighbour pair exchanged, equal, just apart
    case("ordered", L.check_increasing, None, PATH_TIMES, PATH_NAMES),
    case("c2q-arrival-exchanged", L.check_increasing, "clock-to-Q 3e-11 is not below arrival 2e-11",
         [0.0, 30 * PS, 20 * PS, 210 * PS], PATH_NAMES),
    case("arrival-period-exchanged", L.check_increasing, "arrival 2.1e-10 is not below period",
         [0.0, 20 * PS, 210 * PS, 30 * PS], PATH_NAMES),
    case("equal", L.check_increasing, "arrival 3e-11 is not below period", [0.0, 20 * PS, 30 * PS, 30 * PS],
         PATH_NAMES),
    case("zero-slack", L.check_increasing, "0 0 is not below slack", [0.0, 0.0], ("0", "slack")),
    case("negative-slack", L.check_increasing, "is not below slack", [0.0, -JUST * PS], ("0", "slack")),
    case("just-positive-slack", L.check_increasing, None, [0.0, JUST * PS], ("0", "slack")),
    case("names-short", L.check_increasing, "one name each", PATH_TIMES, PATH_NAMES[:3]),
]


@pytest.mark.parametrize("fn,args,kwargs,fails", EDGES)
def test_limit_edges(fn, args, kwargs, fails):
    """Just past fails with a message naming the term; just inside passes (see the module docstring)."""
    if fails is None:
        fn(*args, **kwargs)
        return
    with pytest.raises(AssertionError) as err:
        fn(*args, **kwargs)
    text = str(err.value)
    assert fails in text and "\n" not in text, text


# == removed or garbled inputs ==========================================================================

# One passing call per check; every numeric argument is then replaced in turn.
GOOD = {
    L.check_tau_plausible: ("cdl", [5 * PS, 5.1 * PS]),
    L.check_tau_in_ps: (5 * PS,),
    L.check_fit_residuals: (0.1 * PS, 0.2 * PS, FIT_TAU),
    L.check_run_budget: (50, L.RUNS_PER_EDGE_MAX),
    L.check_median_runs_per_value: ([4.0, 5.0, 6.0],),
    L.check_miss_side: ([0.6, 0.5], VDD, TH, True),
    L.check_miss_tau: (0.9 * FIT_TAU, FIT_TAU),
    L.check_unit_fault_margin: (20.0,),
    L.check_window_ratio: (0.98,),
    L.check_floor_blown_up: (1e-15, 1e-20),
    L.check_vmeta_inside: (0.3475, VDD),
    L.check_loop_gain: (2276.0,),
    L.check_listed_shift: ([LISTED, SHIFT_UP], LISTED),
    L.check_po5_not_below_po10: (PO10 + PS, PO10, 0.0),
    L.check_table_grows: (GRID, (1, 0)),
    L.check_parasitics_slow: ([1.01, 1.03, 1.2],),
    L.check_falls_each_step: ([3 * PS, 2 * PS, 1 * PS], L.SETUP_FALL_MIN_S),
    L.check_departs_from_proportional: (-0.2, 10 * PS, 1.5, 0.1 * PS),
    L.check_width_ratio: ([3 * PS, 2 * PS],),
    L.check_curve_vs_plain: ([0.09 * PS, -0.05 * PS],),
    L.check_tail: (200 * PS,),
    L.check_passing_end: (TARGET, TARGET),
    L.check_same_c2q: (TARGET, TARGET),
    L.check_failing_end: (TARGET, TARGET, 1.0),
    L.check_crossings_moved: ([0.01 * PS] * 4,),
    L.check_tmax_halved: (TARGET, TARGET),
    L.check_reaches_stop: (STOP, STOP),
    L.check_margins: ([0.2, 0.9],),
    L.check_listed_fraction: (0.05, 5.0),
    L.check_rel_close: (1.0, 1.0, L.FORMULA_REL, "x"),
    L.check_transparent_state_wins: (1.25e-16, 1.25e-16, 1e-16, 1e-16),
    L.check_caught: (1,),
    L.check_missed_by: ([3 * PS, -30 * PS], [2 * PS, 20 * PS], L.MARGIN_MAX),
    L.check_answers_late: ([-120 * PS, -130 * PS],),
    L.check_missed_fraction: (_flags(950),),
    L.check_listed_near: (0.387, 0.38688, L.LISTED_MEDIAN_TOL, "median"),
    L.check_close: (20 * PS, 20 * PS, L.FORMULA_REL, L.NEGEDGE_ABS_S, "x"),
    L.check_told_apart: ([13 * PS, 1e-10], [13.1 * PS, 1e-10], L.STA_PRINT_REL, "x"),
    L.check_increasing: (PATH_TIMES, PATH_NAMES),
}
NOT_DATA = (str, tuple)  # a netlist kind, a name, a table's axes: not measured values


def _garbled():
    for fn, args in GOOD.items():
        for k, arg in enumerate(args):
            if isinstance(arg, NOT_DATA):
                continue
            bad = [None, math.nan, "12ps"]
            if isinstance(arg, (list, np.ndarray)):
                one_nan = np.array(arg, dtype=float)
                one_nan.flat[one_nan.size // 2] = math.nan
                bad += [[], one_nan]
            for b in bad:
                label = "one-nan" if isinstance(b, np.ndarray) else repr(b)
                yield pytest.param(fn, k, b, id=f"{fn.__name__[6:]}-arg{k}-{label}")


@pytest.mark.parametrize("fn,good", GOOD.items(), ids=[f.__name__[6:] for f in GOOD])
def test_good_inputs_pass(fn, good):
    """The base of every garbled case passes as it is: what fails below fails for the garbled argument."""
    fn(*good)


@pytest.mark.parametrize("fn,k,bad", list(_garbled()))
def test_garbled_input_fails_with_one_line(fn, k, bad):
    """None (a removed value), NaN, a string, an empty series or one NaN among numbers: an
    AssertionError whose one line starts with the caller's `where` and says what is not a number."""
    args = list(GOOD[fn])
    args[k] = bad
    with pytest.raises(AssertionError) as err:
        fn(*args, where="W")
    text = str(err.value)
    assert text.startswith("W: ") and "\n" not in text, text
    assert any(s in text for s in ("not a number", "not a finite number", "empty", "not a series",
                                   "does not capture", "not True or False")), text


def test_unknown_netlist_kind_is_named():
    with pytest.raises(AssertionError, match="no tau range for netlist kind 'nokind'"):
        L.check_tau_plausible("nokind", [5 * PS])


# == the bounds are the ones the simulated tests held =================================================

def test_bounds_are_the_moved_ones():
    """Each bound as the simulated test held it inline before it moved to tests/limits.py, in SI."""
    assert L.TAU_RANGE_S == {"cdl": (3e-12, 8e-12), "pex": (8e-12, 20e-12)}
    assert L.TAU_PS_RANGE_S == (1e-12, 50e-12)
    assert (L.FIT_RMS_MAX_TAU, L.FIT_MAX_ABS_TAU) == (0.03, 0.06)
    assert (L.RUNS_PER_EDGE_MAX, L.RUNS_PER_POINT_MAX, L.RUNS_PER_VALUE_MEDIAN_MAX) == (100, 150, 5.0)
    assert (L.RAIL_OVERSHOOT_FRAC, L.MISS_TAU_RATIO_RANGE, L.WINDOW_RATIO_RANGE) == (0.05, (0.5, 1.5), (0.5, 2.0))
    assert (L.UNIT_FAULT_MARGIN_MIN, L.TMAX_FAULT_FLOOR_FACTOR) == (10.0, 100.0)
    assert (L.VMETA_FRAC_RANGE, L.LOOP_GAIN_MIN, L.LISTED_TIME_TOL_S) == ((0.3, 0.7), 100.0, 0.1e-12)
    assert (L.PO5_BELOW_PO10_SLACK_S, L.LIBERTY_ROUNDING_S) == (config.SEARCH_RESOLUTION_S, 1e-15)
    assert (L.PEX_OVER_CDL_MIN, L.PEX_OVER_CDL_MEDIAN_MIN) == (1.0, 1.02)
    assert L.SETUP_FALL_MIN_S == 2 * config.SEARCH_RESOLUTION_S
    assert (L.SETUP_SLOPE_MAX, L.INTERCEPT_FRAC_MIN, L.LINE_RMS_MAX_S, L.WIDTH_RATIO_MAX) == (-0.05, 1.0, 0.5e-12, 2.0)
    assert (L.CURVE_VS_PLAIN_MAX_S, L.CROSSING_MOVE_MAX_S, L.MIN_CROSSINGS) == (0.2 * PS, 0.05 * PS, 4)
    assert L.LONG_TAIL_S == TAIL_S["search"] == 220 * PS
    assert (L.SHORT_C2Q_TOL_S, L.TMAX_HALVED_C2Q_MAX_S, L.STOP_TIME_REL) == (0.01 * PS, 0.05 * PS, 1e-9)
    assert (L.MARGIN_MAX, L.LISTED_FRACTION_TOL) == (1.0, 0.01)
    assert (L.PIN_CAP_KIT_REL, L.READ_BACK_REL, L.FORMULA_REL, L.MARGIN_RECOMPUTE_REL) == (0.05, 1e-5, 1e-6, 1e-6)
    assert L.TRANSPARENT_CAP_RATIO_MIN == 1.1
    # the fault tests' catches (tests/sim/verify_faults.py, test_verify.py, test_faults_*_session.py)
    assert (L.MIN_CAUGHT_ROWS, L.UNIT_NS_FAULT_TIMES, L.WRONG_EDGE_CONSTRAINT_TIMES) == (1, 100.0, 50.0)
    assert (L.WRONG_EDGE_LATE_S, L.MISSED_FRACTION_MIN) == (100e-12, 0.9)
    # the gate session's SHORTFALLS rows (tests/sim/test_gate_session.py)
    assert (L.LISTED_MEDIAN_TOL, L.LISTED_ERROR_TOL_S) == (0.02, 0.5e-12)
    # the downstream check (tests/tools/): held as before, except two the same reading holds tighter
    # elsewhere: the script's tau and T0 against liberty-parser's (1e-6 in test_downstream.py, 1e-9 in
    # test_sync_negedge_synthetic.py: now STA_PRINT_REL in both) and the Liberty's tau and T0 against the
    # fit's (1e-4: now READ_BACK_REL, six digits' rounding)
    assert (L.STA_PRINT_REL, L.NEGEDGE_ABS_S, L.CLK_ARRIVAL_ABS_S, L.LN_MTBF_ABS) == (1e-9, 1e-16, 1e-18, 1e-6)


def test_pytest_approx_would_not_hold_these_bounds():
    """Why check_rel_close exists: pytest.approx with rel alone keeps an absolute 1e-12 of its own, so a pin
    capacitance 0.9 pF off, or a 13 ps tau 0.9 ps off, would pass it; tests/conftest.py takes that default
    away for every test (asserted here), and check_rel_close fails both."""
    assert 0.5e-15 + 0.9e-12 != pytest.approx(0.5e-15, rel=L.PIN_CAP_KIT_REL)
    assert 13.9 * PS != pytest.approx(13 * PS, rel=L.READ_BACK_REL)
    for value, ref, rel in ((0.5e-15 + 0.9e-12, 0.5e-15, L.PIN_CAP_KIT_REL), (13.9 * PS, 13 * PS, L.READ_BACK_REL)):
        with pytest.raises(AssertionError, match="relative"):
            L.check_rel_close(value, ref, rel, "x")

"""The metastability fits at the edges of their limits, on synthetic curves (no ngspice).

Method B (procedures/meta_cell.py: walk_toward, fit_walk) and Method A (procedures/meta_pair.py:
fit_window_v, fit_sign) share fit.select_log_regime and fit.fit_log. Every curve here is
c2q = t_und + tau * ln(d_und / d), exactly log-linear, so a fit over the right points gives tau back
to rounding and a wrong choice of points shows in the points the fit reports it used. Each limit gets a
case just past it that must change the outcome and one just inside that must not:

* META_FIT_SLOPE_TOL: one walk step whose local slope leaves tau0 by (1 +/- JUST) times the tolerance,
  above and below tau0;
* META_FIT_MIN_POINTS: 6 points fit, 5 raise, in each place the count is checked;
* META_FIT_EXCESS_TAU: the first point kept is the first at least 6 tau0 above the undisturbed value;
* META_FIT_FLOOR_FACTOR: Method B's walk stops, and Method A's window ends, 16 floors from dt_meta / Vmeta;
* META_A_SMALL_SIGNAL_FRAC: Method A's window starts where |gain * dV| reaches 2 % of VDD.

Garbled input (NaN, infinity, a negative offset) must raise with a message naming the point, never fit.
"""
from __future__ import annotations

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ensettle import config
from ensettle.fit import FitError, fit_log, select_log_regime
from ensettle.procedures.meta_cell import MetaError, Walk, fit_walk, walk_offsets, walk_toward
from ensettle.procedures.meta_pair import PairError, PairSpec, SignSweep, fit_sign, fit_window_v, order_sign

JUST = 1e-3  # "just": a thousandth of the limit
TAU = 4.98e-12  # plain DFFHQNx1's Method B tau (README), any positive value would do
T_UND = 32.5e-12  # undisturbed clock-to-Q (the plain netlist's, D rising)
TOL = config.META_FIT_SLOPE_TOL
MIN = config.META_FIT_MIN_POINTS
LN_STEP = math.log(10) / config.META_FIT_PER_DECADE  # ln d between two walk points
N_WALK = 16
FIRST = 2  # the curves below put the excess threshold between walk points 1 and 2


def curve(d, tau=TAU):
    """c2q = t_und + tau ln(d_und / d), d_und chosen so that points FIRST.. are >= 6 tau above t_und."""
    d = np.asarray(d, dtype=float)
    d_und = math.exp(config.META_FIT_EXCESS_TAU) * math.sqrt(walk_offsets()[FIRST - 1] * walk_offsets()[FIRST])
    return T_UND + tau * np.log(d_und / d)


def planted_walk(step: int, deviation: float, n: int = N_WALK) -> Walk:
    """A walk of n grid points whose step `step` (point step -> step + 1) has local slope
    tau * (1 + deviation); every other step has slope tau."""
    d = np.asarray(walk_offsets()[:n])
    c = curve(d)
    c[step + 1:] += deviation * TAU * LN_STEP
    return Walk(tuple(d), tuple(c), "floor", d[-1] * 10 ** (-1 / config.META_FIT_PER_DECADE), None)


def test_the_figures_these_edges_are_drawn_at():
    """The limits the cases below sit just past and just inside, as config states them with their
    measured reasons; a change to one is a change to its gate, made here on purpose."""
    assert (TOL, MIN, config.META_FIT_EXCESS_TAU, config.META_FIT_FLOOR_FACTOR) == (0.10, 6, 6.0, 16)
    assert config.META_A_SMALL_SIGNAL_FRAC == 0.02 and config.META_FIT_PER_DECADE == 4
    assert config.WINDOW_LN_TOL == math.log(1.25) and config.HELDOUT_MIN_RUNS == 5


# -- META_FIT_SLOPE_TOL --------------------------------------------------------------------------------
STEP = 9  # a step well inside the run: tau0 (the median slope) stays tau


@pytest.mark.parametrize("sign", [+1, -1], ids=["steeper", "flatter"])
def test_a_step_just_past_the_slope_tolerance_ends_the_fit_range(sign):
    """The step STEP -> STEP + 1 leaves tau0 by (1 + JUST) * META_FIT_SLOPE_TOL: the run ends at point
    STEP, the fit uses points FIRST..STEP only and gives tau back exactly (the points after the step
    are shifted, their inclusion would move tau)."""
    w = planted_walk(STEP, sign * TOL * (1 + JUST))
    sel, fit = fit_walk(w, T_UND)
    assert sel.tau0_s == pytest.approx(TAU, rel=1e-9, abs=0)
    assert (sel.first, sel.last, sel.lower_stop) == (FIRST, STEP, "slope")
    assert fit.d_s == w.d_s[FIRST:STEP + 1]
    assert fit.tau_s == pytest.approx(TAU, rel=1e-9, abs=0)


@pytest.mark.parametrize("sign", [+1, -1], ids=["steeper", "flatter"])
def test_a_step_just_inside_the_slope_tolerance_keeps_the_walk_going(sign):
    """(1 - JUST) * META_FIT_SLOPE_TOL: the step stays in, the run reaches the walk's end, and the fit's
    tau is the least-squares slope over every point from FIRST, pulled toward the planted step."""
    w = planted_walk(STEP, sign * TOL * (1 - JUST))
    sel, fit = fit_walk(w, T_UND)
    assert (sel.first, sel.last, sel.lower_stop) == (FIRST, N_WALK - 1, "end")
    assert fit.d_s == w.d_s[FIRST:]
    ln_d, c = np.log(w.d_s[FIRST:]), np.asarray(w.c2q_s[FIRST:])
    assert fit.tau_s == pytest.approx(-np.polyfit(ln_d, c, 1)[0], rel=1e-9, abs=0)
    assert sign * (fit.tau_s - TAU) > 0.001 * TAU  # the step is in the fit


# -- META_FIT_EXCESS_TAU -------------------------------------------------------------------------------
@pytest.mark.parametrize("side, first", [("above", 3), ("below", 4)])
def test_the_fit_starts_at_the_first_point_six_tau_above_the_undisturbed_value(side, first):
    """c2q_ref is put so that the threshold c2q_ref + 6 tau0 lies JUST * tau below point 3 (point 3 is
    the first kept) or JUST * tau above it (point 4 is)."""
    w = planted_walk(STEP, 0.0)
    shift = JUST * TAU if side == "above" else -JUST * TAU
    ref = w.c2q_s[3] - config.META_FIT_EXCESS_TAU * TAU - shift
    sel, fit = fit_walk(w, ref)
    assert sel.first == first and fit.d_s == w.d_s[first:]
    assert fit.tau_s == pytest.approx(TAU, rel=1e-9, abs=0)


# -- META_FIT_MIN_POINTS: 6 fit, 5 raise, wherever the count is checked ---------------------------
def _fit_log(n):
    """fit_log itself, on n walk points from FIRST."""
    d = np.asarray(walk_offsets()[FIRST:FIRST + n])
    return fit_log(d, curve(d), MIN), d


def _short_walk(n):
    """A walk of n points in all (the reference far below: every point is past the excess)."""
    d = np.asarray(walk_offsets()[:n])
    return fit_walk(Walk(tuple(d), tuple(curve(d)), "floor", 0.0, None), -1.0)[1], d


def _broken_run(n):
    """A long walk whose slope breaks (30 % steeper) after n points from FIRST."""
    w = planted_walk(FIRST + n - 1, 3 * TOL)
    return fit_walk(w, T_UND)[1], np.asarray(w.d_s[FIRST:FIRST + n])


MIN_POINT_PLACES = [
    (_fit_log, r"^5 points, the fit needs at least 6$"),
    (_short_walk, r"^the walk has 5 points, the fit needs at least 6$"),
    (_broken_run, rf"^the log-linear run holds 5 points \(indices {FIRST}\.\.{FIRST + 4}\), "
                  r"the fit needs at least 6$"),
]


@pytest.mark.parametrize("place, message", MIN_POINT_PLACES, ids=["fit_log", "walk", "log-linear run"])
@pytest.mark.parametrize("n", [6, 5])
def test_six_points_fit_and_five_raise_naming_the_count(place, message, n):
    """META_FIT_MIN_POINTS = 6 in each of Method B's checks: 6 points are fitted (tau back exactly,
    over exactly those points), 5 raise a FitError that names 5 and 6."""
    assert MIN == 6
    if n == 6:
        fit, d = place(n)
        assert fit.d_s == tuple(d) and fit.n_points == 6 and fit.tau_s == pytest.approx(TAU, rel=1e-9, abs=0)
    else:
        with pytest.raises(FitError, match=message):
            place(n)


# -- Method A: the fit window and its own count -------------------------------------------------
VDD = config.TT.vdd_v
GAIN = 2270.0  # the plain netlist's loop gain (config.META_A_SMALL_SIGNAL_FRAC's note)
FLOOR_V = 1e-9
HI_V = config.META_A_SMALL_SIGNAL_FRAC * VDD / GAIN  # 6.17e-6 V
LO_V = config.META_FIT_FLOOR_FACTOR * FLOOR_V  # 1.6e-8 V
T_A_A = 20e-12  # settling time at |dV| = 1 V on the synthetic curve


def settle(dv):
    return T_A_A - TAU * np.log(np.asarray(dv, dtype=float))


def sign_sweep(dv_settled, up=True) -> SignSweep:
    """A sign whose settled points are dv_settled (decreasing), on the exact curve, then the floor
    point (its ordering break) at FLOOR_V."""
    dv = [*dv_settled, FLOOR_V]
    t = [*settle(dv_settled), float(settle([FLOOR_V])[0]) - 1e-12]
    return SignSweep(up, dv_v=dv, settle_s=t, status=["settled"] * len(dv_settled) + ["ordering"],
                     tmax_s=[config.TMAX_META_S] * len(dv), stop="ordering", floor_v=FLOOR_V)


def test_the_window_ends_are_the_configured_figures():
    s = sign_sweep([1e-6])
    assert fit_window_v(s, GAIN, VDD) == (HI_V, LO_V)
    assert fit_window_v(s, -GAIN, VDD) == (HI_V, LO_V)  # |gain|
    with pytest.raises(FitError, match=r"^Method A, sign down: no floor recorded$"):
        fit_window_v(SignSweep(False), GAIN, VDD)


INNER = list(np.geomspace(2e-6, 5e-8, 6))  # six points well inside the window


@pytest.mark.parametrize("end", ["small-signal", "floor"])
def test_a_point_just_inside_each_end_is_used_and_just_outside_is_not(end):
    """On the exact curve every point has the same local slope, so only the window can leave a point
    out. Just outside: |dV| = HI_V (1 + JUST) (large-signal) or LO_V (1 - JUST) (too near the floor);
    just inside: HI_V (1 - JUST), LO_V (1 + JUST). The fit uses the inner six and the inside point, and
    the selection's indices name them in the sign's settled points."""
    edge = HI_V if end == "small-signal" else LO_V
    out_v, in_v = (edge * (1 + JUST), edge * (1 - JUST)) if end == "small-signal" else (edge * (1 - JUST),
                                                                                           edge * (1 + JUST))
    pts = [out_v, in_v, *INNER] if end == "small-signal" else [*INNER, in_v, out_v]
    sf = fit_sign(sign_sweep(pts), GAIN, VDD)
    used = sorted(sf.fit.d_s, reverse=True)
    assert used == sorted([in_v, *INNER], reverse=True)
    assert out_v not in sf.fit.d_s
    assert (sf.selection.first, sf.selection.last) == ((1, 7) if end == "small-signal" else (0, 6))
    assert sf.tau_s == pytest.approx(TAU, rel=1e-9, abs=0)


@pytest.mark.parametrize("n", [6, 5])
def test_method_a_fits_six_points_in_its_window_and_names_five(n):
    """Six settled points inside the window fit; five raise, naming the count and the window. Points
    outside it (a large-signal one above, one beside the floor below) do not count."""
    s = sign_sweep([HI_V * 1.5, *INNER[:n], LO_V * 0.5], up=False)
    if n == 6:
        sf = fit_sign(s, GAIN, VDD)
        assert list(sf.fit.d_s) == INNER and sf.tau_s == pytest.approx(TAU, rel=1e-9, abs=0)
        assert (sf.selection.first, sf.selection.last) == (1, 6)
    else:
        msg = (f"Method A, sign down: 5 settled points with |dV| in [{LO_V:.2e}, {HI_V:.2e}] V, "
               "the fit needs at least 6")
        with pytest.raises(FitError, match=f"^{re.escape(msg)}$"):
            fit_sign(s, GAIN, VDD)


@pytest.mark.parametrize("sign", [+1, -1], ids=["steeper", "flatter"])
@pytest.mark.parametrize("side", ["past", "inside"])
def test_method_a_cuts_its_run_at_the_same_slope_tolerance(sign, side):
    """Method A's window is cut by select_log_regime too (no excess criterion): eight in-window points,
    the step from the seventh to the eighth off tau by (1 +/- JUST) * META_FIT_SLOPE_TOL. Past: the run
    ends at the seventh and tau comes back exactly; inside: all eight are fitted."""
    pts = list(np.geomspace(5e-6, 2e-8, 8))
    s = sign_sweep(pts)
    dev = sign * TOL * (1 + JUST if side == "past" else 1 - JUST)
    s.settle_s[7] += dev * TAU * math.log(pts[6] / pts[7])
    sf = fit_sign(s, GAIN, VDD)
    if side == "past":
        assert (sf.selection.last, sf.selection.lower_stop) == (6, "slope")
        assert list(sf.fit.d_s) == pts[:7] and sf.tau_s == pytest.approx(TAU, rel=1e-9, abs=0)
    else:
        assert (sf.selection.last, sf.selection.lower_stop) == (7, "end")
        assert list(sf.fit.d_s) == pts and sign * (sf.tau_s - TAU) > 0


# -- Method B's walk: the floor factor, and garbled probes --------------------------------------------
def evaluator(values=None):
    """evaluate(x, tmax) -> (clock-to-Q, captured, tmax) on the exact curve with dt_meta = 0 (so x is
    the offset itself); `values` maps a grid index to a planted clock-to-Q."""
    grid = walk_offsets()

    def evaluate(x, tmax):
        k = grid.index(x)
        return (values or {}).get(k, float(curve([x])[0])), True, tmax
    return evaluate


@pytest.mark.parametrize("side", ["past", "inside"])
def test_the_walk_stops_sixteen_floors_from_dt_meta(side):
    """Floor put so that grid point 10 lies just under META_FIT_FLOOR_FACTOR floors from dt_meta (past
    the limit: point 10 is the stop and is not measured) or just over it (inside: point 10 is the
    walk's last point, and point 11 the stop)."""
    g = walk_offsets()
    f = config.META_FIT_FLOOR_FACTOR
    floor = g[10] / f * (1 + JUST if side == "past" else 1 - JUST)
    w = walk_toward(evaluator(), 0.0, floor, config.TMAX_META_S)
    last = 9 if side == "past" else 10
    assert w.stop == "floor" and w.d_s == tuple(g[:last + 1]) and w.stop_d_s == g[last + 1]
    assert w.c2q_s == tuple(curve(g[:last + 1]))


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_garbled_probe_in_the_walk_raises_naming_its_offset(bad):
    """NaN compares false with the last kept value, so without a check it would be kept as a point."""
    g = walk_offsets()
    with pytest.raises(MetaError, match=rf"^walk probe at \|dt - dt_meta\| = {g[4]:.3e} s captured "
                                        rf"with clock-to-Q {re.escape(repr(bad))}$"):
        walk_toward(evaluator({4: bad}), 0.0, 1e-22, config.TMAX_META_S)


@pytest.mark.parametrize("where", ["d", "c2q"])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e-17])
def test_a_garbled_walk_point_raises_in_the_selection_and_the_fit(where, bad):
    """A walk (or Method A's window) with one garbled point: select_log_regime and fit_log name it."""
    if where == "c2q" and bad < 0:
        bad = float("-inf")
    d = list(walk_offsets()[:10])
    c = list(curve(d))
    (d if where == "d" else c)[7] = bad
    pat = (rf"point 7 \(offset {re.escape(repr(float(d[7])))}, clock-to-Q {re.escape(repr(float(c[7])))}\): "
           "every offset must be positive and every clock-to-Q finite$")
    with pytest.raises(FitError, match="^walk " + pat):
        select_log_regime(d, c, -1.0, config.META_FIT_EXCESS_TAU, TOL, MIN)
    with pytest.raises(FitError, match="^" + pat):
        fit_log(d, c, MIN)


def test_a_walk_with_unequal_lengths_is_refused():
    with pytest.raises(FitError, match=r"^the walk has 7 offsets and 6 clock-to-Q values$"):
        select_log_regime(walk_offsets()[:7], curve(walk_offsets()[:6]), -1.0, 6.0, TOL, MIN)


def test_a_garbled_figure_in_a_method_a_point_raises_not_a_floor():
    """A NaN settling time would read as 'unresolved' and end the sign as its floor: it must raise."""
    bench = SimpleNamespace(spec=PairSpec("DFFHQNx1_ASAP7_75t_R"), hi_v=0.9 * VDD, lo_v=0.1 * VDD)
    good = {"t_up": 30e-12, "t_down": -1.0, "t_end": config.META_A_TSTOP_S, "node_0": 0.36, "node_end": VDD,
            "tmax": config.TMAX_META_S}
    s = order_sign(bench, True, [1e-5, 1e-6], [good, {**good, "t_up": 40e-12}])
    assert s.status == ["settled", "settled"] and s.floor_v is None
    with pytest.raises(PairError, match=r"^a Method A point printed non-finite t_up = nan$"):
        order_sign(bench, True, [1e-5, 1e-6], [good, {**good, "t_up": float("nan")}])
    with pytest.raises(PairError, match=r"^a Method A point printed non-finite node_0 = inf, node_end = nan$"):
        order_sign(bench, True, [1e-5], [{**good, "node_0": float("inf"), "node_end": float("nan")}])

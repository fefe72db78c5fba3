"""Every max, argmax and worst value of the metastability results and their checks, on unequal inputs in
both orders, and the T0 window gate at its edges (no ngspice).

* MetaResult.worse (Method B: the D edge with the larger tau) and PairResult.worse (Method A: the sign
  with the larger tau): each side the larger, a tie, each in both insertion orders. In our data D rise
  is always the larger, so 'always take D rise' or a min taken for the max must fail here. A tie is
  decided by the larger intercept (larger T0: the shorter MTBF), whatever the order.
* The T0 window gate (verify_meta.window_figures -> TauCheck.window_margin against WINDOW_LN_TOL): the
  predicted window just too large and just too small, by scaling T0 and by one held-out offset among
  passing ones, that offset first and last.
* verify_heldout's worst clock-to-Q point (verify_meta.worst_heldout): the largest DELAY_TOL margin,
  which is not the largest error when the references differ, in both orders; one point just past each
  of DELAY_TOL's two terms among passing points.
* Garbled or removed input to the checks (held-out runs, the Liberty's tau and T0, a D edge) fails with
  a one-line message naming what is wrong, never a pass or a slope over fewer runs.
"""
from __future__ import annotations

import dataclasses
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ensettle import config
from ensettle.checks import verify_meta as vm
from ensettle.checks import verify_pair
from ensettle.checks.verify_meta import (TAU_CHECK_EXPONENTS, HeldoutCheck, TauCheck, VerifyMetaError, check_window,
                                         heldout_offsets, heldout_runs, verify_heldout, verify_tau, window_figures,
                                         worst_heldout)
from ensettle.checks.verify_pair import PairShot, VerifyPairError, verify_tau_a
from ensettle.fit import LogFit, Selection
from ensettle.procedures.meta_cell import (EdgeFailure, EdgeResult, MetaError, MetaResult, MetaSpec, Walk,
                                           check_floor, walk_offsets)
from ensettle.procedures.meta_pair import PairResult, PairSpec, SignFit, SignSweep
from ensettle.search import SearchResult
from ensettle.sim.session import SessionTally

JUST = 1e-3  # "just": a thousandth of the limit
CELL = "DFFHQNx1_ASAP7_75t_R"
KIND = "cdl"
SMALL, LARGE = 4.98e-12, 5.31e-12  # two taus 7 % apart (plain DFFHQNx1's D rise and a larger one)
T_A = -103e-12  # intercept: c2q = t_a - tau ln d is ~80 ps at d = 1e-16 s
WLT = config.WINDOW_LN_TOL


def slugs(cases) -> list[str]:
    """Test ids without spaces or commas."""
    return [re.sub(r"[^\w]+", "-", k).strip("-") for k in cases]


# -- MetaResult.worse ---------------------------------------------------------------------------------
def exact_fit(d, tau: float, t_a: float) -> LogFit:
    """The fit of an exact log curve, tau and t_a as given to the last bit (fit_log's rounding would
    break a tie by chance)."""
    c = tuple(float(v) for v in t_a - tau * np.log(d))
    return LogFit(tau, t_a, 0.0, tuple(float(v) for v in d), c, (0.0,) * len(c))


def edge(d_rising: bool, tau: float, t_a: float = T_A) -> EdgeResult:
    """A fitted D edge (Method B) on an exact log curve."""
    fit = exact_fit(walk_offsets()[8:16], tau, t_a)
    d, c = fit.d_s, fit.c2q_s
    search = SearchResult(boundary_s=5e-12, pass_x_s=5e-12, fail_x_s=5e-12, probes=[], tmax_s=config.TMAX_META_S,
                          stop_reason="ordering", floor_s=1e-20)
    return EdgeResult(cell=CELL, kind=KIND, spec=MetaSpec(CELL, d_rising), c2q_ref_s=32.5e-12, coarse=search,
                      search=search, floor_check=check_floor(search), walk=Walk(d, c, "floor", d[-1] / 2, None),
                      selection=Selection(0, 7, tau, "end"), fit=fit,
                      runs=40, cpu_s=30.0)


# (rise tau, rise t_a, fall tau, fall t_a, the worse edge)
EDGE_CASES = {
    "fall larger": (SMALL, T_A, LARGE, T_A, "fall"),
    "rise larger": (LARGE, T_A, SMALL, T_A, "rise"),
    "tie, fall wider window": (SMALL, T_A, SMALL, T_A + 1e-12, "fall"),
    "tie, rise wider window": (SMALL, T_A + 1e-12, SMALL, T_A, "rise"),
}


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")], ids=["rise-first", "fall-first"])
@pytest.mark.parametrize("case", EDGE_CASES, ids=slugs(EDGE_CASES))
def test_method_b_writes_the_edge_with_the_larger_tau_in_either_order(case, order):
    """The written tau, T0 and note are the worse edge's, whichever edge the result holds first; on
    equal tau the one with the larger T0 (2 exp(t_a / tau): the wider window)."""
    tr, ar, tf, af, want = EDGE_CASES[case]
    edges = {"rise": edge(True, tr, ar), "fall": edge(False, tf, af)}
    m = MetaResult(CELL, KIND, {k: edges[k] for k in order})
    w = edges[want]
    assert m.worse is w and m.worse.edge == want
    assert m.tau_s == pytest.approx(max(tr, tf), rel=1e-9, abs=0)
    assert m.t0_s == pytest.approx(2 * math.exp((ar if want == "rise" else af) / m.tau_s), rel=1e-6, abs=0)
    assert f"D {want} (larger tau of both D edges)" in m.meta_note
    cell = SimpleNamespace()
    m.apply_to(cell)
    assert (cell.tau_s, cell.t0_s, cell.meta_note) == (w.tau_s, w.t0_s, m.meta_note)
    other = "fall" if want == "rise" else "rise"
    assert m.summary().set_index("d_edge")["worse"].to_dict() == {want: True, other: False}


@pytest.mark.parametrize("failed", ["rise", "fall"])
def test_method_b_writes_no_tau_when_one_edge_failed_or_is_missing(failed):
    """The remaining edge's tau alone could be the smaller one: no worse edge, a MetaError naming the
    failed (or missing) edge and the tau fitted alone, in either order."""
    other = "fall" if failed == "rise" else "rise"
    kept = edge(other == "rise", SMALL)
    gone = EdgeFailure(CELL, KIND, failed, "FitError: the walk has 5 points, the fit needs at least 6", None, 30, 20.0)
    for edges, why in (({failed: gone, other: kept}, "FitError: the walk has 5 points, the fit needs at least 6"),
                       ({other: kept, failed: gone}, "FitError: the walk has 5 points, the fit needs at least 6"),
                       ({other: kept}, "not measured")):
        m = MetaResult(CELL, KIND, edges)
        msg = (f"{CELL} {KIND}: Method B, {KIND} netlist: no tau written; D {failed}: {why} "
               f"(fitted alone, not written: D {other} tau 4.980 ps)")
        with pytest.raises(MetaError, match=f"^{re.escape(msg)}$"):
            m.worse  # noqa: B018


# -- PairResult.worse ---------------------------------------------------------------------------------
def sign_fit(up: bool, tau: float, t_a: float = 20e-12) -> SignFit:
    fit = exact_fit(np.geomspace(5e-6, 2e-8, 8), tau, t_a)
    return SignFit(SignSweep(up, stop="ordering", floor_v=1e-9), Selection(0, 7, tau, "end"), fit)


# (up tau, up t_a, down tau, down t_a, the worse sign)
SIGN_CASES = {
    "up larger": (LARGE, 20e-12, SMALL, 20e-12, "up"),
    "down larger": (SMALL, 20e-12, LARGE, 20e-12, "down"),
    "tie, up settles later": (SMALL, 21e-12, SMALL, 20e-12, "up"),
    "tie, down settles later": (SMALL, 20e-12, SMALL, 21e-12, "down"),
}


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")], ids=["up-first", "down-first"])
@pytest.mark.parametrize("case", SIGN_CASES, ids=slugs(SIGN_CASES))
def test_method_a_writes_the_sign_with_the_larger_tau_in_either_order(case, order):
    """PairResult.worse and its note (which `ensettle verify` reads to pick the sign to check): the sign
    with the larger tau, on a tie the one that settles later at every offset. On DFFHQNx1 sign up is
    D fall (cells: pushing the keeper node up stores a 0)."""
    tu, au, td, ad, want = SIGN_CASES[case]
    fits = {"up": sign_fit(True, tu, au), "down": sign_fit(False, td, ad)}
    search = SearchResult(boundary_s=0.3475, pass_x_s=0.3475, fail_x_s=0.3475, probes=[],
                          tmax_s=config.TMAX_META_S, stop_reason="ordering", floor_s=1e-18)
    r = PairResult(CELL, KIND, PairSpec(CELL), None, search, None, {k: fits[k] for k in order}, SessionTally(),
                   SessionTally())
    assert r.worse is fits[want] and r.worse.sweep.sign == want
    assert r.tau_s == pytest.approx(max(tu, td), rel=1e-9, abs=0)
    d_edge = {"up": "fall", "down": "rise"}[want]
    assert r.d_edge(want) == d_edge
    assert f"sign {want} (D {d_edge}; larger tau of both signs)" in r.note


# -- the T0 window gate ---------------------------------------------------------------------------------
DS = [10.0 ** e for e in TAU_CHECK_EXPONENTS]
T0_TRUE = 2 * math.exp(T_A / SMALL)


def runs(shifts_tau) -> list[float]:
    """Held-out clock-to-Q at DS: the exact curve (tau SMALL, T0 T0_TRUE) moved by shifts (in tau)."""
    return [T_A - SMALL * math.log(d) + s * SMALL for d, s in zip(DS, shifts_tau)]


def tau_check(c2q, t0_lib: float = T0_TRUE) -> TauCheck:
    tau_ho, t0_ho, err = window_figures(DS, c2q, SMALL, t0_lib, "test")
    return TauCheck(CELL, KIND, True, SMALL, t0_lib, tau_ho, t0_ho, err, tuple(DS), tuple(c2q), 5, 0.0)


def test_window_figures_give_back_the_curve_they_were_made_from():
    """Exact runs: the slope is tau, the T0 the runs show is T0, the window error is 0. Shifts of zero
    mean leave the T0 the runs show unchanged (it comes from the mean intercept)."""
    c = tau_check(runs([0.0] * 5))
    assert c.tau_heldout_s == pytest.approx(SMALL, rel=1e-9, abs=0)
    assert c.t0_heldout_s == pytest.approx(T0_TRUE, rel=1e-9, abs=0)
    assert c.window_ln_err == pytest.approx(0.0, abs=1e-9) and c.window_margin < 1e-6
    assert tau_check(runs([0.1, -0.05, 0.02, -0.12, 0.05])).t0_heldout_s == pytest.approx(T0_TRUE, rel=1e-9, abs=0)


@pytest.mark.parametrize("side", [+1, -1], ids=["predicted-window-too-large", "predicted-window-too-small"])
@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_t0_window_gate_edges_each_side(side, past):
    """The Liberty's T0 off the runs' by a factor exp(+/- WINDOW_LN_TOL (1 +/- JUST)): the predicted window
    is that factor too large or too small at every offset; the gate fails just past and passes just
    inside, on each side."""
    f = WLT * (1 + JUST if past else 1 - JUST)
    c = tau_check(runs([0.0] * 5), T0_TRUE * math.exp(side * f))
    assert c.window_ln_err == pytest.approx(f, rel=1e-9, abs=0)
    assert (c.window_margin > 1.0) is past


@pytest.mark.parametrize("position", [0, 4], ids=["worst-first", "worst-last"])
@pytest.mark.parametrize("side", [+1, -1], ids=["too-large", "too-small"])
@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_one_held_out_offset_decides_the_window_gate_in_either_place(position, side, past):
    """Four offsets well inside (0.2-0.6 of the limit, both signs) and one planted just past or just
    inside the limit, first or last: the worst error over the offsets is the planted one's (a min, a
    first or a last value would not be), and it alone decides the verdict. Measured c2q below the
    prediction is a predicted window too large."""
    f = WLT * (1 + JUST if past else 1 - JUST)
    shifts = [0.6 * WLT, -0.4 * WLT, 0.2 * WLT, -0.5 * WLT, 0.3 * WLT]
    shifts[position] = -side * f
    c = tau_check(runs(shifts))
    assert c.window_ln_err == pytest.approx(f, rel=1e-9, abs=0)
    assert (c.window_margin > 1.0) is past
    # the same runs handed over in the other order: the same worst error
    assert window_figures(DS[::-1], runs(shifts)[::-1], SMALL, T0_TRUE, "test")[2] == pytest.approx(f, rel=1e-9, abs=0)


# -- verify_heldout's worst clock-to-Q point ---------------------------------------------------------------
# (measured, predicted - measured): margins 4/5 = 0.8 (largest error), 3/2 = 1.5 (largest margin),
# 2.5/3 = 0.83, 0.5/2 = 0.25 (smallest)
HELDOUT = [(100e-12, 4e-12), (20e-12, 3e-12), (60e-12, -2.5e-12), (30e-12, 0.5e-12)]


@pytest.mark.parametrize("worst_at", [0, 3], ids=["worst-first", "worst-last"])
def test_the_worst_held_out_point_is_the_largest_margin_in_either_order(worst_at):
    """The point with the largest margin (1.5: 3 ps on 20 ps, where 2 ps governs), not the largest
    error (4 ps on 100 ps, margin 0.8) nor the smallest margin, wherever it stands."""
    rest = [HELDOUT[0], HELDOUT[2], HELDOUT[3]]
    pts = [HELDOUT[1], *rest] if worst_at == 0 else [*rest, HELDOUT[1]]
    meas = np.array([m for m, _ in pts])
    pred = meas + np.array([e for _, e in pts])
    k, err, margin = worst_heldout(pred, meas)
    assert (k, err, margin) == (worst_at, pytest.approx(3e-12, rel=1e-9, abs=0), pytest.approx(1.5, rel=1e-9, abs=0))


def heldout_check(worst_err: float, worst_margin: float) -> HeldoutCheck:
    return HeldoutCheck(CELL, KIND, "rise", SMALL, T_A, 5e-12, 5e-12, tuple(DS[:4]), (0.0,) * 4, (0.0,) * 4,
                        SMALL, worst_err, worst_margin, 0.0, 4, 0.0)


@pytest.mark.parametrize("position", [0, 3], ids=["planted-first", "planted-last"])
@pytest.mark.parametrize("ref, lim", [(100e-12, 5e-12), (20e-12, 2e-12)], ids=["5-pct-term", "2-ps-term"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["predicted-late", "predicted-early"])
@pytest.mark.parametrize("past", [True, False], ids=["just-past", "just-inside"])
def test_one_held_out_point_just_past_delay_tol_fails_the_check(position, ref, lim, sign, past):
    """Three held-out points at 0.9 of their limits (10 ps at 5 %, 50 ps at 5 %, 25 ps at 2 ps) and one
    planted at (1 +/- JUST) of its own limit, on each term of DELAY_TOL (5 % of 100 ps, 2 ps at 20 ps)
    and each sign: HeldoutCheck.c2q_passed fails just past and passes just inside."""
    others = [(200e-12, 0.9 * 10e-12), (10e-12, -0.9 * 2e-12), (25e-12, 0.9 * 2e-12)]
    e = sign * lim * (1 + JUST if past else 1 - JUST)
    pts = others[:position] + [(ref, e)] + others[position:]
    meas = np.array([m for m, _ in pts])
    k, err, margin = worst_heldout(meas + np.array([x for _, x in pts]), meas)
    assert k == position and err == pytest.approx(e, rel=1e-6, abs=0)
    assert margin == pytest.approx(abs(e) / lim, rel=1e-6, abs=0)
    assert heldout_check(err, margin).c2q_passed is not past


def test_held_out_offsets_do_not_depend_on_the_order_of_the_fit_points():
    """heldout_offsets sorts the fit's offsets: midpoints between neighbours, largest first, whichever
    order the fit holds them in."""
    e = edge(True, SMALL)
    d = sorted(e.fit.d_s, reverse=True)
    want = [math.sqrt(a * b) for a, b in zip(d, d[1:])]
    rev = dataclasses.replace(e, fit=dataclasses.replace(e.fit, d_s=e.fit.d_s[::-1], c2q_s=e.fit.c2q_s[::-1]))
    assert heldout_offsets(e) == pytest.approx(want, rel=1e-12, abs=0) == heldout_offsets(rev)
    assert len(want) == 7 and all(x > y for x, y in zip(want, want[1:]))


@pytest.mark.parametrize("reverse", [False, True], ids=["fit-largest-first", "fit-smallest-first"])
def test_check_window_takes_the_fits_lowest_and_largest_offsets_in_either_order(reverse):
    """check_window measures between the fit's lowest offset and its anchor (largest offset) / e: a
    t_res whose window lies outside is refused, naming both ends, before any run (ctx unused)."""
    e = edge(True, SMALL)
    if reverse:
        e = dataclasses.replace(e, fit=dataclasses.replace(e.fit, d_s=e.fit.d_s[::-1], c2q_s=e.fit.c2q_s[::-1]))
    lo, hi = min(e.fit.d_s), max(e.fit.d_s)
    assert (lo, hi) == (walk_offsets()[15], walk_offsets()[8])
    for t_res in (e.fit.c2q_at(lo) + SMALL, e.fit.c2q_at(hi)):  # window below the lowest, above anchor/e
        with pytest.raises(VerifyMetaError, match=(rf"between the fit's lowest offset {lo:.2e} s and its anchor/e "
                                                   rf"{hi / math.e:.2e} s")):
            check_window(None, CELL, e, t_res)


# -- garbled or removed input to the checks ---------------------------------------------------------
GARBLED_RUNS = {
    "four runs": (DS[:4], runs([0.0] * 4), r"^test: 4 held-out runs, the check needs at least 5$"),
    "a run lost": (DS, runs([0.0] * 4), r"^test: 4 held-out runs for 5 offsets$"),
    "NaN": (DS, runs([0.0] * 2 + [math.nan] + [0.0] * 2),
            r"^test: held-out run 2 at offset 4\.21\d*e-17 gave time nan$"),
    "no capture": (DS, [*runs([0.0] * 3), None, *runs([0.0])],
                   r"^test: held-out run 3 at offset 2\.37\d*e-17 gave time nan$"),
    "infinite": (DS, [math.inf, *runs([0.0] * 4)], r"^test: held-out run 0 at offset 1\.33\d*e-16 gave time inf$"),
    "zero offset": ([*DS[:4], 0.0], runs([0.0] * 5), r"^test: held-out run 4 at offset 0\.0 gave time "),
}


@pytest.mark.parametrize("case", GARBLED_RUNS, ids=slugs(GARBLED_RUNS))
@pytest.mark.parametrize("via", ["heldout_runs", "window_figures"])
def test_garbled_or_missing_held_out_runs_fail_with_one_line(case, via):
    """Fewer than config.HELDOUT_MIN_RUNS runs, a run lost, NaN, infinity, a non-positive offset: a
    VerifyMetaError naming the run and its value, from the helper and from the T0 gate's figures."""
    d, t, msg = GARBLED_RUNS[case]
    assert config.HELDOUT_MIN_RUNS == config.META_FIT_MIN_POINTS - 1 == len(TAU_CHECK_EXPONENTS) == 5
    with pytest.raises(VerifyMetaError, match=msg):
        heldout_runs(d, t, "test") if via == "heldout_runs" else window_figures(d, t, SMALL, T0_TRUE, "test")


def test_five_held_out_runs_are_enough():
    d, t = heldout_runs(DS, runs([0.0] * 5), "test")
    assert list(d) == DS and list(t) == runs([0.0] * 5)


BAD_FIGURES = {"negative tau": (-SMALL, T0_TRUE, "tau_s = -4.98e-12"), "zero tau": (0.0, T0_TRUE, "tau_s = 0.0"),
               "NaN T0": (SMALL, math.nan, "t0_s = nan"), "negative T0": (SMALL, -T0_TRUE, "t0_s = -"),
               "infinite tau": (math.inf, T0_TRUE, "tau_s = inf")}


@pytest.mark.parametrize("case", BAD_FIGURES, ids=slugs(BAD_FIGURES))
def test_a_garbled_liberty_tau_or_t0_is_refused_before_any_run(case):
    """verify_tau (ensettle_tau_b, ensettle_t0_b) and verify_tau_a (ensettle_tau_a) refuse a tau or T0
    that is not positive and finite before they touch the simulator (the context here has none). A
    negative tau made every window error negative: the T0 gate passed it."""
    tau, t0, what = BAD_FIGURES[case]
    ctx = SimpleNamespace(kind=KIND)
    with pytest.raises(VerifyMetaError, match=rf"^{CELL} {KIND} D rise: .*{re.escape(what)}.*, must be positive"):
        verify_tau(ctx, CELL, True, tau, t0)
    with pytest.raises(VerifyMetaError, match="must be positive and finite"):
        window_figures(DS, runs([0.0] * 5), tau, t0, "test")
    if "tau" in case:
        with pytest.raises(VerifyPairError, match=rf"^{CELL} {KIND} sign up: {re.escape(what)}"):
            verify_tau_a(ctx, CELL, True, tau)
        with pytest.raises(VerifyMetaError, match=rf"^{CELL} {KIND} D rise: {re.escape(what)}"):
            verify_heldout(ctx, edge(True, SMALL), tau_s=tau)


def test_method_a_check_refuses_too_few_offsets_and_a_garbled_run(monkeypatch):
    """verify_pair: four offsets are refused before any run; a NaN settling time among five is named
    (a fake bench stands in for the simulator: Vmeta 0.35 V, settling on the exact curve)."""
    ctx = SimpleNamespace(kind=KIND)
    dvs = [10.0 ** e for e in verify_pair.TAU_A_CHECK_EXPONENTS]
    with pytest.raises(VerifyPairError, match=rf"^{CELL} {KIND} sign down: 4 held-out runs, the check needs "
                                              r"at least 5$"):
        verify_pair._check(ctx, CELL, False, SMALL, dvs[:4])

    class Bench:
        def __init__(self, ctx, cell):
            self.runs, self.cpu_s = 0, 0.0

        def shot(self, v):
            t = 20e-12 - SMALL * math.log(abs(v - 0.35))
            return PairShot(v, math.nan if abs(abs(v - 0.35) - dvs[2]) < 1e-3 * dvs[2] else t, v > 0.35)

    monkeypatch.setattr(verify_pair, "PairCheckBench", Bench)
    monkeypatch.setattr(verify_pair, "find_vmeta", lambda bench, width: (0.35, 0))
    with pytest.raises(VerifyPairError, match=rf"^{CELL} {KIND} sign up: held-out run 2 at offset 7\.49\d*e-07 "
                                              r"gave time nan$"):
        verify_pair._check(ctx, CELL, True, SMALL, dvs)


# -- the wiring of verify_heldout and verify_tau around those figures (a fake bench, no ngspice) ------------
class FakeBench:
    """Stands in for verify_meta.Bench: dt_meta at 0, captures on the exact curve (tau SMALL, t_a T_A) on
    the capture side, `planted` shifts the clock-to-Q of the run nearest a given offset (in tau)."""

    planted: dict[float, float] = {}

    def __init__(self, ctx, edge):
        self.edge, self.tally = edge, vm.RunTally()

    def shot(self, dt_s):
        self.tally.runs += 1
        if dt_s <= 0:
            return vm.Shot(dt_s, None, 12e-12, 0.3)
        shift = next((s for d, s in self.planted.items() if abs(dt_s / d - 1) < 1e-9), 0.0)
        return vm.Shot(dt_s, T_A - SMALL * math.log(dt_s) + shift * SMALL, None, None)


@pytest.fixture
def fake_bench(monkeypatch):
    """verify_meta with the fake bench; returns the widths the dt_meta search was asked for."""
    widths = []

    def find_dt_meta(bench, width_s):
        widths.append(width_s)
        return vm.MetaPoint(0.0, width_s / 2, -width_s / 2, ())

    monkeypatch.setattr(vm, "Bench", FakeBench)
    monkeypatch.setattr(vm, "find_dt_meta", find_dt_meta)
    monkeypatch.setattr(vm, "bisect_capture", lambda bench, hi, lo, width, where: vm.MetaPoint(0.0, hi, lo, ()))
    monkeypatch.setattr(FakeBench, "planted", {})
    return widths


@pytest.mark.parametrize("reverse", [False, True], ids=["fit-largest-first", "fit-smallest-first"])
def test_verify_heldout_reports_the_worst_point_and_brackets_to_the_smallest_offset(fake_bench, reverse):
    """One held-out run planted 0.5 ps early (its DELAY_TOL margin 0.5 ps over 5 % of its own ~95 ps,
    every other run 0): it is the worst point, and dt_meta is bracketed to the smallest held-out offset
    / DT_META_WIDTH_FACTOR, whichever order the fit holds its offsets in."""
    e = edge(True, SMALL)
    if reverse:
        e = dataclasses.replace(e, fit=dataclasses.replace(e.fit, d_s=e.fit.d_s[::-1], c2q_s=e.fit.c2q_s[::-1]))
    ds = heldout_offsets(e)
    FakeBench.planted = {ds[4]: 0.5e-12 / SMALL}
    c = verify_heldout(SimpleNamespace(kind=KIND), e)
    assert fake_bench == [min(ds) / vm.DT_META_WIDTH_FACTOR] and min(ds) == ds[-1]
    assert c.d_s == tuple(ds)
    assert c.c2q_worst_err_s == pytest.approx(-0.5e-12, rel=1e-6, abs=0)
    want = 0.5e-12 / config.DELAY_TOL.limit(c.c2q_measured_s[4])
    assert c.c2q_worst_margin == pytest.approx(want, rel=1e-6, abs=0) and c.c2q_passed


@pytest.mark.parametrize("position", [0, 4], ids=["worst-first", "worst-last"])
def test_verify_tau_hands_the_runs_to_the_window_gate_in_order(fake_bench, position):
    """verify_tau on the fake bench with the Liberty's T0 exact: one run planted just past the window
    limit, at the first or the last offset, fails the T0 gate, and the runs come back in offset order."""
    ds = [10.0 ** e for e in TAU_CHECK_EXPONENTS]
    FakeBench.planted = {ds[position]: -WLT * (1 + JUST)}
    c = verify_tau(SimpleNamespace(kind=KIND, slew_fraction=0.8), CELL, True, SMALL, T0_TRUE)
    assert fake_bench == [min(ds) / vm.DT_META_WIDTH_FACTOR]
    assert c.d_s == tuple(ds) and c.c2q_s[position] == pytest.approx(runs([0.0] * 5)[position] - WLT * (1 + JUST)
                                                                      * SMALL, rel=1e-9, abs=0)
    assert c.window_ln_err == pytest.approx(WLT * (1 + JUST), rel=1e-9, abs=0) and c.window_margin > 1.0

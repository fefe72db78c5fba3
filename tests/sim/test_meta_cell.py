"""Method B through ngspice on each netlist kind's flop of the CI sample (config.CI_SAMPLE: DFFHQNx1 on
the extracted netlist, DFFLQNx1 on the plain one): tau per D edge and netlist kind, its held-out
check, the window check, and the planted faults that must move tau or be rejected by the ordering
check.

Runs go to the session's run folder (conftest `runs_root`): the characterize pipeline's own Method B
runs are the same decks (read from the cache). Measured (main job, ngspice 45, TT, tmax 0.25 ps):
tau 13.10 / 13.05 ps (DFFHQNx1 extracted, D rise / fall), 5.01 / 4.93 ps (DFFLQNx1 plain).
"""
from __future__ import annotations

import math

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import FLOPS
from ensettle.checks.faults import MASTER_FEEDBACK_INVERTER, double_length, switching_tmax, tau_in_ns
from ensettle.checks.verify_meta import check_window, verify_heldout
from ensettle.liberty.model import Cell
from ensettle.procedures.meta_cell import (CaptureEvaluator, MetaSpec, check_floor, measure_edge, run_meta,
                                           search_edge)
from ensettle.sim.pool import pmap
from limits import (FORMULA_REL, RUNS_PER_EDGE_MAX, check_fit_residuals, check_floor_blown_up, check_miss_side,
                    check_miss_tau, check_rel_close, check_run_budget, check_tau_plausible, check_unit_fault_margin,
                    check_window_ratio)

CELLS = {kind: next(c for c in config.CI_SAMPLE[kind] if c in FLOPS) for kind in config.NETLIST_KINDS}
# The plausible tau range, the fit's residual bounds and the run budget per edge are tests/limits.py's
# (TAU_RANGE_S, FIT_RMS_MAX_TAU, FIT_MAX_ABS_TAU, RUNS_PER_EDGE_MAX), each beside its measured reason.
# The planted length fault: the feedback inverter's pmos (measured tau +25 %; its nmos NMM8: +13 %).
PLANTED_DEVICE = "NMM11"
# The timestep fault: switch after this many fine-search probes (about half of a clean search's).
SWITCH_AFTER_PROBES = 14

WORKERS = 2


@pytest.fixture(scope="module")
def ctxs(runs_root):  # the session's run folder (conftest): the pipeline's extracted-netlist runs are the same decks
    return {kind: make_context(kind, runs_root) for kind in config.NETLIST_KINDS}


@pytest.fixture(scope="module")
def meta(ctxs):
    return {kind: run_meta(ctx, CELLS[kind], n_workers=WORKERS) for kind, ctx in ctxs.items()}


def _heldout(args):
    ctx, edge = args
    return verify_heldout(ctx, edge)


@pytest.fixture(scope="module")
def heldout(ctxs, meta):
    jobs = [(ctxs[k], e) for k in config.NETLIST_KINDS for e in meta[k].edges.values()]
    checks = pmap(_heldout, jobs, WORKERS)
    return {(c.kind, c.edge): c for c in checks}


EDGES = [(k, e) for k in ("cdl", "pex") for e in ("rise", "fall")]


@pytest.mark.parametrize("kind,edge", EDGES)
def test_tau_is_physically_plausible(meta, kind, edge):
    e = meta[kind].edges[edge]
    check_tau_plausible(kind, e.tau_s, where=f"{kind} D {edge}")
    check_rel_close(e.t0_s, 2 * math.exp(e.t_a_s / e.tau_s), FORMULA_REL, "T0", where=f"{kind} D {edge}")
    assert e.c2q_ref_s < e.fit.c2q_s[0]  # the fit sits above the undisturbed clock-to-Q


@pytest.mark.parametrize("kind,edge", EDGES)
def test_fit_residual_is_small(meta, kind, edge):
    fit = meta[kind].edges[edge].fit
    assert fit.n_points >= config.META_FIT_MIN_POINTS
    check_fit_residuals(fit.rms_s, fit.max_abs_s, fit.tau_s, where=f"{kind} D {edge}")


@pytest.mark.parametrize("kind,edge", EDGES)
def test_floor_found_by_the_ordering_check(meta, kind, edge):
    e = meta[kind].edges[edge]
    assert e.search.stop_reason == "ordering"
    assert e.floor_check.passed
    assert 0 < e.floor_s <= config.META_FLOOR_MAX_S
    assert len(e.search.probes) < e.spec.max_iter  # the count did not end it
    assert {p.tmax_s for p in e.coarse.probes + e.search.probes} == {config.TMAX_META_S}
    assert min(e.fit.d_s) >= config.META_FIT_FLOOR_FACTOR * e.floor_s
    check_run_budget(e.runs, RUNS_PER_EDGE_MAX, where=f"{kind} D {edge}")


def test_worse_edge_feeds_the_liberty_cell(meta):
    for kind, m in meta.items():
        assert m.tau_s == max(e.tau_s for e in m.edges.values())
        cell = Cell(name=CELLS[kind], area_um2=0.0, pins=[])
        m.apply_to(cell)
        assert cell.tau_s == m.tau_s and cell.t0_s == m.t0_s
        assert f"D {m.worse.edge}" in cell.meta_note and kind in cell.meta_note
        df = m.summary()
        assert set(df["d_edge"]) == {"rise", "fall"} and df["worse"].sum() == 1
        assert (df["runs"] > 0).all() and (df["cpu_s"] > 0).all()


@pytest.mark.parametrize("kind,edge", EDGES)
def test_heldout_offsets_confirm_tau(heldout, meta, kind, edge):
    c = heldout[(kind, edge)]
    fit_d = set(meta[kind].edges[edge].fit.d_s)
    assert not fit_d & set(c.d_s)  # offsets the fit never saw
    assert len(c.d_s) >= config.META_FIT_MIN_POINTS - 1
    assert c.tau_passed, f"tau {c.tau_s:.4e} vs held-out {c.tau_heldout_s:.4e} (margin {c.tau_margin:.3f})"
    assert c.c2q_passed, f"worst clock-to-Q error {c.c2q_worst_err_s:.3e} s"
    assert not c.notes


@pytest.mark.parametrize("kind,edge", EDGES)
def test_miss_side_never_reaches_the_output_threshold(heldout, ctxs, kind, edge):
    """The window's miss side is assumed equal to the capture side; on the miss side QN only sags
    and recovers (it never crosses its threshold), and its sag peaks later as dt nears dt_meta."""
    c = heldout[(kind, edge)]
    vdd = ctxs[kind].vdd_v
    h = ctxs[kind].header
    th = ctxs[kind].level(h.output_threshold_pct_fall if edge == "rise" else h.output_threshold_pct_rise)
    check_miss_side(c.miss_extreme_v, vdd, th, qn_high=edge == "rise", where=f"{kind} D {edge}")
    check_miss_tau(c.miss_tau_s, c.tau_heldout_s, where=f"{kind} D {edge}")


def test_tau_written_in_ns_fails_the_heldout_check(ctxs, meta, heldout):
    """Tau divided by 1000 (a writer printing ns under a ps header), T0 as written."""
    e = meta["cdl"].worse
    c = verify_heldout(ctxs["cdl"], e, tau_s=tau_in_ns(e.tau_s), t0_s=e.t0_s)  # same decks: cached runs
    assert not c.tau_passed
    check_unit_fault_margin(c.tau_margin)
    assert not c.c2q_passed


def test_window_at_a_resolution_time(ctxs, meta):
    e = meta["cdl"].worse
    d_mid = math.sqrt(min(e.fit.d_s) * max(e.fit.d_s) / 10)
    t_res = e.fit.c2q_at(d_mid)
    w = check_window(ctxs["cdl"], CELLS["cdl"], e, t_res)
    assert w.passed, f"tau-equivalent {w.tau_equivalent_s:.4e} s vs tau {w.tau_s:.4e} s"
    check_window_ratio(w.window_ratio)


def test_doubled_length_in_master_feedback_inverter_moves_tau(ctxs, meta):
    assert PLANTED_DEVICE in MASTER_FEEDBACK_INVERTER[CELLS["cdl"]]["cdl"]
    ctx = ctxs["cdl"]
    clean = meta["cdl"].worse
    faulted_ctx = ctx.with_override(double_length(ctx.subckt(CELLS["cdl"]), PLANTED_DEVICE))
    faulted = measure_edge(faulted_ctx, clean.spec)
    assert faulted.floor_check.passed  # a measured value, not a simulator error
    assert not config.TAU_TOL.passes(faulted.tau_s, clean.tau_s), \
        f"tau {faulted.tau_s:.4e} s vs clean {clean.tau_s:.4e} s"


@pytest.mark.parametrize("tmax_after_s", [1e-12, 0.1e-12], ids=["larger", "smaller"])
def test_timestep_switch_midway_is_rejected(ctxs, meta, tmax_after_s):
    ctx = ctxs["cdl"]
    clean = meta["cdl"].worse
    evaluate = CaptureEvaluator(ctx, clean.spec)
    _, fine = search_edge(ctx, clean.spec, evaluate,
                          lambda ev: switching_tmax(ev, SWITCH_AFTER_PROBES, tmax_after_s))
    gate = check_floor(fine)
    assert not gate.passed, gate.reason
    assert {p.tmax_s for p in fine.probes} == {clean.spec.tmax_s}  # the lie went through the search
    if fine.stop_reason == "ordering":
        check_floor_blown_up(fine.floor_s, clean.floor_s)

"""Method C on DFFHQNx1 through ngspice: setup (po10, po5), dt_meta, the metastable window width and
Method B's tau at the CI subset of CLK slews (config.METHOD_C_TEST_SLEWS_S: 5, 10, 20 ps), on the
netlist kinds CI characterizes DFFHQNx1 on (config.CI_SAMPLE: the extracted netlist), both D edges, D
slew 20 ps, QN load 1.44 fF. The plain netlist's Method C is the main job's (all seven slews; README
"CI sample"); its rows below are kept as the measured reference.

Runs go to the session's run folder (conftest `runs_root`): Method B at 20 ps is the pipeline's own
run, read from the cache. Measured on the development machine (ngspice 45, TT), in ps, D rise / D fall:

  kind CLK  setup po10      setup po5       dt_meta           width         tau
  cdl   5   6.72 /  5.27    7.14 /  6.58    6.278 /  4.167    0.44 / 1.11   4.981 /  4.931
  cdl  10   5.82 /  3.73    6.18 /  5.17    5.530 /  2.739    0.29 / 0.99   4.984 /  4.912
  cdl  20   4.84 /  1.09    5.08 /  2.97    4.643 /  0.110    0.20 / 0.98   4.984 /  4.932
  pex   5  13.69 /  5.34   16.24 / 10.17   10.552 /  1.690    3.14 / 3.65  13.191 / 13.018
  pex  10  12.16 /  3.80   14.46 /  8.77    9.559 /  0.328    2.60 / 3.48  13.159 / 13.004
  pex  20  10.00 /  0.78   11.72 /  5.63    7.949 / -2.594    2.05 / 3.38  13.100 / 13.052

Setup FALLS as the CLK edge slows (the seed paper's CML latch predicts it grows in proportion), and so
does the kit's shipped setup table at D slew 20 ps; the window width barely moves; tau does not move
beyond the tau tolerance. 113..125 ngspice runs per point. The whole module on both kinds, two
processes, with only Method B at 20 ps in the run cache (as after the pipeline): 803 new ngspice runs,
580 ngspice CPU-seconds, 5 min 20 s wall; Method B at 20 ps adds 254 runs and 243 CPU-seconds when not
cached.
"""
from __future__ import annotations

import numpy as np
import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.characterize import _call
from ensettle.checks.compare import shipped_library
from ensettle.checks.resim_constraint import find_constraint
from ensettle.procedures.clock_slew import clock_slew_tasks, fit_points, flatten, merge_points
from ensettle.procedures.meta_cell import run_meta
from ensettle.sim.pool import pmap
from limits import (RUNS_PER_POINT_MAX, SETUP_FALL_MIN_S, check_departs_from_proportional, check_falls_each_step,
                    check_po5_not_below_po10, check_run_budget, check_tau_plausible, check_width_ratio)

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEWS_S = tuple(config.METHOD_C_TEST_SLEWS_S)
WORKERS = 2  # what CI has
# The plausible tau range (Method B's) and the run budget per point are tests/limits.py's (TAU_RANGE_S,
# RUNS_PER_POINT_MAX), beside their measured reasons; so are this module's other bounds.
# The independent setup check runs at this test slew (not Method B's 20 ps).
CHECK_SLEW_S = 10e-12
# the netlist kinds CI characterizes the cell on, Method C with it (config.CI_SAMPLE)
KINDS = tuple(k for k, cells in config.CI_SAMPLE.items() if CELL in cells)
KEYS = [(k, r) for k in KINDS for r in (True, False)]
IDS = [f"{k}-D{'rise' if r else 'fall'}" for k, r in KEYS]


@pytest.fixture(scope="module")
def ctxs(runs_root):  # the session's run folder: the pipeline's Method B runs at 20 ps are the same decks
    return {kind: make_context(kind, runs_root) for kind in KINDS}


@pytest.fixture(scope="module")
def outcomes(ctxs):
    tasks = [t for kind in KINDS for t in clock_slew_tasks(ctxs[kind], CELL, SLEWS_S)]
    return flatten(pmap(_call, tasks, WORKERS))


@pytest.fixture(scope="module")
def points(outcomes):
    return {(p.kind, p.d_rising, p.clk_slew_s): p for p in merge_points(outcomes)}


@pytest.fixture(scope="module")
def fits(points):
    return {(f.kind, f.d_rising, f.quantity): f for f in fit_points(list(points.values()))}


def _series(points, kind, d_rising, name):
    return [getattr(points[(kind, d_rising, s)], name) for s in SLEWS_S]


def test_every_point_is_measured(points, outcomes):
    """At the test slews nothing failed (measured); one outcome per (slew, D edge, quantity) and a
    count budget per point (measured 87..125 runs, RUNS_PER_POINT_MAX 150)."""
    assert KINDS and CELL in config.METHOD_C_CELLS
    assert len(outcomes) == len(KINDS) * len(SLEWS_S) * 2 * 4
    assert set(points) == {(k, r, s) for k, r in KEYS for s in SLEWS_S}
    for p in points.values():
        assert p.failures == {}, p.failures
        assert None not in (p.setup_po10_s, p.setup_po5_s, p.dt_meta_s, p.width_s, p.tau_s)
        check_run_budget(p.runs, RUNS_PER_POINT_MAX, where=f"{p.kind} D rising {p.d_rising} CLK {p.clk_slew_s:g} s")
        assert p.width_s == p.setup_po10_s - p.dt_meta_s


@pytest.mark.parametrize("kind,d_rising", KEYS, ids=IDS)
def test_setup_po5_is_not_below_po10(points, kind, d_rising):
    """A 5 % pushout is reached farther from the clock than 10 %: setup(po5) >= setup(po10), less the
    searches' 0.1 ps resolution. Measured po5 - po10: 0.24 (cdl D rise, 20 ps) .. 4.87 ps (pex D fall)."""
    check_po5_not_below_po10(_series(points, kind, d_rising, "setup_po5_s"),
                             _series(points, kind, d_rising, "setup_po10_s"), where=f"{kind} D rising {d_rising}")


@pytest.mark.parametrize("kind,d_rising", KEYS, ids=IDS)
def test_metastable_point_lies_inside_setup(points, kind, d_rising):
    """dt_meta < setup(po10): the window width is positive (measured 0.20 ps, cdl D rise at 20 ps,
    .. 3.65 ps, pex D fall at 5 ps). dt_meta by the 1e-3 ps bisection and Method B's own (fine
    search) dt_meta are the same bisection of the same decks: they agree within that resolution
    (measured within 2.6e-4 ps)."""
    for s in SLEWS_S:
        p = points[(kind, d_rising, s)]
        assert p.dt_meta_s < p.setup_po10_s and p.width_s > 0
        assert abs(p.dt_meta_s - p.tau_dt_meta_s) <= config.METHOD_C_DT_META_RESOLUTION_S


def _index(axis, value_s: float) -> int:
    hits = np.nonzero(np.isclose(np.asarray(axis), value_s, rtol=1e-6, atol=0.0))[0]
    assert len(hits) == 1, (axis, value_s)
    return int(hits[0])


@pytest.mark.parametrize("kind,d_rising", KEYS, ids=IDS)
def test_setup_falls_as_the_clock_edge_slows(points, ctxs, kind, d_rising):
    """Setup (D 50 % to CLK 50 %) falls at each step up in CLK slew, by more than twice the searches'
    resolution (measured falls 0.90 .. 3.14 ps per step, po10 and po5). Not the seed paper's
    proportional growth: a slower CLK edge takes the flop's internal clock later past its 50 % point,
    so D may come later. The direction is the cell's, not our decks': the kit's shipped setup table
    at D slew 20 ps falls over the same CLK slews too (rise 16.72, 11.79, 9.99 ps; fall 7.31, 5.89, 3.14)."""
    for name in ("setup_po10_s", "setup_po5_s"):
        check_falls_each_step(_series(points, kind, d_rising, name), SETUP_FALL_MIN_S, where=f"{kind} {name}")
    shipped = shipped_library(ctxs[kind].kit, CELL)
    pin = next(p for c in shipped.cells for p in c.pins if p.name == "D")
    arc = next(a for a in pin.timings if a.timing_type == "setup_rising")
    table = arc.tables["rise_constraint" if d_rising else "fall_constraint"]
    i = _index(table.index_1, config.META_D_SLEW_S)  # constrained_pin_transition (D)
    ref = [table.values[i, _index(table.index_2, s)] for s in SLEWS_S]  # related_pin_transition (CLK)
    check_falls_each_step(ref, 0.0, where="shipped setup")


@pytest.mark.parametrize("kind,d_rising", KEYS, ids=IDS)
def test_fit_departs_from_proportional(fits, points, kind, d_rising):
    """The seed paper predicts setup and width proportional to the clock's transition time (intercept
    0, width(20 ps) / width(5 ps) = 4). Measured: setup(po10) slope -0.12 .. -0.30 ps/ps, intercept
    1.5 .. 8.8 times the value at 20 ps; width(20) / width(5) 0.45 .. 0.93 (width slope -0.007 .. -0.070).
    Bounds: setup slope below -0.05 (a fall of at least 0.75 ps over 5..20 ps, 7 resolutions), and a
    width ratio below 2, half the proportional prediction."""
    f = fits[(kind, d_rising, "setup_po10")]
    assert f.error is None and len(f.slews_s) == len(SLEWS_S)
    check_departs_from_proportional(f.slope, f.intercept_s, f.intercept_frac, f.line_rms_s, where=f"{kind} setup_po10")
    check_width_ratio(_series(points, kind, d_rising, "width_s"), where=kind)
    assert fits[(kind, d_rising, "width")].error is None


@pytest.mark.parametrize("kind,d_rising", KEYS, ids=IDS)
def test_tau_is_plausible_and_does_not_move_with_clk_slew(points, kind, d_rising):
    """Tau in test_meta_cell's physical range at every test slew (measured cdl 4.91..4.98 ps, pex
    13.00..13.19 ps), and within config.TAU_TOL of its 20 ps value at 5 and 10 ps (measured at most
    0.09 ps apart, the tolerance is 0.25 ps plain / 0.66 ps extracted): the latch regenerates after
    the CLK edge has settled, so the edge's slew does not set tau."""
    taus = _series(points, kind, d_rising, "tau_s")
    check_tau_plausible(kind, taus, where=f"{kind} D rising {d_rising}")
    tau_20 = points[(kind, d_rising, config.META_CLK_SLEW_S)].tau_s
    assert all(config.TAU_TOL.passes(t, tau_20) for t in taus), taus


def test_tau_at_20ps_is_method_b(points, ctxs):
    """At 20 ps Method C's tau task is Method B's run (same decks, read from the cache): equal values."""
    assert config.META_CLK_SLEW_S in SLEWS_S
    for kind, ctx in ctxs.items():
        meta = run_meta(ctx, CELL, n_workers=WORKERS)
        for e in meta.edges.values():
            p = points[(kind, e.spec.d_rising, config.META_CLK_SLEW_S)]
            assert p.tau_s == e.tau_s and p.tau_dt_meta_s == e.dt_meta_s


def _independent(args):
    ctx, d_rising = args
    return find_constraint(ctx, CELL, "setup", d_rising, config.META_D_SLEW_S, CHECK_SLEW_S, config.META_LOAD_F,
                           config.PUSHOUT_SETTINGS["po10"], config.TMAX_S)


def test_setup_agrees_with_the_independent_search(points, ctxs):
    """setup(po10) at 10 ps CLK slew re-found by the verifier's own deck and brentq search
    (checks/resim_constraint.find_constraint), each kind and both D edges: within config.CONSTRAINT_TOL
    (2 ps). Measured differences -0.118 .. +0.009 ps; 12..19 runs per search."""
    jobs = [(ctxs[k], r) for k, r in KEYS]
    for (k, r), res in zip(KEYS, pmap(_independent, jobs, WORKERS)):
        ours = points[(k, r, CHECK_SLEW_S)].setup_po10_s
        assert config.CONSTRAINT_TOL.passes(ours, res.value_s), (k, r, ours, res.value_s)

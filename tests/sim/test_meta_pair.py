"""Method A through ngspice on each netlist kind's flop of the CI sample (config.CI_SAMPLE: DFFHQNx1 on
the extracted netlist, DFFLQNx1 on the plain one): the keeper's Vmeta two ways, the one-session .ic
sweep, tau_A per sign and netlist kind, its check against direct runs at held-out offsets (own deck),
and the planted faults.

Runs go to the session's run folder (conftest `runs_root`): they are the characterize pipeline's own
(read from the cache). The planted timestep switch's shift stands in SHORTFALLS.md as
method-a-tmax-switch.

Measured (main job, ngspice 45, TT, tmax 0.25 ps): Vmeta 0.347524525 V (DC) and 0.347524529 V (.ic
bisection) on DFFHQNx1 extracted, 0.347525511 / 0.347525549 V on DFFLQNx1 plain; tau_A 13.77 / 13.84 ps
(DFFHQNx1 extracted, sign up / down), 5.14 / 5.18 ps (DFFLQNx1 plain); floors 5.6e-10..3.2e-9 V; the
sweep is one session of ~57 points a sign.
"""
from __future__ import annotations

import math

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import FLOPS
from ensettle.checks.faults import double_length, switching_tmax_pair, tau_in_ns
from ensettle.checks.verify_pair import verify_pair_heldout
from ensettle.fit import FitError
from ensettle.procedures.meta_pair import (PairBench, PairSpec, check_one_tmax, check_sign_floor, fit_sign,
                                           measure_pair, sweep_signs)
from ensettle.sim.pool import pmap
from ensettle.shortfalls import read_shortfalls
from ensettle.sim.session import SessionTally
from limits import (check_fit_residuals, check_listed_shift, check_loop_gain, check_tau_plausible,
                    check_unit_fault_margin, check_vmeta_inside)

CELLS = {kind: next(c for c in config.CI_SAMPLE[kind] if c in FLOPS) for kind in config.NETLIST_KINDS}
SIGNS = ("up", "down")
KS = [(k, s) for k in ("cdl", "pex") for s in SIGNS]
# Physically plausible tau_A and the fit's residual bounds: Method B's (the same loop resolves), in
# tests/limits.py (TAU_RANGE_S, FIT_RMS_MAX_TAU, FIT_MAX_ABS_TAU) beside their measured reasons.
# The planted timestep switch: after 14 points of each sign (|dV| = 1e-5.5 V, inside the fit range),
# to 20x the sweep's step (at 10x, 2.5 ps, sign down still fits, tau 3 % low: inside TAU_TOL).
SWITCH_AFTER_POINTS = 14
SWITCH_TMAX_S = 20 * config.TMAX_META_S
WORKERS = 2


def _measure(args):
    ctx, spec = args
    return measure_pair(ctx, spec)


@pytest.fixture(scope="module")
def ctxs(runs_root):
    return {kind: make_context(kind, runs_root) for kind in config.NETLIST_KINDS}


@pytest.fixture(scope="module")
def pair(ctxs):
    results = pmap(_measure, [(ctxs[k], PairSpec(CELLS[k])) for k in config.NETLIST_KINDS], WORKERS)
    return {r.kind: r for r in results}


def _heldout(args):
    ctx, result, sign, tau = args
    return verify_pair_heldout(ctx, result, sign, tau)


@pytest.fixture(scope="module")
def heldout(ctxs, pair):
    jobs = [(ctxs[k], pair[k], s, None) for k, s in KS]
    return {(c.kind, c.sign): c for c in pmap(_heldout, jobs, WORKERS)}


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_vmeta_from_the_transfer_curve_and_from_the_ic_bisection_agree(ctxs, pair, kind):
    """Vout = Vin on the opened loop and the .ic bisection on the closed one: within
    config.META_A_VMETA_AGREE_V. The bisection ends by its ordering check, at the simulator's floor."""
    r = pair[kind]
    assert r.vmeta.passed, f"DC {r.transfer.vmeta_v!r} V, .ic {r.vmeta_v!r} V"
    check_vmeta_inside(r.vmeta_v, ctxs[kind].vdd_v, where=kind)
    assert r.bisection.stop_reason == "ordering" and 0 < r.bisection.floor_s <= config.META_A_FLOOR_MAX_V
    assert {p.tmax_s for p in r.bisection.probes} == {config.TMAX_META_S}
    check_loop_gain(r.transfer.gain, where=kind)  # the loop's gain at Vmeta: it regenerates


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_the_sweep_is_one_session_with_one_timestep(pair, kind):
    r = pair[kind]
    t = r.sweep_tally
    assert t.sessions <= 1 and t.points_run + t.points_cached >= 2 * config.META_FIT_MIN_POINTS
    if t.points_cached == 0:
        assert t.sessions == 1
    for sf in r.signs.values():
        ran = [x for x in sf.sweep.tmax_s if not math.isnan(x)]
        assert set(ran) == {config.TMAX_META_S}


@pytest.mark.parametrize("kind,sign", KS)
def test_each_sign_ends_at_the_floor_by_ordering(pair, kind, sign):
    s = pair[kind].signs[sign].sweep
    ok, why = check_sign_floor(s)
    assert ok, why
    assert s.stop in ("ordering", "wrong")
    d, t = s.kept()
    assert all(b < a for a, b in zip(d, d[1:])) and all(b > a for a, b in zip(t, t[1:]))
    assert min(d) > s.floor_v


@pytest.mark.parametrize("kind,sign", KS)
def test_tau_a_is_plausible_and_the_fit_is_tight(pair, kind, sign):
    sf = pair[kind].signs[sign]
    check_tau_plausible(kind, sf.tau_s, where=f"{kind} sign {sign}")
    f = sf.fit
    assert f.n_points >= config.META_FIT_MIN_POINTS
    check_fit_residuals(f.rms_s, f.max_abs_s, f.tau_s, where=f"{kind} sign {sign}")


@pytest.mark.parametrize("kind,sign", KS)
def test_heldout_offsets_confirm_tau_a(heldout, pair, kind, sign):
    """Direct runs in verify_pair.sp (its own deck, its own Vmeta bisection) at the geometric
    midpoints of the fit's offsets: their slope agrees with tau_A within TAU_TOL."""
    c = heldout[(kind, sign)]
    assert not set(c.dv_v) & set(pair[kind].signs[sign].fit.d_s)
    assert len(c.dv_v) >= config.META_FIT_MIN_POINTS - 1
    assert c.passed, f"tau_A {c.tau_s:.4e} vs direct {c.tau_direct_s:.4e} (margin {c.margin:.3f})"
    assert abs(c.vmeta_v - pair[kind].vmeta_v) <= config.META_A_VMETA_AGREE_V


def test_tau_a_written_in_ns_fails_the_heldout_check(ctxs, pair, heldout):
    r = pair["cdl"]
    sign = r.worse.sweep.sign
    c = verify_pair_heldout(ctxs["cdl"], r, sign, tau_in_ns(r.signs[sign].tau_s))  # same decks: cached
    assert not c.passed
    check_unit_fault_margin(c.margin)


def _faulted(args):
    ctx, device = args
    cell = CELLS[ctx.kind]
    faulted = ctx.with_override(double_length(ctx.subckt(cell), device))
    return ctx.kind, device, measure_pair(faulted, PairSpec(cell))


def _fault_row(kind: str, device: str):
    """The SHORTFALLS row of a planted length fault that gives no value: fault-tau-a-<stem>-<kind>-<device>."""
    return read_shortfalls().get(f"fault-tau-a-{CELLS[kind].split('_')[0]}-{kind}-{device}")


# the pmos on both kinds; the nmos too on the plain netlist, where the pmos gives no fit (SHORTFALLS.md)
@pytest.mark.parametrize("kind,which", [("pex", "pmos"), ("cdl", "pmos"), ("cdl", "nmos")])
def test_doubled_length_in_master_feedback_inverter_moves_tau_a(ctxs, pair, kind, which):
    """Each device of the master's feedback inverter (cdl NMM8 nmos / NMM11 pmos, pex NM5 / NM17) with
    its fin length doubled: tau_A leaves TAU_TOL on both signs, by a value, with the floor and Vmeta
    gates still passing. A fault that leaves Method A with no fit stands in SHORTFALLS.md as
    fault-tau-a-<cell>-<kind>-<device> with the fit's own reason, and this test holds that reason (it
    fails once the fault gives a value)."""
    nmos, pmos = FLOPS[CELLS[kind]].feedback_inverter[kind]
    device = pmos if which == "pmos" else nmos
    row = _fault_row(kind, device)
    if row is not None:
        with pytest.raises(FitError) as err:
            _faulted((ctxs[kind], device))
        assert str(err.value) in row.measured, (str(err.value), row.measured)
        return
    _, _, faulted = _faulted((ctxs[kind], device))
    clean = pair[kind]
    for sign in SIGNS:
        a, b = faulted.signs[sign].tau_s, clean.signs[sign].tau_s
        assert not config.TAU_TOL.passes(a, b), f"{kind} {device} {sign}: tau_A {a:.4e} s vs clean {b:.4e} s"
    assert faulted.vmeta.passed


def test_a_timestep_switch_midway_is_rejected(ctxs, pair):
    """A sweep whose transients switch from 0.25 ps to 5 ps max timestep after 14 points of each
    sign, while every point still reports 0.25 ps. Method A offsets a voltage, not a time, so the switch
    lowers settling by only ~1.5-1.8 ps against a quarter-decade step of ~3 ps: monotonic ordering holds
    (SHORTFALLS.md, method-a-tmax-switch). What rejects the sweep is the log-linear gate: at the
    switch the local slope leaves the window's median by more than META_FIT_SLOPE_TOL and the run
    left is too short to fit, on both signs."""
    ctx = ctxs["cdl"]
    clean = pair["cdl"]
    bench = switching_tmax_pair(PairBench(ctx, PairSpec(CELLS["cdl"])), SWITCH_AFTER_POINTS, SWITCH_TMAX_S)
    sweeps = sweep_signs(bench, clean.vmeta_v, SessionTally())
    check_one_tmax(sweeps, config.TMAX_META_S)  # the lie passes the timestep bookkeeping
    shifts = []
    for name, s in sweeps.items():
        with pytest.raises(FitError):
            fit_sign(s, clean.transfer.gain, ctx.vdd_v)
        assert check_sign_floor(s)[0]  # ordering itself did not see it
        k = SWITCH_AFTER_POINTS
        shifts.append(s.settle_s[k] - clean.signs[name].sweep.settle_s[k])
    row = read_shortfalls()["method-a-tmax-switch"]
    check_listed_shift(shifts, row.measured_value(), where=f"listed {row.measured}")

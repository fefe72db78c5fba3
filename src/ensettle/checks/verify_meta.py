"""Check Method B's tau and T0 by direct transient runs in a deck of its own.

The deck (`decks/verify_meta.sp`) drives CLK from a PWL source and D from a PULSE source on a
timeline of its own, runs in the runner's measures mode and reads clock-to-Q from `.meas` statements;
nothing here goes through flop_tran.sp, `capture()`, stimuli.py or search.py. Two decks place the
metastable point differently at the level of numerical error (measured: 1e-15 s on the plain netlist,
3e-14 s on the extracted one), so this check finds its own dt_meta by bisection in its own deck
before it measures at offsets from it.

* `verify_heldout`: clock-to-Q at held-out offsets (geometric midpoints between the fit's offsets,
  capture side, never seen by the fit), compared (a) with the fit's prediction, against
  config.DELAY_TOL, and (b) as a slope: tau from the held-out runs (least squares of clock-to-Q on
  ln|dt - dt_meta|) against the fitted tau, with config.TAU_TOL. It also runs the miss side at a few
  of the same offsets and reports how its decision time scales (the window's miss-side assumption).
* `check_window`: the MTBF window at a given t_res. A direct search finds the offset whose
  clock-to-Q equals t_res; its distance from dt_meta is compared with the fit's
  exp((t_a - t_res) / tau), expressed as a tau-equivalent (the tau that, from the fit's anchor at its
  largest offset, reaches the measured window point) and gated with config.TAU_TOL.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .. import config
from ..bench import Context
from ..cells import flop
from ..decks.render import render
from ..fit import intercept_from_t0
from ..procedures.meta_cell import EdgeResult
from .resim_common import RunTally

CLK_TD_S = 10e-12  # the storing pulse starts here
CLK_PW_S = 80e-12  # its high time
STORE_SLEW_S = 10e-12  # its edges' Liberty slew
CLK_PER_S = 320e-12  # the measured edge's ramp starts this long after the storing pulse's
TAIL_S = 600e-12  # after the measured edge: longer than any clock-to-Q the fit range reaches
BRACKET_S = 1e-13  # the dt_meta search starts this far on either side of the fitted dt_meta
DT_META_WIDTH_FACTOR = 100  # dt_meta is bracketed to 1/100 of the smallest offset measured from it
WINDOW_LN_RESOLUTION = 0.005  # the window search stops when ln|dt - dt_meta| is known to this
MAX_COUNT = 120  # a count, never seconds


class VerifyMetaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shot:
    dt_s: float
    c2q_s: float | None  # None: QN did not reach the captured value's rail
    qn_extreme_t_s: float | None  # time after the CLK threshold of QN's largest excursion
    qn_extreme_v: float | None  # QN there (volts)


def _ramp_full_s(ctx: Context, slew_s: float, rising: bool) -> float:
    """Rail-to-rail time of a linear ramp whose Liberty slew is slew_s (header thresholds, derate)."""
    h = ctx.header
    if rising:
        span = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
    else:
        span = (h.slew_upper_threshold_pct_fall - h.slew_lower_threshold_pct_fall) / 100.0
    return slew_s * h.slew_derate_from_library / span


class Bench:
    """One edge's direct runs: deck text, timeline, and the run tally."""

    def __init__(self, ctx: Context, edge: EdgeResult):
        self.ctx, self.edge = ctx, edge
        self.spec = edge.spec
        self.tally = RunTally()
        self.clk_ramp = _ramp_full_s(ctx, self.spec.clk_slew_s, True)
        self.d_ramp = _ramp_full_s(ctx, self.spec.d_slew_s, self.spec.d_rising)
        self.store_ramp = _ramp_full_s(ctx, STORE_SLEW_S, True)  # its fall uses the same ramp
        self.t_clk = CLK_TD_S + CLK_PER_S + self.clk_ramp / 2
        self.t_from = CLK_TD_S + CLK_PER_S - 1e-12
        self.tstop = math.ceil((self.t_clk + self.clk_ramp / 2 + TAIL_S) / 1e-12) * 1e-12
        self.init_end = CLK_TD_S + 2 * self.store_ramp + CLK_PW_S

    def clk_pwl(self, d_end_s: float) -> str:
        """CLK corners: the storing pulse (fast edges), then the measured rising edge. When D's ramp
        ends after CLK's last corner, one more corner at the same level on the next multiple of the max
        timestep after it: ngspice 45 stopped with "Timestep too small" at a later breakpoint (tstop)
        when the last breakpoint before a long settled tail lay off that grid (measured: pex, D fall,
        dt = -3.125 ps, D ending at 358.125 ps; an extra breakpoint at 358.25 ps mends it, as the machine
        notes say, and a breakpoint put half a step before tstop instead moved the failure there)."""
        vdd = self.ctx.vdd_v
        # a cell that samples on CLK falling gets the same corners at the other level
        lvl = (lambda v: v) if flop(self.spec.cell).clock_rising else (lambda v: vdd - v)
        t1 = CLK_TD_S
        t2 = CLK_TD_S + CLK_PER_S
        pts = [(0.0, 0.0), (t1, 0.0), (t1 + self.store_ramp, vdd), (t1 + self.store_ramp + CLK_PW_S, vdd),
               (t1 + 2 * self.store_ramp + CLK_PW_S, 0.0), (t2, 0.0), (t2 + self.clk_ramp, vdd)]
        if d_end_s > pts[-1][0]:
            tmax = self.spec.tmax_s
            pts.append(((math.floor(d_end_s / tmax + 1e-9) + 1) * tmax, vdd))
        return " ".join(f"{t:.16e} {lvl(v):g}" for t, v in pts)

    def deck(self, dt_s: float) -> str:
        ctx, spec = self.ctx, self.spec
        h, vdd = ctx.header, ctx.vdd_v
        cell = flop(spec.cell)
        d_td = self.t_clk - dt_s - self.d_ramp / 2
        if d_td <= self.init_end + 10e-12:
            raise VerifyMetaError(f"offset {dt_s:.3e} s puts D's edge into the storing pulse")
        out_high = spec.d_rising != cell.out_inverted
        sub = ctx.subckt(spec.cell)
        nets = {cell.clock: "clk", cell.data: "d", cell.out: "qn", "VDD": "vdd", "VSS": "vss"}
        thr = h.output_threshold_pct_rise if out_high else h.output_threshold_pct_fall
        return render(
            "verify_meta.sp",
            title=f"{spec.cell} {ctx.kind} D{'1' if spec.d_rising else '0'} dt={dt_s!r}",
            model_file=ctx.sim.model_path,
            subckt=sub.text,
            temp_c=f"{ctx.corner.temp_c:g}",
            vdd_v=f"{vdd:g}",
            clk_pwl=self.clk_pwl(d_td + self.d_ramp),
            never_s=f"{10 * self.tstop:.6e}",
            d_from_v=f"{0.0 if spec.d_rising else vdd:g}",
            d_to_v=f"{vdd if spec.d_rising else 0.0:g}",
            d_td_s=f"{d_td:.16e}",
            d_ramp_s=f"{self.d_ramp:.16e}",
            dut=sub.instance("X1", nets),
            load_f=f"{spec.load_f:.6e}",
            tstep_s=f"{spec.tmax_s:.6e}",
            tstop_s=f"{self.tstop:.6e}",
            tmax_s=f"{spec.tmax_s:.6e}",
            clk_th_v=f"{ctx.level(h.input_threshold_pct_rise if cell.clock_rising else h.input_threshold_pct_fall):.6g}",
            clk_edge="RISE" if cell.clock_rising else "FALL",
            qn_th_v=f"{ctx.level(thr):.6g}",
            qn_edge="RISE" if out_high else "FALL",
            qn_peak="MAX" if out_high else "MIN",
            t_from_s=f"{self.t_from:.16e}",
            t_end_s=f"{self.tstop - 1e-15:.9e}",
        )

    def shot(self, dt_s: float) -> Shot:
        res = self.ctx.sim.run_meas(self.deck(dt_s), "qn_end")
        self.tally.add(res.cached, res.cpu_s)  # a cached run costs no CPU now
        out_high = self.spec.d_rising != flop(self.spec.cell).out_inverted
        for name in ("t_clk", "qn_start", "qn_end", "qn_peak", "t_peak"):
            if name not in res.measures:
                raise VerifyMetaError(f".meas {name} failed in {res.run_dir}")
        m = res.measures
        vdd = self.ctx.vdd_v
        stored = m["qn_start"] <= 0.1 * vdd if out_high else m["qn_start"] >= 0.9 * vdd
        if not stored:
            raise VerifyMetaError(f"QN at {m['qn_start']:.3f} V before the measured edge: the storing "
                                  f"pulse did not store the opposite value ({res.run_dir})")
        settled = m["qn_end"] >= 0.9 * vdd if out_high else m["qn_end"] <= 0.1 * vdd
        t_qn = m.get("t_qn")
        if t_qn is None and "t_qn" not in res.failed_measures:
            raise VerifyMetaError(f".meas t_qn neither measured nor reported failed ({res.run_dir})")
        c2q = t_qn - m["t_clk"] if (t_qn is not None and settled) else None
        return Shot(dt_s, c2q, m["t_peak"] - m["t_clk"], m["qn_peak"])


# -- dt_meta in this deck ---------------------------------------------------------------------------
@dataclass(frozen=True)
class MetaPoint:
    dt_meta_s: float
    pass_s: float
    fail_s: float
    shots: tuple[Shot, ...]

    @property
    def width_s(self) -> float:
        return abs(self.pass_s - self.fail_s)


def bisect_capture(bench: Bench, hi: float, lo: float, width_s: float, where: str) -> MetaPoint:
    """Bisect this deck's capture boundary between `hi` (must capture) and `lo` (must miss) until the
    bracket is at most width_s wide."""
    shots = [bench.shot(hi), bench.shot(lo)]
    if shots[0].c2q_s is None or shots[1].c2q_s is not None:
        raise VerifyMetaError(f"no capture boundary between {lo:.9e} and {hi:.9e} s ({where})")
    for _ in range(MAX_COUNT):
        if hi - lo <= width_s:
            break
        mid = 0.5 * (hi + lo)
        if mid in (hi, lo):
            break
        s = bench.shot(mid)
        shots.append(s)
        if s.c2q_s is not None:
            hi = mid
        else:
            lo = mid
    else:
        raise VerifyMetaError(f"dt_meta bracket still {hi - lo:.2e} s after {MAX_COUNT} runs")
    return MetaPoint(0.5 * (hi + lo), hi, lo, tuple(shots))


def find_dt_meta(bench: Bench, width_s: float) -> MetaPoint:
    """Bisect this deck's capture boundary, starting BRACKET_S either side of the fitted dt_meta,
    until the bracket is at most width_s wide."""
    centre = bench.edge.dt_meta_s
    return bisect_capture(bench, centre + BRACKET_S, centre - BRACKET_S, width_s,  # capture side is larger
                          f"within {BRACKET_S:.1e} s of the fitted dt_meta {centre:.9e} s in the check deck")


# -- held-out offsets -------------------------------------------------------------------------------
@dataclass
class HeldoutCheck:
    cell: str
    kind: str
    edge: str
    tau_s: float  # the tau under test (the fit's unless given)
    t_a_s: float
    dt_meta_fit_s: float
    dt_meta_check_s: float  # this deck's own
    d_s: tuple[float, ...]  # held-out |dt - dt_meta|
    c2q_measured_s: tuple[float, ...]
    c2q_predicted_s: tuple[float, ...]
    tau_heldout_s: float  # least-squares slope of the held-out runs
    c2q_worst_err_s: float
    c2q_worst_margin: float  # DELAY_TOL margin (1.0 = on the limit)
    tau_margin: float  # TAU_TOL margin of tau against tau_heldout
    runs: int
    cpu_s: float  # of the runs made now (a cached run costs none)
    miss_d_s: tuple[float, ...] = ()
    miss_extreme_t_s: tuple[float, ...] = ()  # QN's largest excursion, after the CLK threshold
    miss_extreme_v: tuple[float, ...] = ()
    cached: int = 0  # of `runs`, found in the run cache
    miss_tau_s: float | None = None  # slope of the miss side's excursion time on ln|dt - dt_meta|
    notes: list[str] = field(default_factory=list)

    @property
    def c2q_passed(self) -> bool:
        return self.c2q_worst_margin <= 1.0

    @property
    def tau_passed(self) -> bool:
        return self.tau_margin <= 1.0

    @property
    def passed(self) -> bool:
        return self.c2q_passed and self.tau_passed

    def summary_row(self) -> dict:
        return {
            "kind": self.kind, "d_edge": self.edge, "tau_ps": self.tau_s * 1e12,
            "tau_heldout_ps": self.tau_heldout_s * 1e12,
            "tau_err_pct": 100 * (self.tau_s - self.tau_heldout_s) / self.tau_heldout_s,
            "tau_margin": self.tau_margin, "c2q_worst_err_ps": self.c2q_worst_err_s * 1e12,
            "c2q_margin": self.c2q_worst_margin, "points": len(self.d_s),
            "dt_meta_shift_s": self.dt_meta_check_s - self.dt_meta_fit_s,
            "miss_tau_ps": None if self.miss_tau_s is None else self.miss_tau_s * 1e12,
            "runs": self.runs, "cpu_s": self.cpu_s, "passed": self.passed,
        }


def heldout_offsets(edge: EdgeResult) -> list[float]:
    """Geometric midpoints between consecutive offsets of the fit: points the fit never saw."""
    d = sorted(edge.fit.d_s, reverse=True)
    return [math.sqrt(a * b) for a, b in zip(d, d[1:])]


def slope_tau(d_s, c2q_s) -> float:
    """-slope of a least-squares line of times on ln(offsets): the tau direct runs show."""
    return float(-np.polyfit(np.log(np.asarray(d_s)), np.asarray(c2q_s), 1)[0])


def heldout_runs(d_s, t_s, what: str, error: type[Exception] = VerifyMetaError) -> tuple[np.ndarray, np.ndarray]:
    """The held-out runs (offsets, times) as arrays, refused (`error`, one line) when there are fewer
    than config.HELDOUT_MIN_RUNS, not one time per offset, or an offset or time is not positive/finite:
    a lost or garbled run fails the check, never a slope over the runs that are left."""
    d = np.asarray(d_s, dtype=float)
    t = np.asarray(t_s, dtype=float)
    if d.shape != t.shape or d.ndim != 1:
        raise error(f"{what}: {t.size} held-out runs for {d.size} offsets")
    if len(d) < config.HELDOUT_MIN_RUNS:
        raise error(f"{what}: {len(d)} held-out runs, the check needs at least {config.HELDOUT_MIN_RUNS}")
    bad = np.nonzero(~((d > 0) & np.isfinite(d) & np.isfinite(t)))[0]
    if len(bad):
        k = int(bad[0])
        raise error(f"{what}: held-out run {k} at offset {float(d[k])!r} gave time {float(t[k])!r}")
    return d, t


def positive_figures(what: str, error: type[Exception] = VerifyMetaError, **figures: float) -> None:
    """Each figure under test (tau, T0) must be positive and finite (`error`, one line, otherwise): a
    negative tau would turn every error divided by it into a negative margin, a pass."""
    bad = [f"{k} = {v!r}" for k, v in figures.items() if not (math.isfinite(v) and v > 0)]
    if bad:
        raise error(f"{what}: {', '.join(bad)}, must be positive and finite")


def worst_heldout(pred_s, meas_s) -> tuple[int, float, float]:
    """(index, predicted - measured clock-to-Q, DELAY_TOL margin) of the held-out point with the largest
    margin (the margin, not the error: 5 % or 2 ps of each point's own measured value)."""
    margins = [config.DELAY_TOL.margin(p, m) for p, m in zip(pred_s, meas_s)]
    k = int(np.argmax(margins))
    return k, float(pred_s[k] - meas_s[k]), float(margins[k])


def verify_heldout(ctx: Context, edge: EdgeResult, tau_s: float | None = None, t0_s: float | None = None,
                   miss_side: bool = True) -> HeldoutCheck:
    """Direct runs at held-out offsets against the fit (or against tau_s/t0_s, e.g. as read back
    from a Liberty file; t0_s gives the intercept through fit.intercept_from_t0)."""
    tau = edge.tau_s if tau_s is None else tau_s
    where = f"{edge.cell} {ctx.kind} D {edge.edge}"
    positive_figures(where, tau_s=tau, **({} if t0_s is None else {"t0_s": t0_s}))
    t_a = edge.t_a_s if t0_s is None else intercept_from_t0(t0_s, tau)
    bench = Bench(ctx, edge)
    ds = heldout_offsets(edge)
    heldout_runs(ds, ds, where)  # too few offsets: refused before any run
    point = find_dt_meta(bench, min(ds) / DT_META_WIDTH_FACTOR)
    shots = [bench.shot(point.dt_meta_s + d) for d in ds]
    missing = [s.dt_s for s in shots if s.c2q_s is None]
    if missing:
        raise VerifyMetaError(f"no capture at held-out offsets {missing} (capture side)")
    _, meas = heldout_runs(ds, [s.c2q_s for s in shots], where)
    pred = t_a - tau * np.log(np.asarray(ds))
    _, worst_err, worst_margin = worst_heldout(pred, meas)
    tau_ho = slope_tau(ds, meas)
    check = HeldoutCheck(
        cell=edge.cell, kind=ctx.kind, edge=edge.edge, tau_s=tau, t_a_s=t_a,
        dt_meta_fit_s=edge.dt_meta_s, dt_meta_check_s=point.dt_meta_s, d_s=tuple(ds),
        c2q_measured_s=tuple(float(v) for v in meas), c2q_predicted_s=tuple(float(v) for v in pred),
        tau_heldout_s=tau_ho, c2q_worst_err_s=worst_err, c2q_worst_margin=worst_margin,
        tau_margin=config.TAU_TOL.margin(tau, tau_ho), runs=0, cpu_s=0.0,
    )
    if miss_side:
        md = ds[::2]
        ms = [bench.shot(point.dt_meta_s - d) for d in md]
        caught = [s.dt_s for s in ms if s.c2q_s is not None]
        if caught:
            check.notes.append(f"miss-side offsets {caught} captured: dt_meta not bracketed tightly enough")
        check.miss_d_s = tuple(md)
        check.miss_extreme_t_s = tuple(s.qn_extreme_t_s for s in ms)
        check.miss_extreme_v = tuple(s.qn_extreme_v for s in ms)
        if len(md) >= 2:
            check.miss_tau_s = slope_tau(md, check.miss_extreme_t_s)
    check.runs, check.cpu_s, check.cached = bench.tally.runs, bench.tally.cpu_s, bench.tally.cached
    return check


# -- the MTBF window at a given t_res ---------------------------------------------------------------
@dataclass(frozen=True)
class WindowCheck:
    cell: str
    kind: str
    edge: str
    t_res_s: float
    tau_s: float
    t_a_s: float
    half_window_predicted_s: float  # exp((t_a - t_res) / tau)
    half_window_measured_s: float  # |dt - dt_meta| where the check deck's clock-to-Q equals t_res
    anchor_d_s: float  # the fit's largest offset
    tau_equivalent_s: float  # tau through the anchor and the measured window point
    margin: float  # TAU_TOL margin of tau against tau_equivalent
    runs: int
    cpu_s: float

    @property
    def window_ratio(self) -> float:
        return self.half_window_measured_s / self.half_window_predicted_s

    @property
    def passed(self) -> bool:
        return self.margin <= 1.0


def check_window(ctx: Context, cell: str, edge: EdgeResult, t_res_s: float, tau_s: float | None = None,
                 t0_s: float | None = None) -> WindowCheck:
    """Measure where clock-to-Q equals t_res_s, directly, and compare with the fit's window."""
    if cell != edge.cell:
        raise VerifyMetaError(f"edge result is for {edge.cell}, not {cell}")
    tau = edge.tau_s if tau_s is None else tau_s
    t_a = edge.t_a_s if t0_s is None else intercept_from_t0(t0_s, tau)
    d_pred = math.exp((t_a - t_res_s) / tau)
    d_anchor = max(edge.fit.d_s)
    d_low = min(edge.fit.d_s)
    c_anchor = t_a - tau * math.log(d_anchor)
    if not (d_low <= d_pred < d_anchor / math.e):
        raise VerifyMetaError(
            f"t_res {t_res_s:.4e} s puts the predicted window at {d_pred:.3e} s from dt_meta; the check "
            f"measures between the fit's lowest offset {d_low:.2e} s and its anchor/e {d_anchor / math.e:.2e} s "
            f"(clock-to-Q {t_a - tau * math.log(d_low):.4e}..{c_anchor + tau:.4e} s)")
    bench = Bench(ctx, edge)
    point = find_dt_meta(bench, d_low / DT_META_WIDTH_FACTOR)
    # c2q falls as ln d grows: bracket t_res between ln d_small (c2q above) and ln d_big (below)
    lo_ln, hi_ln = math.log(d_low), math.log(d_anchor)
    c_lo = bench.shot(point.dt_meta_s + d_low).c2q_s
    c_hi = bench.shot(point.dt_meta_s + d_anchor).c2q_s
    if c_lo is None or c_hi is None or not (c_hi < t_res_s < c_lo):
        raise VerifyMetaError(f"t_res {t_res_s:.4e} s not between the check deck's clock-to-Q "
                              f"{c_hi} s and {c_lo} s at the fit's end offsets")
    ln_w = window_ln(lambda ln_d: bench.shot(point.dt_meta_s + math.exp(ln_d)).c2q_s,
                     lo_ln, hi_ln, c_lo, c_hi, t_res_s)
    d_meas = math.exp(ln_w)
    tau_eq = (t_res_s - c_anchor) / math.log(d_anchor / d_meas)
    return WindowCheck(
        cell=cell, kind=ctx.kind, edge=edge.edge, t_res_s=t_res_s, tau_s=tau, t_a_s=t_a,
        half_window_predicted_s=d_pred, half_window_measured_s=d_meas, anchor_d_s=d_anchor,
        tau_equivalent_s=tau_eq, margin=config.TAU_TOL.margin(tau, tau_eq),
        runs=bench.tally.runs, cpu_s=bench.tally.cpu_s,
    )


def window_ln(c2q_at, lo_ln: float, hi_ln: float, c_lo: float, c_hi: float, t_res_s: float) -> float:
    """ln|dt - dt_meta| at which clock-to-Q equals t_res_s. Bisects ln d between lo_ln (clock-to-Q c_lo,
    above t_res_s) and hi_ln (c_hi, below it) to WINDOW_LN_RESOLUTION with c2q_at(ln d) (None: no
    capture), then interpolates linearly in ln d inside the last bracket: clock-to-Q is linear in
    ln d in the log regime, so the answer is exact there and off the bisection's grid."""
    for _ in range(MAX_COUNT):
        if hi_ln - lo_ln <= WINDOW_LN_RESOLUTION:
            break
        mid = 0.5 * (lo_ln + hi_ln)
        c = c2q_at(mid)
        if c is None or not math.isfinite(c):
            raise VerifyMetaError(f"clock-to-Q {c!r} at {math.exp(mid):.3e} s from dt_meta on the capture side")
        if c > t_res_s:
            lo_ln, c_lo = mid, c
        else:
            hi_ln, c_hi = mid, c
    else:
        raise VerifyMetaError("window search did not converge within the count")
    return lo_ln + (hi_ln - lo_ln) * (c_lo - t_res_s) / (c_lo - c_hi)


# -- tau and T0 as a Liberty file states them (ensettle verify) -------------------------------------
# Held-out offsets |dt - dt_meta| for `verify_tau`: 10**e with e halfway between two points of the fit
# walk's quarter-decade grid (config.META_FIT_*), 0.125 decade from it, the farthest a point can be
# (interp.OFF_GRID_MIN_DECADES; tests/unit/test_heldout_off_grid.py). One decade in quarter-decade
# steps, inside every fit range Method B used (main job, both netlist kinds, every flop and D edge):
# no fit's highest offset is below 1.8e-16 s (plain DFFLQNx1, D fall), none's lowest above 5.6e-18 s
# (extracted DFFHQNx1, D rise). The old set (-15.6 ... -16.8) had -16.5 on the walk, -16.2 and -16.8
# 0.05 decade from it, and -15.6 above that plain fit.
TAU_CHECK_EXPONENTS = (-15.875, -16.125, -16.375, -16.625, -16.875)
TAU_CHECK_COARSE_S = 0.05e-12  # first bracket dt_meta to this in this deck, then bisect finer


@dataclass(frozen=True)
class _Anchor:
    """What `Bench` and `find_dt_meta` need of an edge, when only the Liberty's figures are known."""

    cell: str
    spec: object  # procedures.meta_cell.MetaSpec
    dt_meta_s: float


@dataclass
class TauCheck:
    cell: str
    kind: str
    d_rising: bool
    tau_lib_s: float
    t0_lib_s: float
    tau_heldout_s: float  # slope of clock-to-Q on ln|dt - dt_meta| over the held-out runs
    t0_heldout_s: float  # the window the runs show at the Liberty's tau: 2 exp(mean(c2q + tau ln d) / tau)
    window_ln_err: float  # worst |ln(window predicted / window measured)| = |c2q pred - c2q meas| / tau
    d_s: tuple[float, ...]
    c2q_s: tuple[float, ...]
    runs: int
    cpu_s: float  # of the runs made now (a cached run costs none)
    cached: int = 0  # of `runs`, found in the run cache

    @property
    def tau_margin(self) -> float:
        return config.TAU_TOL.margin(self.tau_lib_s, self.tau_heldout_s)

    @property
    def window_margin(self) -> float:
        return self.window_ln_err / config.WINDOW_LN_TOL


def verify_tau(ctx: Context, cell: str, d_rising: bool, tau_s: float, t0_s: float) -> TauCheck:
    """Direct runs in this module's deck at TAU_CHECK_EXPONENTS offsets from a dt_meta this deck finds
    for itself, from a wide bracket: nothing of Method B's results is used, only the Liberty's tau and
    T0 (and config's Method B slews and load, which ensettle_meta_b_note states)."""
    from ..procedures.flop_capture import fail_offset_s, ref_offset_s
    from ..procedures.meta_cell import MetaSpec

    where = f"{cell} {ctx.kind} D {'rise' if d_rising else 'fall'}"
    positive_figures(where, tau_s=tau_s, t0_s=t0_s)
    spec = MetaSpec(cell=cell, d_rising=d_rising)
    frac = ctx.slew_fraction
    bench = Bench(ctx, _Anchor(cell, spec, 0.0))
    coarse = bisect_capture(bench, ref_offset_s(spec.clk_slew_s, spec.d_slew_s, frac),
                            fail_offset_s(spec.clk_slew_s, spec.d_slew_s, frac), TAU_CHECK_COARSE_S,
                            f"{cell}, undisturbed to failing offset")
    ds = [10.0 ** e for e in TAU_CHECK_EXPONENTS]
    bench.edge = _Anchor(cell, spec, coarse.dt_meta_s)
    point = find_dt_meta(bench, min(ds) / DT_META_WIDTH_FACTOR)
    shots = [bench.shot(point.dt_meta_s + d) for d in ds]
    missing = [s.dt_s for s in shots if s.c2q_s is None]
    if missing:
        raise VerifyMetaError(f"no capture at held-out offsets {missing} (capture side)")
    c2q = [s.c2q_s for s in shots]
    tau_ho, t0_runs, window_ln_err = window_figures(ds, c2q, tau_s, t0_s, where)
    return TauCheck(cell, ctx.kind, d_rising, tau_s, t0_s, tau_ho, t0_runs,
                    window_ln_err, tuple(ds), tuple(float(v) for v in c2q), bench.tally.runs, bench.tally.cpu_s,
                    bench.tally.cached)


def window_figures(d_s, c2q_s, tau_s: float, t0_s: float, what: str) -> tuple[float, float, float]:
    """From held-out runs (offsets d, clock-to-Q) and a Liberty's tau and T0: (the tau the runs show,
    the T0 they show at the Liberty's tau, the worst window error over the runs). The window error at
    one offset is |ln(window predicted / window measured)| = |c2q predicted - c2q measured| / tau, and
    the gate takes its largest over every offset (TauCheck.window_margin)."""
    positive_figures(what, tau_s=tau_s, t0_s=t0_s)
    d, c2q = heldout_runs(d_s, c2q_s, what)
    lnd = np.log(d)
    tau_ho = slope_tau(d, c2q)
    t_a_runs = float(np.mean(c2q + tau_s * lnd))
    pred = intercept_from_t0(t0_s, tau_s) - tau_s * lnd
    window_ln_err = float(np.max(np.abs(pred - c2q)) / tau_s)
    t0_runs = 2.0 * math.exp(min(t_a_runs / tau_s, 700.0))
    return tau_ho, t0_runs, window_ln_err

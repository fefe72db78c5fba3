"""Method A: metastability of the keeper, the cross-coupled loop that resolves after the sampling edge.

The cell is held by DC sources in its post-edge state (cells.EdgeFlop.hold_levels: CLK where the sampling edge left it, D at 0)
and its resolving loop (cells.LoopNodes, per netlist kind) is studied in three steps:

1. Transfer curve. The loop is opened at the perturbed node: the devices that drive it back are moved
   onto a node LOOPOUT, a DC source drives the node, and Vmeta solves Vout = Vin (the unstable
   crossing, where Vout - Vin turns from negative to positive). A coarse sweep over the rails finds
   it, a fine sweep around it places it by linear interpolation (decks/meta_pair_dc.sp).
2. Vmeta on the closed loop. `.ic` on the node, bisected between its two outcomes (the output
   resolves up above Vmeta, down below it) with one max timestep and the ordering check of
   search.bisect_boundary (the settling time must grow as the passing end nears Vmeta); it stops at
   the simulator's floor. The DC and the closed-loop Vmeta are compared (config.META_A_VMETA_AGREE_V).
3. The sweep. `.ic` = Vmeta +/- 10**-k V, k from config.META_A_K_START in steps of
   1/config.META_A_PER_DECADE, in ONE ngspice session (decks/meta_pair_ic.sp + one
   meta_pair_point.sp block per point, sim/session.py), every point with the same max timestep. Per
   sign the settling time must grow as |dV| shrinks; the first point where it does not (or where the
   output resolves the wrong way, or not at all) ends that sign and its |dV| is the simulator's floor.
   The session stops a sign there itself; the ordering is checked again here on full-precision values.

Settling time: from the release (t = 0) to the perturbed loop node crossing its far slew threshold
in the direction it resolves (the header's slew_upper_threshold_pct_rise rising,
slew_lower_threshold_pct_fall falling: 90 % / 10 % of VDD). Not QN, and not 50 %: QN's level at the
metastable point is set by the slave's inverter, 51.7 % VDD on the clean cell (so a 50 % crossing
exists for one sign only) and 90.7 % with the planted feedback-pmos length fault (so even a 90 %
crossing does not); the loop node starts at Vmeta (49.6 % VDD) by construction and always crosses.
A later output adds a constant delay, not a slope: tau is the same. A point already past its
threshold at t = 0 is not used and does not end the sweep.
Fit (fit.py): settling time against ln|dV| with lmfit, tau_A = -slope, over the small-signal run:
|dV| at most config.META_A_SMALL_SIGNAL_FRAC of VDD divided by the loop gain (larger offsets settle
along a curved, large-signal path: the local slope is 20-40 % above its asymptote at 1e-4 V), at least
config.META_FIT_FLOOR_FACTOR floors above the floor (as Method B's walk), and cut at the first step
whose local slope leaves the run's median by more than config.META_FIT_SLOPE_TOL.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .. import config
from ..bench import Context
from ..cells import EdgeFlop, flop
from ..decks.render import render, template_text, render_text
from ..fit import FitError, LogFit, Selection, fit_log, select_log_regime
from ..search import SearchError, SearchResult, bisect_boundary
from ..sim.session import INDEX, PointSweep, SessionTally

OUT_NET = "qn"
FIGURES = ("t_up", "t_down", "t_end", "node_0", "node_end", "tmax")


class PairError(RuntimeError):
    """A Method A measurement that cannot be trusted; carries what was measured."""


@dataclass(frozen=True)
class PairSpec:
    cell: str
    load_f: float = config.META_LOAD_F
    tmax_s: float = config.TMAX_META_S
    tstop_s: float = config.META_A_TSTOP_S


def open_loop_subckt(text: str, cell: str, perturb: str, cut: tuple[tuple[str, str], ...]) -> tuple[str, str]:
    """The cell's subcircuit text with the loop opened: each cut device's terminal on `perturb`'s net
    moved onto LOOPOUT, and `perturb` and LOOPOUT appended to the top cell's ports under a new name.
    Returns (text, new cell name)."""
    new_name = f"{cell}_open"
    lines = text.splitlines()
    devices = {d.upper(): n for d, n in cut}
    done: set[str] = set()
    header = None
    for i, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            lines[i] = " ".join([tok[0], new_name, *tok[2:], perturb, "LOOPOUT"])
            header = i
        elif header is not None and tok[0].upper() in devices:
            node = devices[tok[0].upper()]
            terms = tok[1:5]
            if terms.count(node) != 1:
                raise PairError(f"{cell}: device {tok[0]} has {terms.count(node)} terminals on {node}")
            tok[1 + terms.index(node)] = "LOOPOUT"
            lines[i] = " ".join(tok)
            done.add(tok[0].upper())
    if header is None:
        raise PairError(f"no .subckt {cell} in the netlist text")
    if done != set(devices):
        raise PairError(f"{cell}: cut devices not found: {sorted(set(devices) - done)}")
    return "\n".join(lines), new_name


class PairBench:
    """Method A's decks for one cell on one netlist kind."""

    def __init__(self, ctx: Context, spec: PairSpec):
        self.ctx, self.spec = ctx, spec
        self.cell: EdgeFlop = flop(spec.cell)
        if ctx.kind not in self.cell.loop:
            raise PairError(f"{spec.cell}: no resolving loop described for netlist kind {ctx.kind!r}")
        self.loop = self.cell.loop[ctx.kind]
        self.probe = f"x1.{self.loop.perturb.lower()}"  # the settling is read on the perturbed node
        h = ctx.header
        self.hi_v = ctx.level(h.slew_upper_threshold_pct_rise)
        self.lo_v = ctx.level(h.slew_lower_threshold_pct_fall)

    def _nets(self) -> dict[str, str]:
        c = self.cell
        return {c.clock: "clk", c.data: "d", c.out: OUT_NET, "VDD": "vdd", "VSS": "vss"}

    def _held(self) -> str:
        nets = self._nets()
        return "\n".join(f"VH{pin} {nets[pin]} 0 {frac * self.ctx.vdd_v:g}" for pin, frac in self.cell.hold_levels)

    def _common(self) -> dict:
        ctx = self.ctx
        return dict(model_file=ctx.sim.model_path, temp_c=f"{ctx.corner.temp_c:g}", vdd_v=f"{ctx.vdd_v:g}",
                    held=self._held(), out_net=OUT_NET, load_f=f"{self.spec.load_f:.6e}")

    def dc_deck(self, v_start: float, v_stop: float, v_step: float) -> str:
        sub = self.ctx.subckt(self.spec.cell)
        text, name = open_loop_subckt(sub.text, sub.cell, self.loop.perturb, self.loop.cut)
        nets = self._nets()
        dut = "X1 " + " ".join([*(nets[p] for p in sub.ports), "loopin", "loopout", name])
        return render("meta_pair_dc.sp", title=f"{sub.cell} {self.ctx.kind} Method A transfer curve",
                      subckt=text, node=self.loop.perturb, dut=dut, v_start=f"{v_start:.17g}",
                      v_stop=f"{v_stop:.17g}", v_step=f"{v_step:.6e}", **self._common())

    def base_deck(self) -> str:
        sub = self.ctx.subckt(self.spec.cell)
        return render("meta_pair_ic.sp", title=f"{sub.cell} {self.ctx.kind} Method A settling sweep",
                      subckt=sub.text, node=self.loop.perturb, dut=sub.instance("X1", self._nets()),
                      ic_node=self.probe, vic_v=f"{self.ctx.vdd_v / 2:g}",
                      **self._common())

    def point_block(self, vic_v: float, up: bool, tmax_s: float, label: str) -> str:
        """One point's .control block (its position in the session left as session.INDEX)."""
        sign = "up" if up else "down"
        return render_text(template_text("meta_pair_point.sp"), dict(
            index=INDEX, label=label, stop=f"stop_{sign}", prev=f"prev_{sign}", vic_v=f"{vic_v:.17g}",
            tstep_s=f"{tmax_s:.6e}", tstop_s=f"{self.spec.tstop_s:.6e}", tmax_s=f"{tmax_s:.6e}",
            probe=self.probe, hi_v=f"{self.hi_v:.6g}", lo_v=f"{self.lo_v:.6g}",
            settle="t_up" if up else "t_down"), "meta_pair_point.sp")

    def run_points(self, points: list[tuple[float, bool, float, str]], tally: SessionTally) -> list[dict | None]:
        """(vic, up, tmax, label) points in one session (those not cached); figures per point."""
        preamble = "\n".join([".control", "set numdgt=17", "set stop_up = 0", "set stop_down = 0",
                               "set prev_up = 0", "set prev_down = 0"])
        sweep = PointSweep(self.ctx.sim, self.base_deck(), preamble, FIGURES)
        figs = sweep.run([self.point_block(*p) for p in points])
        tally.merge(sweep.tally)
        return figs


# -- 1. transfer curve -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Transfer:
    vmeta_v: float
    gain: float  # loop gain dVout/dVin at Vmeta (fine sweep)
    v_in: tuple[float, ...]  # coarse sweep
    v_out: tuple[float, ...]
    out_at_meta_v: float  # the output node (QN) at Vmeta, closed loop at DC
    runs: int  # DC sweeps run (not sessions: one analysis each, cached as runs)
    cpu_s: float


def _unstable_crossing(v_in: np.ndarray, v_out: np.ndarray) -> float:
    d = v_out - v_in
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if len(idx) != 1:
        raise PairError(f"the transfer curve has {len(idx)} unstable crossings of Vout = Vin, expected 1")
    k = int(idx[0])
    return float(v_in[k] + (v_in[k + 1] - v_in[k]) * (-d[k]) / (d[k + 1] - d[k]))


def transfer_curve(bench: PairBench) -> Transfer:
    vdd = bench.ctx.vdd_v
    coarse = bench.ctx.sim.run(bench.dc_deck(0.0, vdd, config.META_A_DC_COARSE_V))
    x, y = coarse.v("loopin"), coarse.v("loopout")
    v0 = _unstable_crossing(x, y)
    half = 2 * config.META_A_DC_COARSE_V
    fine = bench.ctx.sim.run(bench.dc_deck(v0 - half, v0 + half, config.META_A_DC_FINE_V))
    fx, fy, fq = fine.v("loopin"), fine.v("loopout"), fine.v(OUT_NET)
    vm = _unstable_crossing(fx, fy)
    k = int(np.searchsorted(fx, vm))
    gain = float((fy[k] - fy[k - 1]) / (fx[k] - fx[k - 1]))
    q = float(np.interp(vm, fx, fq))
    ran = [r for r in (coarse, fine) if not r.cached]
    return Transfer(vm, gain, tuple(map(float, x)), tuple(map(float, y)), q, len(ran), sum(r.cpu_s for r in ran))


# -- 2. Vmeta by .ic bisection -------------------------------------------------------------------
def _settled(bench: PairBench, fig: dict, up: bool) -> tuple[float | None, str]:
    """(settling time or None, status) of one point for the sign `up` (the perturbed node resolves up):
    'settled' (crossed its far threshold that way), 'beyond' (past it at t = 0), 'wrong' (resolved the
    other way), 'unresolved' (neither rail by tstop)."""
    tstop = bench.spec.tstop_s
    bad = [k for k in FIGURES if not math.isfinite(fig[k])]
    if bad:  # NaN compares false: the point would read as unresolved, a floor, not an error
        raise PairError(f"a Method A point printed non-finite {', '.join(f'{k} = {fig[k]!r}' for k in bad)}")
    if fig["t_end"] < tstop * (1 - 1e-9):
        raise PairError(f"a Method A point stopped at {fig['t_end']:.6e} s before tstop {tstop:.6e} s")
    t = fig["t_up"] if up else fig["t_down"]
    high = fig["node_end"] >= bench.hi_v
    low = fig["node_end"] <= bench.lo_v
    if t > 0 and (high if up else low):
        return t, "settled"
    if (fig["node_0"] >= bench.hi_v) if up else (fig["node_0"] <= bench.lo_v):
        return None, "beyond"
    if (low if up else high):
        return None, "wrong"
    return None, "unresolved"


@dataclass(frozen=True)
class VmetaCheck:
    dc_v: float
    ic_v: float
    limit_v: float

    @property
    def diff_v(self) -> float:
        return self.ic_v - self.dc_v

    @property
    def passed(self) -> bool:
        return abs(self.diff_v) <= self.limit_v


def check_vmeta(dc_v: float, ic_v: float, limit_v: float = config.META_A_VMETA_AGREE_V) -> VmetaCheck:
    return VmetaCheck(dc_v, ic_v, limit_v)


def bisect_vmeta(bench: PairBench, vmeta_dc_v: float, tally: SessionTally) -> SearchResult:
    """Bisect the .ic value between the output resolving up (passing end, above Vmeta) and down, with
    the ordering check; x is in volts here. Each probe is a one-point session (cached by point)."""
    spec = bench.spec

    def evaluate(x_v: float, tmax_s: float):
        fig = bench.run_points([(x_v, True, tmax_s, "bisection")], tally)[0]
        if fig is None:
            raise PairError(f"the one-point session at .ic {x_v!r} V printed nothing")
        t, status = _settled(bench, fig, True)
        return t, status == "settled", fig["tmax"]

    b = config.META_A_BRACKET_V
    return bisect_boundary(evaluate, vmeta_dc_v + b, vmeta_dc_v - b, spec.tmax_s, config.META_A_RESOLUTION_V,
                           config.META_MAX_ITER)


# -- 3. the sweep --------------------------------------------------------------------------------
def sweep_offsets_v(vmeta_v: float) -> list[float]:
    """|dV| = 10**-k, k = META_A_K_START, +1/PER_DECADE, ... while Vmeta +/- dV is still a distinct double."""
    out = []
    n = 0
    while True:
        d = 10.0 ** -(config.META_A_K_START + n / config.META_A_PER_DECADE)
        if vmeta_v + d == vmeta_v or vmeta_v - d == vmeta_v or n >= config.META_MAX_ITER:
            return out
        out.append(d)
        n += 1


@dataclass
class SignSweep:
    up: bool
    dv_v: list[float] = field(default_factory=list)  # |dV| of every point, in sweep order
    settle_s: list[float | None] = field(default_factory=list)
    status: list[str] = field(default_factory=list)  # settled / beyond / wrong / unresolved / ordering / not run
    tmax_s: list[float] = field(default_factory=list)
    stop: str = "end"  # why the sign ended: ordering, wrong, unresolved, end
    floor_v: float | None = None

    @property
    def sign(self) -> str:
        return "up" if self.up else "down"

    def kept(self) -> tuple[list[float], list[float]]:
        """(|dV|, settling time) of the settled points before the floor."""
        pairs = [(d, t) for d, t, s in zip(self.dv_v, self.settle_s, self.status) if s == "settled"]
        return [p[0] for p in pairs], [p[1] for p in pairs]


def order_sign(bench: PairBench, up: bool, dvs: list[float], figs: list[dict | None]) -> SignSweep:
    """The ordering check on one sign's points (full precision): the first point after a settled one
    that does not settle later (or settles the wrong way, or not at all) is the floor."""
    s = SignSweep(up)
    prev = None
    ended = False
    for d, fig in zip(dvs, figs):
        s.dv_v.append(d)
        if ended or fig is None:
            s.settle_s.append(None)
            s.status.append("not run" if fig is None else "after floor")
            s.tmax_s.append(math.nan if fig is None else fig["tmax"])
            continue
        t, status = _settled(bench, fig, up)
        s.tmax_s.append(fig["tmax"])
        if prev is not None and (status != "settled" or t <= prev):
            s.stop = "ordering" if status == "settled" else status
            s.floor_v = d
            s.status.append("ordering" if status == "settled" else status)
            s.settle_s.append(t)
            ended = True
            continue
        s.status.append(status)
        s.settle_s.append(t)
        if status == "settled":
            prev = t
    return s


@dataclass
class SignFit:
    sweep: SignSweep
    selection: Selection
    fit: LogFit

    @property
    def tau_s(self) -> float:
        return self.fit.tau_s


def fit_window_v(s: SignSweep, gain: float, vdd_v: float) -> tuple[float, float]:
    """(largest, smallest) |dV| the fit may use: small-signal, |gain * dV| <= META_A_SMALL_SIGNAL_FRAC
    of VDD at the opened loop's output, and META_FIT_FLOOR_FACTOR floors away from the floor."""
    if s.floor_v is None:
        raise FitError(f"Method A, sign {s.sign}: no floor recorded")
    return config.META_A_SMALL_SIGNAL_FRAC * vdd_v / abs(gain), config.META_FIT_FLOOR_FACTOR * s.floor_v


def fit_sign(s: SignSweep, gain: float, vdd_v: float) -> SignFit:
    """lmfit of settling time on ln|dV| over the settled points inside `fit_window_v`, cut further at
    the first step whose local slope leaves the window's median slope by more than
    META_FIT_SLOPE_TOL (fit.select_log_regime with no excess criterion)."""
    d_all, t_all = s.kept()
    hi, lo = fit_window_v(s, gain, vdd_v)
    idx = [i for i, d in enumerate(d_all) if lo <= d <= hi]
    if len(idx) < config.META_FIT_MIN_POINTS:
        raise FitError(f"Method A, sign {s.sign}: {len(idx)} settled points with |dV| in "
                       f"[{lo:.2e}, {hi:.2e}] V, the fit needs at least {config.META_FIT_MIN_POINTS}")
    d = [d_all[i] for i in idx]
    t = [t_all[i] for i in idx]
    sel = select_log_regime(d, t, -math.inf, 0.0, config.META_FIT_SLOPE_TOL, config.META_FIT_MIN_POINTS)
    keep = list(sel.indices)
    sel = Selection(first=idx[keep[0]], last=idx[keep[-1]], tau0_s=sel.tau0_s, lower_stop=sel.lower_stop)
    return SignFit(s, sel, fit_log([d[i] for i in keep], [t[i] for i in keep], config.META_FIT_MIN_POINTS))


@dataclass
class PairResult:
    cell: str
    kind: str
    spec: PairSpec
    transfer: Transfer
    bisection: SearchResult
    vmeta: VmetaCheck
    signs: dict[str, SignFit]  # "up", "down"
    tally: SessionTally  # all of it: transfer curve runs are not sessions; bisection probes and the sweep are
    sweep_tally: SessionTally  # the sweep alone (one session when nothing was cached)

    @property
    def vmeta_v(self) -> float:
        return self.bisection.boundary_s  # volts: bisect_boundary's x is the .ic value here

    @property
    def runs(self) -> int:
        """ngspice analyses run: the transfer curve's DC sweeps and every session point."""
        return self.transfer.runs + self.tally.points_run

    @property
    def cpu_s(self) -> float:
        return self.transfer.cpu_s + self.tally.cpu_s

    @property
    def worse(self) -> SignFit:
        """The sign with the larger tau; on equal tau, the one that settles later at every offset (the
        larger intercept), whichever sign came first."""
        return max(self.signs.values(), key=lambda f: (f.tau_s, f.fit.t_a_s))

    @property
    def tau_s(self) -> float:
        return self.worse.tau_s

    def d_edge(self, sign: str) -> str:
        return flop(self.cell).d_edge_of_sign(sign == "up")

    @property
    def note(self) -> str:
        w = self.worse
        loop = flop(self.cell).loop[self.kind]
        f = w.fit
        return (f"Method A, {self.kind} netlist: .ic on {loop.perturb} (partner {loop.partner}), "
                f"{' '.join(f'{p}={v:g}VDD' for p, v in flop(self.cell).hold_levels)}, sign {w.sweep.sign} "
                f"(D {self.d_edge(w.sweep.sign)}; larger tau of both signs), Vmeta {self.vmeta_v:.12f} V, "
                f"tmax {self.spec.tmax_s * 1e12:g} ps; settling to the far slew threshold, fit over "
                f"{f.n_points} points, |dV| {min(f.d_s):.1e}..{max(f.d_s):.1e} V, residual rms "
                f"{f.rms_s * 1e12:.3f} ps; floor {w.sweep.floor_v:.1e} V")

    def summary_rows(self) -> list[dict]:
        rows = []
        for name, sf in self.signs.items():
            f = sf.fit
            rows.append({
                "kind": self.kind, "cell": self.cell, "sign": name, "d_edge": self.d_edge(name),
                "tau_ps": f.tau_s * 1e12, "vmeta_ic_v": self.vmeta_v, "vmeta_dc_v": self.transfer.vmeta_v,
                "loop_gain": self.transfer.gain, "floor_v": sf.sweep.floor_v, "stop": sf.sweep.stop,
                "fit_points": f.n_points, "fit_dv_min_v": min(f.d_s), "fit_dv_max_v": max(f.d_s),
                "fit_rms_ps": f.rms_s * 1e12, "fit_max_ps": f.max_abs_s * 1e12,
                "sessions": self.tally.sessions, "points_run": self.tally.points_run,
                "points_cached": self.tally.points_cached, "cpu_s": self.tally.cpu_s,
                "sweep_sessions": self.sweep_tally.sessions,
                "sweep_points": self.sweep_tally.points_run + self.sweep_tally.points_cached,
            })
        return rows


def sweep_signs(bench: PairBench, vmeta_v: float, tally: SessionTally) -> dict[str, SignSweep]:
    """Both signs in one session, every point with the bench's one max timestep."""
    dvs = sweep_offsets_v(vmeta_v)
    tmax = bench.spec.tmax_s
    points = [(vmeta_v + d if up else vmeta_v - d, up, tmax, f"sweep {'+' if up else '-'}1e-{-math.log10(d):.2f} V")
              for up in (True, False) for d in dvs]
    figs = bench.run_points(points, tally)
    n = len(dvs)
    return {"up": order_sign(bench, True, dvs, figs[:n]), "down": order_sign(bench, False, dvs, figs[n:])}


def check_one_tmax(sweeps: dict[str, SignSweep], tmax_s: float) -> None:
    """Every point that ran reports the sweep's one max timestep."""
    for s in sweeps.values():
        used = {t for t in s.tmax_s if not math.isnan(t)}
        if used != {tmax_s} and used:
            raise SearchError(f"Method A sign {s.sign}: points ran with max timesteps {sorted(used)}, "
                              f"the sweep holds {tmax_s:.3e} s")


def check_sign_floor(s: SignSweep, limit_v: float = config.META_A_FLOOR_MAX_V) -> tuple[bool, str]:
    """A sign must end by the ordering check (or a wrong/unresolved point past the floor) at a floor
    no larger than limit_v, not by running out of grid."""
    if s.floor_v is None:
        return False, f"sign {s.sign}: the sweep ran out of points without an ordering break"
    if not s.floor_v <= limit_v:
        return False, f"sign {s.sign}: ordering broke at |dV| = {s.floor_v:.2e} V, above the limit {limit_v:.1e} V"
    return True, f"sign {s.sign}: floor {s.floor_v:.2e} V ({s.stop})"


def measure_pair(ctx: Context, spec: PairSpec) -> PairResult:
    """Transfer curve, Vmeta bisection, the one-session sweep, floor gates and fits."""
    bench = PairBench(ctx, spec)
    tally = SessionTally()
    transfer = transfer_curve(bench)
    search = bisect_vmeta(bench, transfer.vmeta_v, tally)
    if search.stop_reason != "ordering":
        raise PairError(f"{spec.cell} {ctx.kind}: the Vmeta bisection stopped by {search.stop_reason!r}, "
                        "not by the ordering check")
    vcheck = check_vmeta(transfer.vmeta_v, search.boundary_s)
    if not vcheck.passed:
        raise PairError(f"{spec.cell} {ctx.kind}: DC Vmeta {transfer.vmeta_v:.12f} V and .ic Vmeta "
                        f"{search.boundary_s:.12f} V differ by {vcheck.diff_v:.2e} V (limit {vcheck.limit_v:.1e} V)")
    sweep_tally = SessionTally()
    sweeps = sweep_signs(bench, search.boundary_s, sweep_tally)
    tally.merge(sweep_tally)
    check_one_tmax(sweeps, spec.tmax_s)
    for s in sweeps.values():
        ok, why = check_sign_floor(s)
        if not ok:
            raise PairError(f"{spec.cell} {ctx.kind}: {why}")
    signs = {k: fit_sign(s, transfer.gain, ctx.vdd_v) for k, s in sweeps.items()}
    return PairResult(spec.cell, ctx.kind, spec, transfer, search, vcheck, signs, tally, sweep_tally)


def pair_task(args: tuple[Context, PairSpec]) -> PairResult:
    """Method A of one cell on one netlist kind as a process-pool task."""
    ctx, spec = args
    return measure_pair(ctx, spec)

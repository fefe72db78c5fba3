"""Method B: metastability measured on the flip-flop itself, through its real clock path.

For one CLK slew, D slew and QN load (config.META_*), and for D rising and D falling separately:

1. Coarse search. Bisect the setup offset (CaptureSpec.setup_offset_s, tail "meta") from an
   undisturbed offset (`ref_offset_s`) to one where D lies wholly after the clock
   (`fail_offset_s`), to config.SEARCH_RESOLUTION_S, without the ordering check. Far from the
   metastable point clock-to-Q is not monotonic (measured on the plain netlist, D rising:
   32.5 ps at 20 ps offset, 31.6 ps at 7.5 ps, 33.5 ps at 5.2 ps); that dip is the circuit's.
2. Fine search. From the coarse bracket, same evaluator and the same max timestep, ordering check
   on, resolution config.META_RESOLUTION_S (below a double's spacing) and count
   config.META_MAX_ITER: the search ends where clock-to-Q stops growing toward the metastable
   point, and the bracket width there is the simulator's precision floor. `check_floor` gates it:
   the stop must be the ordering check's, at a floor of at most config.META_FLOOR_MAX_S.
3. Walk. Captures at |dt - dt_meta| = META_FIT_D_START_S * 10**(-k / META_FIT_PER_DECADE) on the
   capture side, toward dt_meta, while clock-to-Q keeps growing and the offset stays
   META_FIT_FLOOR_FACTOR floors away from dt_meta. Same evaluator, same max timestep.
4. Fit (fit.py): clock-to-Q against ln|dt - dt_meta| over the walk's log-linear run.

Pass = the flop captured (QN switched to the captured value, `Capture.c2q_s is not None`); value =
clock-to-Q. Every probe of one edge uses config.TMAX_META_S.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

import pandas as pd

from .. import config
from ..bench import Context
from ..fit import FitError, LogFit, Selection, fit_log, select_log_regime
from ..search import Evaluator, SearchError, SearchResult, bisect_boundary
from ..sim.pool import pmap
from .flop_capture import CaptureSpec, capture, fail_offset_s, ref_offset_s


class MetaError(RuntimeError):
    """A metastability measurement that cannot be trusted; carries what was measured."""

    def __init__(self, message: str, edge: "EdgeResult | None" = None, search: SearchResult | None = None):
        super().__init__(message)
        self.edge = edge
        self.search = search


@dataclass(frozen=True)
class MetaSpec:
    cell: str
    d_rising: bool  # D's edge: rising stores 1 (QN falls), falling stores 0 (QN rises)
    clk_slew_s: float = config.META_CLK_SLEW_S
    d_slew_s: float = config.META_D_SLEW_S
    load_f: float = config.META_LOAD_F
    tmax_s: float = config.TMAX_META_S
    max_iter: int = config.META_MAX_ITER

    @property
    def edge(self) -> str:
        return "rise" if self.d_rising else "fall"

    def capture_spec(self, offset_s: float) -> CaptureSpec:
        return CaptureSpec(cell=self.cell, clk_slew_s=self.clk_slew_s, d_slew_s=self.d_slew_s,
                           load_f=self.load_f, captured_high=self.d_rising, setup_offset_s=offset_s,
                           tail="meta")


@dataclass
class Tally:
    runs: int = 0
    cpu_s: float = 0.0


class CaptureEvaluator:
    """evaluate(offset_s, tmax_s) -> (clock-to-Q or None, captured, tmax used), counting runs."""

    def __init__(self, ctx: Context, spec: MetaSpec, tally: Tally | None = None):
        self.ctx, self.spec = ctx, spec
        self.tally = tally if tally is not None else Tally()

    def __call__(self, offset_s: float, tmax_s: float) -> tuple[float | None, bool, float]:
        cap = capture(self.ctx, self.spec.capture_spec(offset_s), tmax_s,
                      f"{self.spec.cell} {self.ctx.kind} Method B D {self.spec.edge} sc={self.spec.clk_slew_s:.3e}")
        self.tally.runs += 1
        self.tally.cpu_s += cap.cpu_s
        return cap.c2q_s, cap.c2q_s is not None, cap.tmax_s


# -- the floor gate ------------------------------------------------------------------------------
@dataclass(frozen=True)
class FloorCheck:
    passed: bool
    stop_reason: str
    floor_s: float | None
    limit_s: float
    reason: str


def check_floor(search: SearchResult, limit_s: float = config.META_FLOOR_MAX_S) -> FloorCheck:
    """The fine search must have been ended by the ordering check, at a floor <= limit_s."""
    if search.stop_reason != "ordering":
        return FloorCheck(False, search.stop_reason, search.floor_s, limit_s,
                          f"the search stopped by {search.stop_reason!r}, not by the ordering check")
    if search.floor_s is None or not search.floor_s <= limit_s:
        return FloorCheck(False, search.stop_reason, search.floor_s, limit_s,
                          f"ordering broke at a bracket of {search.floor_s} s, above the limit {limit_s:.3e} s")
    return FloorCheck(True, search.stop_reason, search.floor_s, limit_s,
                      f"ordering broke at a bracket of {search.floor_s:.3e} s (limit {limit_s:.3e} s)")


# -- the walk toward dt_meta ------------------------------------------------------------------------
@dataclass(frozen=True)
class Walk:
    d_s: tuple[float, ...]  # |dt - dt_meta| of each kept point, decreasing
    c2q_s: tuple[float, ...]  # increasing
    stop: str  # "floor" (reached FLOOR_FACTOR floors), "miss" (a probe failed), "ordering", "count"
    stop_d_s: float  # the offset at which it stopped
    stop_value_s: float | None


def walk_offsets() -> list[float]:
    """The walk's grid of |dt - dt_meta|, largest first."""
    n = config.META_MAX_ITER
    return [config.META_FIT_D_START_S * 10 ** (-k / config.META_FIT_PER_DECADE) for k in range(n)]


def walk_toward(evaluate: Evaluator, dt_meta_s: float, floor_s: float, tmax_s: float) -> Walk:
    d_kept: list[float] = []
    c_kept: list[float] = []
    stop, stop_d, stop_v = "count", float("nan"), None
    for d in walk_offsets():
        if d < config.META_FIT_FLOOR_FACTOR * floor_s:
            stop, stop_d = "floor", d
            break
        value, passed, used = evaluate(dt_meta_s + d, tmax_s)
        if not math.isclose(used, tmax_s, rel_tol=1e-12):
            raise SearchError(f"walk probe ran with max timestep {used:.3e} s, the edge holds {tmax_s:.3e} s")
        if not passed:
            stop, stop_d = "miss", d
            break
        if not math.isfinite(value):  # NaN compares false: it would be kept as a point of the walk
            raise MetaError(f"walk probe at |dt - dt_meta| = {d:.3e} s captured with clock-to-Q {value!r}")
        if c_kept and value <= c_kept[-1]:
            stop, stop_d, stop_v = "ordering", d, value
            break
        d_kept.append(d)
        c_kept.append(value)
    return Walk(tuple(d_kept), tuple(c_kept), stop, stop_d, stop_v)


def fit_walk(walk: Walk, c2q_ref_s: float) -> tuple[Selection, LogFit]:
    """The walk's log-linear run (fit.select_log_regime with config's META_FIT_* figures, c2q_ref_s the
    undisturbed clock-to-Q) and the fit over it."""
    sel = select_log_regime(walk.d_s, walk.c2q_s, c2q_ref_s, config.META_FIT_EXCESS_TAU,
                            config.META_FIT_SLOPE_TOL, config.META_FIT_MIN_POINTS)
    idx = list(sel.indices)
    return sel, fit_log([walk.d_s[i] for i in idx], [walk.c2q_s[i] for i in idx], config.META_FIT_MIN_POINTS)


# -- one edge -------------------------------------------------------------------------------------
@dataclass
class EdgeResult:
    cell: str
    kind: str
    spec: MetaSpec
    c2q_ref_s: float  # undisturbed clock-to-Q (at the coarse search's passing end)
    coarse: SearchResult
    search: SearchResult
    floor_check: FloorCheck
    walk: Walk
    selection: Selection
    fit: LogFit
    runs: int
    cpu_s: float

    @property
    def edge(self) -> str:
        return self.spec.edge

    @property
    def dt_meta_s(self) -> float:
        return self.search.boundary_s

    @property
    def floor_s(self) -> float | None:
        return self.search.floor_s

    @property
    def tau_s(self) -> float:
        return self.fit.tau_s

    @property
    def t_a_s(self) -> float:
        return self.fit.t_a_s

    @property
    def t0_s(self) -> float:
        return self.fit.t0_s

    @property
    def fit_points(self) -> list[tuple[float, float]]:
        """(setup offset dt, clock-to-Q) of every point the fit used."""
        return [(self.dt_meta_s + d, c) for d, c in zip(self.fit.d_s, self.fit.c2q_s)]

    def summary_row(self) -> dict:
        return {
            "kind": self.kind,
            "d_edge": self.edge,
            "tau_ps": self.tau_s * 1e12,
            "t0_s": self.t0_s,
            "t_a_ps": self.t_a_s * 1e12,
            "c2q_ref_ps": self.c2q_ref_s * 1e12,
            "dt_meta_ps": self.dt_meta_s * 1e12,
            "floor_s": self.floor_s,
            "stop_reason": self.search.stop_reason,
            "fine_probes": len(self.search.probes),
            "walk_stop": self.walk.stop,
            "fit_points": self.fit.n_points,
            "fit_d_max_s": max(self.fit.d_s),
            "fit_d_min_s": min(self.fit.d_s),
            "fit_rms_ps": self.fit.rms_s * 1e12,
            "fit_max_ps": self.fit.max_abs_s * 1e12,
            "runs": self.runs,
            "cpu_s": self.cpu_s,
        }


Wrap = Callable[[Evaluator], Evaluator]


def search_edge(ctx: Context, spec: MetaSpec, evaluate: Evaluator,
                fine_wrap: Wrap | None = None) -> tuple[SearchResult, SearchResult]:
    """The coarse and the fine search of one edge. `fine_wrap` lets a fault replace the fine
    search's evaluator (checks/faults.py); nothing else uses it."""
    frac = ctx.slew_fraction
    coarse = bisect_boundary(
        evaluate,
        pass_x_s=ref_offset_s(spec.clk_slew_s, spec.d_slew_s, frac),
        fail_x_s=fail_offset_s(spec.clk_slew_s, spec.d_slew_s, frac),
        tmax_s=spec.tmax_s,
        resolution_s=config.SEARCH_RESOLUTION_S,
        max_iter=spec.max_iter,
        check_ordering=False,
    )
    if coarse.stop_reason != "resolution":
        raise MetaError(f"coarse search stopped by {coarse.stop_reason!r}", search=coarse)
    fine_eval = fine_wrap(evaluate) if fine_wrap is not None else evaluate
    fine = bisect_boundary(fine_eval, coarse.pass_x_s, coarse.fail_x_s, spec.tmax_s,
                           config.META_RESOLUTION_S, spec.max_iter)
    return coarse, fine


def measure_edge(ctx: Context, spec: MetaSpec, fine_wrap: Wrap | None = None) -> EdgeResult:
    """Search, gate, walk and fit one D edge. Raises MetaError when the floor gate fails and FitError
    when the walk holds too short a log-linear run; either carries the runs and CPU spent so far
    (`runs`, `cpu_s`) and, once it was walked, the walk (`walk`)."""
    tally = Tally()
    walk = None
    try:
        evaluate = CaptureEvaluator(ctx, spec, tally)
        coarse, fine = search_edge(ctx, spec, evaluate, fine_wrap)
        gate = check_floor(fine)
        if not gate.passed:
            raise MetaError(f"{spec.cell} {ctx.kind} D {spec.edge}: {gate.reason}", search=fine)
        walk = walk_toward(evaluate, fine.boundary_s, fine.floor_s, spec.tmax_s)
        c2q_ref = coarse.probes[0].value_s
        sel, fit = fit_walk(walk, c2q_ref)
    except (MetaError, FitError) as exc:
        exc.runs, exc.cpu_s, exc.walk = tally.runs, tally.cpu_s, walk
        raise
    return EdgeResult(cell=spec.cell, kind=ctx.kind, spec=spec, c2q_ref_s=c2q_ref, coarse=coarse,
                      search=fine, floor_check=gate, walk=walk, selection=sel, fit=fit,
                      runs=tally.runs, cpu_s=tally.cpu_s)


# -- both edges -------------------------------------------------------------------------------------
@dataclass
class MetaResult:
    cell: str
    kind: str
    edges: dict[str, EdgeResult] = field(default_factory=dict)  # "rise", "fall" (D's edge)

    @property
    def failures(self) -> list["EdgeFailure"]:
        return [e for e in self.edges.values() if isinstance(e, EdgeFailure)]

    @property
    def complete(self) -> bool:
        """Both D edges fitted: only then is the larger tau known."""
        return len(self.edges) == 2 and not self.failures

    @property
    def worse(self) -> EdgeResult:
        """The edge with the larger tau: the one a synchronizer must be sized for. On equal tau, the
        one with the larger T0 (the wider window, the shorter MTBF), whichever edge came first."""
        if not self.complete:
            raise MetaError(f"{self.cell} {self.kind}: {self.failure_note}")
        return max(self.edges.values(), key=lambda e: (e.tau_s, e.t_a_s))

    @property
    def failure_note(self) -> str:
        """Why no tau is written: which edge gave none, and why; the other edge's tau alone could
        be the smaller one, so it is not written either."""
        parts = [f"D {e}: not measured" for e in ("rise", "fall") if e not in self.edges]
        parts += [f"D {f.edge}: {f.reason}" for f in self.failures]
        fitted = [f"D {e.edge} tau {e.tau_s * 1e12:.3f} ps" for e in self.edges.values()
                  if not isinstance(e, EdgeFailure)]
        return (f"Method B, {self.kind} netlist: no tau written; " + "; ".join(parts)
                + (f" (fitted alone, not written: {', '.join(fitted)})" if fitted else ""))

    @property
    def tau_s(self) -> float:
        return self.worse.tau_s

    @property
    def t0_s(self) -> float:
        return self.worse.t0_s

    @property
    def runs(self) -> int:
        return sum(e.runs for e in self.edges.values())

    @property
    def cpu_s(self) -> float:
        return sum(e.cpu_s for e in self.edges.values())

    @property
    def meta_note(self) -> str:
        w = self.worse
        s = w.spec
        return (f"Method B, {self.kind} netlist, D {w.edge} (larger tau of both D edges), "
                f"CLK slew {s.clk_slew_s * 1e12:g} ps, D slew {s.d_slew_s * 1e12:g} ps, "
                f"QN load {s.load_f * 1e15:g} fF, tmax {s.tmax_s * 1e12:g} ps; fit over "
                f"{w.fit.n_points} points, |dt-dt_meta| {min(w.fit.d_s):.1e}..{max(w.fit.d_s):.1e} s, "
                f"residual rms {w.fit.rms_s * 1e12:.3f} ps max {w.fit.max_abs_s * 1e12:.3f} ps; "
                f"floor {w.floor_s:.1e} s; t_res from CLK threshold to QN threshold, both sides of dt_meta")

    @property
    def note(self) -> str:
        return self.meta_note

    def summary(self) -> pd.DataFrame:
        rows = [dict(cell=self.cell, worse=(self.complete and e is self.worse), **e.summary_row())
                for e in self.edges.values()]
        return pd.DataFrame(rows)

    def apply_to(self, cell) -> None:
        """Write tau, T0 and the note onto a liberty.model.Cell."""
        cell.tau_s = self.tau_s
        cell.t0_s = self.t0_s
        cell.meta_note = self.meta_note


@dataclass(frozen=True)
class EdgeFailure:
    """One D edge that gave no tau: the reason, recorded, never a default value."""

    cell: str
    kind: str
    edge: str
    reason: str
    walk: Walk | None  # the walk toward dt_meta, when the search got that far
    runs: int
    cpu_s: float

    def summary_row(self) -> dict:
        row = {"kind": self.kind, "d_edge": self.edge, "failed": self.reason, "runs": self.runs,
               "cpu_s": self.cpu_s}
        if self.walk is not None:
            row["walk_d_s"] = list(self.walk.d_s)
            row["walk_c2q_s"] = list(self.walk.c2q_s)
        return row


def edge_task(args: tuple[Context, MetaSpec]) -> EdgeResult | EdgeFailure:
    """One D edge as a process-pool task (characterize runs both edges of every cell in one pool). A
    measurement that cannot be trusted (floor gate, too short a log-linear run) comes back as an
    EdgeFailure, so the other cells and edges still finish."""
    ctx, spec = args
    try:
        return measure_edge(ctx, spec)
    except (MetaError, FitError) as exc:
        return EdgeFailure(spec.cell, ctx.kind, spec.edge, f"{type(exc).__name__}: {exc}",
                           getattr(exc, "walk", None), getattr(exc, "runs", 0), getattr(exc, "cpu_s", 0.0))


def run_meta(ctx: Context, cell: str, n_workers: int | None = None) -> MetaResult:
    """Method B for both D edges of `cell` (each edge one process of the pool)."""
    specs = [MetaSpec(cell=cell, d_rising=True), MetaSpec(cell=cell, d_rising=False)]
    results = pmap(edge_task, [(ctx, s) for s in specs], n_workers)
    return MetaResult(cell=cell, kind=ctx.kind, edges={r.edge: r for r in results})

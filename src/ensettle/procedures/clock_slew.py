"""Method C: setup, the metastable window and tau against the CLK slew.

At each CLK slew of config.METHOD_C_CLK_SLEWS_S, with Method B's D slew and QN load
(config.META_D_SLEW_S, config.META_LOAD_F), for D rising and D falling separately:

* setup at po10 and at po5: the two crossings of one pushout curve, procedures/constraint.py's
  curve_task without a guess (tmax config.TMAX_S);
* dt_meta: Method B's coarse bisection (meta_cell.search_edge's ends, evaluator and max timestep,
  no ordering check) carried on to config.METHOD_C_DT_META_RESOLUTION_S (1e-3 ps);
* width = setup(po10) - dt_meta: the offsets between the last undisturbed capture (by the 10 %
  criterion) and the metastable point;
* tau: Method B itself (meta_cell.measure_edge) at that CLK slew. At 20 ps this is exactly the
  pipeline's Method B run, so it is read from the run cache.

Each (slew, D edge, quantity) is one small picklable task, so a pool spreads them; `merge_points`
joins the outcomes into one `ClockSlewPoint` per (kind, cell, D edge, slew). A task that raises
(MetaError, FitError, SearchError, a failed ngspice run, a setup search that ended without
resolving) is a recorded failure of that quantity, kept with its reason; it never becomes a value.

`fit_points` fits setup(po10), setup(po5) and width against the CLK slew with lmfit, `a * s + b`,
and says how far that is from proportional (the prediction of Usama and Kwasniewski's paper on CMOS
current mode logic latches: setup and the window width proportional to the clock's transition
time): the intercept as a fraction of the value
measured at the largest slew, and the rms residual of the best line through the origin relative to
the rms of the data.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, fields
from typing import Any, Callable, Iterable

import lmfit
import numpy as np

from .. import config
from ..bench import Context
from ..search import bisect_boundary
from .constraint import curve_task
from .flop_capture import fail_offset_s, ref_offset_s
from .meta_cell import CaptureEvaluator, MetaSpec, measure_edge

SETUP_QUANTITIES = ("setup_po10", "setup_po5")  # "setup_" + a key of config.PUSHOUT_SETTINGS
QUANTITIES = ("tau",) + SETUP_QUANTITIES + ("dt_meta",)  # task order: the longest (Method B) first
FIT_QUANTITIES = SETUP_QUANTITIES + ("width",)
_PS = 1e12  # scaling inside the least-squares problem only


# -- counting every ngspice run of a task, whatever it ends in ------------------------------------
@dataclass
class RunCount:
    runs: int = 0  # every run the task asked for, cached ones included
    cached: int = 0  # runs read back from the point cache or their run folder (already run)
    cpu_s: float = 0.0  # CPU-seconds of the runs this task simulated; a cached run costs nothing here


@dataclass(frozen=True)
class CountingContext(Context):
    """A Context whose `run` counts runs and CPU-seconds, so a task that fails still reports its cost."""

    count: RunCount = field(default_factory=RunCount, compare=False, hash=False)

    def note_run(self, cpu_s: float, cached: bool) -> None:
        self.count.runs += 1
        if cached:  # its stored CPU was spent by whichever task ran it first
            self.count.cached += 1
        else:
            self.count.cpu_s += cpu_s


def counting(ctx: Context) -> CountingContext:
    return CountingContext(**{f.name: getattr(ctx, f.name) for f in fields(Context)})


# -- one task's outcome ---------------------------------------------------------------------------
@dataclass(frozen=True)
class TaskKey:
    kind: str  # netlist kind
    cell: str
    d_rising: bool
    clk_slew_s: float
    quantity: str  # one of QUANTITIES


@dataclass(frozen=True)
class TaskOutcome:
    key: TaskKey
    value_s: float | None  # None exactly when `error` says why
    error: str | None
    runs: int
    cached_runs: int
    cpu_s: float
    detail: dict = field(default_factory=dict)  # what else the task measured (SI), for the record

    def __post_init__(self):
        if (self.value_s is None) == (self.error is None):
            raise ValueError(f"{self.key}: an outcome holds a value or an error, never both or neither")


TaskArgs = tuple[Context, str, bool, float]  # (ctx, cell, d_rising, clk_slew_s)


def _outcome(key: TaskKey, count: RunCount, value_s: float | None = None, error: str | None = None,
             **detail) -> TaskOutcome:
    return TaskOutcome(key, value_s, error, count.runs, count.cached, count.cpu_s, detail)


def _failure(exc: RuntimeError) -> str:
    return f"{type(exc).__name__}: {exc}"


def tau_task(args: TaskArgs) -> TaskOutcome:
    """Method B (meta_cell.measure_edge) at one CLK slew."""
    ctx, cell, d_rising, clk_slew_s = args
    cctx = counting(ctx)
    key = TaskKey(ctx.kind, cell, d_rising, clk_slew_s, "tau")
    try:
        e = measure_edge(cctx, MetaSpec(cell=cell, d_rising=d_rising, clk_slew_s=clk_slew_s))
    except RuntimeError as exc:  # MetaError, FitError, SearchError, SimulationError
        return _outcome(key, cctx.count, error=_failure(exc))
    return _outcome(key, cctx.count, e.tau_s, dt_meta_s=e.dt_meta_s, floor_s=e.floor_s, t0_s=e.t0_s,
                    fit_points=e.fit.n_points, fit_rms_s=e.fit.rms_s, c2q_ref_s=e.c2q_ref_s)


def setup_task(args: TaskArgs) -> tuple[TaskOutcome, ...]:
    """Setup under both pushout settings, the two crossings of one curve (constraint.curve_task, no
    guess: the bracket is the known failing offset and the undisturbed one). One outcome per setting;
    the curve's runs and CPU are the first one's."""
    ctx, cell, d_rising, clk_slew_s = args
    cctx = counting(ctx)
    keys = [TaskKey(ctx.kind, cell, d_rising, clk_slew_s, f"setup_{name}") for name in config.PUSHOUT_SETTINGS]
    try:
        c = curve_task((cctx, cell, "setup", d_rising, config.META_D_SLEW_S, clk_slew_s, config.TMAX_S))
    except RuntimeError as exc:  # a search that did not resolve, no undisturbed capture, a failed run
        return tuple(_outcome(k, cctx.count if i == 0 else RunCount(), error=_failure(exc))
                     for i, k in enumerate(keys))
    return tuple(_outcome(k, cctx.count if i == 0 else RunCount(), c.value_s(name), c2q_ref_s=c.ref_c2q_s,
                          probes=c.runs if i == 0 else 0)
                 for i, (k, name) in enumerate(zip(keys, config.PUSHOUT_SETTINGS)))


def flatten(outcomes: Iterable[TaskOutcome | tuple[TaskOutcome, ...]]) -> list[TaskOutcome]:
    """Task results as one list of outcomes (setup_task gives one per pushout setting)."""
    return [o for item in outcomes for o in (item if isinstance(item, tuple) else (item,))]


def dt_meta_task(args: TaskArgs) -> TaskOutcome:
    """Method B's coarse bisection (same ends, evaluator and max timestep) to 1e-3 ps."""
    ctx, cell, d_rising, clk_slew_s = args
    cctx = counting(ctx)
    key = TaskKey(ctx.kind, cell, d_rising, clk_slew_s, "dt_meta")
    spec = MetaSpec(cell=cell, d_rising=d_rising, clk_slew_s=clk_slew_s)
    frac = ctx.slew_fraction
    try:
        s = bisect_boundary(CaptureEvaluator(cctx, spec),
                            pass_x_s=ref_offset_s(spec.clk_slew_s, spec.d_slew_s, frac),
                            fail_x_s=fail_offset_s(spec.clk_slew_s, spec.d_slew_s, frac),
                            tmax_s=spec.tmax_s, resolution_s=config.METHOD_C_DT_META_RESOLUTION_S,
                            max_iter=spec.max_iter, check_ordering=False)
    except RuntimeError as exc:
        return _outcome(key, cctx.count, error=_failure(exc))
    if s.stop_reason != "resolution":
        return _outcome(key, cctx.count, error=f"bisection stopped by {s.stop_reason!r} at a bracket of "
                                               f"{s.width_s:.3e} s")
    return _outcome(key, cctx.count, s.boundary_s, bracket_s=s.width_s, probes=len(s.probes))


def clock_slew_tasks(ctx: Context, cell: str, slews_s: Iterable[float] = config.METHOD_C_CLK_SLEWS_S,
                     ) -> list[tuple[Callable[[Any], TaskOutcome], Any]]:
    """(task function, its argument) for every (slew, D edge, quantity) of one cell on one kind.

    Method B tasks come first (the longest); the dt_meta bisections come last, so that their first
    probes (the same decks as Method B's coarse and fine search) are mostly read from the run cache.
    """
    if not math.isclose(config.CONSTRAINT_LOAD_F, config.META_LOAD_F, rel_tol=1e-12):
        raise ValueError("Method C's setup searches load QN with CONSTRAINT_LOAD_F; it must equal META_LOAD_F")
    slews = tuple(slews_s)
    pairs = [(s, r) for s in slews for r in (True, False)]
    tasks: list[tuple[Callable[[Any], TaskOutcome], Any]] = []
    tasks += [(tau_task, (ctx, cell, r, s)) for s, r in pairs]
    tasks += [(setup_task, (ctx, cell, r, s)) for s, r in pairs]
    tasks += [(dt_meta_task, (ctx, cell, r, s)) for s, r in pairs]
    return tasks


# -- one point per (kind, cell, D edge, CLK slew) --------------------------------------------------
@dataclass(frozen=True)
class ClockSlewPoint:
    kind: str
    cell: str
    d_rising: bool
    clk_slew_s: float
    setup_po10_s: float | None
    setup_po5_s: float | None
    dt_meta_s: float | None
    width_s: float | None  # setup_po10_s - dt_meta_s
    tau_s: float | None
    runs: int  # ngspice runs of every task of this point (cached ones included)
    cpu_s: float  # CPU-seconds of the runs simulated for this point (cache hits excluded)
    cached_runs: int = 0  # of `runs`, read from the run cache (Method B's own decks, shared bracket ends)
    c2q_ref_s: float | None = None  # undisturbed clock-to-Q of the po10 setup search
    tau_dt_meta_s: float | None = None  # Method B's own dt_meta (fine search): must agree with dt_meta_s
    failures: dict[str, str] = field(default_factory=dict)  # quantity -> reason

    @property
    def edge(self) -> str:
        return "rise" if self.d_rising else "fall"


def merge_points(outcomes: Iterable[TaskOutcome]) -> list[ClockSlewPoint]:
    """Join task outcomes (any kinds and cells) into points, sorted by kind, cell, D edge, slew.

    Every point must have one outcome per quantity; a missing or duplicated one is an error.
    """
    groups: dict[tuple, dict[str, TaskOutcome]] = {}
    for o in flatten(outcomes):
        k = o.key
        g = groups.setdefault((k.kind, k.cell, k.d_rising, k.clk_slew_s), {})
        if k.quantity in g:
            raise ValueError(f"two outcomes for {k}")
        g[k.quantity] = o
    points = []
    for (kind, cell, d_rising, slew), g in groups.items():
        missing = set(QUANTITIES) - set(g)
        if missing:
            raise ValueError(f"{kind} {cell} D {'rise' if d_rising else 'fall'} {slew:.3e} s: "
                             f"no outcome for {sorted(missing)}")
        failures = {q: o.error for q, o in g.items() if o.error is not None}
        setup10, dt_meta = g["setup_po10"].value_s, g["dt_meta"].value_s
        if setup10 is not None and dt_meta is not None:
            width = setup10 - dt_meta
        else:
            width = None
            failures["width"] = "needs " + " and ".join(q for q in ("setup_po10", "dt_meta") if g[q].value_s is None)
        points.append(ClockSlewPoint(
            kind=kind, cell=cell, d_rising=d_rising, clk_slew_s=slew,
            setup_po10_s=setup10, setup_po5_s=g["setup_po5"].value_s, dt_meta_s=dt_meta, width_s=width,
            tau_s=g["tau"].value_s,
            runs=sum(o.runs for o in g.values()), cpu_s=sum(o.cpu_s for o in g.values()),
            cached_runs=sum(o.cached_runs for o in g.values()),
            c2q_ref_s=g["setup_po10"].detail.get("c2q_ref_s"),
            tau_dt_meta_s=g["tau"].detail.get("dt_meta_s"),
            failures=failures,
        ))
    return sorted(points, key=lambda p: (p.kind, p.cell, not p.d_rising, p.clk_slew_s))


# -- fit against the CLK slew ---------------------------------------------------------------------
class SlewFitError(RuntimeError):
    pass


@dataclass(frozen=True)
class SlewFit:
    """y = slope * clk_slew + intercept (lmfit), and how far y is from proportional to the slew.

    A fit that cannot be made (fewer than 3 measured points) keeps its reason in `error`, and its
    numbers are None.
    """

    kind: str
    cell: str
    d_rising: bool
    quantity: str  # one of FIT_QUANTITIES
    slews_s: tuple[float, ...]  # the measured points the fit used
    values_s: tuple[float, ...]
    slope: float | None = None  # s per s of CLK slew
    intercept_s: float | None = None
    slope_stderr: float | None = None
    intercept_stderr_s: float | None = None
    line_rms_s: float | None = None  # rms residual of the line
    origin_slope: float | None = None  # best line through the origin
    origin_rms_s: float | None = None  # its rms residual
    intercept_frac: float | None = None  # intercept / value measured at the largest slew
    origin_rel_rms: float | None = None  # origin_rms_s / rms of the values
    error: str | None = None

    @property
    def edge(self) -> str:
        return "rise" if self.d_rising else "fall"

    def at(self, clk_slew_s):
        """The fitted line at a CLK slew (s)."""
        return self.slope * np.asarray(clk_slew_s) + self.intercept_s


def _line(s, a, b):
    return a * s + b


def _proportional(s, a):
    return a * s


def fit_line(slews_s, values_s) -> tuple[float, float, float | None, float | None, float, float, float]:
    """(slope, intercept_s, slope_stderr, intercept_stderr_s, line_rms_s, origin_slope, origin_rms_s)."""
    s = np.asarray(slews_s, dtype=float) * _PS
    y = np.asarray(values_s, dtype=float) * _PS
    if s.shape != y.shape or s.ndim != 1:
        raise SlewFitError("slews and values must be 1-D and of the same length")
    if len(s) < 3:
        raise SlewFitError(f"{len(s)} measured points; a line with a residual needs at least 3")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(y))) or len(set(s)) < len(s):
        raise SlewFitError("slews must be distinct and every value finite")
    a0, b0 = np.polyfit(s, y, 1)
    line = lmfit.Model(_line)
    r = line.fit(y, line.make_params(a=float(a0), b=float(b0)), s=s)
    prop = lmfit.Model(_proportional)
    r0 = prop.fit(y, prop.make_params(a=float(np.dot(s, y) / np.dot(s, s))), s=s)
    if not (r.success and r0.success):
        raise SlewFitError(f"lmfit did not converge: {r.message} / {r0.message}")
    a, b = r.params["a"], r.params["b"]
    rms = float(np.sqrt(np.mean((y - _line(s, a.value, b.value)) ** 2))) / _PS
    rms0 = float(np.sqrt(np.mean((y - _proportional(s, r0.params["a"].value)) ** 2))) / _PS
    return (float(a.value), float(b.value) / _PS, None if a.stderr is None else float(a.stderr),
            None if b.stderr is None else float(b.stderr) / _PS, rms, float(r0.params["a"].value), rms0)


def fit_quantity(points: list[ClockSlewPoint], quantity: str) -> SlewFit:
    """Fit one quantity over the points of one (kind, cell, D edge); failed points are left out."""
    keys = {(p.kind, p.cell, p.d_rising) for p in points}
    if len(keys) != 1:
        raise ValueError(f"a fit takes the points of one kind, cell and D edge, got {sorted(keys)}")
    if quantity not in FIT_QUANTITIES:
        raise ValueError(f"no fit for {quantity!r}; fitted: {FIT_QUANTITIES}")
    kind, cell, d_rising = keys.pop()
    pts = sorted((p for p in points if getattr(p, f"{quantity}_s") is not None), key=lambda p: p.clk_slew_s)
    slews = tuple(p.clk_slew_s for p in pts)
    values = tuple(getattr(p, f"{quantity}_s") for p in pts)
    head = dict(kind=kind, cell=cell, d_rising=d_rising, quantity=quantity, slews_s=slews, values_s=values)
    try:
        slope, b, slope_se, b_se, rms, slope0, rms0 = fit_line(slews, values)
    except SlewFitError as exc:
        return SlewFit(**head, error=str(exc))
    y_max = values[-1]
    rms_y = float(np.sqrt(np.mean(np.square(values))))
    if y_max == 0 or rms_y == 0:
        return SlewFit(**head, error="the values are zero: no departure from proportional can be stated")
    return SlewFit(**head, slope=slope, intercept_s=b, slope_stderr=slope_se, intercept_stderr_s=b_se,
                   line_rms_s=rms, origin_slope=slope0, origin_rms_s=rms0, intercept_frac=b / y_max,
                   origin_rel_rms=rms0 / rms_y)


def fit_points(points: list[ClockSlewPoint]) -> list[SlewFit]:
    """Every FIT_QUANTITIES fit per (kind, cell, D edge), D rising first."""
    groups: dict[tuple, list[ClockSlewPoint]] = {}
    for p in points:
        groups.setdefault((p.kind, p.cell, p.d_rising), []).append(p)
    return [fit_quantity(pts, q)
            for _, pts in sorted(groups.items(), key=lambda kv: (kv[0][0], kv[0][1], not kv[0][2]))
            for q in FIT_QUANTITIES]

"""Setup and hold under the pushout criterion.

The constraint is the data-to-clock offset at which clock-to-Q has grown by `pushout` (0.10 or 0.05)
over its undisturbed value at the same slews and load. Both named settings are crossings of ONE
curve, clock-to-Q against the offset, per (cell, arc, D edge, D slew, CLK slew): `curve_task` measures
the undisturbed clock-to-Q once and finds both crossings with search.find_crossings (root finding on
ln(c2q - c2q_0), bracketed around a guess from the neighbouring grid points and checked before the
search starts, then the outward walk of the outermost-crossing rule), one max timestep from its
first probe to its last, resolved to config.SEARCH_RESOLUTION_S; the value written is the passing end
of the last bracket (the smallest offset known to meet the criterion). `table_task` runs one whole
table (cell, arc, D edge) over the grid in a snake, each point guessed from the ones before it.

`constraint_task` is the plain search this replaced (bracket-then-bisect per pushout setting, with
OUTER_CHECKS evenly spaced checks toward the undisturbed offset), kept for `ensettle bench` and for
the test that holds the two within CONSTRAINT_TOL of each other.

Liberty's names: setup_rising / hold_rising, rise_constraint for a rising D edge, fall_constraint for
a falling one. For setup the constrained edge brings D to the captured value before the clock; for
hold it takes D away from the captured value after the clock.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

from .. import config
from ..bench import Context
from ..search import CurveSearch, Guess, Probe, SearchResult, bisect_boundary, find_crossings
from .flop_capture import TAIL_S, CaptureSpec, capture, fail_offset_s, hold_setup_offset_s, ref_offset_s

MAX_ITER = 40  # bisection steps; the bracket reaches 0.1 ps in about 13
# Clock-to-Q first dips (by up to ~10 % at slow CLK slews) and wobbles by ~0.02 ps around its
# undisturbed value as D nears the clock, then grows steeply: ordering is checked once it has grown
# by half the pushout.
ORDERING_FROM = 0.5
OUTER_CHECKS = 4  # offsets probed between a found boundary and the passing end
OUTER_ROUNDS = 4


@dataclass(frozen=True)
class ConstraintPoint:
    cell: str
    kind: str  # "setup" or "hold"
    d_rising: bool  # the constrained D edge
    d_slew_s: float
    clk_slew_s: float
    pushout: float
    ref_c2q_s: float
    value_s: float
    search: SearchResult
    cpu_s: float


def _spec(cell: str, kind: str, d_rising: bool, d_slew_s: float, clk_slew_s: float, offset_s: float,
          frac: float) -> CaptureSpec:
    if kind == "setup":
        return CaptureSpec(cell, clk_slew_s, d_slew_s, config.CONSTRAINT_LOAD_F, captured_high=d_rising,
                           setup_offset_s=offset_s, tail="search")
    return CaptureSpec(cell, clk_slew_s, d_slew_s, config.CONSTRAINT_LOAD_F, captured_high=not d_rising,
                       setup_offset_s=hold_setup_offset_s(clk_slew_s, d_slew_s, frac),
                       hold_offset_s=offset_s, tail="search")


def _label(ctx: Context, cell: str, kind: str, d_rising: bool, d_slew_s: float, clk_slew_s: float,
           search: str) -> str:
    """Which search a probe belongs to, as the point cache records it."""
    return (f"{cell} {ctx.kind} {kind} D {'rise' if d_rising else 'fall'} sd={d_slew_s:.3e} "
            f"sc={clk_slew_s:.3e} {search}")


def constraint_task(args: tuple[Context, str, str, bool, float, float, float, float]) -> ConstraintPoint:
    ctx, cell, kind, d_rising, d_slew_s, clk_slew_s, pushout, tmax_s = args
    frac = ctx.slew_fraction
    cpu = [0.0]
    ref_x = ref_offset_s(clk_slew_s, d_slew_s, frac)
    label = _label(ctx, cell, kind, d_rising, d_slew_s, clk_slew_s, "plain")
    ref = capture(ctx, _spec(cell, kind, d_rising, d_slew_s, clk_slew_s, ref_x, frac), tmax_s, label)
    cpu[0] += ref.cpu_s
    if ref.c2q_s is None:
        raise RuntimeError(f"{cell} {ctx.kind} {kind}: no capture at the undisturbed offset; run {ref.run_dir}")
    target = (1.0 + pushout) * ref.c2q_s

    def evaluate(x_s: float, tmax: float):
        cap = capture(ctx, _spec(cell, kind, d_rising, d_slew_s, clk_slew_s, x_s, frac), tmax, label)
        cpu[0] += cap.cpu_s
        ok = cap.c2q_s is not None and cap.c2q_s <= target
        return cap.c2q_s, ok, cap.tmax_s

    fail_x = fail_offset_s(clk_slew_s, d_slew_s, frac)
    result = _outermost_boundary(evaluate, ref_x, fail_x, tmax_s, (1.0 + ORDERING_FROM * pushout) * ref.c2q_s)
    if result.stop_reason != "resolution":
        raise RuntimeError(f"{cell} {ctx.kind} {kind} d_rising={d_rising} sd={d_slew_s:.3e} sc={clk_slew_s:.3e} "
                           f"po={pushout}: search ended by {result.stop_reason} at width {result.width_s:.3e} s")
    return ConstraintPoint(cell, kind, d_rising, d_slew_s, clk_slew_s, pushout, ref.c2q_s,
                           result.pass_x_s, result, cpu[0])


def _outermost_boundary(evaluate, pass_x: float, fail_x: float, tmax_s: float, ordering_above_s: float,
                        ) -> SearchResult:
    """Bisect, then make sure no failing offset hides between the boundary and the passing end.

    Clock-to-Q is not always monotonic in the offset (at slow CLK slews it can rise, level off and
    dip before the capture fails), so a bisection may settle on an inner crossing. OUTER_CHECKS
    evenly spaced offsets between the boundary and the passing end are probed; if one fails, the
    search restarts between it and the passing offset outside it. Ordering violations are kept in
    the trace: here they are circuit behaviour, not the simulator's floor.
    """
    probes = []
    for _ in range(OUTER_ROUNDS):
        res = bisect_boundary(evaluate, pass_x_s=pass_x, fail_x_s=fail_x, tmax_s=tmax_s,
                              resolution_s=config.SEARCH_RESOLUTION_S, max_iter=MAX_ITER,
                              stop_on_ordering=False, ordering_above_s=ordering_above_s)
        probes += res.probes
        outer_pass, inner_fail = pass_x, None
        span = pass_x - res.pass_x_s
        for k in range(1, OUTER_CHECKS + 1):
            x = res.pass_x_s + span * k / (OUTER_CHECKS + 1)
            value, ok, used = evaluate(x, tmax_s)
            probes.append(Probe(x, value, ok, used))
            if not ok:
                inner_fail = x
        if inner_fail is None:
            res.probes = probes
            return res
        # restart outside the outermost failing check point
        fail_x = max(x for x in (p.x_s for p in probes if not p.passed) if x > res.pass_x_s)
        pass_x = min(p.x_s for p in probes if p.passed and p.x_s > fail_x)
    raise RuntimeError(f"setup/hold search: a failing offset was still found outside the boundary after "
                       f"{OUTER_ROUNDS} rounds")


def constraint_tasks(ctx: Context, cell: str, pushout: float, slews_s=config.CONSTRAINT_SLEW_GRID_S,
                     tmax_s: float = config.TMAX_S) -> list[tuple]:
    return [(ctx, cell, kind, d_rising, sd, sc, pushout, tmax_s)
            for kind in ("setup", "hold") for d_rising in (True, False)
            for sd in slews_s for sc in slews_s]


# -- one curve, both pushout settings -------------------------------------------------------------
# A curve's probes stop this long after the CLK edge's ramp: 1.5x the undisturbed clock-to-Q (a probe
# pushed out that far still shows its value, which the root finding uses; the targets are 1.05x and
# 1.10x) plus CURVE_TAIL_TRANSITIONS of the undisturbed output transition for QN to reach its rail (the
# capture's settled check), and never more than the plain search's TAIL_S["search"]. A transient costs
# about its simulated time: the max timestep (1 ps) holds every stretch to at least one step per ps.
CURVE_TAIL_C2Q = 1.5
CURVE_TAIL_TRANSITIONS = 3.0
# The CLK edge is placed for the curve's largest offset: the guessed passing end plus the walk's first
# two steps (2 + 4 ps). A probe beyond it (a widened bracket or a longer walk) places its own edge.
CURVE_LEAD_MARGIN_S = 8e-12
GUESS_HALF_WIDTH_S = 1e-12  # the first guess of a table, and the least a later one gets ...
GUESS_MIN_HALF_WIDTH_S = 0.3e-12
GUESS_ERROR_FACTOR = 1.5  # ... otherwise 1.5x the previous point's guess error
# The outward walk (search.find_crossings): steps of 2, 4, 8, 8, ... ps while clock-to-Q stays more than
# half the pushout above its undisturbed value, so a hump wider than 8 ps that crosses the target there
# is found. Measured: the shoulder of a falling D at slow CLK slews (+4..7 %) is 20-30 ps wide.
WALK_FIRST_STEP_S = 2e-12
WALK_MAX_STEP_S = 8e-12
WALK_STEPS = 24  # a count: the walk ends here, or at the undisturbed offset, whichever comes first


@dataclass
class ConstraintCurve:
    """One curve: its reference, both crossings and the shared trace."""

    cell: str
    kind: str
    d_rising: bool
    d_slew_s: float
    clk_slew_s: float
    ref_c2q_s: float
    ref_transition_s: float
    search: CurveSearch
    lead_s: float | None  # setup: where the probes' CLK edge was placed (None: at the undisturbed offset)
    tail_s: float
    guesses: dict[str, Guess]
    runs: int  # ngspice runs asked for: the reference and every probe
    cpu_s: float

    def value_s(self, po_name: str) -> float:
        return self.search.crossings[po_name].pass_x_s

    def points(self) -> list[ConstraintPoint]:
        """One ConstraintPoint per pushout setting; the curve's CPU goes to the first."""
        out = []
        for k, (name, po) in enumerate(config.PUSHOUT_SETTINGS.items()):
            out.append(ConstraintPoint(self.cell, self.kind, self.d_rising, self.d_slew_s, self.clk_slew_s, po,
                                       self.ref_c2q_s, self.value_s(name), self.search.crossings[name],
                                       self.cpu_s if k == 0 else 0.0))
        return out


def curve_task(args: tuple) -> ConstraintCurve:
    """(ctx, cell, kind, d_rising, d_slew_s, clk_slew_s, tmax_s[, guesses]) -> both crossings."""
    ctx, cell, kind, d_rising, d_slew_s, clk_slew_s, tmax_s = args[:7]
    guesses: dict[str, Guess] = args[7] if len(args) > 7 else {}
    frac = ctx.slew_fraction
    cost = [0, 0.0]
    ref_x = ref_offset_s(clk_slew_s, d_slew_s, frac)
    label = _label(ctx, cell, kind, d_rising, d_slew_s, clk_slew_s, "curve")
    ref = capture(ctx, _spec(cell, kind, d_rising, d_slew_s, clk_slew_s, ref_x, frac), tmax_s, label)
    cost[0] += 1
    cost[1] += ref.cpu_s
    if ref.c2q_s is None or ref.transition_s is None:
        raise RuntimeError(f"{cell} {ctx.kind} {kind}: no capture at the undisturbed offset; run {ref.run_dir}")
    pushouts = config.PUSHOUT_SETTINGS
    targets = {name: (1.0 + po) * ref.c2q_s for name, po in pushouts.items()}
    tail = min(CURVE_TAIL_C2Q * ref.c2q_s + CURVE_TAIL_TRANSITIONS * ref.transition_s, TAIL_S["search"])
    # Setup: the CLK edge placed for the curve's largest guessed offset, not the undisturbed one (D's
    # edge keeps its offset; only the idle time before it shrinks: clock-to-Q moved by 3e-5 ps). Hold
    # keeps D's edge to the captured value at twice the undisturbed offset: moved to the undisturbed
    # offset itself, hold moved by up to 0.3 ps (measured, pex), more than a table may move.
    lead = None
    if kind == "setup" and guesses:
        hi = max(g.x_s + g.half_width_s for g in guesses.values())
        lead = min(ref_x, hi + CURVE_LEAD_MARGIN_S)

    def evaluate(x_s: float, tmax: float):
        spec = replace(_spec(cell, kind, d_rising, d_slew_s, clk_slew_s, x_s, frac), tail_s=tail,
                       lead_s=None if lead is None else max(lead, x_s))
        cap = capture(ctx, spec, tmax, label)
        cost[0] += 1
        cost[1] += cap.cpu_s
        return cap.c2q_s, cap.tmax_s

    search = find_crossings(
        evaluate, ref_x, ref.c2q_s, targets, fail_offset_s(clk_slew_s, d_slew_s, frac), tmax_s,
        config.SEARCH_RESOLUTION_S, MAX_ITER, guesses=guesses,
        ordering_above_s={n: (1.0 + ORDERING_FROM * po) * ref.c2q_s for n, po in pushouts.items()},
        settled_s={n: ORDERING_FROM * po * ref.c2q_s for n, po in pushouts.items()},
        walk_first_step_s=WALK_FIRST_STEP_S, walk_max_step_s=WALK_MAX_STEP_S, walk_steps=WALK_STEPS)
    for name, res in search.crossings.items():
        if res.stop_reason != "resolution":
            raise RuntimeError(f"{cell} {ctx.kind} {kind} d_rising={d_rising} sd={d_slew_s:.3e} sc={clk_slew_s:.3e} "
                               f"{name}: search ended by {res.stop_reason} at width {res.width_s:.3e} s")
    return ConstraintCurve(cell, kind, d_rising, d_slew_s, clk_slew_s, ref.c2q_s, ref.transition_s, search,
                           lead, tail, dict(guesses), cost[0], cost[1])


@dataclass
class ConstraintTable:
    """Every curve of one (cell, arc, D edge) table, in the order measured: the kit's grid, then the
    CLK slews refinement added (`refinement`: one record per interval it examined)."""

    cell: str
    kind: str
    d_rising: bool
    curves: list[ConstraintCurve] = field(default_factory=list)
    refinement: list[dict] = field(default_factory=list)

    def clk_slews_s(self) -> tuple[float, ...]:
        """The table's own CLK slew index (index_2): the kit's and the refinement's columns, sorted."""
        return tuple(sorted({c.clk_slew_s for c in self.curves}))

    def d_slews_s(self) -> tuple[float, ...]:
        return tuple(sorted({c.d_slew_s for c in self.curves}))

    @property
    def runs(self) -> int:
        return sum(c.runs for c in self.curves)

    @property
    def cpu_s(self) -> float:
        return sum(c.cpu_s for c in self.curves)

    def points(self) -> list[ConstraintPoint]:
        return [p for c in self.curves for p in c.points()]


def snake(n_1: int, n_2: int) -> list[tuple[int, int]]:
    """Grid indices row by row, every other row reversed: each point after the first has a measured
    neighbour just before it."""
    return [(i, j) for i in range(n_1) for j in (range(n_2) if i % 2 == 0 else reversed(range(n_2)))]


def predict(done: dict[tuple[int, int], float], i: int, j: int, prev: tuple[int, int] | None
            ) -> tuple[float, str] | None:
    """A crossing at (i, j) from the measured ones, and which rule gave it:
    "shift": the previous point in the row moved by the change the row above saw between the same two
             columns;
    "line":  a straight line through the two points before it in the row (the first row), or through
             the two above it (the first point of a row);
    "copy":  the previous point, or the one above."""
    if prev is not None and prev[0] == i:
        pj = prev[1]
        if (i - 1, j) in done and (i - 1, pj) in done:
            return done[prev] + done[(i - 1, j)] - done[(i - 1, pj)], "shift"
        before = (i, 2 * pj - j)
        if before in done:
            return 2 * done[prev] - done[before], "line"
        return done[prev], "copy"
    if (i - 1, j) in done and (i - 2, j) in done:
        return 2 * done[(i - 1, j)] - done[(i - 2, j)], "line"
    if (i - 1, j) in done:
        return done[(i - 1, j)], "copy"
    return None


# -- index refinement ------------------------------------------------------------------------------
# STA interpolates a constraint table linearly between its index values. Where setup is strongly
# curved or jumps in the CLK slew (the outermost 5 % crossing of a falling D moves from the steep part
# of the curve to its shoulder between two columns), no interpolation on the kit's index follows it,
# so the table gets CLK columns of its own there (Liberty lets each table carry its own index_2).
# Each round predicts, for every interval between two CLK columns, the error of linear interpolation
# at its midpoint, per D slew and pushout setting, from the signed bend b_k of each column beside it
# (its value minus the chord between its two neighbours):
# - the two bends have opposite signs (a step or an inflection inside the interval): (|b_lo| + |b_hi|)/2;
#   a step of height J between the columns gives J/2;
# - otherwise (a smooth bend): a parabola through the three points misses an interval of width h at
#   its midpoint by |b_k| h / (4 h_other), h_other the column's interval on the other side.
# The interval predicted worst (over D slews and settings) is cut at its arithmetic midpoint (a new
# column, every D slew) while that prediction exceeds REFINE_TOL_S, until REFINE_MAX_COLUMNS columns
# were added. A step keeps its prediction however narrow its interval gets, so it is cut again and
# again; a smooth bend's falls fourfold per cut.
REFINE_TOL_S = config.REFINE_TOL_S
REFINE_MAX_COLUMNS = config.REFINE_MAX_COLUMNS


def _lerp(x: float, x0: float, x1: float, y0: float, y1: float) -> float:
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _deviation(values: dict[str, dict[tuple[float, float], float]], d_slews, a: float, m: float, b: float) -> float:
    """Worst |value at m - the chord through a and b| over the D slews and pushout settings."""
    return max(abs(v[(d, m)] - _lerp(m, a, b, v[(d, a)], v[(d, b)]))
               for v in values.values() for d in d_slews)


def series_midpoint_errors(cols: list[float], y: list[float]) -> list[float]:
    """The predicted midpoint error of each interval of one series y(cols) (notes above)."""
    n = len(cols)
    bend = {k: y[k] - _lerp(cols[k], cols[k - 1], cols[k + 1], y[k - 1], y[k + 1]) for k in range(1, n - 1)}
    out = []
    for j in range(n - 1):
        h = cols[j + 1] - cols[j]
        lo, hi = bend.get(j), bend.get(j + 1)
        if lo is not None and hi is not None and lo * hi < 0:
            out.append(0.5 * (abs(lo) + abs(hi)))
            continue
        est = 0.0
        if lo is not None:
            est = max(est, abs(lo) * h / (4 * (cols[j] - cols[j - 1])))
        if hi is not None:
            est = max(est, abs(hi) * h / (4 * (cols[j + 2] - cols[j + 1])))
        out.append(est)
    return out


def predicted_midpoint_errors(values, d_slews, cols: list[float]) -> list[tuple[float, float, float]]:
    """(predicted error, a, b) for every interval (a, b) of the sorted CLK columns `cols`: the worst
    over the D slews and pushout settings."""
    worst = [0.0] * (len(cols) - 1)
    for v in values.values():
        for d in d_slews:
            est = series_midpoint_errors(cols, [v[(d, c)] for c in cols])
            worst = [max(w, e) for w, e in zip(worst, est)]
    return [(w, cols[j], cols[j + 1]) for j, w in enumerate(worst)]


def refine_columns(measure, d_slews, clk_slews, values: dict[str, dict[tuple[float, float], float]],
                   record: list[dict]) -> list:
    """Add CLK columns where the table bends or jumps (notes above). `measure(d_slew_s, clk_slew_s,
    guesses)` measures one curve and returns it (anything with `value_s(po_name)`); `values[po][(d,
    clk)]` grows with each column measured; `record` gets one entry per round: the interval cut, its
    predicted and its measured midpoint error, or why refinement stopped. Returns the curves measured."""
    cols = sorted(clk_slews)
    curves = []
    while True:
        est, a, b = max(predicted_midpoint_errors(values, d_slews, cols), key=lambda t: t[0])
        if est <= REFINE_TOL_S:
            record.append({"stopped": "every interval within REFINE_TOL_S", "worst_predicted_s": est,
                           "from_s": a, "to_s": b, "columns_added": len(cols) - len(clk_slews)})
            return curves
        if len(cols) - len(clk_slews) >= REFINE_MAX_COLUMNS:
            record.append({"stopped": f"count: {REFINE_MAX_COLUMNS} columns added", "worst_predicted_s": est,
                           "from_s": a, "to_s": b, "columns_added": len(cols) - len(clk_slews)})
            return curves
        m = 0.5 * (a + b)
        for d in d_slews:
            guesses = {}
            for name, v in values.items():
                x = _lerp(m, a, b, v[(d, a)], v[(d, b)])
                guesses[name] = Guess(x, max(GUESS_HALF_WIDTH_S, 0.5 * abs(v[(d, b)] - v[(d, a)])))
            curve = measure(d, m, guesses)
            for name in values:
                values[name][(d, m)] = curve.value_s(name)
            curves.append(curve)
        record.append({"from_s": a, "to_s": b, "added_s": m, "predicted_s": est,
                       "measured_s": _deviation(values, d_slews, a, m, b)})
        cols = sorted(cols + [m])


def table_task(args: tuple) -> ConstraintTable:
    """(ctx, cell, kind, d_rising, slews_s, tmax_s): the table over slews_s x slews_s (D, CLK).

    Each point's guess comes from `predict`; its half width is GUESS_ERROR_FACTOR times the error the
    same rule made last time in this table (GUESS_HALF_WIDTH_S before it has been tried), and at least
    GUESS_MIN_HALF_WIDTH_S."""
    ctx, cell, kind, d_rising, slews_s, tmax_s = args
    table = ConstraintTable(cell, kind, d_rising)
    done: dict[str, dict[tuple[int, int], float]] = {n: {} for n in config.PUSHOUT_SETTINGS}
    err: dict[tuple[str, str], float] = {}
    prev = None
    for i, j in snake(len(slews_s), len(slews_s)):
        guesses, rules = {}, {}
        for name in config.PUSHOUT_SETTINGS:
            p = predict(done[name], i, j, prev)
            if p is not None:
                x, rules[name] = p
                e = err.get((name, rules[name]))
                h = GUESS_HALF_WIDTH_S if e is None else GUESS_ERROR_FACTOR * e
                guesses[name] = Guess(x, max(GUESS_MIN_HALF_WIDTH_S, h))
        curve = curve_task((ctx, cell, kind, d_rising, slews_s[i], slews_s[j], tmax_s, guesses))
        for name in config.PUSHOUT_SETTINGS:
            v = curve.value_s(name)
            if name in guesses:
                err[(name, rules[name])] = abs(v - guesses[name].x_s)
            done[name][(i, j)] = v
        table.curves.append(curve)
        prev = (i, j)
    values = {name: {(slews_s[i], slews_s[j]): v for (i, j), v in done[name].items()} for name in done}
    table.curves += refine_columns(
        lambda d, c, guesses: curve_task((ctx, cell, kind, d_rising, d, c, tmax_s, guesses)),
        slews_s, slews_s, values, table.refinement)
    return table


def table_tasks(ctx: Context, cell: str, slews_s=config.CONSTRAINT_SLEW_GRID_S, tmax_s: float = config.TMAX_S
                ) -> list[tuple]:
    return [(ctx, cell, kind, d_rising, tuple(slews_s), tmax_s) for kind in ("setup", "hold")
            for d_rising in (True, False)]

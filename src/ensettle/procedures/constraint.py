"""Setup and hold under the pushout criterion.

The constraint is the data-to-clock offset at which clock-to-Q has grown by `pushout` (0.10 or 0.05)
over its undisturbed value at the same slews and load. The search is bracket-then-bisect on
"captured and clock-to-Q <= (1 + pushout) * reference", with one max timestep from its first probe to
its last, resolved to config.SEARCH_RESOLUTION_S; the value written is the passing end of the last
bracket (the smallest offset known to meet the criterion).

Liberty's names: setup_rising / hold_rising, rise_constraint for a rising D edge, fall_constraint for
a falling one. For setup the constrained edge brings D to the captured value before the clock; for
hold it takes D away from the captured value after the clock.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import config
from ..bench import Context
from ..search import Probe, SearchResult, bisect_boundary
from .flop_capture import CaptureSpec, capture, fail_offset_s, hold_setup_offset_s, ref_offset_s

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


def constraint_task(args: tuple[Context, str, str, bool, float, float, float, float]) -> ConstraintPoint:
    ctx, cell, kind, d_rising, d_slew_s, clk_slew_s, pushout, tmax_s = args
    frac = ctx.slew_fraction
    cpu = [0.0]
    ref_x = ref_offset_s(clk_slew_s, d_slew_s, frac)
    ref = capture(ctx, _spec(cell, kind, d_rising, d_slew_s, clk_slew_s, ref_x, frac), tmax_s)
    cpu[0] += ref.cpu_s
    if ref.c2q_s is None:
        raise RuntimeError(f"{cell} {ctx.kind} {kind}: no capture at the undisturbed offset; run {ref.run_dir}")
    target = (1.0 + pushout) * ref.c2q_s

    def evaluate(x_s: float, tmax: float):
        cap = capture(ctx, _spec(cell, kind, d_rising, d_slew_s, clk_slew_s, x_s, frac), tmax)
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

"""Setup and hold re-found on the verifier's own flop deck, with scipy's brentq (not search.py).

Pushout criterion at the library's percent p: the constraint is the offset x at which
clock-to-Q(x) = (1 + p) * clock-to-Q(undisturbed). f(x) = c2q(x) - (1 + p) c2q_ref is negative on
the undisturbed side and positive where clock-to-Q has grown past the target. Where the flop does not
capture at all, f is +target (a positive value of the size of the others: only its sign matters, and
the root lies on the capturing side of that boundary, where clock-to-Q grows without bound).

  setup, D rising (rise_constraint): captured value 1, D rises x before the CLK edge.
  setup, D falling (fall_constraint): captured value 0.
  hold, D rising (rise_constraint): captured value 0, D rises x after the CLK edge.
  hold, D falling (fall_constraint): captured value 1, D falls x after the CLK edge.
The constraint is the outermost crossing (farthest from the clock): after each root the search walks
outward in OUTER_STEP_S steps until clock-to-Q is back within half the pushout of its reference, and
restarts outside any step that is past the target. Every probe of one search uses the same max timestep; the result keeps all probes.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from scipy.optimize import brentq

from ..bench import Context
from .resim_common import MeasureFailed, RunTally, full_ramp_s
from .resim_flop import FlopProbe, hold_pre_s, run_probe

XTOL_S = 0.05e-12  # brentq's bracket tolerance: resolves to 0.1 ps or better
MAX_ITER = 60  # brentq iterations (counts, not seconds)
OUTER_STEP_S = 3e-12  # outward walk from a root, looking for an outer crossing
OUTER_MAX_STEPS = 60  # a count: 180 ps of walk
SETTLED_FRACTION = 0.5  # clock-to-Q within half the pushout of its reference: the walk may stop
OUTER_ROUNDS = 4
PASS_MARGIN_S = 40e-12  # undisturbed end of the bracket: D's and CLK's ramps this far apart
RTOL = 1e-15  # relative part of brentq's tolerance: negligible at picosecond offsets


class ConstraintSearchError(RuntimeError):
    pass


@dataclass
class ConstraintResult:
    kind: str  # "setup" or "hold"
    d_rising: bool
    d_slew_s: float
    clk_slew_s: float
    load_f: float
    pushout: float
    ref_c2q_s: float
    value_s: float
    tmax_s: float
    probes: list[tuple[float, float | None, bool]] = field(default_factory=list)  # (x, c2q, captured)
    iterations: int = 0
    tally: RunTally = field(default_factory=RunTally)


def _probe(cell: str, kind: str, d_rising: bool, d_slew_s: float, clk_slew_s: float, load_f: float, x_s: float,
           header, clock_rising: bool = True) -> FlopProbe:
    if kind == "setup":
        return FlopProbe(cell, clk_slew_s, d_slew_s, load_f, captured_high=d_rising, setup_s=x_s,
                         clock_rising=clock_rising)
    return FlopProbe(cell, clk_slew_s, d_slew_s, load_f, captured_high=not d_rising,
                     setup_s=hold_pre_s(header, clk_slew_s, d_slew_s), hold_s=x_s, clock_rising=clock_rising)


def reference_probe(cell: str, d_rising: bool, kind: str, d_slew_s: float, clk_slew_s: float, load_f: float,
                    header, clock_rising: bool = True) -> FlopProbe:
    """The undisturbed capture: D settles hold_pre_s before the edge and stays (shared by the setup
    search of one D edge and the hold search of the other, which capture the same value)."""
    captured = d_rising if kind == "setup" else not d_rising
    return FlopProbe(cell, clk_slew_s, d_slew_s, load_f, captured_high=captured,
                     setup_s=hold_pre_s(header, clk_slew_s, d_slew_s), clock_rising=clock_rising)


def find_constraint(ctx: Context, cell: str, kind: str, d_rising: bool, d_slew_s: float, clk_slew_s: float,
                    load_f: float, pushout: float, tmax_s: float, clock_rising: bool = True) -> ConstraintResult:
    """The constraint at the CLK edge `clock_rising` names (the Liberty arc's setup_/hold_rising or
    _falling)."""
    h = ctx.header
    tally = RunTally()
    ref = run_probe(ctx, reference_probe(cell, d_rising, kind, d_slew_s, clk_slew_s, load_f, h, clock_rising), tmax_s)
    tally.add(ref.cached, ref.cpu_s)
    if not ref.captured:
        raise MeasureFailed(f"undisturbed capture (QN end {ref.qn_end_v:.3g} V)", ref.run_dir)
    target = (1.0 + pushout) * ref.c2q_s
    result = ConstraintResult(kind, d_rising, d_slew_s, clk_slew_s, load_f, pushout, ref.c2q_s, float("nan"),
                              tmax_s, tally=tally)
    full_c, full_d = full_ramp_s(h, clk_slew_s, True), full_ramp_s(h, d_slew_s, d_rising)
    pass_x = full_d / 2 + full_c / 2 + PASS_MARGIN_S
    fail_x = -(full_d / 2 + full_c / 2 + 10e-12)

    seen: dict[float, float] = {}

    def f(x_s: float) -> float:
        if x_s in seen:  # brentq re-evaluates the bracket ends
            return seen[x_s]
        seen[x_s] = value = _f(x_s)
        return value

    def _f(x_s: float) -> float:
        out = run_probe(ctx, _probe(cell, kind, d_rising, d_slew_s, clk_slew_s, load_f, x_s, h, clock_rising),
                        tmax_s)
        tally.add(out.cached, out.cpu_s)
        result.probes.append((x_s, out.c2q_s, out.captured))
        if out.captured:
            return out.c2q_s - target
        # Not captured: past every finite target. brentq only needs the sign here; a value of the
        # size of the target keeps its interpolation steps inside the bracket.
        return target

    f_pass, f_fail = f(pass_x), f(fail_x)
    if not f_pass < 0:
        raise ConstraintSearchError(f"{kind} d_rising={d_rising}: the undisturbed end {pass_x:.4e} s "
                                    f"does not meet the criterion (f={f_pass:.3e})")
    if not f_fail > 0:
        raise ConstraintSearchError(f"{kind} d_rising={d_rising}: the failing end {fail_x:.4e} s meets "
                                    f"the criterion (f={f_fail:.3e})")
    lo_pass, hi_fail = pass_x, fail_x
    settled = (1.0 + pushout * SETTLED_FRACTION) * ref.c2q_s - target  # f below this: undisturbed
    for _ in range(OUTER_ROUNDS):
        root, info = brentq(f, lo_pass, hi_fail, xtol=XTOL_S, rtol=RTOL, maxiter=MAX_ITER, full_output=True)
        result.iterations += info.iterations
        if not info.converged:
            raise ConstraintSearchError(f"{kind} d_rising={d_rising}: brentq stopped: {info.flag}")
        # The constraint is the outermost crossing. Clock-to-Q is not monotonic everywhere (a
        # shoulder can come close to the target away from the clock), so walk outward from the root
        # in OUTER_STEP_S steps until clock-to-Q is back near its undisturbed value; a step past the
        # target starts the search again outside it.
        x, over, inside = root, None, root
        for _ in range(OUTER_MAX_STEPS):
            x = min(x + OUTER_STEP_S, pass_x)
            value = f(x)
            if value > 0:
                over = x
            elif over is None and value < settled:
                break
            elif over is not None:
                inside = x
                break
            if x >= pass_x:
                break
        else:
            raise ConstraintSearchError(f"{kind} d_rising={d_rising}: clock-to-Q did not settle within "
                                        f"{OUTER_MAX_STEPS} steps outside the root {root:.4e} s")
        if over is None:
            result.value_s = float(root)
            return result
        hi_fail, lo_pass = over, inside
    raise ConstraintSearchError(f"{kind} d_rising={d_rising}: clock-to-Q still past the target outside the "
                                f"root after {OUTER_ROUNDS} rounds")

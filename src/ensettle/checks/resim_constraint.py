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

import math
from dataclasses import dataclass, field
from typing import Callable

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
# A bracket end that fails its sign check moves outward by the bracket's width, doubling, at most this many
# times (a count) before the search gives up. A flop that samples at the other CLK edge (an arc written with
# the wrong edge) answers at the deck's return edge, HIGH_S (120 ps) and a CLK ramp later: the first bracket
# (the ramps plus 50 ps) does not reach it for a fast D, three steps reach 7 widths. A library whose arcs
# name the edge the flop samples at never moves an end (its first bracket holds the crossing).
WIDEN_MAX_STEPS = 4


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

    def f(x_s: float) -> float:
        out = run_probe(ctx, _probe(cell, kind, d_rising, d_slew_s, clk_slew_s, load_f, x_s, h, clock_rising),
                        tmax_s)
        tally.add(out.cached, out.cpu_s)
        result.probes.append((x_s, out.c2q_s, out.captured))
        if out.captured:
            return out.c2q_s - target
        # Not captured: past every finite target. brentq only needs the sign here; a value of the
        # size of the target keeps its interpolation steps inside the bracket.
        return target

    settled = (1.0 + pushout * SETTLED_FRACTION) * ref.c2q_s - target  # f below this: undisturbed
    found = outermost_root(f, pass_x, fail_x, settled, f"{kind} d_rising={d_rising}")
    result.value_s, result.iterations = found.root_s, found.iterations
    return result


@dataclass
class OuterRoot:
    """The outermost root of f and how it was found."""

    root_s: float
    iterations: int  # brentq's, summed over its rounds
    rounds: int  # brentq runs: 1 when the first root was already the outermost
    trace: list[tuple[float, float]]  # (x, f(x)) of every evaluation, in the order made


def outermost_root(f: Callable[[float], float], pass_x: float, fail_x: float, settled: float,
                   what: str) -> OuterRoot:
    """The largest x (pass_x > fail_x) at which f(x) turns from positive (past the target) to negative.

    f(pass_x) must be negative and f(fail_x) positive; an end that is not moves outward (_widened). brentq
    finds a root in the bracket; from it the
    search walks outward in OUTER_STEP_S steps until f is below `settled` (undisturbed) or pass_x is
    reached; a step with f > 0 starts brentq again between the last such step and the first step
    outside it that is not positive. f is evaluated once per x; a value that is not finite is refused.
    """
    seen: dict[float, float] = {}
    trace: list[tuple[float, float]] = []

    def g(x_s: float) -> float:
        if x_s in seen:  # brentq re-evaluates the bracket ends
            return seen[x_s]
        value = float(f(x_s))
        if not math.isfinite(value):
            raise ConstraintSearchError(f"{what}: the criterion at {x_s:.4e} s is {value} (a failed measure)")
        seen[x_s] = value
        trace.append((x_s, value))
        return value

    pass_x, fail_x = _widened(g, pass_x, fail_x, what)
    lo_pass, hi_fail = pass_x, fail_x
    iterations = 0
    for rounds in range(1, OUTER_ROUNDS + 1):
        root, info = brentq(g, lo_pass, hi_fail, xtol=XTOL_S, rtol=RTOL, maxiter=MAX_ITER, full_output=True)
        iterations += info.iterations
        if not info.converged:
            raise ConstraintSearchError(f"{what}: brentq stopped: {info.flag}")
        # The constraint is the outermost crossing. Clock-to-Q is not monotonic everywhere (a
        # shoulder can come close to the target away from the clock), so walk outward from the root
        # in OUTER_STEP_S steps until clock-to-Q is back near its undisturbed value; a step past the
        # target starts the search again outside it.
        x, over, inside = root, None, root
        for _ in range(OUTER_MAX_STEPS):
            x = min(x + OUTER_STEP_S, pass_x)
            value = g(x)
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
            raise ConstraintSearchError(f"{what}: clock-to-Q did not settle within "
                                        f"{OUTER_MAX_STEPS} steps outside the root {root:.4e} s")
        if over is None:
            return OuterRoot(float(root), iterations, rounds, trace)
        hi_fail, lo_pass = over, inside
    raise ConstraintSearchError(f"{what}: clock-to-Q still past the target outside the "
                                f"root after {OUTER_ROUNDS} rounds")


def _widened(g: Callable[[float], float], pass_x: float, fail_x: float, what: str) -> tuple[float, float]:
    """(pass_x, fail_x) with g(pass_x) < 0 and g(fail_x) > 0: an end that fails its sign moves outward (pass_x
    up, fail_x down) by the bracket's width, doubling, at most WIDEN_MAX_STEPS times."""
    ends = {"pass": pass_x, "fail": fail_x}
    for name, sign, wanted in (("pass", 1.0, lambda v: v < 0), ("fail", -1.0, lambda v: v > 0)):
        step = pass_x - fail_x
        for n in range(WIDEN_MAX_STEPS + 1):
            value = g(ends[name])
            if wanted(value):
                break
            if n == WIDEN_MAX_STEPS:
                end = "the undisturbed end" if name == "pass" else "the failing end"
                meets = "does not meet" if name == "pass" else "meets"
                raise ConstraintSearchError(f"{what}: {end} {ends[name]:.4e} s {meets} the criterion "
                                            f"(f={value:.3e}), also after {WIDEN_MAX_STEPS} steps outward")
            ends[name] += sign * step
            step *= 2
    return ends["pass"], ends["fail"]

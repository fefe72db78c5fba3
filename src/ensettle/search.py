"""Searches with their whole trace: bracket-then-bisect on a pass/fail boundary with an ordering check
(`bisect_boundary`: Methods A and B, the plain setup/hold search), and every crossing of one measured
curve with several targets from shared probes (`find_crossings`: setup/hold, both pushout settings).

A search is data: the boundary, every probe it made, the one max timestep it held from its first
probe to its last, and why it stopped. Limits are counts (iterations), never seconds.

The ordering check: as probes on the passing side close in on the boundary, the measured value
(clock-to-Q) must grow. When a passing probe nearer the boundary shows a value that is not larger
than that of a passing probe farther away, the simulator can no longer order the points: the search
stops there and records the bracket width as the simulator's precision floor, not as circuit
behaviour.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    x_s: float  # the swept offset
    value_s: float | None  # the measured value (clock-to-Q); None when the output did not switch
    passed: bool
    tmax_s: float  # max timestep the run used, as reported by the evaluator


@dataclass
class SearchResult:
    boundary_s: float  # midpoint of the last bracket
    pass_x_s: float  # passing end of the last bracket
    fail_x_s: float  # failing end of the last bracket
    probes: list[Probe]
    tmax_s: float
    stop_reason: str  # "resolution", "ordering", "iterations"
    floor_s: float | None = None  # bracket width where ordering broke
    ordering_violations: list[tuple[float, float]] = field(default_factory=list)

    @property
    def width_s(self) -> float:
        return abs(self.pass_x_s - self.fail_x_s)

    def passing(self) -> list[Probe]:
        return [p for p in self.probes if p.passed]

    def as_dict(self) -> dict:
        return {
            "boundary_s": self.boundary_s,
            "pass_x_s": self.pass_x_s,
            "fail_x_s": self.fail_x_s,
            "tmax_s": self.tmax_s,
            "stop_reason": self.stop_reason,
            "floor_s": self.floor_s,
            "probes": [(p.x_s, p.value_s, p.passed, p.tmax_s) for p in self.probes],
        }


Evaluator = Callable[[float, float], tuple[float | None, bool, float]]
"""evaluate(x_s, tmax_s) -> (value_s or None, passed, tmax_s the run used)."""


def bisect_boundary(
    evaluate: Evaluator,
    pass_x_s: float,
    fail_x_s: float,
    tmax_s: float,
    resolution_s: float,
    max_iter: int,
    check_ordering: bool = True,
    stop_on_ordering: bool = True,
    ordering_above_s: float = float("-inf"),
) -> SearchResult:
    """Find where `evaluate` turns from passing to failing between pass_x_s and fail_x_s.

    The bracket is checked first: pass_x_s must pass and fail_x_s must fail, or SearchError.
    The ordering check compares passing values above `ordering_above_s` only: far from the boundary
    clock-to-Q is flat (and may dip slightly before it grows), so ordering means something only once
    the value has left its undisturbed level.
    """
    if not (tmax_s > 0 and resolution_s > 0 and max_iter > 0):
        raise SearchError("tmax_s, resolution_s and max_iter must be positive")
    probes: list[Probe] = []

    def probe(x: float) -> Probe:
        value, passed, used_tmax = evaluate(x, tmax_s)
        p = Probe(x, value, passed, used_tmax)
        probes.append(p)
        if not math.isclose(used_tmax, tmax_s, rel_tol=1e-12):
            raise SearchError(
                f"probe at {x:.6e} s ran with max timestep {used_tmax:.3e} s, the search holds {tmax_s:.3e} s"
            )
        return p

    hi, lo = probe(pass_x_s), probe(fail_x_s)
    if not hi.passed:
        raise SearchError(f"bracket: the passing end {pass_x_s:.6e} s fails (value {hi.value_s})")
    if lo.passed:
        raise SearchError(f"bracket: the failing end {fail_x_s:.6e} s passes (value {lo.value_s})")

    p_x, f_x = pass_x_s, fail_x_s
    last_pass_value = None
    violations: list[tuple[float, float]] = []
    reason = "iterations"
    floor = None
    for _ in range(max_iter):
        if abs(p_x - f_x) <= resolution_s:
            reason = "resolution"
            break
        mid = 0.5 * (p_x + f_x)
        if mid in (p_x, f_x):  # no float between the ends any more
            reason = "resolution"
            break
        width_before = abs(p_x - f_x)
        p = probe(mid)
        if p.passed:
            if (
                check_ordering
                and last_pass_value is not None
                and p.value_s is not None
                and p.value_s > ordering_above_s
                and p.value_s <= last_pass_value
            ):
                violations.append((mid, width_before))
                if stop_on_ordering:
                    reason = "ordering"
                    floor = width_before
                    break
            p_x = mid
            if p.value_s is not None and p.value_s > ordering_above_s:
                last_pass_value = p.value_s
        else:
            f_x = mid
    else:
        if abs(p_x - f_x) <= resolution_s:
            reason = "resolution"
    return SearchResult(
        boundary_s=0.5 * (p_x + f_x),
        pass_x_s=p_x,
        fail_x_s=f_x,
        probes=probes,
        tmax_s=tmax_s,
        stop_reason=reason,
        floor_s=floor,
        ordering_violations=violations,
    )


# -- pushout curves: several crossings of one measured curve --------------------------------------
ValueEvaluator = Callable[[float, float], tuple[float | None, float]]
"""evaluate(x_s, tmax_s) -> (value_s or None when the output did not switch, tmax_s the run used)."""


@dataclass(frozen=True)
class Guess:
    """Where a crossing is expected (from the neighbouring grid points) and how far it may be off."""

    x_s: float
    half_width_s: float


@dataclass
class CurveSearch:
    """Every crossing of one curve value(x) with a set of targets, from one shared set of probes.

    A probe fails a target when its value is missing (no capture) or above the target. A crossing is
    the outermost one: its failing end is the largest failing offset probed, its passing end the
    smallest probed offset above that (every probe above it passes). `crossings[name]` is a
    SearchResult whose probes are the curve's probes judged against that target.
    """

    ref_x_s: float
    ref_value_s: float
    targets_s: dict[str, float]
    probes: list[Probe]  # every probe in the order made (passed = against the largest target)
    tmax_s: float
    crossings: dict[str, SearchResult]
    steps: list[tuple[str, str, float]]  # (target, phase, x_s) for every probe: the search's own log

    def as_dict(self) -> dict:
        return {"ref_x_s": self.ref_x_s, "ref_value_s": self.ref_value_s, "targets_s": self.targets_s,
                "tmax_s": self.tmax_s, "steps": self.steps,
                "crossings": {k: v.as_dict() for k, v in self.crossings.items()}}


class _Curve:
    """The samples of one curve and the bracket each target has in them."""

    def __init__(self, evaluate: ValueEvaluator, tmax_s: float, ref_x_s: float, ref_value_s: float):
        self.evaluate, self.tmax_s = evaluate, tmax_s
        self.ref_x_s, self.ref_value_s = ref_x_s, ref_value_s
        self.values: dict[float, float | None] = {}
        self.order: list[float] = []
        self.steps: list[tuple[str, str, float]] = []

    def value(self, x: float, target: str, phase: str) -> float | None:
        if x in self.values:
            return self.values[x]
        value, used = self.evaluate(x, self.tmax_s)
        if not math.isclose(used, self.tmax_s, rel_tol=1e-12):
            raise SearchError(f"probe at {x:.6e} s ran with max timestep {used:.3e} s, "
                              f"the search holds {self.tmax_s:.3e} s")
        if value is not None and not math.isfinite(value):  # None is no capture; NaN is no measure
            raise SearchError(f"{target}: probe at {x:.6e} s measured {value}: not a value")
        self.values[x] = value
        self.order.append(x)
        self.steps.append((target, phase, x))
        return value

    @staticmethod
    def passes(value: float | None, target_s: float) -> bool:
        return value is not None and value <= target_s

    def bracket(self, target_s: float) -> tuple[float, float] | None:
        """(failing end, passing end) of the outermost crossing among the samples, or None."""
        failing = [x for x, v in self.values.items() if not self.passes(v, target_s)]
        if not failing:
            return None
        f = max(failing)
        above = [x for x in self.values if x > f]
        return (f, min(above)) if above else None

    def y(self, x: float) -> float | None:
        """The transformed curve ln(value - ref value): near-linear in x where the pushout grows."""
        v = self.values.get(x)
        if v is None or v <= self.ref_value_s:
            return None
        return math.log(v - self.ref_value_s)


def _estimate(curve: _Curve, f: float, p: float, target_s: float) -> float | None:
    """Where ln(value - ref) reaches ln(target - ref): interpolated between the bracket ends when both
    have a value above the reference, else extrapolated from the two nearest such samples above the
    passing end (the failing end may not capture at all), else from the two nearest at or below the
    failing end (the passing end may be the reference itself)."""
    yt = math.log(target_s - curve.ref_value_s)
    yf, yp = curve.y(f), curve.y(p)
    if yf is not None and yp is not None and yf != yp:
        return p + (yt - yp) * (f - p) / (yf - yp)
    for pts in (sorted((x, curve.y(x)) for x in curve.values if x >= p and curve.y(x) is not None)[:2],
                sorted((x, curve.y(x)) for x in curve.values if x <= f and curve.y(x) is not None)[-2:]):
        if len(pts) == 2 and pts[0][1] != pts[1][1]:
            (x0, y0), (x1, y1) = pts
            return x0 + (yt - y0) * (x1 - x0) / (y1 - y0)
    return None


def _refine(curve: _Curve, name: str, target_s: float, resolution_s: float, max_iter: int) -> str:
    """Shrink the target's bracket to the resolution by interpolation on the transformed curve,
    safeguarded by bisection (the bracket must halve every two steps). The bracket is re-read from
    all samples after each probe, so a failing probe anywhere above moves the crossing outward."""
    widths: list[float] = []
    for _ in range(max_iter):
        br = curve.bracket(target_s)
        if br is None:
            raise SearchError(f"{name}: no failing probe left to bracket the crossing")
        f, p = br
        w = p - f
        widths.append(w)
        if w <= resolution_s:
            return "resolution"
        est = _estimate(curve, f, p, target_s)
        slow = len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]
        if est is None or slow or not f <= est <= p:
            x = 0.5 * (f + p)
        else:
            # close the bracket from the nearer side: a point just inside the resolution from the
            # estimate, on the far side of it, makes the bracket one resolution wide when it holds
            near = 0.45 * resolution_s
            x = min(max(est, f + near), p - near)
            if x - f < near * 2 and w > 2 * resolution_s:
                x = f + 0.9 * resolution_s
            elif p - x < near * 2 and w > 2 * resolution_s:
                x = p - 0.9 * resolution_s
        if x in (f, p):
            return "resolution"
        curve.value(x, name, "refine")
    return "iterations"


def _open_bracket(curve: _Curve, name: str, target_s: float, guess: Guess | None, fail_x_s: float) -> None:
    """Probe both ends of the guessed bracket before the search starts, widening it outward (passing
    end) or inward (failing end) by doubling until one end passes and the other fails. Without a guess,
    the bracket is the known failing offset and the reference."""
    if guess is None:
        v = curve.value(fail_x_s, name, "bracket")
        if curve.passes(v, target_s):
            raise SearchError(f"{name}: bracket: the failing end {fail_x_s:.6e} s passes (value {v})")
        return
    h = guess.half_width_s
    hi = min(guess.x_s + h, curve.ref_x_s)
    while not curve.passes(curve.value(hi, name, "bracket"), target_s):
        if hi >= curve.ref_x_s:
            raise SearchError(f"{name}: bracket: the reference offset {hi:.6e} s fails")
        h *= 2
        hi = min(hi + h, curve.ref_x_s)
    br = curve.bracket(target_s)
    if br is not None and br[1] <= hi and (br[0] >= guess.x_s - guess.half_width_s or curve.y(br[0]) is not None):
        return  # a failing probe lies within the guessed bracket, or has a value to interpolate from
    h = guess.half_width_s
    lo = max(min(guess.x_s - h, hi - h), fail_x_s)
    while curve.passes(curve.value(lo, name, "bracket"), target_s):
        if lo <= fail_x_s:
            raise SearchError(f"{name}: bracket: the failing end {fail_x_s:.6e} s passes")
        h *= 2
        lo = max(lo - h, fail_x_s)


def _walk_out(curve: _Curve, name: str, target_s: float, settled_s: float, first_step_s: float,
              max_step_s: float, steps: int) -> None:
    """The outermost-crossing rule: walk outward from the passing end in steps that double up to
    `max_step_s` until the value is back within `settled_s` of the reference (or the reference offset
    is reached). A sample already made beyond the last walk point and within 1.25 steps of it is the
    next walk point (the farthest such); only where there is none is a new probe made."""
    br = curve.bracket(target_s)
    assert br is not None
    start, step = br[1], first_step_s
    for _ in range(steps):
        if start + step >= curve.ref_x_s:
            return
        near = [s for s in curve.values if start < s <= start + 1.25 * step]
        x = max(near) if near else start + step
        v = curve.values[x] if near else curve.value(x, name, "walk")
        if not curve.passes(v, target_s) or (v is not None and v - curve.ref_value_s <= settled_s):
            return
        start, step = x, min(2 * step, max_step_s)


def find_crossings(evaluate: ValueEvaluator, ref_x_s: float, ref_value_s: float, targets_s: dict[str, float],
                   fail_x_s: float, tmax_s: float, resolution_s: float, max_iter: int,
                   guesses: dict[str, Guess] | None = None, ordering_above_s: dict[str, float] | None = None,
                   settled_s: dict[str, float] | None = None, walk_first_step_s: float = 2e-12,
                   walk_max_step_s: float = 4e-12, walk_steps: int = 16, rounds: int = 4) -> CurveSearch:
    """Every target's outermost crossing of one curve, largest target first.

    `ref_x_s` is the undisturbed offset (measured: `ref_value_s`), `fail_x_s` an offset known to fail.
    A target the samples so far do not bracket, or bracket more loosely than its guess, gets a bracket
    opened around its guess (from the neighbouring grid points) and checked before the search starts;
    the others start from the samples.
    Each is refined to `resolution_s` on the transformed curve, then walked outward
    from its passing end until the value is within `settled_s[target]` of the reference; a failing walk
    point restarts the refinement outside it (at most `rounds` times). Ordering violations (a passing
    value above `ordering_above_s[target]` that does not grow toward the boundary) are recorded per
    target; for pushout curves they are circuit behaviour, not a floor."""
    if not (tmax_s > 0 and resolution_s > 0 and max_iter > 0):
        raise SearchError("tmax_s, resolution_s and max_iter must be positive")
    guesses = guesses or {}
    curve = _Curve(evaluate, tmax_s, ref_x_s, ref_value_s)
    curve.values[ref_x_s] = ref_value_s
    order = sorted(targets_s, key=lambda k: -targets_s[k])
    reasons: dict[str, str] = {}
    for name in order:  # the roots, largest target first: its probes bracket the smaller ones
        t = targets_s[name]
        if not (math.isfinite(t) and t > ref_value_s):  # a NaN reference or target is refused too
            raise SearchError(f"{name}: target {t:.6e} s is not above the reference value {ref_value_s:.6e} s")
        br, g = curve.bracket(t), guesses.get(name)
        if br is None or (g is not None and br[1] - br[0] > 2 * g.half_width_s):
            _open_bracket(curve, name, t, g, fail_x_s)  # the samples bracket it loosely or not at all
        reasons[name] = _refine(curve, name, t, resolution_s, max_iter)
    for name in order:  # a smaller target's probes may have moved a larger one's crossing outward
        br = curve.bracket(targets_s[name])
        if reasons[name] == "resolution" and br[1] - br[0] > resolution_s:
            reasons[name] = _refine(curve, name, targets_s[name], resolution_s, max_iter)
    for _ in range(rounds):  # the walks; a failing walk point moves a crossing outward: refine, walk again
        if any(r != "resolution" for r in reasons.values()):
            break
        before = {n: curve.bracket(targets_s[n]) for n in order}
        for name in order:
            _walk_out(curve, name, targets_s[name], (settled_s or {}).get(name, 0.0), walk_first_step_s,
                      walk_max_step_s, walk_steps)
        # moved by this round's walks, or by another target's refinement in the round before (a
        # failing refine probe of po5 above po10's passing end widens po10's bracket)
        now = {n: curve.bracket(targets_s[n]) for n in order}
        moved = [n for n in order if now[n] != before[n] or now[n][1] - now[n][0] > resolution_s]
        if not moved:
            break
        for name in moved:
            reasons[name] = _refine(curve, name, targets_s[name], resolution_s, max_iter)
    else:
        reasons = {n: "rounds" if r == "resolution" else r for n, r in reasons.items()}
    crossings = {}
    largest = targets_s[order[0]]
    for name in order:
        t = targets_s[name]
        f, p = curve.bracket(t)
        probes = [Probe(x, curve.values[x], curve.passes(curve.values[x], t), tmax_s) for x in curve.order]
        crossings[name] = SearchResult(
            boundary_s=0.5 * (f + p), pass_x_s=p, fail_x_s=f, probes=probes, tmax_s=tmax_s,
            stop_reason=reasons[name],
            ordering_violations=_ordering(curve, t, (ordering_above_s or {}).get(name, float("-inf")), p))
    all_probes = [Probe(x, curve.values[x], curve.passes(curve.values[x], largest), tmax_s) for x in curve.order]
    return CurveSearch(ref_x_s, ref_value_s, dict(targets_s), all_probes, tmax_s, crossings, curve.steps)


def _ordering(curve: _Curve, target_s: float, above_s: float, pass_x_s: float) -> list[tuple[float, float]]:
    """(x, gap to the next passing probe outward) where a passing value above `above_s` does not grow
    as the probes near the crossing: walking inward from the reference, each passing value must exceed
    the last one that counted."""
    pts = sorted(((x, v) for x, v in curve.values.items() if x >= pass_x_s and curve.passes(v, target_s)),
                 reverse=True)
    out, last, last_x = [], None, None
    for x, v in pts:
        if v is None or v <= above_s:
            continue
        if last is not None and v <= last:
            out.append((x, last_x - x))
        else:
            last, last_x = v, x
    return out

"""Bracket-then-bisect on a pass/fail boundary, with the whole trace and an ordering check.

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

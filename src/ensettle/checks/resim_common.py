"""What the verifier's own decks share: ramps written from the library header, .meas results read
strictly, and a tally of the runs made.

The verifier writes its stimuli itself (not with stimuli.py) so that a mistake in the characterizer's
waveforms cannot cancel out in the comparison.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..kit import LibertyHeader
from ..sim.runner import SimResult


class MeasureFailed(RuntimeError):
    """A .meas statement the verifier needs did not produce a value."""

    def __init__(self, name: str, run_dir: str):
        super().__init__(f".meas {name} failed (run folder {run_dir})")
        self.name = name
        self.run_dir = run_dir


def full_ramp_s(header: LibertyHeader, slew_s: float, rising: bool) -> float:
    """Rail-to-rail duration of a linear ramp whose Liberty slew is `slew_s`.

    Liberty slew = (time between the slew thresholds) / slew_derate_from_library.
    """
    if rising:
        span_pct = header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise
    else:
        span_pct = header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall
    return slew_s * header.slew_derate_from_library * 100.0 / span_pct


END_MARGIN_S = 1e-15  # FIND ... AT=tstop fails on rounding; the end measure samples this much before


def end_at(tstop_s: float) -> str:
    """Time for a deck's end-of-run FIND measure."""
    return f"{tstop_s - END_MARGIN_S:.9e}"


def pwl_text(points: list[tuple[float, float]]) -> str:
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if not t1 > t0:
            raise ValueError(f"PWL times must increase: {t0:.6e} then {t1:.6e}")
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def edge_points(start_high: bool, edges: list[tuple[float, float, bool]], vdd_v: float) -> list[tuple[float, float]]:
    """PWL corner points of a rail-to-rail signal: edges are (t50_s, full_ramp_s, rising)."""
    level = start_high
    pts = [(0.0, vdd_v if level else 0.0)]
    for t50, full, rising in edges:
        if rising == level:
            raise ValueError(f"edge at {t50:.6e} s does not change the level")
        pts.append((t50 - full / 2, vdd_v if level else 0.0))
        level = rising
        pts.append((t50 + full / 2, vdd_v if level else 0.0))
    return pts


def meas(res: SimResult, name: str) -> float:
    """A .meas value; a failed or absent measure raises MeasureFailed (never a default)."""
    if name in res.measures:
        return res.measures[name]
    raise MeasureFailed(name, str(res.run_dir))


def meas_or_none(res: SimResult, name: str) -> float | None:
    """A .meas value, or None when ngspice reported it failed (absent entirely is an error)."""
    if name in res.measures:
        return res.measures[name]
    if name in res.failed_measures:
        return None
    raise MeasureFailed(name, str(res.run_dir))


@dataclass
class RunTally:
    runs: int = 0
    cached: int = 0
    cpu_s: float = 0.0

    def add(self, cached: bool, cpu_s: float) -> None:
        """One run: a cached one costs no CPU now."""
        self.runs += 1
        if cached:
            self.cached += 1
        else:
            self.cpu_s += cpu_s

    def merge(self, other: "RunTally") -> None:
        self.runs += other.runs
        self.cached += other.cached
        self.cpu_s += other.cpu_s

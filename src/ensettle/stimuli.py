"""Input waveforms in SI, rendered to an ngspice PWL string only at the deck edge.

A Liberty slew is the time between the lower and upper slew thresholds (10 % and 90 % here),
divided by slew_derate_from_library. A linear ramp with that slew spans slew / fraction over the
full swing, where fraction = (upper - lower) / 100 / derate (0.8 for ASAP7's header).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Ramp:
    t50_s: float  # when the ramp crosses 50 % of the swing
    slew_s: float  # Liberty slew (threshold to threshold)
    rising: bool

    def full_s(self, slew_fraction: float) -> float:
        return self.slew_s / slew_fraction

    def span(self, slew_fraction: float) -> tuple[float, float]:
        half = self.full_s(slew_fraction) / 2
        return self.t50_s - half, self.t50_s + half


@dataclass(frozen=True)
class Waveform:
    """A rail-to-rail signal: its level at t=0 and the ramps that follow, in time order."""

    initial_high: bool
    ramps: tuple[Ramp, ...]

    def points(self, vdd_v: float, slew_fraction: float) -> list[tuple[float, float]]:
        level = self.initial_high
        pts = [(0.0, vdd_v if level else 0.0)]
        for ramp in self.ramps:
            if ramp.rising == level:
                raise ValueError(f"ramp at {ramp.t50_s:.4e} s goes {'up' if ramp.rising else 'down'} from the level it is already at")
            start, end = ramp.span(slew_fraction)
            if start <= pts[-1][0]:
                raise ValueError(f"ramp at {ramp.t50_s:.4e} s starts at {start:.4e} s, before the previous point {pts[-1][0]:.4e} s")
            pts.append((start, vdd_v if level else 0.0))
            level = ramp.rising
            pts.append((end, vdd_v if level else 0.0))
        return pts

    def pwl(self, vdd_v: float, slew_fraction: float) -> str:
        # Times carry 17 significant digits, enough for any double to round-trip: a metastability
        # search moves D by 1e-20 s at t ~ 3e-10 s, finer than 10 digits (1e-19 s there) can say.
        return " ".join(f"{t:.16e} {v:.6g}" for t, v in self.points(vdd_v, slew_fraction))

    def inverted(self) -> "Waveform":
        """The same edges at the same times in the other direction (a falling-edge cell's clock)."""
        return Waveform(not self.initial_high,
                        tuple(Ramp(r.t50_s, r.slew_s, not r.rising) for r in self.ramps))

    def final_high(self) -> bool:
        return self.ramps[-1].rising if self.ramps else self.initial_high

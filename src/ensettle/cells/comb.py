"""The combinational kind, as far as the procedures go today: a single-input gate (an inverter or a
buffer) with one A -> Y arc. Its entries are in catalog.py."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class CombCell:
    name: str
    input: str
    out: str
    inverting: bool  # Y = !A (negative_unate) or Y = A (positive_unate)

    kind = "comb"

    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.input,)

    @property
    def outputs(self) -> tuple[str, ...]:
        return (self.out,)

    def pin_directions(self) -> dict[str, str]:
        return {self.input: "input", self.out: "output"}

    @property
    def function(self) -> str:
        return ("!" if self.inverting else "") + self.input

    @property
    def timing_sense(self) -> str:
        return "negative_unate" if self.inverting else "positive_unate"

    def pins(self) -> dict:
        return {"in": self.input, "out": self.out, "inverting": self.inverting}

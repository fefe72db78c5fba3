"""What Ensettle writes as Liberty, in SI units. The writer converts to the header's units."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..kit import LibertyHeader

# Liberty's own names for the table variables
DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARS = ("constrained_pin_transition", "related_pin_transition")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass
class Table:
    """A 2-D lookup table. index_1/index_2 in SI (s or F per `variables`), values in seconds."""

    variables: tuple[str, str]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: np.ndarray  # shape (len(index_1), len(index_2))

    def __post_init__(self) -> None:
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"table values {self.values.shape} do not match indices "
                             f"({len(self.index_1)}, {len(self.index_2)})")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table holds a value that is not finite: a failed run has no default")


@dataclass
class TimingArc:
    related_pin: str
    timing_type: str  # rising_edge, setup_rising, hold_rising, combinational
    timing_sense: str | None  # positive_unate, negative_unate, non_unate; None for constraints
    tables: dict[str, Table]  # keys from DELAY_TABLES or CONSTRAINT_TABLES


@dataclass
class Pin:
    name: str
    direction: str  # input, output
    capacitance_f: float | None = None  # Liberty `capacitance`: the larger of rise and fall
    function: str | None = None
    clock: bool = False
    max_capacitance_f: float | None = None
    timings: list[TimingArc] = field(default_factory=list)
    rise_capacitance_f: float | None = None  # charge on the pin's rising edge / VDD (OpenSTA's rise load)
    fall_capacitance_f: float | None = None
    cap_held: str | None = None  # the other inputs' held levels that gave rise and fall (ensettle_cap_held)


@dataclass
class FlipFlop:
    iq: str
    iqn: str
    clocked_on: str
    next_state: str


@dataclass
class Cell:
    name: str
    area_um2: float
    pins: list[Pin]
    ff: FlipFlop | None = None
    # user-defined attributes (declared with define(...) in the library), SI values
    tau_s: float | None = None  # Method B (the cell through its clock path)
    t0_s: float | None = None  # Method B
    meta_note: str | None = None  # where tau/T0 came from (method, edge, fit residual)
    tau_a_s: float | None = None  # Method A (the keeper, .ic offsets on the resolving loop)
    meta_a_note: str | None = None  # where tau_A came from (loop node, sign, fit residual)
    # what the gate left out of this cell (gate.py): unit (a timing_type or an attribute name) -> why
    left_out: dict[str, str] = field(default_factory=dict)


@dataclass
class Library:
    name: str
    header: LibertyHeader
    netlist_kind: str  # "pex" or "cdl"
    pushout: str  # "po10" / "po5"
    corner: str
    cells: list[Cell]
    comment: str = ""
    # whole cells the gate left out (gate.py): cell name -> why
    cells_left_out: dict[str, str] = field(default_factory=dict)

"""The edge-triggered flip-flop kind: a master-slave flop that samples D on one CLK edge.

One `EdgeFlop` describes one cell: its pins, its sampling edge, the Liberty `ff` group it writes, and
the nodes and devices inside the netlist that Method A and the planted faults touch, per netlist kind.
Everything a procedure needs to know about the cell is read from here; the entries are in catalog.py.

Node and device names are the ones the converted netlists carry (kit.py: device names start with N).
The plain netlist (cdl) names nets (MH, MS); the extracted one (pex) splits every net into parasitic
sub-nodes named after the device terminals they reach (N_M6_g is the gate terminal of device M6), so
its entry names a sub-node and says which.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import config

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class LoopNodes:
    """The storage loop that resolves after the sampling edge, in one netlist kind.

    perturb: the node that takes the `.ic` offset in Method A (a node of the cell's subcircuit).
    partner: the loop's other storage node (reported, not forced).
    cut: (device, node) pairs: the terminal of each listed device on `perturb`'s net is moved to a new
        node to open the loop for the DC transfer curve: the devices that drive `perturb` back.
    why: why this node, in words.
    """

    perturb: str
    partner: str
    cut: tuple[tuple[str, str], ...]
    why: str


@dataclass(frozen=True)
class FFGroup:
    """Liberty's `ff (iq, iqn) { clocked_on : ...; next_state : ...; }` (clocked_on comes from the
    cell's clock pin and sampling edge)."""

    iq: str
    iqn: str
    next_state: str


@dataclass(frozen=True)
class EdgeFlop:
    name: str
    clock: str
    sampling_edge: str  # "rise" or "fall": the CLK edge that stores D
    data: str
    out: str
    out_inverted: bool  # the output is the complement of the stored D value
    ff: FFGroup
    out_function: str  # the output pin's Liberty `function`, in the ff group's variables
    # Method A: the output rises when the perturbed node is pushed up (its "up" sign)
    out_rises_when_up: bool
    loop: dict[str, LoopNodes]  # netlist kind -> the resolving loop
    # devices of the master latch's feedback inverter, per netlist kind (planted length fault)
    feedback_inverter: dict[str, tuple[str, ...]]
    when: str = ""  # the condition the D arcs hold under (Liberty `when`); empty: always
    # the output load index of the delay tables: the kit's own index for the cell's drive strength
    load_grid_f: tuple[float, ...] = config.DELAY_LOAD_GRID_F

    kind = "edge_flop"

    def __post_init__(self) -> None:
        if self.sampling_edge not in EDGES:
            raise ValueError(f"{self.name}: sampling_edge {self.sampling_edge!r} is not one of {EDGES}")

    # -- pins ----------------------------------------------------------------------------------------
    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.clock, self.data)

    @property
    def outputs(self) -> tuple[str, ...]:
        return (self.out,)

    def pin_directions(self) -> dict[str, str]:
        return {**{p: "input" for p in self.inputs}, **{p: "output" for p in self.outputs}}

    def pins(self) -> dict:
        return {"clock": self.clock, "data": self.data, "out": self.out, "out_inverted": self.out_inverted}

    # -- the clock edge, in Liberty's names ----------------------------------------------------------
    @property
    def clock_rising(self) -> bool:
        return self.sampling_edge == "rise"

    @property
    def delay_timing_type(self) -> str:
        return "rising_edge" if self.clock_rising else "falling_edge"

    @property
    def setup_timing_type(self) -> str:
        return "setup_rising" if self.clock_rising else "setup_falling"

    @property
    def hold_timing_type(self) -> str:
        return "hold_rising" if self.clock_rising else "hold_falling"

    @property
    def clocked_on(self) -> str:
        return self.clock if self.clock_rising else "!" + self.clock

    # -- Method A ------------------------------------------------------------------------------------
    @property
    def hold_levels(self) -> tuple[tuple[str, float], ...]:
        """DC levels (fraction of VDD) that hold the cell in its post-sampling-edge state: CLK where
        the sampling edge left it (the master closed on its loop), D at 0."""
        return ((self.clock, 1.0 if self.clock_rising else 0.0), (self.data, 0.0))

    def d_edge_of_sign(self, up: bool) -> str:
        """The D edge whose capture resolves the same way as Method A's sign: pushing the perturbed
        node up drives the output to `out_rises_when_up`; the output rises when a 0 is stored
        (out_inverted) or a 1 (not inverted)."""
        out_rises = self.out_rises_when_up == up
        stores_high = out_rises != self.out_inverted
        return "rise" if stores_high else "fall"

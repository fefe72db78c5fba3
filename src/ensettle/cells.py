"""The cells Ensettle knows, each described once: pins, clock edge, the loop that resolves at the
sampling edge (per netlist kind), and the devices a planted fault touches. Procedures, checks and
scripts read these descriptions; a new cell of a known kind is one entry here.

Node and device names are the ones the converted netlists carry (kit.py: device names start with N).
The plain netlist (cdl) names nets (MH, MS); the extracted one (pex) splits every net into parasitic
sub-nodes named after the device terminals they reach (N_M6_g is the gate terminal of device M6), so
its entry names a sub-node and says which.
"""
from __future__ import annotations

from dataclasses import dataclass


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
class FlopCell:
    name: str
    clock: str
    data: str
    out: str
    out_inverted: bool  # the output is the complement of the stored D value
    # Method A: DC levels (fraction of VDD) that hold the cell in its post-sampling-edge state
    hold_levels: tuple[tuple[str, float], ...]
    # the output rises when the perturbed node is pushed up (Method A's "up" sign)
    out_rises_when_up: bool
    loop: dict[str, LoopNodes]  # netlist kind -> the resolving loop
    # devices of the master latch's feedback inverter, per netlist kind (planted length fault)
    feedback_inverter: dict[str, tuple[str, ...]]

    def pins(self) -> dict:
        return {"clock": self.clock, "data": self.data, "out": self.out, "out_inverted": self.out_inverted}

    def d_edge_of_sign(self, up: bool) -> str:
        """The D edge whose capture resolves the same way as Method A's sign: pushing the perturbed
        node up drives the output to `out_rises_when_up`; the output rises when a 0 is stored
        (out_inverted) or a 1 (not inverted)."""
        out_rises = self.out_rises_when_up == up
        stores_high = out_rises != self.out_inverted
        return "rise" if stores_high else "fall"


DFFHQNx1 = FlopCell(
    name="DFFHQNx1_ASAP7_75t_R",
    clock="CLK",
    data="D",
    out="QN",
    out_inverted=True,
    hold_levels=(("CLK", 1.0), ("D", 0.0)),
    out_rises_when_up=True,  # MH up -> MS down -> SH down -> QN up
    loop={
        # Master latch, closed while CLK is high: MH -(NMM6/NMM7)-> MS -(NMM8..NMM11, clocked by
        # clkb/clkn)-> MH. Its input stage (NMM4/NMM1) is off and the transfer gate NMM12/NMM13
        # passes MS to the slave's SH, which drives QN.
        "cdl": LoopNodes(
            perturb="MH", partner="MS", cut=(("NMM9", "MH"), ("NMM10", "MH")),
            why="MH is the master's input node, the one the D path charges before the edge; the "
                "clocked feedback inverter (NMM9 nmos, NMM10 pmos) drives it back from MS"),
        # Extracted: MH is net PM_..%8 (terminals N_M3_d, N_M15_d of the input stage, N_M4_s and
        # N_M16_s of the clocked feedback inverter, N_M6_g and N_M18_g of the MH->MS inverter);
        # MS is net %7. Sub-node N_M6_g is the gate terminal of the inverter that reads MH: the
        # voltage the loop amplifies. At DC every sub-node of the net is at the same voltage.
        "pex": LoopNodes(
            perturb="N_M6_g", partner="N_M5_g", cut=(("NM4", "N_M4_s"), ("NM16", "N_M16_s")),
            why="N_M6_g is MH's sub-node at the gate of the MH->MS inverter (M6 nmos, M18 pmos): the "
                "voltage the loop amplifies; the clocked feedback inverter (M4 nmos, M16 pmos) drives "
                "MH back through its own sub-nodes N_M4_s, N_M16_s"),
    },
    # the master's feedback inverter, gate MS: cdl NMM8 nmos / NMM11 pmos; pex M5 nmos / M17 pmos
    feedback_inverter={"cdl": ("NMM8", "NMM11"), "pex": ("NM5", "NM17")},
)

FLOPS = {c.name: c for c in (DFFHQNx1,)}


def flop(name: str) -> FlopCell:
    try:
        return FLOPS[name]
    except KeyError:
        raise KeyError(f"no flop description for {name}: known {', '.join(FLOPS)}") from None

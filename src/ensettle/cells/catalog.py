"""Every cell Ensettle characterizes, one entry each. A new cell of a known kind is one entry here.

The three flops share the kit's master-slave topology: D -> clocked input stage -> MH (master) ->
inverter -> MS -> clocked feedback inverter -> MH; MS -> transfer gate -> slave (SH/SS) -> QN = !SH.
They differ in their sampling edge (DFFLQNx1's clocks are swapped: its master closes on CLK falling),
in net names (DFFLQNx1 calls MS net029, DFFHQNx2 calls MH net15 and MS net29) and, in the extracted
netlists, in device numbers (DFFHQNx2's doubled output stage adds M12, so its pmos count from M13).
"""
from __future__ import annotations

from .comb import CombCell
from .edge_flop import EdgeFlop, FFGroup, LoopNodes

# The QN flops store IQN and write QN = IQN with next_state !D (as the kit's own Liberty does).
QN_FF = FFGroup(iq="IQN", iqn="IQNN", next_state="!D")

_CDL_WHY = ("{mh} is the master's input node, the one the D path charges before the edge; the clocked "
            "feedback inverter (NMM9 nmos, NMM10 pmos) drives it back from {ms}")
_PEX_WHY = ("N_M6_g is MH's sub-node at the gate of the MH->MS inverter (M6 nmos, {p6} pmos): the voltage "
            "the loop amplifies; the clocked feedback inverter (M4 nmos, {pfb} pmos) drives MH back through "
            "its own sub-nodes N_M4_s, N_{pfb}_s")

DFFHQNx1 = EdgeFlop(
    name="DFFHQNx1_ASAP7_75t_R",
    clock="CLK", sampling_edge="rise", data="D", out="QN", out_inverted=True,
    ff=QN_FF, out_function="IQN",
    out_rises_when_up=True,  # MH up -> MS down -> SH down -> QN up
    loop={
        # Master latch, closed while CLK is high: MH -(NMM6/NMM7)-> MS -(NMM8..NMM11, clocked by
        # clkb/clkn)-> MH. Its input stage (NMM4/NMM1) is off and the transfer gate NMM12/NMM13
        # passes MS to the slave's SH, which drives QN.
        "cdl": LoopNodes(perturb="MH", partner="MS", cut=(("NMM9", "MH"), ("NMM10", "MH")),
                         why=_CDL_WHY.format(mh="MH", ms="MS")),
        # Extracted: MH is net PM_..%8 (terminals N_M3_d, N_M15_d of the input stage, N_M4_s and
        # N_M16_s of the clocked feedback inverter, N_M6_g and N_M18_g of the MH->MS inverter);
        # MS is net %7. At DC every sub-node of a net is at the same voltage.
        "pex": LoopNodes(perturb="N_M6_g", partner="N_M5_g", cut=(("NM4", "N_M4_s"), ("NM16", "N_M16_s")),
                         why=_PEX_WHY.format(p6="M18", pfb="M16")),
    },
    # the master's feedback inverter, gate MS: cdl NMM8 nmos / NMM11 pmos; pex M5 nmos / M17 pmos
    feedback_inverter={"cdl": ("NMM8", "NMM11"), "pex": ("NM5", "NM17")},
)

# The kit indexes an x2 output's delay tables on twice the x1 loads (1.44 ... 92.16 fF).
X2_LOAD_GRID_F = tuple(2 * c for c in DFFHQNx1.load_grid_f)

DFFHQNx2 = EdgeFlop(
    name="DFFHQNx2_ASAP7_75t_R",
    clock="CLK", sampling_edge="rise", data="D", out="QN", out_inverted=True,
    ff=QN_FF, out_function="IQN", load_grid_f=X2_LOAD_GRID_F,
    out_rises_when_up=True,  # net15 up -> net29 down -> net32 down -> QN up
    loop={
        # MH is net15, MS net29; the clocked feedback inverter NMM9 (clkb) / NMM10 (clkn) on net15.
        "cdl": LoopNodes(perturb="net15", partner="net29", cut=(("NMM9", "net15"), ("NMM10", "net15")),
                         why=_CDL_WHY.format(mh="net15 (MH)", ms="net29 (MS)")),
        # Extracted: MH is net %8 (N_M3_d, N_M16_d input stage; N_M4_s, N_M17_s clocked feedback;
        # N_M6_g, N_M19_g the MH->MS inverter), MS is net %7 (N_M5_g, N_M18_g: the feedback inverter).
        "pex": LoopNodes(perturb="N_M6_g", partner="N_M5_g", cut=(("NM4", "N_M4_s"), ("NM17", "N_M17_s")),
                         why=_PEX_WHY.format(p6="M19", pfb="M17")),
    },
    # gate MS: cdl NMM8 nmos / NMM11 pmos; pex M5 nmos / M18 pmos
    feedback_inverter={"cdl": ("NMM8", "NMM11"), "pex": ("NM5", "NM18")},
)

DFFLQNx1 = EdgeFlop(
    name="DFFLQNx1_ASAP7_75t_R",
    clock="CLK", sampling_edge="fall", data="D", out="QN", out_inverted=True,
    ff=QN_FF, out_function="IQN",
    out_rises_when_up=True,  # MH up -> net029 down -> SH down -> QN up
    loop={
        # The master is transparent while CLK is high (input stage NMM4 gate clkb = CLK, NMM1 gate
        # clkn) and closes on CLK falling: MH -(NMM6/NMM7)-> net029 -(NMM8..NMM11)-> MH.
        "cdl": LoopNodes(perturb="MH", partner="net029", cut=(("NMM9", "MH"), ("NMM10", "MH")),
                         why=_CDL_WHY.format(mh="MH", ms="net029 (MS)")),
        # Extracted: the same layout as DFFHQNx1 with its two clock nets' roles swapped.
        "pex": LoopNodes(perturb="N_M6_g", partner="N_M5_g", cut=(("NM4", "N_M4_s"), ("NM16", "N_M16_s")),
                         why=_PEX_WHY.format(p6="M18", pfb="M16")),
    },
    # gate net029 (MS): cdl NMM8 nmos / NMM11 pmos; pex M5 nmos / M17 pmos
    feedback_inverter={"cdl": ("NMM8", "NMM11"), "pex": ("NM5", "NM17")},
)

INVx1 = CombCell(name="INVx1_ASAP7_75t_R", input="A", out="Y", inverting=True)

CATALOG = (DFFHQNx1, DFFHQNx2, DFFLQNx1, INVx1)

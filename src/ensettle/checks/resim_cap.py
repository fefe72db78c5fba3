"""Input pin capacitance from the RC response (decks/verify_cap.sp), not from the source current.

A near-step source (EDGE_S rail to rail) drives the pin through R_OHM. The area between the source
and the pin voltage, integral of (v_src - v_pin) dt over a step, equals R times the charge the pin
took, so C = area / (R VDD): the first moment (Elmore delay) of the pin's step response over R. A
known capacitor C_REF_F on an equal resistor in the same run must come back within REF_CHECK_REL.
The windows are SETTLE_S long. The flop's D pin keeps taking charge slowly long after its step (a
tail of ~1e-4 V across R at 300 ps, 3e-5 V at 1 ns): its value grows by 0.9 % from a 300 ps window
to a 3 ns one (measured, pex), a small fraction of CAP_TOL; SETTLED_V refuses a pin that has not
come close to the source at all.

Why the first moment and not the 50 % delay: Liberty `capacitance` is a full-swing charge figure
(the shipped ASAP7 values match Q/VDD within 1 %), and a gate's input charge arrives partly after
the 50 % point (Miller charge while the output switches), so t50 / (R ln 2) reads 20-30 % lower. The
t50 figure is still returned, for the record. The output floats. Each of the cell's other inputs is
held at VSS or at VDD, every combination in its own run (`held_levels`, enumerated here, not taken from
the characterizer); `run_caps` returns all of them, and Liberty's `rise_capacitance` and
`fall_capacitance` are each checked against the largest value of their own edge over the held states
(each may come from a different state), `capacitance` against the larger of those two.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from ..bench import Context
from ..cells import describe
from ..decks.render import render
from ..sim.runner import SimResult

from .resim_common import END_MARGIN_S, edge_points, end_at, meas, pwl_text

R_OHM = 20e3
C_REF_F = 0.5e-15
EDGE_S = 0.2e-12
SETTLE_S = 300e-12  # after each step: 30 R*C_REF, 7 R*C for a 2 fF pin (checked by SETTLED_V)
SETTLED_V = 5e-4  # drop across R at a window's end: the pin must be this close to the source
REF_CHECK_REL = 0.005
TMAX_S = 0.2e-12



class CapMethodError(RuntimeError):
    pass


def held_levels(cell: str, pin: str) -> tuple[tuple[tuple[str, bool], ...], ...]:
    """Every static level combination of the inputs other than `pin`: ((other pin, at VDD), ...) per
    state; one empty state for a single-input cell."""
    inputs = describe(cell).inputs
    if pin not in inputs:
        raise CapMethodError(f"{cell} has no input pin {pin}: inputs are {', '.join(inputs)}")
    others = [p for p in inputs if p != pin]
    return tuple(tuple(zip(others, levels)) for levels in itertools.product((False, True), repeat=len(others)))


def held_text(held: tuple[tuple[str, bool], ...]) -> str:
    """'CLK=VSS', 'CLK=VDD D=VSS', or 'none'."""
    return " ".join(f"{p}={'VDD' if high else 'VSS'}" for p, high in held) or "none"


@dataclass(frozen=True)
class CapOutcome:
    cell: str
    pin: str
    held: str  # held_text() of the other inputs' levels in this run
    rise_f: float  # by the first moment
    fall_f: float
    ref_rise_f: float  # C_REF_F as recovered by the method
    ref_fall_f: float
    t50_rise_f: float  # delay-equivalent: t50 / (R ln 2), for the record
    t50_fall_f: float
    run_dir: str
    cpu_s: float
    cached: bool

    @property
    def capacitance_f(self) -> float:
        return max(self.rise_f, self.fall_f)


def timeline() -> tuple[float, float, float, dict[str, tuple[float, float]]]:
    """(t_up, t_down, tstop, {edge: (integration window start, end)})."""
    t_up = EDGE_S / 2 + 5e-12
    t_down = t_up + SETTLE_S
    tstop = t_down + SETTLE_S
    windows = {"rise": (t_up - EDGE_S, t_down - EDGE_S), "fall": (t_down - EDGE_S, tstop - END_MARGIN_S)}
    return t_up, t_down, tstop, windows


@dataclass(frozen=True)
class PinCapCheck:
    """One pin, every held state: the largest value per edge, and the state that gave it."""

    cell: str
    pin: str
    states: tuple[CapOutcome, ...]

    def worst(self, edge: str) -> CapOutcome:
        """The held state with the largest value on `edge`; a state without a finite value is refused
        (max() would keep or skip a NaN by its place in the list)."""
        values = [getattr(s, f"{edge}_f") for s in self.states]
        if not values or not all(math.isfinite(v) for v in values):
            raise CapMethodError(f"{self.cell}.{self.pin} {edge}: no finite value in every held state: {values}")
        return max(self.states, key=lambda s: getattr(s, f"{edge}_f"))

    @property
    def rise_f(self) -> float:
        return self.worst("rise").rise_f

    @property
    def fall_f(self) -> float:
        return self.worst("fall").fall_f

    @property
    def capacitance_f(self) -> float:
        return max(self.rise_f, self.fall_f)


def cap_deck(ctx: Context, cell: str, pin: str, held: tuple[tuple[str, bool], ...] = ()) -> str:
    vdd = ctx.vdd_v
    t_up, t_down, tstop, windows = timeline()
    src = edge_points(False, [(t_up, EDGE_S, True), (t_down, EDGE_S, False)], vdd)
    sub = ctx.subckt(cell)
    nets = {"VDD": "vdd", "VSS": "vss", pin: "pin"}
    levels = dict(held)
    lines = []
    for other in describe(cell).inputs:
        if other != pin:
            if other not in levels:
                raise CapMethodError(f"{cell}.{pin}: no level given for the held input {other}")
            nets[other] = f"held_{other.lower()}"
            lines.append(f"VHELD_{other} held_{other.lower()} 0 {vdd if levels[other] else 0:g}")
    for out in describe(cell).outputs:
        nets[out] = f"float_{out.lower()}"
    deck = render(
        "verify_cap.sp",
        title=f"{cell} {ctx.kind} pin {pin} capacitance by RC response, held {held_text(held)}",
        model_file=ctx.sim.model_path,
        subckt=sub.text,
        temp_c=f"{ctx.corner.temp_c:g}",
        vdd_v=f"{vdd:g}",
        src_pwl=pwl_text(src),
        r_ohm=f"{R_OHM:.6g}",
        c_ref_f=f"{C_REF_F:.6e}",
        held="\n".join(lines),
        dut=sub.instance("X1", nets),
        tstep_s=f"{TMAX_S:.6e}",
        tstop_s=f"{tstop:.9e}",
        tmax_s=f"{TMAX_S:.6e}",
        t_rise_from_s=f"{windows['rise'][0]:.9e}",
        t_rise_to_s=f"{windows['rise'][1]:.9e}",
        t_fall_from_s=f"{windows['fall'][0]:.9e}",
        t_fall_to_s=f"{windows['fall'][1]:.9e}",
        half_v=f"{vdd / 2:.6g}",
        end_s=end_at(tstop),
    )
    return deck


def run_caps(ctx: Context, cell: str, pin: str) -> PinCapCheck:
    """Every held state of the other inputs, one run each."""
    return PinCapCheck(cell, pin, tuple(run_cap(ctx, cell, pin, h) for h in held_levels(cell, pin)))


def run_cap(ctx: Context, cell: str, pin: str, held: tuple[tuple[str, bool], ...] = ()) -> CapOutcome:
    deck = cap_deck(ctx, cell, pin, held)
    res = ctx.sim.run_meas(deck, "pin_end")
    return cap_outcome(res, cell, pin, held, ctx.vdd_v)


def check_settled(drop_v: float, where: str) -> None:
    """The drop across R at a window's end must be at most SETTLED_V either way (a NaN is refused)."""
    if not abs(drop_v) <= SETTLED_V:
        raise CapMethodError(f"{where}: {drop_v:.3e} V still across R at the window's end (limit {SETTLED_V:.1e} V)")


def check_reference(name: str, recovered_f: float, where: str) -> None:
    """C_REF_F as the method recovered it must be within REF_CHECK_REL of C_REF_F either way (a NaN is
    refused)."""
    if not abs(recovered_f - C_REF_F) <= REF_CHECK_REL * C_REF_F:
        raise CapMethodError(f"reference capacitor recovered as {recovered_f:.4e} F, not {C_REF_F:.4e} F "
                             f"(limit {REF_CHECK_REL:.1%}, {name}); {where}")


def cap_outcome(res: SimResult, cell: str, pin: str, held: tuple[tuple[str, bool], ...], vdd: float) -> CapOutcome:
    """One held state's figures from its run's .meas results, after both checks of the method."""
    q = {}
    for edge in ("rise", "fall"):
        check_settled(meas(res, f"drop_{edge}_end"), f"{cell}.{pin} {edge}, held {held_text(held)}; run {res.run_dir}")
        q[f"pin_{edge}"] = abs(meas(res, f"area_pin_{edge}")) / (R_OHM * vdd)
        q[f"ref_{edge}"] = abs(meas(res, f"area_ref_{edge}")) / (R_OHM * vdd)
    for name in ("ref_rise", "ref_fall"):
        check_reference(name, q[name], f"run {res.run_dir}")
    k = R_OHM * math.log(2.0)
    return CapOutcome(cell, pin, held_text(held), q["pin_rise"], q["pin_fall"], q["ref_rise"], q["ref_fall"],
                      meas(res, "t50_pin_rise") / k, meas(res, "t50_pin_fall") / k,
                      str(res.run_dir), res.cpu_s, res.cached)

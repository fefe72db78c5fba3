"""Input pin capacitance by charge: C = |integral of the source current over an edge| / VDD.

The pin is ramped up and then down by an ideal source (the same stimulus for every held state) while
each of the cell's other inputs is held at VSS or at VDD; every combination of those levels is one run
(`held_states`), and the output floats. Liberty's `rise_capacitance` is the largest rising-edge value
over the held states, `fall_capacitance` the largest falling-edge value (each may come from a
different state), and `capacitance` the larger of the two, as OpenSTA reads them. The state that gave
each maximum is kept beside it (`rise_held`, `fall_held`) and goes to the results JSON.

A flop keeps state, and this stimulus does not set it: the latches start where the operating point at
t = 0 settled. Measured (TT, pex and cdl, DFFHQNx1/x2 and DFFLQNx1): with CLK held, QN does not move
during D's ramps, and D's value depends on CLK's level by about 25 % (larger with the master latch
transparent: CLK=VSS for a rising-edge flop, CLK=VDD for a falling-edge one). With D held, QN
switches on the sampling CLK edge when the operating point stored the other value (DFFHQN with D=VDD,
DFFLQN with D=VSS); CLK's value moves by less than 0.1 % between the two D levels all the same, and
its rise and fall agree to 0.1 %. The record says which held state won; the numbers are what this
stimulus gives.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from .. import config
from ..bench import Context
from ..cells import describe
from ..decks.render import render
from ..sim.runner import SimResult
from ..stimuli import Ramp, Waveform

PIN_SLEW_S = 20e-12
SETTLE_S = 150e-12

# One held state: each other input pin and whether it is held at VDD (True) or VSS (False)
Held = tuple[tuple[str, bool], ...]


def held_states(cell: str, pin: str) -> tuple[Held, ...]:
    """Every static level combination of the cell's inputs other than `pin` (one empty state for a
    single-input cell), in a fixed order: VSS before VDD, inputs in the description's order."""
    inputs = describe(cell).inputs
    if pin not in inputs:
        raise KeyError(f"{cell} has no input pin {pin}: inputs are {', '.join(inputs)}")
    others = [p for p in inputs if p != pin]
    return tuple(tuple(zip(others, levels)) for levels in itertools.product((False, True), repeat=len(others)))


def held_label(held: Held) -> str:
    """'CLK=VSS', 'CLK=VDD D=VSS', or 'none' (no other input)."""
    return " ".join(f"{p}={'VDD' if high else 'VSS'}" for p, high in held) or "none"


@dataclass(frozen=True)
class HeldCap:
    """Both edges of the pin in one run, with the other inputs held at `held`."""

    held: str  # held_label()
    rise_f: float
    fall_f: float
    run_dir: str
    cpu_s: float


@dataclass(frozen=True)
class PinCap:
    cell: str
    pin: str
    rise_f: float  # largest rising-edge charge / VDD over the held states
    rise_held: str  # the held state that gave it
    fall_f: float
    fall_held: str
    states: tuple[HeldCap, ...]  # every held state's run
    cpu_s: float
    runs: int

    @property
    def capacitance_f(self) -> float:
        return max(self.rise_f, self.fall_f)

    @property
    def held_note(self) -> str | None:
        """Liberty's ensettle_cap_held ("rise CLK=VSS, fall CLK=VSS"); None without other inputs."""
        if self.rise_held == self.fall_held == held_label(()):
            return None
        return f"rise {self.rise_held}, fall {self.fall_held}"

    @classmethod
    def from_states(cls, cell: str, pin: str, states: tuple[HeldCap, ...]) -> "PinCap":
        """The largest value of each edge over the held states, each with the state that gave it."""
        if not states:
            raise ValueError(f"{cell}.{pin}: no held state was measured")
        rise = max(states, key=lambda s: s.rise_f)
        fall = max(states, key=lambda s: s.fall_f)
        return cls(cell, pin, rise.rise_f, rise.held, fall.fall_f, fall.held, tuple(states),
                   sum(s.cpu_s for s in states), len(states))

    @staticmethod
    def edges(caps: list["PinCap"], cell: str, pin: str) -> dict:
        """The Liberty Pin's rise/fall fields for `cell`.`pin` from a list of results (exactly one)."""
        found = [c for c in caps if c.cell == cell and c.pin == pin]
        if len(found) != 1:
            raise RuntimeError(f"{cell}.{pin}: {len(found)} pin capacitance results, expected one")
        c = found[0]
        return {"rise_capacitance_f": c.rise_f, "fall_capacitance_f": c.fall_f, "cap_held": c.held_note}


def pin_cap_deck(ctx: Context, cell: str, pin: str, held: Held, tmax_s: float) -> tuple[str, float, float, float]:
    """(deck text, the falling edge's 50 % time, its full ramp, tstop)."""
    sub = ctx.subckt(cell)
    full = PIN_SLEW_S / ctx.slew_fraction
    t1 = full / 2 + 20e-12
    t2 = t1 + full + SETTLE_S
    tstop = t2 + full / 2 + SETTLE_S
    wave = Waveform(False, (Ramp(t1, PIN_SLEW_S, True), Ramp(t2, PIN_SLEW_S, False)))
    others = [p for p in describe(cell).inputs if p != pin]
    if sorted(p for p, _ in held) != sorted(others):
        raise ValueError(f"{cell}.{pin}: held {held_label(held)} does not name each other input "
                         f"({', '.join(others) or 'none'}) once")
    nets = {"VDD": "vdd", "VSS": "vss", pin: "pin"}
    lines = []
    for other, high in held:
        nets[other] = f"h_{other.lower()}"
        lines.append(f"VH_{other} h_{other.lower()} 0 {ctx.vdd_v if high else 0:g}")
    for out in describe(cell).outputs:
        nets[out] = f"o_{out.lower()}"
    deck = render(
        "pin_cap.sp",
        title=f"{cell} {ctx.kind} pin capacitance of {pin}, held {held_label(held)}",
        model_file=ctx.sim.model_path,
        subckt=sub.text,
        temp_c=f"{ctx.corner.temp_c:g}",
        vdd_v=f"{ctx.vdd_v:g}",
        pin_pwl=wave.pwl(ctx.vdd_v, ctx.slew_fraction),
        held="\n".join(lines),
        dut=sub.instance("X1", nets),
        tstep_s=f"{tmax_s:.6e}",
        tstop_s=f"{tstop:.9e}",
        tmax_s=f"{tmax_s:.6e}",
    )
    return deck, t2, full, tstop


def held_cap(ctx: Context, cell: str, pin: str, held: Held, tmax_s: float) -> HeldCap:
    deck, t2, full, tstop = pin_cap_deck(ctx, cell, pin, held, tmax_s)
    res: SimResult = ctx.run(deck, tstop)
    t, i = res.time, res.vectors["i(vpin)"]
    mid = t2 - full / 2 - SETTLE_S / 2  # between the edges, after the first has settled
    rise = _charge(t, i, 0.0, mid)
    fall = _charge(t, i, mid, tstop)
    return HeldCap(held_label(held), abs(rise) / ctx.vdd_v, abs(fall) / ctx.vdd_v, str(res.run_dir), res.cpu_s)


def pin_cap_task(args: tuple[Context, str, str, float]) -> PinCap:
    """One pin, every held state (one ngspice run each, in this task): the largest value per edge."""
    ctx, cell, pin, tmax_s = args
    return PinCap.from_states(cell, pin, tuple(held_cap(ctx, cell, pin, h, tmax_s) for h in held_states(cell, pin)))


def _charge(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(i[m], t[m]))


def pin_cap_tasks(ctx: Context, cell: str, tmax_s: float = config.TMAX_S) -> list[tuple]:
    return [(ctx, cell, pin, tmax_s) for pin in describe(cell).inputs]

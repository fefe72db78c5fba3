"""Input pin capacitance by charge: C = |integral of the source current over an edge| / VDD.

The pin is ramped up and then down by an ideal source while the cell's other inputs are held low
(the output floats). The Liberty `capacitance` is the larger of the rising and falling values.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import config
from ..bench import Context
from ..cells import describe
from ..decks.render import render
from ..stimuli import Ramp, Waveform

PIN_SLEW_S = 20e-12
SETTLE_S = 150e-12



@dataclass(frozen=True)
class PinCap:
    cell: str
    pin: str
    rise_f: float
    fall_f: float
    cpu_s: float

    @property
    def capacitance_f(self) -> float:
        return max(self.rise_f, self.fall_f)


def pin_cap_task(args: tuple[Context, str, str, float]) -> PinCap:
    ctx, cell, pin, tmax_s = args
    sub = ctx.subckt(cell)
    full = PIN_SLEW_S / ctx.slew_fraction
    t1 = full / 2 + 20e-12
    t2 = t1 + full + SETTLE_S
    tstop = t2 + full / 2 + SETTLE_S
    wave = Waveform(False, (Ramp(t1, PIN_SLEW_S, True), Ramp(t2, PIN_SLEW_S, False)))
    nets = {"VDD": "vdd", "VSS": "vss", pin: "pin"}
    held = []
    for other in describe(cell).inputs:
        if other != pin:
            nets[other] = f"h_{other.lower()}"
            held.append(f"VH_{other} h_{other.lower()} 0 0")
    for out in describe(cell).outputs:
        nets[out] = f"o_{out.lower()}"
    deck = render(
        "pin_cap.sp",
        title=f"{cell} {ctx.kind} pin capacitance of {pin}",
        model_file=ctx.sim.model_path,
        subckt=sub.text,
        temp_c=f"{ctx.corner.temp_c:g}",
        vdd_v=f"{ctx.vdd_v:g}",
        pin_pwl=wave.pwl(ctx.vdd_v, ctx.slew_fraction),
        held="\n".join(held),
        dut=sub.instance("X1", nets),
        tstep_s=f"{tmax_s:.6e}",
        tstop_s=f"{tstop:.9e}",
        tmax_s=f"{tmax_s:.6e}",
    )
    res = ctx.run(deck, tstop)
    t, i = res.time, res.vectors["i(vpin)"]
    mid = t2 - full / 2 - SETTLE_S / 2  # between the edges, after the first has settled
    rise = _charge(t, i, 0.0, mid)
    fall = _charge(t, i, mid, tstop)
    return PinCap(cell, pin, abs(rise) / ctx.vdd_v, abs(fall) / ctx.vdd_v, res.cpu_s)


def _charge(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(i[m], t[m]))


def pin_cap_tasks(ctx: Context, cell: str, tmax_s: float = config.TMAX_S) -> list[tuple]:
    return [(ctx, cell, pin, tmax_s) for pin in describe(cell).inputs]

"""Delay and output transition of a single-input gate (INVx1) on an input-slew x load grid.

One transient per grid point: A rises, then falls; both output edges are measured. For an inverting
gate (negative_unate) A rising gives cell_fall / fall_transition and A falling gives cell_rise /
rise_transition. Every point is a point of one live ngspice per cell (sim/live.py): the base deck holds
A idle low and a placeholder load, a point alters A's PWL and the load and runs its own `tran`, and its
figures are cached by the base's hash and the point.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

from .. import config
from ..bench import Context
from ..cells import COMBS
from ..measure import crossing, transition_time
from ..sim.live import Point, measured
from ..stimuli import Ramp, Waveform

TAIL_S = 700e-12


@dataclass(frozen=True)
class CombPoint:
    cell: str
    in_slew_s: float
    load_f: float
    cell_rise_s: float
    cell_fall_s: float
    rise_transition_s: float
    fall_transition_s: float
    cpu_s: float


@functools.lru_cache(maxsize=16)
def live_base(ctx: Context, cell: str) -> str:
    """The base every grid point of `cell` alters: A idle low, a placeholder load, a .tran never run."""
    return ctx.comb_deck(cell, Waveform(initial_high=False, ramps=()), 1e-15, 1e-9, config.TMAX_S, "live base")


def comb_task(args: tuple[Context, str, float, float, float]) -> CombPoint:
    ctx, cell, slew_s, load_f, tmax_s = args
    full = slew_s / ctx.slew_fraction
    t1 = full / 2 + 20e-12
    t2 = t1 + full + TAIL_S
    tstop = t2 + full / 2 + TAIL_S
    a = Waveform(initial_high=False, ramps=(Ramp(t1, slew_s, True), Ramp(t2, slew_s, False)))
    block = "\n".join([f"alter @va[pwl] = [ {a.pwl(ctx.vdd_v, ctx.slew_fraction)} ]", f"alter cload = {load_f:.6e}",
                       f"tran {tmax_s:.6e} {tstop:.9e} 0 {tmax_s:.6e}"])
    figures, cached = measured(
        ctx.sim, live_base(ctx, cell), Point(block, tstop, ("v(a)", "v(y)")),
        lambda v, cpu_s, where: _measure(ctx, cell, full, (t1, t2), v["time"], v["v(a)"], v["v(y)"], cpu_s, where),
        f"{cell} {ctx.kind} combinational")
    ctx.note_run(figures["cpu_s"], cached)
    return CombPoint(cell, slew_s, load_f, **figures)


def _measure(ctx: Context, cell: str, full: float, t_in: tuple[float, float], t, va, vy, cpu_s: float,
             where: str) -> dict:
    """cell_rise_s ... fall_transition_s and cpu_s of one point from its waveforms."""
    inverting = COMBS[cell].inverting
    h = ctx.header
    out: dict[str, float] = {}
    for in_rising, t_edge in zip((True, False), t_in):
        thr_in = h.input_threshold_pct_rise if in_rising else h.input_threshold_pct_fall
        ta = crossing(t, va, ctx.level(thr_in), in_rising, t_edge - full)
        out_rising = in_rising != inverting
        thr_out = h.output_threshold_pct_rise if out_rising else h.output_threshold_pct_fall
        ty = crossing(t, vy, ctx.level(thr_out), out_rising, ta) if ta is not None else None
        lo = h.slew_lower_threshold_pct_rise if out_rising else h.slew_lower_threshold_pct_fall
        hi = h.slew_upper_threshold_pct_rise if out_rising else h.slew_upper_threshold_pct_fall
        tr = transition_time(t, vy, ctx.level(lo), ctx.level(hi), out_rising, ta) if ta is not None else None
        if ty is None or tr is None:
            raise RuntimeError(f"{cell} {ctx.kind}: output did not switch for input "
                               f"{'rise' if in_rising else 'fall'}; {where}")
        edge = "rise" if out_rising else "fall"
        out[f"cell_{edge}_s"] = ty - ta
        out[f"{edge}_transition_s"] = tr / h.slew_derate_from_library
    return {**out, "cpu_s": cpu_s}


def comb_tasks(ctx: Context, cell: str, slews_s=config.DELAY_SLEW_GRID_S, loads_f=config.DELAY_LOAD_GRID_F,
               tmax_s: float = config.TMAX_S) -> list[tuple]:
    return [(ctx, cell, s, c, tmax_s) for s in slews_s for c in loads_f]

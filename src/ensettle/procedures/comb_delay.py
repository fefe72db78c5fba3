"""Delay and output transition of a single-input gate (INVx1) on an input-slew x load grid.

One run per grid point: A rises, then falls; both output edges are measured. For an inverting gate
(negative_unate) A rising gives cell_fall / fall_transition and A falling gives cell_rise /
rise_transition.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import config
from ..bench import Context
from ..cells import COMBS
from ..measure import crossing, transition_time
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


def comb_task(args: tuple[Context, str, float, float, float]) -> CombPoint:
    ctx, cell, slew_s, load_f, tmax_s = args
    inverting = COMBS[cell].inverting
    h = ctx.header
    full = slew_s / ctx.slew_fraction
    t1 = full / 2 + 20e-12
    t2 = t1 + full + TAIL_S
    tstop = t2 + full / 2 + TAIL_S
    a = Waveform(initial_high=False, ramps=(Ramp(t1, slew_s, True), Ramp(t2, slew_s, False)))
    deck = ctx.comb_deck(cell, a, load_f, tstop, tmax_s, f"delay slew={slew_s:.3e} load={load_f:.3e}")
    res = ctx.run(deck, tstop)
    t, va, vy = res.time, res.v("a"), res.v("y")
    out: dict[str, float] = {}
    for in_rising, t_in in ((True, t1), (False, t2)):
        thr_in = h.input_threshold_pct_rise if in_rising else h.input_threshold_pct_fall
        ta = crossing(t, va, ctx.level(thr_in), in_rising, t_in - full)
        out_rising = in_rising != inverting
        thr_out = h.output_threshold_pct_rise if out_rising else h.output_threshold_pct_fall
        ty = crossing(t, vy, ctx.level(thr_out), out_rising, ta) if ta is not None else None
        lo = h.slew_lower_threshold_pct_rise if out_rising else h.slew_lower_threshold_pct_fall
        hi = h.slew_upper_threshold_pct_rise if out_rising else h.slew_upper_threshold_pct_fall
        tr = transition_time(t, vy, ctx.level(lo), ctx.level(hi), out_rising, ta) if ta is not None else None
        if ty is None or tr is None:
            raise RuntimeError(f"{cell} {ctx.kind}: output did not switch for input "
                               f"{'rise' if in_rising else 'fall'}; run {res.run_dir}")
        edge = "rise" if out_rising else "fall"
        out[f"cell_{edge}"] = ty - ta
        out[f"{edge}_transition"] = tr / h.slew_derate_from_library
    return CombPoint(cell, slew_s, load_f, out["cell_rise"], out["cell_fall"], out["rise_transition"],
                     out["fall_transition"], res.cpu_s)


def comb_tasks(ctx: Context, cell: str, slews_s=config.DELAY_SLEW_GRID_S, loads_f=config.DELAY_LOAD_GRID_F,
               tmax_s: float = config.TMAX_S) -> list[tuple]:
    return [(ctx, cell, s, c, tmax_s) for s in slews_s for c in loads_f]

"""A single-input gate on the verifier's own deck (decks/verify_comb.sp): A rises, then falls.

From the run: the sense (does Y move, and which way, after each A edge: sampled levels before and
after), and the delay and transition of each output edge from the library-threshold .meas lines.
The four delay measures cover both output directions after each input edge; only those that match
the simulated sense are used, and a needed one that failed is a MeasureFailed.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..bench import Context
from ..cells import COMBS
from ..decks.render import render

from .resim_common import edge_points, end_at, full_ramp_s, meas, meas_or_none, pwl_text

LEAD_S = 20e-12
SETTLE_S = 300e-12  # after an input ramp ends, before the next event / the sample ...
SETTLE_S_PER_F = 25e-12 / 1e-15  # ... plus this per farad of load: Y must reach its rail (within ~1 %)
# before the opposite edge starts, or that edge is measured from a head start (measured: at 32.6 fF a
# fixed 300 ps left Y short of its rail and read cell_rise 9.5 ps fast)
SWING_FRACTION = 0.8  # Y "moved" when it changed by this part of VDD across an input edge


@dataclass(frozen=True)
class CombOutcome:
    """Simulated response. `after_rise` / `after_fall`: 'rise', 'fall' or 'none' for Y after A's edge."""

    after_rise: str
    after_fall: str
    sense: str  # negative_unate, positive_unate, non_unate (Y moved both ways or not at all)
    delay_s: dict[str, float | None]  # 'cell_rise' / 'cell_fall' (Y's edge), None if its .meas failed
    transition_s: dict[str, float | None]  # 'rise_transition' / 'fall_transition'
    run_dir: str
    cpu_s: float
    cached: bool


def _moved(before: float, after: float, vdd: float) -> str:
    if after - before >= SWING_FRACTION * vdd:
        return "rise"
    if before - after >= SWING_FRACTION * vdd:
        return "fall"
    return "none"


def sense_of(after_rise: str, after_fall: str) -> str:
    if after_rise == "fall" and after_fall == "rise":
        return "negative_unate"
    if after_rise == "rise" and after_fall == "fall":
        return "positive_unate"
    return "non_unate"


def comb_deck(ctx: Context, cell: str, slew_s: float, load_f: float, tmax_s: float) -> tuple[str, float, float, float]:
    """(deck, tstop_s, t_up_s, t_down_s)."""
    h, vdd = ctx.header, ctx.vdd_v
    full_up, full_down = full_ramp_s(h, slew_s, True), full_ramp_s(h, slew_s, False)
    t_up = LEAD_S + full_up / 2
    settle = SETTLE_S + SETTLE_S_PER_F * load_f
    t_down = t_up + full_up / 2 + settle + full_down / 2
    tstop = t_down + full_down / 2 + settle
    a = edge_points(False, [(t_up, full_up, True), (t_down, full_down, False)], vdd)
    desc = COMBS[cell]
    sub = ctx.subckt(cell)
    nets = {desc.input: "a", desc.out: "y", "VDD": "vdd", "VSS": "vss"}
    # One threshold pair for a .meas line: ASAP7 uses equal rise and fall thresholds; refuse others
    # rather than measure with the wrong one.
    if (h.input_threshold_pct_rise != h.input_threshold_pct_fall
            or h.output_threshold_pct_rise != h.output_threshold_pct_fall
            or h.slew_lower_threshold_pct_rise != h.slew_lower_threshold_pct_fall
            or h.slew_upper_threshold_pct_rise != h.slew_upper_threshold_pct_fall):
        raise ValueError("verify_comb.sp assumes equal rise/fall thresholds; the header differs")
    deck = render(
        "verify_comb.sp",
        title=f"{cell} {ctx.kind} slew={slew_s:.4e} load={load_f:.4e}",
        model_file=ctx.sim.model_path,
        subckt=sub.text,
        temp_c=f"{ctx.corner.temp_c:g}",
        vdd_v=f"{vdd:g}",
        a_pwl=pwl_text(a),
        dut=sub.instance("X1", nets),
        load_f=f"{load_f:.6e}",
        tstep_s=f"{tmax_s:.6e}",
        tstop_s=f"{tstop:.9e}",
        tmax_s=f"{tmax_s:.6e}",
        t_pre_up_s=f"{t_up - full_up / 2:.9e}",
        t_post_up_s=f"{t_down - full_down / 2 - 1e-12:.9e}",
        t_pre_down_s=f"{t_down - full_down / 2:.9e}",
        t_post_down_s=end_at(tstop),
        in_th_v=f"{vdd * h.input_threshold_pct_rise / 100:.6g}",
        out_th_v=f"{vdd * h.output_threshold_pct_rise / 100:.6g}",
        lo_v=f"{vdd * h.slew_lower_threshold_pct_rise / 100:.6g}",
        hi_v=f"{vdd * h.slew_upper_threshold_pct_rise / 100:.6g}",
    )
    return deck, tstop, t_up, t_down


def run_comb(ctx: Context, cell: str, slew_s: float, load_f: float, tmax_s: float) -> CombOutcome:
    deck, _, _, _ = comb_deck(ctx, cell, slew_s, load_f, tmax_s)
    res = ctx.sim.run_meas(deck, "y_post_down")
    vdd = ctx.vdd_v
    after_rise = _moved(meas(res, "y_pre_up"), meas(res, "y_post_up"), vdd)
    after_fall = _moved(meas(res, "y_pre_down"), meas(res, "y_post_down"), vdd)
    derate = ctx.header.slew_derate_from_library
    delay: dict[str, float | None] = {}
    trans: dict[str, float | None] = {}
    for in_edge, out_edge in (("up", after_rise), ("down", after_fall)):
        if out_edge == "none":
            continue
        d = meas_or_none(res, f"d_{in_edge}_{out_edge}")
        s = meas_or_none(res, f"s_{in_edge}_{out_edge}")
        delay[f"cell_{out_edge}"] = d
        trans[f"{out_edge}_transition"] = None if s is None else s / derate
    return CombOutcome(after_rise, after_fall, sense_of(after_rise, after_fall), delay, trans,
                       str(res.run_dir), res.cpu_s, res.cached)

"""One flip-flop capture on the verifier's own deck (decks/verify_flop.sp).

Timeline, all from the verifier's own arithmetic, for the clock edge the Liberty arc names
(`clock_rising`: rising_edge / setup_rising / hold_rising, or the falling ones; "active" below is that
edge, "return" the other):
  CLK makes its active edge once (edge 1) while D holds the opposite of the captured value, so QN must
  switch at the measured edge; CLK returns; D moves to the captured value `setup_s` before the
  measured active edge (edge 2, 50 % to 50 %); for a hold probe, D leaves the captured value again
  `hold_s` after it; CLK returns once more HIGH_S after edge 2. On a cell that really samples on
  the other edge, QN then switches at that return edge, HIGH_S late: an arc written with the wrong
  edge reads as a clock-to-Q off by more than HIGH_S, a value, not a missing crossing.
The .meas lines give clock-to-Q (CLK at its input threshold to QN at its output threshold), the QN
transition between the slew thresholds (divided by the slew derate), and QN before and at the end of
the run. A capture counts only when QN ends on the captured value's rail.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..bench import Context
from ..cells import flop
from ..decks.render import render

from .resim_common import MeasureFailed, end_at, edge_points, full_ramp_s, meas, meas_or_none, pwl_text

EDGE1_SLEW_S = 20e-12  # the storing edge; not a verified slew
HIGH_S = 120e-12  # CLK high time after the storing edge
GUARD_S = 40e-12  # quiet time between events that must not interact
QN_SETTLE_S = 150e-12
QN_SETTLE_S_PER_F = 25e-12 / 1e-15
TAIL_S = 500e-12  # after the measured CLK ramp ends (QN at 32.6 fF needs ~330 ps to reach 90 %)
RAIL_FRACTION = 0.1  # QN "on a rail" means within 10 % of the swing


@dataclass(frozen=True)
class FlopProbe:
    cell: str
    clk_slew_s: float
    d_slew_s: float
    load_f: float
    captured_high: bool
    setup_s: float  # D reaches the captured value this long before the measured CLK edge
    hold_s: float | None = None  # D leaves it this long after the edge (None: it stays)
    clock_rising: bool = True  # the CLK edge the Liberty arc names (rising_edge, setup_rising, ...)


@dataclass(frozen=True)
class FlopOutcome:
    captured: bool  # QN ended on the captured value's rail
    out_rising: bool
    c2q_s: float | None  # None when the .meas found no QN crossing after the edge
    transition_s: float | None
    qn_before_v: float
    qn_end_v: float
    run_dir: str
    cpu_s: float
    cached: bool


def max_setup_s(header, clk_slew_s: float, d_slew_s: float) -> float:
    """An offset at which D's ramp ends well before the CLK ramp starts: an undisturbed capture."""
    return full_ramp_s(header, d_slew_s, True) / 2 + full_ramp_s(header, clk_slew_s, True) / 2 + 100e-12


def hold_pre_s(header, clk_slew_s: float, d_slew_s: float) -> float:
    """Where a hold probe's D pre-edge goes: far enough that a return edge anywhere in the hold
    bracket (down to -max_setup_s) cannot overlap it."""
    return max_setup_s(header, clk_slew_s, d_slew_s) + full_ramp_s(header, d_slew_s, True) + GUARD_S


def flop_deck(ctx: Context, probe: FlopProbe, tmax_s: float) -> tuple[str, float]:
    """(deck text, tstop_s)."""
    h, vdd = ctx.header, ctx.vdd_v
    cell = flop(probe.cell)
    out_rising = probe.captured_high != cell.out_inverted
    act = probe.clock_rising
    full_c = full_ramp_s(h, probe.clk_slew_s, act)
    full_d = full_ramp_s(h, probe.d_slew_s, probe.captured_high)
    full_d_back = full_ramp_s(h, probe.d_slew_s, not probe.captured_high)
    full_1 = full_ramp_s(h, EDGE1_SLEW_S, act)
    t1 = GUARD_S + full_1 / 2
    t1_fall = t1 + full_1 / 2 + HIGH_S + full_1 / 2
    d_free = t1_fall + full_1 / 2 + GUARD_S  # D may start moving after this
    lead = max(probe.setup_s, hold_pre_s(h, probe.clk_slew_s, probe.d_slew_s))
    t2 = d_free + full_d / 2 + lead + full_c / 2
    # QN must reach its rail after the storing edge before the measured one: ~25 ps per fF of load
    t2 = max(t2, t1 + QN_SETTLE_S + QN_SETTLE_S_PER_F * probe.load_f + full_c / 2)
    t2_start = t2 - full_c / 2
    t3 = t2 + full_c / 2 + HIGH_S + full_1 / 2  # the return edge after the measured one
    clk = edge_points(not act, [(t1, full_1, act), (t1_fall, full_1, not act), (t2, full_c, act),
                                (t3, full_1, not act)], vdd)
    d_edges = [(t2 - probe.setup_s, full_d, probe.captured_high)]
    # the run lasts TAIL_S past the return edge too: a flop that answers there (an arc written with
    # the wrong edge) reaches its rail inside the run at every load, and the miss is a value
    end = max(t2 + full_c / 2, t3 + full_1 / 2)
    if probe.hold_s is not None:
        d_edges.append((t2 + probe.hold_s, full_d_back, not probe.captured_high))
        end = max(end, t2 + probe.hold_s + full_d_back / 2)
    end = max(end, t2 - probe.setup_s + full_d / 2)
    tstop = end + TAIL_S
    d = edge_points(not probe.captured_high, d_edges, vdd)
    thr_out = h.output_threshold_pct_rise if out_rising else h.output_threshold_pct_fall
    if out_rising:
        slew_from, slew_to = h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise
    else:
        slew_from, slew_to = h.slew_upper_threshold_pct_fall, h.slew_lower_threshold_pct_fall
    sub = ctx.subckt(probe.cell)
    nets = {cell.clock: "clk", cell.data: "d", cell.out: "qn", "VDD": "vdd", "VSS": "vss"}
    deck = render(
        "verify_flop.sp",
        title=(f"{probe.cell} {ctx.kind} capture D={int(probe.captured_high)} setup={probe.setup_s:.6e} "
               f"hold={probe.hold_s} clk_slew={probe.clk_slew_s:.4e} d_slew={probe.d_slew_s:.4e} "
               f"load={probe.load_f:.4e}"),
        model_file=ctx.sim.model_path,
        subckt=sub.text,
        temp_c=f"{ctx.corner.temp_c:g}",
        vdd_v=f"{vdd:g}",
        clk_pwl=pwl_text(clk),
        d_pwl=pwl_text(d),
        dut=sub.instance("X1", nets),
        load_f=f"{probe.load_f:.6e}",
        tstep_s=f"{tmax_s:.6e}",
        tstop_s=f"{tstop:.9e}",
        end_s=end_at(tstop),
        tmax_s=f"{tmax_s:.6e}",
        clk_th_v=f"{vdd * (h.input_threshold_pct_rise if act else h.input_threshold_pct_fall) / 100:.6g}",
        clk_edge="RISE" if act else "FALL",
        out_th_v=f"{vdd * thr_out / 100:.6g}",
        td_s=f"{t2_start:.9e}",
        out_edge="RISE" if out_rising else "FALL",
        slew_from_v=f"{vdd * slew_from / 100:.6g}",
        slew_to_v=f"{vdd * slew_to / 100:.6g}",
    )
    return deck, tstop


def run_probe(ctx: Context, probe: FlopProbe, tmax_s: float) -> FlopOutcome:
    deck, tstop = flop_deck(ctx, probe, tmax_s)
    res = ctx.sim.run_meas(deck, "qn_end")
    out_rising = probe.captured_high != flop(probe.cell).out_inverted
    vdd = ctx.vdd_v
    qn_before, qn_end = meas(res, "qn_before"), meas(res, "qn_end")
    on_rail = qn_end >= (1 - RAIL_FRACTION) * vdd if out_rising else qn_end <= RAIL_FRACTION * vdd
    started_opposite = qn_before <= RAIL_FRACTION * vdd if out_rising else qn_before >= (1 - RAIL_FRACTION) * vdd
    if not started_opposite:
        raise MeasureFailed(f"qn_before={qn_before:.4g} V: the storing edge did not set QN", str(res.run_dir))
    c2q = meas_or_none(res, "clk_to_q")
    slew = meas_or_none(res, "out_slew")
    if slew is not None:
        slew /= ctx.header.slew_derate_from_library
    return FlopOutcome(on_rail and c2q is not None, out_rising, c2q, slew, qn_before, qn_end,
                       str(res.run_dir), res.cpu_s, res.cached)

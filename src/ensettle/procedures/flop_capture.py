"""One capture of a flip-flop at a measured CLK edge: the stimulus timeline and what it measures.

Timeline (all in seconds, every edge a linear ramp with a Liberty slew), written for a cell that
samples on CLK rising; for a cell that samples on CLK falling (cells: sampling_edge) the CLK waveform
is inverted, so every "rise" of CLK below is its sampling edge:
  1. CLK pulses once with fast edges to store the opposite of the value the measured edge captures,
     so that QN must switch at the measured edge.
  2. D moves to the captured value `setup_offset_s` before the measured CLK edge (50 % to 50 %).
  3. For a hold event, D leaves the captured value again `hold_offset_s` after the CLK edge.
  4. The measured CLK edge; clock-to-Q is CLK at its input threshold to QN at its output threshold.
The capture counts only if QN ends at the captured value's rail (within 10 % of the swing) at tstop.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..bench import Context
from ..cells import flop
from ..measure import crossing, transition_time
from ..stimuli import Ramp, Waveform

INIT_SLEW_S = 10e-12  # the storing pulse's edges; not a characterized slew
INIT_WIDTH_S = 80e-12
SETTLE_S = 100e-12  # margin between ramps that must not interact
INIT_SETTLE_S = 150e-12
INIT_SETTLE_S_PER_F = 25e-12 / 1e-15
TAIL_S = {"table": 700e-12, "search": 220e-12, "meta": 500e-12}  # extracted clock-to-Q reaches ~310 ps near the floor


@dataclass(frozen=True)
class CaptureSpec:
    cell: str
    clk_slew_s: float
    d_slew_s: float
    load_f: float
    captured_high: bool  # the D value the measured edge stores
    setup_offset_s: float  # D reaches the captured value this long before the CLK edge
    hold_offset_s: float | None = None  # D leaves it this long after the CLK edge (hold events);
    # a hold event sets setup_offset_s = hold_setup_offset_s(...) so the pre-edge clears every return edge
    tail: str = "table"
    # A pushout curve's probes (procedures/constraint.py) place the CLK edge for the largest offset
    # the curve will probe (`lead_s`, default: the undisturbed offset) and stop `tail_s` after it
    # (default TAIL_S[tail]); both are fixed for every probe of one curve but its reference.
    lead_s: float | None = None
    tail_s: float | None = None

    def ref_offset_s(self, frac: float) -> float:
        """An offset far enough from the clock that the capture is undisturbed."""
        return ref_offset_s(self.clk_slew_s, self.d_slew_s, frac)


def ref_offset_s(clk_slew_s: float, d_slew_s: float, frac: float) -> float:
    return (d_slew_s / frac) / 2 + (clk_slew_s / frac) / 2 + SETTLE_S


def hold_setup_offset_s(clk_slew_s: float, d_slew_s: float, frac: float) -> float:
    """Where a hold event's D pre-edge goes: twice the undisturbed offset before the clock."""
    return 2 * ref_offset_s(clk_slew_s, d_slew_s, frac)


def fail_offset_s(clk_slew_s: float, d_slew_s: float, frac: float) -> float:
    """An offset at which D's ramp lies wholly on the wrong side of the CLK ramp."""
    return -((d_slew_s / frac) / 2 + (clk_slew_s / frac) / 2 + 10e-12)


@dataclass(frozen=True)
class Capture:
    c2q_s: float | None  # None: QN did not switch to the captured value's level
    transition_s: float | None
    out_rising: bool
    t_clk_s: float
    tmax_s: float
    cpu_s: float
    run_dir: str


def timeline(spec: CaptureSpec, frac: float) -> tuple[Waveform, Waveform, float, float]:
    """(clk, d, t_clk_s, tstop_s) for a capture; clk as the cell's CLK pin sees it."""
    full_i, full_c, full_d = INIT_SLEW_S / frac, spec.clk_slew_s / frac, spec.d_slew_s / frac
    t_init_rise = full_i / 2 + 5e-12
    t_init_fall = t_init_rise + INIT_WIDTH_S
    t_free = t_init_fall + full_i / 2 + 20e-12  # D may start moving after this
    ref = spec.ref_offset_s(frac)
    # t_clk stays put while a search moves D inside [-, lead]
    lead = max(spec.setup_offset_s, ref if spec.lead_s is None else spec.lead_s)
    t_clk = t_free + full_d / 2 + lead + full_c / 2
    # QN must sit at its rail after the storing pulse before the measured edge: heavier loads take
    # longer (about 2x the 10-90 % time to settle within 1 %, ~9 ps/fF for this flop's output)
    t_clk = max(t_clk, t_init_rise + INIT_SETTLE_S + spec.load_f * INIT_SETTLE_S_PER_F + full_c / 2)
    d_ramps = [Ramp(t_clk - spec.setup_offset_s, spec.d_slew_s, spec.captured_high)]
    if spec.hold_offset_s is not None:
        d_ramps.append(Ramp(t_clk + spec.hold_offset_s, spec.d_slew_s, not spec.captured_high))
    d = Waveform(initial_high=not spec.captured_high, ramps=tuple(d_ramps))
    clk = Waveform(
        initial_high=False,
        ramps=(
            Ramp(t_init_rise, INIT_SLEW_S, True),
            Ramp(t_init_fall, INIT_SLEW_S, False),
            Ramp(t_clk, spec.clk_slew_s, True),
        ),
    )
    if not flop(spec.cell).clock_rising:
        clk = clk.inverted()
    after = full_c / 2
    if spec.hold_offset_s is not None:
        after = max(after, spec.hold_offset_s + full_d / 2)
    if spec.setup_offset_s < 0:  # D moves after the clock edge
        after = max(after, -spec.setup_offset_s + full_d / 2)
    tstop = t_clk + after + (TAIL_S[spec.tail] if spec.tail_s is None else spec.tail_s)
    return clk, d, t_clk, tstop


def capture(ctx: Context, spec: CaptureSpec, tmax_s: float) -> Capture:
    frac = ctx.slew_fraction
    clk, d, t_clk, tstop = timeline(spec, frac)
    title = (f"capture D{'1' if spec.captured_high else '0'} setup={spec.setup_offset_s:.6e} "
             f"hold={spec.hold_offset_s} sc={spec.clk_slew_s:.3e} sd={spec.d_slew_s:.3e} "
             f"load={spec.load_f:.3e}")
    deck = ctx.flop_deck(spec.cell, clk, d, spec.load_f, tstop, tmax_s, title)
    res = ctx.run(deck, tstop)
    cell = flop(spec.cell)
    out_high = spec.captured_high != cell.out_inverted
    h = ctx.header
    t, v_clk, v_q = res.time, res.v("clk"), res.v("qn")
    clk_thr = h.input_threshold_pct_rise if cell.clock_rising else h.input_threshold_pct_fall
    # from the measured edge's ramp start: the storing pulse's edges come before it
    t_c = crossing(t, v_clk, ctx.level(clk_thr), cell.clock_rising, t_clk - 0.5 * spec.clk_slew_s / frac)
    if t_c is None:
        raise RuntimeError(f"CLK never crossed its threshold in {res.run_dir}")
    thr = h.output_threshold_pct_rise if out_high else h.output_threshold_pct_fall
    t_q = crossing(t, v_q, ctx.level(thr), out_high, t_c)
    final = v_q[-1]
    settled = final >= 0.9 * ctx.vdd_v if out_high else final <= 0.1 * ctx.vdd_v
    start = v_q[max(0, int(np.searchsorted(t, t_c - 0.5 * spec.clk_slew_s / frac)) - 1)]  # CLK ramp's start
    if (start > 0.02 * ctx.vdd_v) if out_high else (start < 0.98 * ctx.vdd_v):
        raise RuntimeError(f"QN was not at its rail ({start:.3f} V) before the measured edge: {res.run_dir}")
    if t_q is None or not settled:
        return Capture(None, None, out_high, t_c, tmax_s, res.cpu_s, str(res.run_dir))
    lo_pct = h.slew_lower_threshold_pct_rise if out_high else h.slew_lower_threshold_pct_fall
    hi_pct = h.slew_upper_threshold_pct_rise if out_high else h.slew_upper_threshold_pct_fall
    tr = transition_time(t, v_q, ctx.level(lo_pct), ctx.level(hi_pct), out_high, t_c)
    if tr is not None:
        tr /= h.slew_derate_from_library
    return Capture(t_q - t_c, tr, out_high, t_c, tmax_s, res.cpu_s, str(res.run_dir))

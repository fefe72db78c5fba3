"""One capture of a flip-flop at a measured CLK edge: the stimulus timeline and what it measures.

Timeline (all in seconds, every edge a linear ramp with a Liberty slew), written for a cell that
samples on CLK rising; for a cell that samples on CLK falling (cells: sampling_edge) the CLK waveform
is inverted, so every "rise" of CLK below is its sampling edge:
  1. CLK pulses once with fast edges to store the opposite of the value the measured edge captures,
     so that QN must switch at the measured edge.
  2. D moves to the captured value `setup_offset_s` before the measured CLK edge (50 % to 50 %).
  3. For a hold event, D leaves the captured value again `hold_offset_s` after the CLK edge.
  4. The measured CLK edge; clock-to-Q is CLK at its input threshold to QN at its output threshold.
The capture counts only if QN ends at the captured value's rail (within 10 % of the swing) at tstop,
and QN must sit at its rail when the measured CLK ramp starts.

The storing pulse ends at the same time in every capture (`snapshot_time_s`: D never moves before
it), so it is simulated once per cell, netlist kind, captured value and load: that run's voltages of
every circuit node at that time are the snapshot every capture starts from, given to ngspice as `.ic`
(the operating point is solved with every node held there, the devices' internal nodes with them,
then released), with the rest of the timeline shifted by the snapshot time. Measured: clock-to-Q
from the snapshot equals the whole run's within 2.3e-17 s (`ensettle bench --what sessions`: 12
offsets of a setup curve, extracted and plain; tests/sim/test_point_cache.py holds it within
config.SESSION_C2Q_TOL_S on both CI pairs), at 0.63-0.67x its CPU: the pulse and the operating
point's gmin stepping are no longer simulated per probe.

Every capture of one cell, netlist kind, captured value and load is a point of ONE base circuit run
in a live ngspice (sim/live.py): the point alters CLK's and D's PWL and runs its own `tran`; its
measured figures are cached by the base's hash and the point. `capture_process` runs the whole
timeline as a process of its own (as every capture ran before the live sessions): `ensettle bench`
runs it beside the session, and a test holds the two to the same clock-to-Q.
"""
from __future__ import annotations

import functools
from dataclasses import asdict, dataclass

import numpy as np

from .. import config
from ..bench import Context
from ..cells import flop
from ..measure import crossing, transition_time
from ..sim.live import Point, measured
from ..stimuli import Ramp, Waveform

INIT_SLEW_S = 10e-12  # the storing pulse's edges; not a characterized slew
INIT_WIDTH_S = 80e-12
SETTLE_S = 100e-12  # margin between ramps that must not interact
INIT_SETTLE_S = 150e-12
INIT_SETTLE_S_PER_F = 25e-12 / 1e-15
VECTORS = ("v(clk)", "v(qn)")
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
    cpu_s: float  # what the run cost when it ran (a cached point keeps its figure)
    run_dir: str  # the session folder and point, or the run folder
    cached: bool = False  # read from the point cache


def timeline(spec: CaptureSpec, frac: float) -> tuple[Waveform, Waveform, float, float]:
    """(clk, d, t_clk_s, tstop_s) for a capture; clk as the cell's CLK pin sees it."""
    full_i, full_c, full_d = INIT_SLEW_S / frac, spec.clk_slew_s / frac, spec.d_slew_s / frac
    t_init_rise = full_i / 2 + 5e-12
    t_init_fall = t_init_rise + INIT_WIDTH_S
    t_free = t_init_fall + full_i / 2 + 20e-12  # D may start moving after this (snapshot_time_s)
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


def snapshot_time_s(frac: float) -> float:
    """When the storing pulse's timeline reaches the point D may start moving: the same for every capture."""
    full_i = INIT_SLEW_S / frac
    return full_i / 2 + 5e-12 + INIT_WIDTH_S + full_i / 2 + 20e-12


def _after(w: Waveform, t_s: float) -> Waveform:
    """The waveform from t_s on, with t_s as its new zero (every ramp wholly after t_s)."""
    ramps = tuple(Ramp(r.t50_s - t_s, r.slew_s, r.rising) for r in w.ramps if r.t50_s > t_s)
    skipped = w.ramps[:len(w.ramps) - len(ramps)]
    level = skipped[-1].rising if skipped else w.initial_high
    return Waveform(initial_high=level, ramps=ramps)


@functools.lru_cache(maxsize=64)
def snapshot_ic(ctx: Context, cell: str, captured_high: bool, load_f: float) -> str:
    """`.ic` lines of every circuit node at `snapshot_time_s` of a capture's
    timeline: the storing pulse has stored the other value, D still holds it. One run per (cell,
    netlist kind, captured value, load), cached by its deck's hash (only those values are kept)."""
    frac = ctx.slew_fraction
    t_snap = snapshot_time_s(frac)
    spec = CaptureSpec(cell, INIT_SLEW_S, INIT_SLEW_S, load_f, captured_high, 0.0)
    clk, d, _, _ = timeline(spec, frac)
    before = lambda w: Waveform(w.initial_high, tuple(r for r in w.ramps if r.t50_s < t_snap))
    deck = ctx.flop_deck(cell, before(clk), before(d), load_f, t_snap, config.TMAX_S,
                         f"snapshot D{'0' if captured_high else '1'} stored load={load_f:.3e}", save="all")
    values, _, _ = ctx.sim.run_final(deck, t_snap)
    driven = {"v(vdd)", "v(vss)", "v(clk)", "v(d)"}
    # a device's internal nodes (the OSDI model's `#` nodes) cannot be held: ngspice ignores an .ic on
    # them, and the operating point solves them with every circuit node held
    nodes = [f"{name}={value!r}" for name, value in sorted(values.items())
             if name.startswith("v(") and name not in driven and "#" not in name]
    return "\n".join(".ic " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6))


@functools.lru_cache(maxsize=64)
def live_base(ctx: Context, cell: str, captured_high: bool, load_f: float) -> str:
    """The base circuit every capture of (cell, captured value, load) alters: the snapshot's .ic, CLK
    and D idle at their snapshot levels, and a .tran that is never run (each point runs its own)."""
    frac = ctx.slew_fraction
    clk, d, _, _ = timeline(CaptureSpec(cell, INIT_SLEW_S, INIT_SLEW_S, load_f, captured_high, 0.0), frac)
    idle = lambda w: Waveform(_after(w, snapshot_time_s(frac)).initial_high, ())
    return ctx.flop_deck(cell, idle(clk), idle(d), load_f, 1e-9, config.TMAX_S,
                         f"live base D{'1' if captured_high else '0'} captured load={load_f:.3e}",
                         initial=snapshot_ic(ctx, cell, captured_high, load_f))


def point_block(ctx: Context, clk: Waveform, d: Waveform, tstop_s: float, tmax_s: float) -> str:
    """The ngspice commands of one capture from the snapshot: CLK's and D's PWL and its transient."""
    v, frac = ctx.vdd_v, ctx.slew_fraction
    return "\n".join([f"alter @vclk[pwl] = [ {clk.pwl(v, frac)} ]", f"alter @vd[pwl] = [ {d.pwl(v, frac)} ]",
                      f"tran {tmax_s:.6e} {tstop_s:.9e} 0 {tmax_s:.6e}"])


def capture(ctx: Context, spec: CaptureSpec, tmax_s: float, search: str = "") -> Capture:
    """One capture as a point of its live session from the snapshot (cached by the base's hash and the
    point); `search` labels the search it belongs to in the point cache."""
    frac = ctx.slew_fraction
    clk, d, t_clk, tstop = timeline(spec, frac)
    t_snap = snapshot_time_s(frac)
    base = live_base(ctx, spec.cell, spec.captured_high, spec.load_f)
    point = Point(point_block(ctx, _after(clk, t_snap), _after(d, t_snap), tstop - t_snap, tmax_s),
                  tstop - t_snap, VECTORS)
    figures, cached = measured(ctx.sim, base, point, lambda v, cpu_s, where: asdict(measure(
        ctx, spec, t_clk, tmax_s, v["time"] + t_snap, v["v(clk)"], v["v(qn)"], cpu_s, where)), search)
    cap = Capture(**{**figures, "cached": cached})
    ctx.note_run(cap.cpu_s, cap.cached)
    return cap


def capture_process(ctx: Context, spec: CaptureSpec, tmax_s: float, from_snapshot: bool = False) -> Capture:
    """The same capture as a process of its own: the whole timeline in one run (the storing pulse
    included, no .ic), as every capture ran before the live sessions; or, `from_snapshot`, the live
    session's point as a deck of its own (the snapshot's .ic, the shifted timeline)."""
    frac = ctx.slew_fraction
    clk, d, t_clk, tstop = timeline(spec, frac)
    t0, initial = 0.0, ""
    if from_snapshot:
        t0, initial = snapshot_time_s(frac), snapshot_ic(ctx, spec.cell, spec.captured_high, spec.load_f)
        clk, d = _after(clk, t0), _after(d, t0)
    title = (f"capture D{'1' if spec.captured_high else '0'} setup={spec.setup_offset_s:.6e} "
             f"hold={spec.hold_offset_s} sc={spec.clk_slew_s:.3e} sd={spec.d_slew_s:.3e} "
             f"load={spec.load_f:.3e}{' from snapshot' if from_snapshot else ''}")
    res = ctx.run(ctx.flop_deck(spec.cell, clk, d, spec.load_f, tstop - t0, tmax_s, title, initial=initial),
                  tstop - t0)
    return measure(ctx, spec, t_clk, tmax_s, res.time + t0, res.v("clk"), res.v("qn"), res.cpu_s,
                   str(res.run_dir))


def measure(ctx: Context, spec: CaptureSpec, t_clk: float, tmax_s: float, t: np.ndarray, v_clk: np.ndarray,
            v_q: np.ndarray, cpu_s: float, where: str) -> Capture:
    """Clock-to-Q and QN's transition of one capture from its waveforms."""
    frac = ctx.slew_fraction
    cell = flop(spec.cell)
    out_high = spec.captured_high != cell.out_inverted
    h = ctx.header
    clk_thr = h.input_threshold_pct_rise if cell.clock_rising else h.input_threshold_pct_fall
    # from the measured edge's ramp start: a storing pulse's edges come before it
    t_c = crossing(t, v_clk, ctx.level(clk_thr), cell.clock_rising, t_clk - 0.5 * spec.clk_slew_s / frac)
    if t_c is None:
        raise RuntimeError(f"CLK never crossed its threshold in {where}")
    thr = h.output_threshold_pct_rise if out_high else h.output_threshold_pct_fall
    t_q = crossing(t, v_q, ctx.level(thr), out_high, t_c)
    final = v_q[-1]
    settled = final >= 0.9 * ctx.vdd_v if out_high else final <= 0.1 * ctx.vdd_v
    start = v_q[max(0, int(np.searchsorted(t, t_c - 0.5 * spec.clk_slew_s / frac)) - 1)]  # CLK ramp's start
    if (start > 0.02 * ctx.vdd_v) if out_high else (start < 0.98 * ctx.vdd_v):
        raise RuntimeError(f"QN was not at its rail ({start:.3f} V) before the measured edge: {where}")
    if t_q is None or not settled:
        return Capture(None, None, out_high, t_c, tmax_s, cpu_s, where)
    lo_pct = h.slew_lower_threshold_pct_rise if out_high else h.slew_lower_threshold_pct_fall
    hi_pct = h.slew_upper_threshold_pct_rise if out_high else h.slew_upper_threshold_pct_fall
    tr = transition_time(t, v_q, ctx.level(lo_pct), ctx.level(hi_pct), out_high, t_c)
    if tr is not None:
        tr /= h.slew_derate_from_library
    return Capture(t_q - t_c, tr, out_high, t_c, tmax_s, cpu_s, where)

"""measure.crossing and transition_time at their edges, and the two measures every delay, transition
and clock-to-Q gate is fed from (procedures/comb_delay._measure, procedures/flop_capture.measure), on
constructed waveforms (no ngspice).

Every waveform is piecewise linear with its corners on samples, so linear interpolation between
samples is exact and each known answer is worked by hand in a comment; each answer is checked to lie
off every sample (`_off_sample`), so a reader returning the nearest sample fails. The header below is
constructed with different rise and fall thresholds (input 40 / 30 %, output 45 / 35 %, slew 10-90 %
rising and 20-80 % falling) and a derate of 0.5, so that a rise/fall exchange of any threshold, or a
derate left out or applied the wrong way, moves the answer by picoseconds. Comparisons allow 1e-9
relative: float rounding only, far below DELAY_TOL's 2 ps floor.
"""
from __future__ import annotations

import math
from types import SimpleNamespace

import numpy as np
import pytest

from ensettle.cells import DFFHQNx1, DFFLQNx1, INVx1
from ensettle.measure import WaveformError, crossing, transition_time
from ensettle.procedures.comb_delay import _measure as comb_measure
from ensettle.procedures.flop_capture import CaptureSpec
from ensettle.procedures.flop_capture import measure as flop_measure

PS = 1e-12
VDD = 0.7


def _off_sample(t, x_s):
    assert np.min(np.abs(np.asarray(t) - x_s)) > 0.1 * PS, f"{x_s} lies on a sample"


# t (ps) and a rising waveform; the falling one is its mirror VDD - v (same crossing times at VDD - level)
T = np.array([0.0, 10.0, 20.0, 30.0, 45.0]) * PS
V_UP = np.array([0.0, 0.05, 0.3, 0.6, 0.7])


def wave(rising: bool, level: float):
    """(v, level): V_UP at `level` for a rising crossing, its mirror at VDD - level for a falling one."""
    return (V_UP, level) if rising else (VDD - V_UP, VDD - level)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("level, known_ps", [
    (0.2, 16.0),  # 10..20 ps, 0.05..0.3 V: 10 + 10 * 0.15 / 0.25 = 16 ps
    (0.5, 80 / 3),  # 20..30 ps, 0.3..0.6 V: 20 + 10 * 0.2 / 0.3 = 26.667 ps
    (0.65, 37.5),  # the LAST interval, 30..45 ps, 0.6..0.7 V: 30 + 15 * 0.05 / 0.1 = 37.5 ps
])
def test_crossing_off_a_sample_by_linear_interpolation(rising, level, known_ps):
    """Rising on V_UP at `level`, falling on its mirror at VDD - level: the same hand-worked time; the
    other direction never crosses on either waveform (None, not a time)."""
    v, lvl = wave(rising, level)
    got = crossing(T, v, lvl, rising)
    assert got == pytest.approx(known_ps * PS, rel=1e-9)
    _off_sample(T, got)
    assert crossing(T, v, lvl, not rising) is None


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_a_level_exactly_on_a_sample_is_crossed_at_that_sample(rising):
    """0.3 V is the sample at 20 ps (0.4 V at 20 ps on the mirror): the crossing is that sample's
    time, also when after_s is that very time (first time >= after_s)."""
    v, lvl = wave(rising, 0.3)
    assert crossing(T, v, lvl, rising) == 20 * PS
    assert crossing(T, v, lvl, rising, after_s=20 * PS) == 20 * PS
    assert crossing(T, v, lvl, rising, after_s=20.5 * PS) is None


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("level", [0.75, -0.05, 0.7001])
def test_a_level_never_reached_is_none(rising, level):
    """Above the top, below the bottom, just above the highest sample (0.7 V): never crossed."""
    assert crossing(T, wave(rising, level)[0], level, rising) is None


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("after_ps, known_ps", [
    (0.0, 80 / 3),  # before everything
    (22.0, 80 / 3),  # inside the interval holding the crossing (20..30 ps), before it: still found
    (26.0, 80 / 3),
    (27.0, None),  # just after it: the earlier crossing is ignored and no later one exists
    (44.0, None),  # inside the last interval
    (45.0, None),  # on the last sample
    (50.0, None),  # past the end
], ids=["before", "same-interval-early", "same-interval-late", "just-after", "last-interval", "last-sample",
        "past-end"])
def test_after_s_ignores_earlier_crossings_and_keeps_later_ones_in_its_interval(rising, after_ps, known_ps):
    """The 0.5 V crossing at 26.667 ps (mirror: 0.2 V falling), with after_s before it, inside its
    own sample interval on either side of it, and after it."""
    v, lvl = wave(rising, 0.5)
    got = crossing(T, v, lvl, rising, after_s=after_ps * PS)
    assert got == (None if known_ps is None else pytest.approx(known_ps * PS, rel=1e-9))


@pytest.mark.parametrize("rising, after_ps, known_ps", [
    # a pulse 0 -> 0.7 -> 0 -> 0.7 V at 0, 10, 20, 30, 40, 50 ps; 0.35 V is crossed rising at 5 and
    # 45 ps, falling at 25 ps
    (True, 0.0, 5.0),
    (True, 8.0, 45.0),  # the first rising crossing (5 ps) lies in after_s's interval but before it
    (False, 0.0, 25.0),
    (False, 25.5, None),
], ids=["rising-first", "rising-second", "falling", "falling-after"])
def test_the_first_crossing_after_after_s_of_several(rising, after_ps, known_ps):
    t = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0]) * PS
    v = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    got = crossing(t, v, 0.35, rising, after_s=after_ps * PS)
    assert got == (None if known_ps is None else pytest.approx(known_ps * PS, rel=1e-9))


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("t_ps, known_ps", [
    # a 40 ps ramp from 3 to 43 ps sampled every 10 ps from 3: 10 % at 7, 90 % at 39 ps -> 32 ps
    # (falling: 90 % at 7, 10 % at 39 ps)
    ((0.0, 3.0, 13.0, 23.0, 33.0, 43.0, 50.0), 32.0),
    # the same ramp held between two samples only (3 and 43 ps): both thresholds in ONE interval
    ((0.0, 3.0, 43.0, 50.0), 32.0),
], ids=["sampled", "one-interval"])
def test_transition_time_between_two_thresholds(rising, t_ps, known_ps):
    t = np.array(t_ps) * PS
    up = np.interp(t, np.array([3.0, 43.0]) * PS, [0.0, VDD])
    v = up if rising else VDD - up
    got = transition_time(t, v, 0.1 * VDD, 0.9 * VDD, rising)
    assert got == pytest.approx(known_ps * PS, rel=1e-9)
    assert transition_time(t, v, 0.1 * VDD, 0.9 * VDD, not rising) is None


# -- garbled waveforms: a clear error, never None (which callers read as "did not switch") ----------
def _with(a, k, x):
    a = np.array(a, dtype=float)
    a[k] = x
    return a


@pytest.mark.parametrize("t, v, level, after_s, message", [
    (T, _with(V_UP, 2, math.nan), 0.35, 0.0, "value nan at sample 2"),
    (T, _with(V_UP, 4, math.inf), 0.35, 0.0, "value inf at sample 4"),
    (_with(T, 3, math.nan), V_UP, 0.35, 0.0, "time nan at sample 3"),
    (_with(T, 3, 15 * PS), V_UP, 0.35, 0.0, "time goes back at sample 3"),
    (T[:4], V_UP, 0.35, 0.0, "as many"),  # a sample removed from one vector
    (T[:1], V_UP[:1], 0.35, 0.0, "two or more"),
    (T[:0], V_UP[:0], 0.35, 0.0, "two or more"),
    (T, V_UP, math.nan, 0.0, "not finite"),
    (T, V_UP, 0.35, math.nan, "not finite"),
], ids=["nan-value", "inf-value", "nan-time", "time-back", "lengths", "one-sample", "empty", "nan-level",
        "nan-after"])
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_a_garbled_waveform_is_refused(t, v, level, after_s, message, rising):
    with pytest.raises(WaveformError, match=message):
        crossing(t, v, level, rising, after_s)
    with pytest.raises(WaveformError, match=message):
        transition_time(t, v, level, level + 0.1, rising, after_s)


# -- the measures the gates are fed from -----------------------------------------------------------
HEADER = SimpleNamespace(
    input_threshold_pct_rise=40.0, input_threshold_pct_fall=30.0,
    output_threshold_pct_rise=45.0, output_threshold_pct_fall=35.0,
    slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
    slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
    slew_derate_from_library=0.5,
    slew_fraction=(90.0 - 10.0) / 100.0 / 0.5,  # LibertyHeader.slew_fraction for these figures: 1.6
)
CTX = SimpleNamespace(header=HEADER, vdd_v=VDD, slew_fraction=HEADER.slew_fraction, kind="pex",
                      level=lambda pct: VDD * pct / 100.0)
GRID_PS = np.arange(0.3, 600.0, 3.7)  # samples between the corners, off every answer below


def pwl(*waves):
    """(t, v of each wave): samples of the piecewise-linear waves through their (corners ps, values),
    on one time base, the grid plus every wave's corners."""
    t_ps = np.union1d(GRID_PS, np.concatenate([c for c, _ in waves]))
    return (t_ps * PS, *(np.interp(t_ps, c, v) for c, v in waves))


def test_inverter_delay_and_transition_from_both_input_edges():
    """A rises 100..130 ps and falls 400..440 ps; Y falls 110..160 ps and rises 425..485 ps.
    A rising at 40 %: 112 ps. Y falling at 35 % (fraction 0.65 of its fall): 142.5 ps -> cell_fall
    30.5 ps; Y's 80 % / 20 % at 120 / 150 ps -> 30 ps / derate 0.5 = fall_transition 60 ps.
    A falling at 30 % (fraction 0.7): 428 ps. Y rising at 45 %: 452 ps -> cell_rise 24 ps; Y's
    10 % / 90 % at 431 / 479 ps -> 48 ps / 0.5 = rise_transition 96 ps.
    Exchanging the input thresholds gives cell_fall / cell_rise 33.5 / 28 ps, the output ones
    25.5 / 18 ps; the slew thresholds 40 / 36 ps before the derate; no derate 30 / 48 ps."""
    t, va, vy = pwl(([0, 100, 130, 400, 440, 600], [0, 0, VDD, VDD, 0, 0]),
                    ([0, 110, 160, 425, 485, 600], [VDD, VDD, 0, 0, VDD, VDD]))
    full = 30 * PS
    got = comb_measure(CTX, INVx1.name, full, (100 * PS + full / 2, 400 * PS + full / 2), t, va, vy, 1.5, "here")
    assert got == pytest.approx({"cell_fall_s": 30.5 * PS, "fall_transition_s": 60 * PS,
                                 "cell_rise_s": 24 * PS, "rise_transition_s": 96 * PS, "cpu_s": 1.5}, rel=1e-9)


def test_inverter_whose_output_does_not_switch_is_a_failure():
    """Y removed (held high): 'did not switch', not a delay."""
    t, va = pwl(([0, 100, 130, 400, 440, 600], [0, 0, VDD, VDD, 0, 0]))
    with pytest.raises(RuntimeError, match="did not switch"):
        comb_measure(CTX, INVx1.name, 30 * PS, (115 * PS, 415 * PS), t, va, np.full_like(t, VDD), 1.0, "here")


# (cell, CLK corners and values, captured_high, QN corners and values, known c2q ps, known transition ps)
FLOP_CASES = [
    # CLK rises 200..230 ps, 40 %: 212 ps. QN falls 225..265 ps, 35 %: 251 ps -> 39 ps; 80 / 20 % at
    # 233 / 257 ps -> 24 ps / 0.5 = 48 ps
    pytest.param(DFFHQNx1.name, [0, 200, 230, 600], [0, 0, VDD, VDD], True,
                 [0, 225, 265, 600], [VDD, VDD, 0, 0], 39.0, 48.0, id="rising-clk-qn-falls"),
    # QN rises 225..275 ps, 45 %: 247.5 ps -> 35.5 ps; 10 / 90 % at 230 / 270 ps -> 40 / 0.5 = 80 ps
    pytest.param(DFFHQNx1.name, [0, 200, 230, 600], [0, 0, VDD, VDD], False,
                 [0, 225, 275, 600], [0, 0, VDD, VDD], 35.5, 80.0, id="rising-clk-qn-rises"),
    # CLK falls 200..230 ps (DFFLQNx1 samples on CLK falling), 30 % (fraction 0.7): 221 ps; QN falls as
    # in the first case: 251 - 221 = 30 ps, 48 ps
    pytest.param(DFFLQNx1.name, [0, 200, 230, 600], [VDD, VDD, 0, 0], True,
                 [0, 225, 265, 600], [VDD, VDD, 0, 0], 30.0, 48.0, id="falling-clk-qn-falls"),
]


@pytest.mark.parametrize("cell, clk_c, clk_v, captured_high, q_c, q_v, c2q_ps, tr_ps", FLOP_CASES)
def test_flop_clock_to_q_and_transition(cell, clk_c, clk_v, captured_high, q_c, q_v, c2q_ps, tr_ps):
    """Clock-to-Q from CLK at its input threshold (the sampling edge's) to QN at its output threshold,
    and QN's transition over its slew thresholds divided by the derate; the CLK ramp is 30 ps full
    (a Liberty slew of 30 ps x 1.6 = 48 ps), its midpoint at 215 ps."""
    t, v_clk, v_q = pwl((clk_c, clk_v), (q_c, q_v))
    spec = CaptureSpec(cell, 48 * PS, 20 * PS, 1e-15, captured_high, 100 * PS)
    got = flop_measure(CTX, spec, 215 * PS, 1 * PS, t, v_clk, v_q, 2.0, "here")
    assert got.c2q_s == pytest.approx(c2q_ps * PS, rel=1e-9)
    assert got.transition_s == pytest.approx(tr_ps * PS, rel=1e-9)
    assert got.out_rising is (not captured_high)  # QN is inverted
    _off_sample(t, got.t_clk_s)


def test_flop_waveform_with_a_nan_is_refused_not_read_as_no_capture():
    """A NaN in QN used to read as 'QN never crossed' (c2q None, a failing probe to every search);
    now it is an error naming the sample."""
    t, v_clk, v_q = pwl(([0, 200, 230, 600], [0, 0, VDD, VDD]), ([0, 225, 265, 600], [VDD, VDD, 0, 0]))
    v_q[np.searchsorted(t, 240 * PS)] = math.nan
    spec = CaptureSpec(DFFHQNx1.name, 48 * PS, 20 * PS, 1e-15, True, 100 * PS)
    with pytest.raises(WaveformError, match="value nan at sample"):
        flop_measure(CTX, spec, 215 * PS, 1 * PS, t, v_clk, v_q, 2.0, "here")

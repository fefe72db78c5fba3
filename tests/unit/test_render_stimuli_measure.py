"""Deck rendering, PWL stimuli and threshold crossings (no ngspice)."""
import numpy as np
import pytest

from ensettle.decks.render import DeckError, render_text
from ensettle.measure import crossing, transition_time
from ensettle.stimuli import Ramp, Waveform


def test_render_fails_on_missing_and_unused_keys():
    assert render_text("a ${x} b ${y}", {"x": 1, "y": 2}) == "a 1 b 2"
    with pytest.raises(DeckError, match="no value for \\['y'\\]"):
        render_text("a ${x} b ${y}", {"x": 1})
    with pytest.raises(DeckError, match="never used by the template: \\['z'\\]"):
        render_text("a ${x}", {"x": 1, "z": 3})


def test_ramp_spans_slew_over_the_threshold_fraction():
    w = Waveform(False, (Ramp(100e-12, 40e-12, True),))
    pts = w.points(0.7, 0.8)  # 10-90 % slew of 40 ps -> 50 ps full ramp
    assert pts[1][0] == pytest.approx(75e-12) and pts[2][0] == pytest.approx(125e-12)
    assert (pts[1][1], pts[2][1]) == (0.0, 0.7)


def test_waveform_refuses_overlapping_or_same_direction_ramps():
    with pytest.raises(ValueError, match="before the previous point"):
        Waveform(False, (Ramp(100e-12, 40e-12, True), Ramp(110e-12, 40e-12, False))).points(0.7, 0.8)
    with pytest.raises(ValueError, match="goes up from the level it is already at"):
        Waveform(True, (Ramp(100e-12, 40e-12, True),)).points(0.7, 0.8)


def test_flop_deck_carries_both_slews(tmp_path):
    """Both slew axes reach the rendered deck (the OpenRAM lesson)."""
    from ensettle.bench import make_context
    from ensettle.procedures.flop_capture import CaptureSpec, timeline

    ctx = make_context("cdl", tmp_path)
    spec = CaptureSpec("DFFHQNx1_ASAP7_75t_R", clk_slew_s=160e-12, d_slew_s=10e-12, load_f=5.76e-15,
                       captured_high=True, setup_offset_s=30e-12)
    clk, d, t_clk, tstop = timeline(spec, ctx.slew_fraction)
    deck = ctx.flop_deck(spec.cell, clk, d, spec.load_f, tstop, 1e-12, "t")
    clk_pts = clk.points(0.7, 0.8)
    d_pts = d.points(0.7, 0.8)
    assert clk_pts[-1][0] - clk_pts[-2][0] == pytest.approx(200e-12)  # 160 ps / 0.8
    assert d_pts[-1][0] - d_pts[-2][0] == pytest.approx(12.5e-12)  # 10 ps / 0.8
    assert (d_pts[-1][0] + d_pts[-2][0]) / 2 == pytest.approx(t_clk - 30e-12)
    assert "CLOAD qn 0 5.760000e-15" in deck
    assert f"VCLK clk 0 PWL({clk.pwl(0.7, 0.8)})" in deck and f"VD d 0 PWL({d.pwl(0.7, 0.8)})" in deck
    assert ".tran 1.000000e-12" in deck and "0 1.000000e-12\n" in deck


def test_crossing_and_transition():
    t = np.linspace(0, 100e-12, 101)
    v = np.clip((t - 20e-12) / 50e-12, 0, 1) * 0.7
    assert crossing(t, v, 0.35, True) == pytest.approx(45e-12)
    assert crossing(t, v, 0.35, False) is None
    assert crossing(t, v, 0.35, True, after_s=50e-12) is None
    assert transition_time(t, v, 0.07, 0.63, True) == pytest.approx(40e-12)

"""Method C's fit against CLK slew, its departure from proportional, the merge of task outcomes and
the JSON round trip, on synthetic data (no ngspice)."""
from __future__ import annotations

import dataclasses
import json

import numpy as np
import pytest

from ensettle import config
from ensettle.procedures.clock_slew import (FIT_QUANTITIES, QUANTITIES, ClockSlewPoint, TaskKey, TaskOutcome,
                                            fit_line, fit_points, fit_quantity, merge_points)
from ensettle.report_slew import clock_slew_section, read_results, write_results

CELL = "DFFHQNx1_ASAP7_75t_R"
SLEWS = np.array(config.METHOD_C_CLK_SLEWS_S)


def _points(setup10, setup5, dt_meta, tau, kind="cdl", d_rising=True, slews=SLEWS):
    return [ClockSlewPoint(kind=kind, cell=CELL, d_rising=d_rising, clk_slew_s=float(s), setup_po10_s=a,
                           setup_po5_s=b, dt_meta_s=c, width_s=None if a is None or c is None else a - c,
                           tau_s=t, runs=100, cpu_s=80.0)
            for s, a, b, c, t in zip(slews, setup10, setup5, dt_meta, tau)]


def test_exact_proportional_line_has_zero_intercept_and_zero_departure():
    y = 0.37 * SLEWS
    fit = fit_quantity(_points(y, 1.1 * y, 0.2 * y, [5e-12] * 7), "setup_po10")
    assert fit.error is None
    assert fit.slope == pytest.approx(0.37, rel=1e-9)
    assert abs(fit.intercept_s) < 1e-21
    assert abs(fit.intercept_frac) < 1e-9
    assert fit.origin_slope == pytest.approx(0.37, rel=1e-9)
    assert fit.origin_rel_rms < 1e-9 and fit.line_rms_s < 1e-21


def test_known_intercept_is_given_back():
    """A line 0.2 * slew + 12 ps: intercept 12 ps, and 12 / (0.2 * 320 + 12) of the largest value."""
    y = 0.2 * SLEWS + 12e-12
    fit = fit_quantity(_points(y, y, 0.0 * y, [5e-12] * 7), "setup_po10")
    assert fit.slope == pytest.approx(0.2, rel=1e-9)
    assert fit.intercept_s == pytest.approx(12e-12, rel=1e-9)
    assert fit.intercept_frac == pytest.approx(12 / 76, rel=1e-9)
    assert fit.line_rms_s < 1e-21
    # the best line through the origin cannot follow an offset line: a residual of a few percent
    s, y_ps = SLEWS * 1e12, y * 1e12
    k = np.dot(s, y_ps) / np.dot(s, s)
    rel = np.sqrt(np.mean((y_ps - k * s) ** 2)) / np.sqrt(np.mean(y_ps ** 2))
    assert fit.origin_slope == pytest.approx(k, rel=1e-9)
    assert fit.origin_rel_rms == pytest.approx(rel, rel=1e-6) and fit.origin_rel_rms > 0.05


def test_width_is_fitted_from_setup_minus_dt_meta():
    setup = 0.3 * SLEWS + 8e-12
    dt_meta = 0.1 * SLEWS + 2e-12
    fit = fit_quantity(_points(setup, setup, dt_meta, [5e-12] * 7), "width")
    assert fit.slope == pytest.approx(0.2, rel=1e-9)
    assert fit.intercept_s == pytest.approx(6e-12, rel=1e-9)


def test_failed_points_are_left_out_and_too_few_is_a_recorded_fit_failure():
    y = list(0.3 * SLEWS)
    y[2] = None
    fit = fit_quantity(_points(y, y, [0.0] * 7, [5e-12] * 7), "setup_po10")
    assert fit.error is None and len(fit.slews_s) == 6 and config.METHOD_C_CLK_SLEWS_S[2] not in fit.slews_s
    few = [None] * 5 + list(0.3 * SLEWS[5:])
    bad = fit_quantity(_points(few, few, [0.0] * 7, [5e-12] * 7), "setup_po10")
    assert bad.slope is None and bad.intercept_s is None and "2 measured points" in bad.error
    with pytest.raises(Exception):
        fit_line([1e-12, 2e-12], [1e-12, 2e-12])


def test_fit_points_covers_every_kind_edge_and_quantity():
    y = 0.3 * SLEWS + 5e-12
    pts = (_points(y, y, 0.1 * y, [5e-12] * 7) + _points(y, y, 0.1 * y, [5e-12] * 7, d_rising=False)
           + _points(y, y, 0.1 * y, [13e-12] * 7, kind="pex"))
    fits = fit_points(pts)
    assert len(fits) == 3 * len(FIT_QUANTITIES)
    assert {(f.kind, f.d_rising, f.quantity) for f in fits} == {
        (k, r, q) for k, r in (("cdl", True), ("cdl", False), ("pex", True)) for q in FIT_QUANTITIES}


def _outcome(quantity, value, error=None, slew=20e-12, d_rising=True, **detail):
    return TaskOutcome(TaskKey("pex", CELL, d_rising, slew, quantity), value, error, 10, 2, 7.5, detail)


def test_merge_keeps_failures_with_their_reason_and_never_a_value():
    outs = [_outcome("tau", None, "MetaError: coarse search stopped by 'iterations'"),
            _outcome("setup_po10", 30e-12, c2q_ref_s=40e-12), _outcome("setup_po5", 31e-12),
            _outcome("dt_meta", 5e-12),
            _outcome("tau", 13e-12, slew=40e-12, dt_meta_s=6e-12), _outcome("setup_po10", None, "RuntimeError: x",
                                                                           slew=40e-12),
            _outcome("setup_po5", 33e-12, slew=40e-12), _outcome("dt_meta", 6e-12, slew=40e-12)]
    p20, p40 = merge_points(outs)
    assert p20.tau_s is None and p20.failures == {"tau": "MetaError: coarse search stopped by 'iterations'"}
    assert p20.width_s == pytest.approx(25e-12) and p20.c2q_ref_s == 40e-12
    assert (p20.runs, p20.cached_runs, p20.cpu_s) == (40, 8, 30.0)
    assert p40.setup_po10_s is None and p40.width_s is None
    assert set(p40.failures) == {"setup_po10", "width"} and p40.tau_dt_meta_s == 6e-12
    with pytest.raises(ValueError, match="no outcome"):
        merge_points(outs[:3])
    with pytest.raises(ValueError, match="two outcomes"):
        merge_points(outs + outs[:1])
    with pytest.raises(ValueError):
        _outcome("tau", 1e-12, "both")


def test_json_round_trip_and_section(tmp_path):
    y = 0.3 * SLEWS + 5e-12
    tau = list(5e-12 + 1e-14 * np.arange(7))
    tau[6] = None
    pts = _points(y, y * 1.02, 0.1 * y, tau)
    pts[6] = dataclasses.replace(pts[6], failures={"tau": "MetaError: the floor gate"})
    fits = fit_points(pts)
    path = write_results(tmp_path / "results" / "method_c_cdl.json", pts, fits)
    back_pts, back_fits = read_results(path)
    assert back_pts == pts and back_fits == fits
    assert json.loads(path.read_text())["points"][0]["clk_slew_s"] == config.METHOD_C_CLK_SLEWS_S[0]
    lines = clock_slew_section(back_pts, back_fits, tmp_path / "figures")
    text = "\n".join(lines)
    assert (tmp_path / "figures" / "method_c_cdl.png").is_file()
    assert "MetaError: the floor gate" in text and "| 320 |" in text and "failed" in text
    assert f"{fits[0].slope:.4f}" in text
    assert len(QUANTITIES) == 4


def test_a_fit_that_cannot_be_made_is_reported_with_its_reason(tmp_path):
    y = [None] * 5 + list(0.3 * SLEWS[5:])
    pts = _points(y, y, [0.0] * 7, [5e-12] * 7, kind="pex")
    fits = fit_points(pts)
    assert {f.quantity for f in fits if f.error} == {"setup_po10", "setup_po5", "width"}
    text = "\n".join(clock_slew_section(pts, fits, tmp_path))
    row = next(ln for ln in text.splitlines() if ln.startswith("| rise | setup_po10 |"))
    assert "fit failed: 2 measured points" in row and row.count("|") == 10  # 9 columns
    back_pts, back_fits = read_results(write_results(tmp_path / "m.json", pts, fits))
    assert back_fits == fits and back_pts == pts

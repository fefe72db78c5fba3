"""The curve search against the plain bisection it replaced, and its shorter transients against
the long ones, on the session's characterized setup/hold tables: each netlist kind's flop of the CI
sample (config.CI_SAMPLE: DFFHQNx1 on the extracted netlist, DFFLQNx1 on the plain one).

- The plain search (procedures/constraint.py `constraint_task`: bracket-then-bisect per pushout setting,
  four evenly spaced outer checks, every probe at the undisturbed lead and the 220 ps tail) is run here
  at one PLAIN_POINTS point of every table; the session's table values must lie within CONSTRAINT_TOL
  (2 ps) of it. `ensettle bench` compares the two on the 3x3 points of all four tables (samples/report.md).
- Shorter transients: a setup curve's probes place the CLK edge for the curve's largest guessed offset,
  and every probe stops 1.5x the undisturbed clock-to-Q plus three output transitions after the clock
  ramp. Every probe of SHORT_CURVES is re-run with the long
  timeline: each must pass or fail both targets the same way, so the written value (a probe's offset)
  is the same offset; a bracket's passing end (the written value) may move its clock-to-Q by no more
  than SHORT_C2Q_TOL_S, its failing end by no more than SHORT_C2Q_TOL_S or by no more than the
  clock-to-Q change SHORT_C2Q_TOL_S of offset makes along the bracket (a failing end can sit on a
  cliff: DFFLQNx1 plain, D fall 20/320 ps, clock-to-Q 65.08 against 65.09 ps, 0.014 ps apart, where
  the bracket climbs 31 ps in 0.1 ps: 4e-5 ps of offset); every crossing may move by no more than 0.05 ps.
- Transients per value: the median over every table is at most 5 (the curve search's figure; 18.8 before).
"""
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import FLOPS
from ensettle.procedures.constraint import _spec, constraint_task
from ensettle.procedures.flop_capture import capture
from limits import (check_crossings_moved, check_curve_vs_plain, check_failing_end, check_median_runs_per_value,
                    check_passing_end, check_same_c2q, check_tail)

# the edge flop CI characterizes on each netlist kind
FLOP = {k: next(c for c in cells if c in FLOPS) for k, cells in config.CI_SAMPLE.items()}
PS = 1e-12
# (D slew, CLK slew) per table: a fast clock, or a slow one where clock-to-Q is not monotonic (on
# DFFHQNx1: a falling D's shoulder, setup; hold's rising D)
PLAIN_POINTS = {("setup", True): (10 * PS, 40 * PS), ("setup", False): (40 * PS, 160 * PS),
                ("hold", True): (40 * PS, 160 * PS), ("hold", False): (10 * PS, 40 * PS)}
# (arc, D rising, D slew, CLK slew): a setup curve with a short lead and tail, a hold curve with a short
# tail, a slow clock
SHORT_CURVES = (("setup", True, 10 * PS, 40 * PS), ("hold", False, 160 * PS, 10 * PS),
                ("setup", False, 20 * PS, 320 * PS))
# SHORT_C2Q_TOL_S (0.01 ps), the 0.05 ps crossing bound, the 0.2 ps curve-vs-plain bound and the median
# of 5 transients per value are tests/limits.py's, beside their measured reasons.


def _results(out: Path, kind: str) -> dict:
    return json.loads((out / "results" / f"{kind}.json").read_text())


def _table_value(data: dict, cell: str, arc: str, d_rising: bool, sd: float, sc: float, pushout: float) -> float:
    hits = [c["value_s"] for c in data["constraints"] if c["cell"] == cell and c["kind"] == arc
            and c["d_rising"] == d_rising and np.isclose(c["d_slew_s"], sd, rtol=1e-9, atol=0)
            and np.isclose(c["clk_slew_s"], sc, rtol=1e-9, atol=0) and c["pushout"] == pushout]
    assert len(hits) == 1
    return hits[0]


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_curve_search_matches_the_plain_bisection(pipeline_out, runs_root, kind):
    out, _ = pipeline_out
    data = _results(out, kind)
    ctx = make_context(kind, runs_root)
    dff = FLOP[kind]
    diffs = []
    for (arc, r), (sd, sc) in PLAIN_POINTS.items():
        for po in config.PUSHOUT_SETTINGS.values():
            plain = constraint_task((ctx, dff, arc, r, sd, sc, po, config.TMAX_S))
            table = _table_value(data, dff, arc, r, sd, sc, po)
            assert config.CONSTRAINT_TOL.passes(table, plain.value_s), (arc, r, sd, sc, po, table, plain.value_s)
            diffs.append(table - plain.value_s)
    # both resolve to 0.1 ps and write a bracket's passing end: they differ by little more than that
    check_curve_vs_plain(diffs, where=f"{dff} {kind}")


def _crossing(x_fail: float, v_fail: float, x_pass: float, v_pass: float, target: float) -> float:
    """Where clock-to-Q reaches the target, by a straight line between a bracket's two probes."""
    return x_pass + (target - v_pass) * (x_fail - x_pass) / (v_fail - v_pass)


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_shorter_transients_move_no_table_value(pipeline_out, runs_root, kind):
    """Each crossing's bracket (its failing and passing probe, 0.1 ps apart) re-run with the long
    timeline: the crossing, interpolated between the two, moves by no more than 0.05 ps (the issue's
    bound), the passing end's clock-to-Q by no more than SHORT_C2Q_TOL_S and the failing end's by no
    more than that or than SHORT_C2Q_TOL_S of offset along the bracket's slope (module docstring). Pass or fail alone cannot be
    compared: a probe can sit within 0.001 ps of its target (measured: 5e-4 ps, cdl, D fall 20/320 ps)."""
    out, _ = pipeline_out
    data = _results(out, kind)
    ctx = make_context(kind, runs_root)
    dff = FLOP[kind]
    frac = ctx.slew_fraction
    moved = []
    for arc, r, sd, sc in SHORT_CURVES:
        table = next(t for t in data["constraint_tables"] if t["cell"] == dff and t["kind"] == arc
                     and t["d_rising"] == r)
        curve = next(c for c in table["curves"] if np.isclose(c["d_slew_s"], sd, rtol=1e-9, atol=0)
                     and np.isclose(c["clk_slew_s"], sc, rtol=1e-9, atol=0))
        check_tail(curve["tail_s"], where=f"{arc} D rising {r} {sd:g}/{sc:g} s")
        if arc == "setup":  # the lead is shortened wherever there is a guess: all but a table's first curve
            assert curve["lead_s"] is not None and curve["lead_s"] < curve["search"]["ref_x_s"]
        short = {p["x_s"]: p["value_s"] for p in curve["search"]["probes"]}
        long = {}

        def long_c2q(x: float) -> float | None:
            if x not in long:
                long[x] = capture(ctx, replace(_spec(dff, arc, r, sd, sc, x, frac), tail="search"),
                                  config.TMAX_S).c2q_s
            return long[x]
        for name, target in curve["search"]["targets_s"].items():
            res = curve["search"]["crossings"][name]
            xf, xp = res["fail_x_s"], res["pass_x_s"]
            check_passing_end(long_c2q(xp), target, where=f"{name} at {xp:.6g} s")
            if short[xf] is None or long_c2q(xf) is None:  # the failing end does not capture at all
                assert short[xf] is None and long_c2q(xf) is None, (name, xf, short[xf], long_c2q(xf))
                continue
            moved.append(abs(_crossing(xf, short[xf], xp, short[xp], target)
                             - _crossing(xf, long_c2q(xf), xp, long_c2q(xp), target)))
            # a passing end (the written value) by its clock-to-Q; a failing end, past the target where
            # the curve may climb a cliff (DFFLQNx1 plain, D fall 20/320 ps: 33.6 to 65.1 ps within the
            # 0.1 ps bracket), by the offset its clock-to-Q change moves along the bracket's own slope
            where = f"{arc} D rising {r} {sd:g}/{sc:g} s"
            check_same_c2q(short[xp], long_c2q(xp), where=f"{where}, passing end {xp:.6g} s")
            slope = abs(short[xf] - short[xp]) / abs(xf - xp)
            check_failing_end(short[xf], long_c2q(xf), slope, where=f"{where}, failing end {xf:.6g} s")
    check_crossings_moved(moved, where=kind)


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_median_transients_per_constraint_value(pipeline_out, kind):
    out, _ = pipeline_out
    data = _results(out, kind)
    n_po = len(config.PUSHOUT_SETTINGS)
    per_value = [c["runs"] / n_po for t in data["constraint_tables"] for c in t["curves"]]
    assert len(per_value) == len(data["constraints"]) / n_po
    check_median_runs_per_value(per_value, where=kind)

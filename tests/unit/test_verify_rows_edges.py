"""verify's numeric rows at their edges, its library rows and its flop sense row, without ngspice.

- `_row` / `gate` for every entry verify holds a tolerance for (TOLERANCES): a thousandth of the limit
  past it fails and a thousandth inside passes, with the Liberty value above and below the simulated
  one (the reference the limit is taken at), once where each term of max(rel, abs) is the larger. The
  row must carry the signed error Liberty - simulated, that term's limit and the margin.
- NaN in, or a zero capacitance limit, never makes a passing row, and the gate reads such a row as a
  problem, not a checked value.
- nom_voltage / nom_temperature against the corner re-simulated, just past and just inside
  config.HEADER_REL_TOL on both sides.
- the flop delay arc's sense row when a first-point run did not capture, for both clock edges.
"""
from __future__ import annotations

import dataclasses
import math
from types import SimpleNamespace

import pandas as pd
import pytest

from ensettle import config, gate
from ensettle.checks import verify
from ensettle.checks.resim_flop import FlopOutcome
from ensettle.liberty.model import TimingArc

EPS = 1e-3
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
# the brief's figure for each entry verify compares (config names it; verify must use that one)
EXPECTED_TOL = {**{e: config.DELAY_TOL for e in DELAYS}, "rise_constraint": config.CONSTRAINT_TOL,
                "fall_constraint": config.CONSTRAINT_TOL, **{e: config.CAP_TOL for e in CAPS},
                "ensettle_tau_b": config.TAU_TOL, "ensettle_tau_a": config.TAU_TOL}
# (term, reference): 5 % of 100 ps = 5 ps > 2 ps and 5 % of 10 ps < 2 ps; tau 5 % of 10 ps = 0.5 ps >
# 0.2 ps and 5 % of 1 ps < 0.2 ps; constraint 2 ps alone, on a setup and a (negative) hold value; cap 5 %
REFERENCES = {config.DELAY_TOL: (("rel", 100e-12), ("abs", 10e-12)),
              config.TAU_TOL: (("rel", 10e-12), ("abs", 1e-12)),
              config.CONSTRAINT_TOL: (("abs", 10e-12), ("abs", -30e-12)),
              config.CAP_TOL: (("rel", 0.5e-15),)}
EDGES = [(e, term, ref) for e, tol in EXPECTED_TOL.items() for term, ref in REFERENCES[tol]]


def test_each_entry_is_held_to_its_own_figure():
    assert verify.TOLERANCES == EXPECTED_TOL


@pytest.mark.parametrize("entry,term,ref", EDGES, ids=[f"{e}-{t}-{r:.3g}" for e, t, r in EDGES])
def test_row_just_past_and_just_inside_each_term_both_sides(entry, term, ref):
    """Liberty = simulated + side * k * limit(simulated): k = 1.001 fails, 0.999 passes, on either side;
    the row's limit is the term chosen, at the simulated value (the Liberty value as reference would pass
    the 'above, just past' case of a relative term: 5 % of a larger number)."""
    tol = EXPECTED_TOL[entry]
    lim = tol.abs if term == "abs" else tol.rel * abs(ref)
    assert tol.limit(ref) == lim and (tol.rel * abs(ref) > tol.abs) is (term == "rel")
    for side in (1, -1):
        for k in (1 + EPS, 1 - EPS):
            liberty = ref + side * k * lim
            ok = verify.gate(entry, liberty, ref)
            row = verify._row("c", "a", entry, "p", liberty=liberty, simulated=ref, passed=ok)
            assert ok is (k < 1) and row["passed"] is ok, (entry, term, side, k)
            assert row["error"] == pytest.approx(side * k * lim, rel=1e-9)
            assert row["limit"] == pytest.approx(lim, rel=1e-15) and row["margin"] == pytest.approx(k, rel=1e-9)


NAN = math.nan


@pytest.mark.parametrize("entry", ["cell_rise", "rise_constraint", "capacitance", "ensettle_tau_b"])
@pytest.mark.parametrize("liberty,simulated", [(NAN, 1e-12), (1e-12, NAN), (NAN, NAN)],
                         ids=["liberty NaN", "simulated NaN", "both NaN"])
def test_a_nan_value_never_makes_a_passing_row(entry, liberty, simulated):
    """Whatever the caller says (passed=True), a row with a NaN value has a NaN margin and has not
    passed; `gate` itself refuses it too."""
    row = verify._row("c", "a", entry, "p", liberty=liberty, simulated=simulated, passed=True)
    assert row["passed"] is False and math.isnan(row["margin"])
    assert verify.gate(entry, liberty, simulated) is False


@pytest.mark.parametrize("liberty,margin", [(0.0, NAN), (0.1e-15, math.inf)], ids=["0 against 0", "0.1 fF against 0"])
def test_a_capacitance_simulated_as_zero_is_not_a_pass(liberty, margin):
    """CAP_TOL has no absolute term: at a simulated 0 F the limit is 0. The row is built (no division
    error) and fails: a pin that took no charge is no measurement, even where the file also says 0."""
    row = verify._row("c", "pin A", "capacitance", liberty=liberty, simulated=0.0,
                      passed=verify.gate("capacitance", liberty, 0.0))
    assert row["limit"] == 0.0 and row["passed"] is False
    assert (math.isnan(row["margin"]) and math.isnan(margin)) or row["margin"] == margin


def _table(rows: list[dict]) -> pd.DataFrame:
    return pd.DataFrame(rows, columns=list(verify.COLUMNS))


UNSOUND = [(f, NAN, passed, f) for f in ("error", "limit", "margin") for passed in (True, False)] + \
          [("margin", 1 + EPS, True, "marked passed at margin 1.001"), ("margin", 1 + EPS, False, None)]


@pytest.mark.parametrize("field,value,passed,says", UNSOUND,
                         ids=[f"{f}={v}-{'passed' if p else 'failed'}" for f, v, p, _ in UNSOUND])
def test_the_gate_reads_a_row_without_a_finite_verdict_as_a_problem(field, value, passed, says):
    """A numeric row that ran (no failure) but holds a NaN error, limit or margin, passed or not, or says
    passed at a margin past 1, among passing rows: its unit is left out and the gate names it as a
    problem (the job then ends non-zero). The same row failed at margin 1.001 is a plain miss: its unit
    is left out with no problem. So is a wrong sense (a word, no margin)."""
    good = verify._row("DFF", "CLK->QN rising_edge", "cell_fall", "p", liberty=50e-12, simulated=50e-12, passed=True)
    bad = verify._row("DFF", "CLK->D setup_rising", "rise_constraint", "q", liberty=10e-12, simulated=10e-12 + 1e-12,
                      passed=True)
    bad[field], bad["passed"] = value, passed
    g = gate.decide("pex_po10", _table([good, bad, good]))
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [("DFF", "CLK->D setup_rising")]
    if says is None:
        assert g.problems == []
    else:
        (problem,) = g.problems
        assert "rise_constraint" in problem and "cannot be trusted" in problem and says in problem
    sense = verify._sense_row("DFF", "CLK->QN rising_edge", "positive_unate", "non_unate")
    g = gate.decide("pex_po10", _table([good, sense]))
    assert g.problems == [] and [(lo.cell, lo.unit) for lo in g.left_out] == [("DFF", gate.CELL)]


# -- the library rows ----------------------------------------------------------------------------------
HEADER_CASES = [(entry, side, k) for entry in ("nom_voltage", "nom_temperature") for side in (1, -1)
                for k in (1 + EPS, 1 - EPS)]


@pytest.mark.parametrize("entry,side,k", HEADER_CASES,
                         ids=[f"{e}-{'above' if s > 0 else 'below'}-{'past' if k > 1 else 'inside'}"
                              for e, s, k in HEADER_CASES])
def test_library_row_just_past_and_just_inside_the_corner(header, entry, side, k):
    """The file's value = the corner's * (1 + side * k * HEADER_REL_TOL): only that row moves, and it
    passes just inside and fails just past, above and below."""
    field, actual = {"nom_voltage": ("nom_voltage_v", config.TT.vdd_v),
                     "nom_temperature": ("nom_temperature_c", config.TT.temp_c)}[entry]
    declared = actual * (1 + side * k * config.HEADER_REL_TOL)
    assert declared != actual
    lib = SimpleNamespace(header=dataclasses.replace(header, **{field: declared}))
    plan = SimpleNamespace(rows=[])
    verify._header_rows(plan, lib, SimpleNamespace(corner=config.TT))
    rows = {r["entry"]: r for r in plan.rows}
    assert list(rows) == ["nom_voltage", "nom_temperature"] and all(r["cell"] == "" for r in plan.rows)
    assert rows[entry]["passed"] is (k < 1)
    other = "nom_temperature" if entry == "nom_voltage" else "nom_voltage"
    assert rows[other]["passed"] is True


@pytest.mark.parametrize("field", ["nom_voltage_v", "nom_temperature_c"])
def test_a_garbled_library_row_fails(header, field):
    """A header value that is not a number fails its row (a NaN compares unequal to every corner)."""
    plan = SimpleNamespace(rows=[])
    verify._header_rows(plan, SimpleNamespace(header=dataclasses.replace(header, **{field: NAN})),
                        SimpleNamespace(corner=config.TT))
    assert [r["passed"] for r in plan.rows] == [field != "nom_voltage_v", field == "nom_voltage_v"]


# -- the flop's sense row --------------------------------------------------------------------------------
@pytest.mark.parametrize("clock_rising", [True, False], ids=["rising_edge", "falling_edge"])
@pytest.mark.parametrize("missing", [None, True, False], ids=["both captured", "QN rise lost", "QN fall lost"])
def test_flop_sense_row_needs_both_first_runs(clock_rising, missing):
    """The sense row reads the two runs at the first point (QN rising, QN falling) on the arc's own CLK
    edge. Both captured: non_unate, passing against a non_unate declaration. One that did not capture:
    a "measure" failure row (not a pass, not a wrong-sense value), which the gate reads as a problem."""
    ttype = "rising_edge" if clock_rising else "falling_edge"
    arc = TimingArc("CLK", ttype, "non_unate", {})
    results = {}
    for rising in (True, False):
        task = verify.FlopDelayTask("DFF", verify.SLEWS_S[0], verify.LOADS_F[0], rising, clock_rising)
        out = FlopOutcome(rising != missing, rising, 40e-12, 10e-12, 0.0, 0.7, "run", 0.0, False)
        results[task] = verify.TaskResult(task, out)
    plan = verify._Plan(None, 0.1)
    plan._flop_delay("DFF", f"CLK->QN {ttype}", arc, clock_rising, results)
    (row,) = plan.rows
    assert row["entry"] == "timing_sense"
    if missing is None:
        assert row["passed"] and row["detail"] == "declared non_unate, simulated non_unate"
        return
    assert not row["passed"] and row["failure"] == "measure"
    g = gate.decide("pex_po10", _table([row]))
    assert len(g.problems) == 1 and [(lo.cell, lo.unit) for lo in g.left_out] == [("DFF", gate.CELL)]

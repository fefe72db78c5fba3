"""verify's max_capacitance rows (checks/resim_maxcap.py) on constructed cells and outcomes, no ngspice.

- The bound row: max_capacitance against the least of the delay tables' largest loads, one-sided, with
  INDEX_REL (the print rounding of two six-digit figures) as its limit: a thousandth of that limit past
  it fails, a thousandth inside passes; any max_capacitance below the tables passes (a stricter rule).
- The least of the tables' largest loads, on tables whose last load index values differ, in both
  orders, and on tables whose template declares its variables the other way round; the corner's slew
  is the grid's largest (config), whatever the file's index says.
- The corner rows: each delay table's lookup at (largest slew, max_capacitance) against the direct run,
  DELAY_TOL in each term (5 % where it is the larger at 400 ps, 2 ps at 20 ps), on both sides, one entry
  past its limit among three that pass.
- A removed, garbled or unusable input (no max_capacitance, NaN, zero, negative, no delay table, a
  run that failed, a value the run did not give) is a miss that says why, never a pass or a silent skip.
- verify's planner asks for one direct run per output at those bounds, at the CLK edge the arc names.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from ensettle import config
from ensettle.checks import resim_maxcap as mc
from ensettle.checks.interp import lookup_by_variable
from ensettle.checks.resim_common import RunTally
from ensettle.checks.verify import TaskResult, _Plan, _row
from ensettle.liberty.model import DELAY_TABLES, DELAY_VARS, Cell, Library, Pin, Table, TimingArc
from ensettle.liberty.write import library_name

EPS = 1e-3
INV, DFFH, DFFL = "INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R"
SLEWS = (5e-12, 40e-12, 320e-12)
LOADS = (1.44e-15, 11.52e-15, 46.08e-15)


def _table(last_slew: float = SLEWS[-1], last_load: float = LOADS[-1], scale: float = 1.0,
           flipped: bool = False) -> Table:
    """Values rising with slew and load (400 ps at the far corner when scale is 1)."""
    s, c = SLEWS[:-1] + (last_slew,), LOADS[:-1] + (last_load,)
    v = scale * (20e-12 + 0.5 * np.add.outer(np.asarray(s), np.asarray(c) * 1e-12 / 1e-15 * 7.0))
    if flipped:
        return Table(DELAY_VARS[::-1], c, s, v.T)
    return Table(DELAY_VARS, s, c, v)


def _cell(name: str = INV, timing_type: str = "combinational", tables: dict | None = None,
          max_cap: float | None = LOADS[-1]) -> Cell:
    tables = {e: _table() for e in DELAY_TABLES} if tables is None else tables
    related = "A" if timing_type == "combinational" else "CLK"
    out = "Y" if timing_type == "combinational" else "QN"
    return Cell(name, 0.1, [Pin(related, "input", 0.6e-15),
                            Pin(out, "output", max_capacitance_f=max_cap,
                                timings=[TimingArc(related, timing_type, "negative_unate", tables)])])


def _result(cell: Cell, values: dict | None = None, failure: str = "", why: dict | None = None) -> dict:
    """verify's results for the cell's one task: the direct run gives `values` (default: the tables'
    own lookups, a perfect match)."""
    (task,) = mc.maxcap_tasks(cell)
    arc = mc.delay_arc(next(p for p in cell.pins if p.direction == "output"))
    at = {mc.SLEW_VAR: task.slew_s, mc.LOAD_VAR: task.load_f}
    sim = {e: lookup_by_variable(t, at) for e, t in arc.tables.items()} if values is None else values
    out = None if failure else mc.MaxCapOutcome(sim, why or {}, ("run0",), RunTally())
    return {task: TaskResult(task, out, failure, "ngspice stopped" if failure else "")}


def _rows(cell: Cell, results: dict | None = None) -> dict[str, dict]:
    rows = mc.maxcap_rows(cell, _result(cell) if results is None else results, _row)
    assert len({r["entry"] for r in rows}) == len(rows)
    return {r["entry"]: r for r in rows}


# -- the bound ----------------------------------------------------------------------------------
@pytest.mark.parametrize("k", [1 + EPS, 1 - EPS], ids=["just past", "just inside"])
def test_bound_row_just_past_and_just_inside_its_print_rounding(k):
    bound = LOADS[-1]
    r = mc.bound_row(_row, "c", "a", bound * (1 + k * mc.INDEX_REL), bound)
    assert r["passed"] is (k < 1)
    assert r["limit"] == pytest.approx(mc.INDEX_REL * bound) and r["margin"] == pytest.approx(k)
    assert r["error"] == pytest.approx(k * mc.INDEX_REL * bound)


@pytest.mark.parametrize("factor", [0.5, 1.0 - 10 * mc.INDEX_REL])
def test_a_max_capacitance_inside_the_tables_passes_with_no_margin_used(factor):
    """One-sided by design: a max_capacitance below the tables' largest load is a stricter design rule
    (STA stops the net earlier), not a promise beyond what was measured."""
    r = mc.bound_row(_row, "c", "a", factor * LOADS[-1], LOADS[-1])
    assert r["passed"] and r["margin"] == 0.0 and r["error"] < 0


def test_twice_the_largest_load_misses_by_a_value():
    r = mc.bound_row(_row, "c", "a", 2 * LOADS[-1], LOADS[-1])
    assert not r["passed"] and r["failure"] == "" and abs(r["error"]) > r["limit"]
    assert r["error"] == pytest.approx(LOADS[-1]) and r["margin"] == pytest.approx(1 / mc.INDEX_REL)


@pytest.mark.parametrize("value,says", [(None, "absent from the library"), (math.nan, "not a positive number"),
                                        (0.0, "not a positive number"), (-46.08e-15, "not a positive number"),
                                        (math.inf, "not a positive number")])
def test_a_removed_or_garbled_max_capacitance_is_a_miss_that_says_so(value, says):
    """The planner asks for no run on such a figure, and the row still fails, one line saying why."""
    cell = _cell(max_cap=value)
    assert mc.maxcap_tasks(cell) == []
    (row,) = mc.maxcap_rows(cell, {}, _row)
    assert row["entry"] == "max_capacitance" and not row["passed"] and says in row["detail"]
    assert "\n" not in row["detail"]


def test_an_output_without_delay_tables_is_a_miss_that_says_so():
    cell = _cell(tables={})
    assert mc.maxcap_tasks(cell) == []
    (row,) = mc.maxcap_rows(cell, {}, _row)
    assert not row["passed"] and "no delay table" in row["detail"]


# -- the least of the largest, both orders -----------------------------------------------------------
@pytest.mark.parametrize("flipped", [False, True], ids=["slew first", "load first"])
@pytest.mark.parametrize("short", ["cell_rise", "rise_transition"])
def test_the_bound_is_the_least_of_the_tables_largest_loads_in_either_order(short, flipped):
    """One table ends at 40 fF (and 160 ps), the others at 46.08 fF: whichever it is, the bound is the
    smaller (a max for the min gives 46.08 fF and passes a max_capacitance one table never reached). The
    run's slew is the grid's largest, 320 ps, not the file's: the short table's lookup extrapolates."""
    tables = {e: _table(flipped=flipped) for e in DELAY_TABLES}
    tables[short] = _table(160e-12, 40e-15, flipped=flipped)
    arc = TimingArc("A", "combinational", "negative_unate", tables)
    assert mc.load_bound_f(arc) == 40e-15
    (task,) = mc.maxcap_tasks(_cell(tables=tables, max_cap=40e-15))
    assert (task.slew_s, task.load_f) == (mc.CORNER_SLEW_S, 40e-15) and mc.CORNER_SLEW_S == 320e-12
    assert [e for e, r in _rows(_cell(tables=tables, max_cap=40e-15)).items() if r["extrapolated"]] == [short]
    rows = _rows(_cell(tables=tables, max_cap=46.08e-15))
    assert not rows["max_capacitance"]["passed"] and rows["max_capacitance"]["simulated"] == 40e-15


# -- the corner rows ---------------------------------------------------------------------------------
@pytest.mark.parametrize("side", [1, -1], ids=["liberty above", "liberty below"])
@pytest.mark.parametrize("k", [1 + EPS, 1 - EPS], ids=["just past", "just inside"])
@pytest.mark.parametrize("term,scale", [("rel", 1.0), ("abs", 0.05)], ids=["5 % at 400 ps", "2 ps at 20 ps"])
@pytest.mark.parametrize("entry", DELAY_TABLES)
def test_one_corner_entry_past_delay_tol_among_three_that_pass(entry, term, scale, k, side):
    """The table is the Liberty value; the simulated one is set so that Liberty - simulated = side * k *
    DELAY_TOL.limit(simulated) on `entry` alone: k > 1 fails that row, k < 1 passes it, the other three
    match exactly and pass; the term chosen is the larger at that value."""
    cell = _cell(tables={e: _table(scale=scale) for e in DELAY_TABLES})
    (task,) = mc.maxcap_tasks(cell)
    lib = {e: float(t.values[-1, -1]) for e, t in cell.pins[1].timings[0].tables.items()}
    tol = config.DELAY_TOL
    # solve lib - sim = side * k * max(rel * sim, abs) for sim, in the chosen term
    sim = lib[entry] / (1 + side * k * tol.rel) if term == "rel" else lib[entry] - side * k * tol.abs
    assert (tol.rel * sim > tol.abs) is (term == "rel")
    values = {**lib, entry: sim}
    rows = _rows(cell, _result(cell, values))
    for e in DELAY_TABLES:
        r = rows[e]
        assert r["passed"] is (e != entry or k < 1), (e, r)
        assert r["failure"] == "" and not r["extrapolated"] and r["liberty"] == pytest.approx(lib[e])
    assert rows[entry]["margin"] == pytest.approx(k) and rows[entry]["limit"] == pytest.approx(tol.limit(sim))
    assert rows["max_capacitance"]["passed"] and task.load_f == LOADS[-1] and task.slew_s == SLEWS[-1]


def test_a_corner_run_that_failed_or_gave_no_value_is_a_miss_with_its_reason():
    cell = _cell()
    failed = _rows(cell, _result(cell, failure="simulation"))
    assert all(not failed[e]["passed"] and failed[e]["failure"] == "simulation" for e in DELAY_TABLES)
    lib = {e: 1e-10 for e in DELAY_TABLES}
    partial = _rows(cell, _result(cell, {**lib, "rise_transition": None}, why={"rise_transition": "Y stuck"}))
    r = partial["rise_transition"]
    assert not r["passed"] and r["failure"] == "measure" and r["detail"] == "at 46.08 fF; Y stuck"
    assert math.isnan(r["simulated"])


def test_beyond_the_tables_the_corner_is_an_extrapolated_lookup():
    cell = _cell(max_cap=2 * LOADS[-1])
    rows = _rows(cell)
    assert not rows["max_capacitance"]["passed"]
    assert all(rows[e]["extrapolated"] and rows[e]["passed"] for e in DELAY_TABLES)  # a perfect run


# -- the planner ------------------------------------------------------------------------------------
@pytest.mark.parametrize("cell,timing_type,clock_rising", [(INV, "combinational", None), (DFFH, "rising_edge", True),
                                                           (DFFL, "falling_edge", False), (DFFL, "rising_edge", True)],
                         ids=["gate", "rising flop", "falling flop", "falling flop written rising"])
def test_verify_plans_one_direct_run_per_output_at_the_edge_its_arc_names(header, cell, timing_type,
                                                                        clock_rising):
    c = _cell(cell, timing_type)
    plan = _Plan(Library(library_name("pex", "po10"), header, "pex", "po10", "TT", [c]), 0.1)
    plan.plan()
    tasks = [t for t in plan.tasks if isinstance(t, mc.MaxCapTask)]
    assert tasks == [mc.MaxCapTask(cell, SLEWS[-1], LOADS[-1], clock_rising)]
    rows = _rows(c)
    assert set(rows) == {"max_capacitance", *DELAY_TABLES} and all(r["passed"] for r in rows.values())
    related, out = ("A", "Y") if clock_rising is None else ("CLK", "QN")
    assert {r["arc"] for r in rows.values()} == {f"{related}->{out} {timing_type} at max_capacitance"}


def test_a_flop_probe_holds_d_until_its_output_has_settled():
    """settle_s grows with the load as resim_flop's own QN allowance: 150 ps + 25 ps per fF."""
    assert mc.settle_s(0.0) == pytest.approx(150e-12)
    assert mc.settle_s(92.16e-15) == pytest.approx(150e-12 + 25e-12 * 92.16)


@pytest.mark.parametrize("k", [1 + EPS, 1 - EPS], ids=["just past", "just inside"])
def test_the_gate_takes_a_cell_out_for_its_max_capacitance_and_says_it_in_ff(k):
    """A max_capacitance row just past its bound takes out the whole cell (STA would read every load up to
    it from tables that stop short), as a miss by a value, not a check that could not run; just inside
    leaves the cell in."""
    import pandas as pd

    from ensettle import gate
    from ensettle.checks.verify import COLUMNS

    bound = LOADS[-1]
    r = mc.bound_row(_row, INV, "A->Y combinational" + mc.ARC_SUFFIX, bound * (1 + k * mc.INDEX_REL), bound)
    g = gate.decide("pex_po10", pd.DataFrame([r], columns=list(COLUMNS)))
    assert g.problems == []
    if k < 1:
        assert g.left_out == []
        return
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(INV, gate.CELL)]
    assert "fF (limit" in g.left_out[0].primary.value_text()

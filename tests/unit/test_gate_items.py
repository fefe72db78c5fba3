"""One item among many, end to end through `verify_model` and the gate, without ngspice.

A made-up library of three cells (DFFHQNx1, DFFLQNx1 with its falling clock, INVx1) on the kit's 7x7
grids, whose tables are bilinear in their two indices so that STA's interpolation at verify's off-grid
points is exact. verify's task runner is replaced by one that answers every task with the value the
table or attribute already holds (the "direct run" agrees), except for ONE planted item. Everything
after the runs is the product's own code: the planner, the row builder, `VerifyReport.ok`, and
`gate.decide`. So each test says: one point, one tau, one D edge, one cell, one netlist kind just past
its limit while every other item passes is caught, and only that unit is left out, with that error and
that limit; the same item just inside passes.

"Just" is a thousandth of the limit. A verdict max(rel, abs) is planted once where each term is the
larger one (delay: 12 ps against 238 ps; tau: 2 ps against 13 ps), on each side (Liberty above and
below the simulated value, which is the reference the limit is taken at).
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np
import pandas as pd
import pytest

from ensettle import config, gate
from ensettle.cells import FLOPS
from ensettle.checks import verify
from ensettle.checks.resim_cap import CapOutcome, PinCapCheck
from ensettle.checks.resim_comb import CombOutcome
from ensettle.checks.resim_constraint import ConstraintResult
from ensettle.checks.resim_flop import FlopOutcome
from ensettle.checks.resim_maxcap import MaxCapOutcome, MaxCapTask
from ensettle.checks.verify_meta import TauCheck
from ensettle.checks.verify_pair import PairTauCheck
from ensettle.liberty.model import CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin, Table, TimingArc
from ensettle.liberty.write import library_name

EPS = 1e-3
DFF, DFFL, INV = "DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
GRID_S, GRID_F = config.DELAY_SLEW_GRID_S, config.DELAY_LOAD_GRID_F
# value = a + b * slew + c * load (s, F): 12.3-238 ps over verify's points for cell_rise, so the 2 ps
# term of DELAY_TOL is the larger at the first point (5 % of 12.3 ps = 0.6 ps) and 5 % at the last
DELAY_COEF = {"cell_rise": (5e-12, 0.6, 3e3), "cell_fall": (6e-12, 0.5, 2.5e3),
              "rise_transition": (3e-12, 0.8, 4e3), "fall_transition": (2e-12, 0.7, 3.5e3)}
TAU_B, TAU_A = 13e-12, 13.6e-12  # 5 % (0.65 ps) is the larger term of TAU_TOL; 2 ps makes 0.2 ps the larger
CAPS = {"CLK": (0.47e-15, 0.46e-15), "D": (0.56e-15, 0.54e-15), "A": (0.61e-15, 0.62e-15)}  # rise, fall


def _delay(entry: str, slew: float, load: float) -> float:
    a, b, c = DELAY_COEF[entry]
    return a + b * slew + c * load


def _constraint(kind: str, d_rising: bool, d_slew: float, clk_slew: float) -> float:
    """Setup 10-21 ps, hold -5 ps and below: bilinear in the D and CLK slews, D rise 1 ps above D fall."""
    return {"setup": 10e-12, "hold": -5e-12}[kind] + (1e-12 if d_rising else 0.0) + 0.05 * d_slew - 0.1 * clk_slew


def _delay_tables() -> dict[str, Table]:
    return {e: Table(DELAY_VARS, GRID_S, GRID_F, [[_delay(e, s, c) for c in GRID_F] for s in GRID_S])
            for e in DELAY_COEF}


def _constraint_tables(kind: str) -> dict[str, Table]:
    g = config.CONSTRAINT_SLEW_GRID_S
    return {f"{'rise' if r else 'fall'}_constraint": Table(CONSTRAINT_VARS, g, g,
                                                           [[_constraint(kind, r, d, c) for c in g] for d in g])
            for r in (True, False)}


def _input(name: str, clock: bool = False) -> Pin:
    rise, fall = CAPS[name]
    return Pin(name, "input", max(rise, fall), clock=clock, rise_capacitance_f=rise, fall_capacitance_f=fall)


def _flop(name: str, tau_b: float = TAU_B, tau_a: float = TAU_A, sense: str | None = "non_unate") -> Cell:
    d = FLOPS[name]
    d_pin = _input("D")
    d_pin.timings = [TimingArc("CLK", d.setup_timing_type, None, _constraint_tables("setup")),
                     TimingArc("CLK", d.hold_timing_type, None, _constraint_tables("hold"))]
    qn = Pin("QN", "output", function="IQN", max_capacitance_f=GRID_F[-1],
             timings=[TimingArc("CLK", d.delay_timing_type, sense, _delay_tables())])
    return Cell(name, 0.3, [_input("CLK", clock=True), d_pin, qn], ff=FlipFlop("IQN", "IQNN", d.clocked_on, "!D"),
                tau_s=tau_b, t0_s=1.4e-10, meta_note="Method B, D rise", tau_a_s=tau_a,
                meta_a_note="Method A, sign down")


def _library(header, kind: str = "pex", inv_sense: str | None = "negative_unate", **flop_kw) -> Library:
    inv = Cell(INV, 0.04, [_input("A"), Pin("Y", "output", function="!A", max_capacitance_f=GRID_F[-1], timings=[
        TimingArc("A", "combinational", inv_sense, _delay_tables())])])
    return Library(library_name(kind, "po10"), header, kind, "po10", "TT",
                   [_flop(DFF, **flop_kw), _flop(DFFL), inv])


def _answer(lib: Library, task: verify.Task):
    """What a direct run agreeing with `lib` returns for `task`."""
    if isinstance(task, verify.FlopDelayTask):
        edge = "rise" if task.out_rising else "fall"
        return FlopOutcome(True, task.out_rising, _delay(f"cell_{edge}", task.clk_slew_s, task.load_f),
                           _delay(f"{edge}_transition", task.clk_slew_s, task.load_f), 0.0, 0.7, "run", 0.0, False)
    if isinstance(task, verify.CombTask):
        return CombOutcome("fall", "rise", "negative_unate",
                           {e: _delay(e, task.slew_s, task.load_f) for e in ("cell_rise", "cell_fall")},
                           {e: _delay(e, task.slew_s, task.load_f) for e in ("rise_transition", "fall_transition")},
                           "run", 0.0, False)
    if isinstance(task, verify.ConstraintTask):
        return ConstraintResult(task.kind, task.d_rising, task.d_slew_s, task.clk_slew_s, config.CONSTRAINT_LOAD_F,
                                task.pushout, 50e-12, _constraint(task.kind, task.d_rising, task.d_slew_s,
                                                                  task.clk_slew_s), verify.VERIFY_TMAX_S)
    if isinstance(task, verify.CapTask):
        rise, fall = CAPS[task.pin]  # each edge's maximum in another held state
        return PinCapCheck(task.cell, task.pin, (CapOutcome(task.cell, task.pin, "x=VSS", rise, 0.9 * fall, 0.5e-15,
                                                            0.5e-15, rise, fall, "run", 0.0, False),
                                                 CapOutcome(task.cell, task.pin, "x=VDD", 0.9 * rise, fall, 0.5e-15,
                                                            0.5e-15, rise, fall, "run", 0.0, False)))
    if isinstance(task, MaxCapTask):  # the tables' corner (largest slew, max_capacitance): exact there too
        return MaxCapOutcome({e: _delay(e, task.slew_s, task.load_f) for e in DELAY_COEF}, {}, ("run",))
    if isinstance(task, verify.MetaTask):
        return TauCheck(task.cell, lib.netlist_kind, task.d_rising, task.tau_s, task.t0_s, task.tau_s, task.t0_s, 0.0,
                        (1e-16, 1e-17), (60e-12, 90e-12), 2, 0.0)
    assert isinstance(task, verify.PairTask)
    return PairTauCheck(task.cell, lib.netlist_kind, "up" if task.up else "down", task.tau_s, task.tau_s, 0.35,
                        (1e-6, 1e-7), (80e-12, 110e-12), 2, 0.0)


def _run(monkeypatch, tmp_path, lib: Library, plant: dict | None = None, kind: str | None = None,
         fresh: bool = True) -> verify.VerifyReport:
    """verify_model on `lib` with every task answered by `_answer`; `plant` maps a task to a function of
    its answer, applied on netlist kind `kind` only (every kind when None)."""
    plant = plant or {}

    def run_task(item):
        ctx, task = item
        out = _answer(lib, task)
        if task in plant and kind in (None, ctx.kind):
            out = plant[task](out)
        return verify.TaskResult(task, out)

    monkeypatch.setattr(verify, "run_task", run_task)
    if fresh:
        monkeypatch.setattr(verify, "_DONE", {})
    return verify.verify_model(lib, 10.0, tmp_path, n_workers=1)


def _simulated(tol: config.Tolerance, liberty: float, side: int, k: float, term: str) -> float:
    """The simulated value (the reference) at which liberty - simulated = side * k * limit, where the
    limit is the `term` ("rel" or "abs") of `tol`; asserts that this term is the larger one there."""
    sim = liberty - side * k * tol.abs if term == "abs" else liberty / (1 + side * k * tol.rel)
    assert (tol.rel * abs(sim) > tol.abs) is (term == "rel"), (tol.what, term, sim)
    return sim


# (case id, cell, Task, field of the answer, entry, arc of the row, gate unit, term, DFFHQNx1's taus)
S0, SN = verify.SLEWS_S[0], verify.SLEWS_S[-1]
L0, LN = verify.LOADS_F[0], verify.LOADS_F[-1]
CP = verify.CONSTRAINT_POINTS_S
CASES = [
    ("delay 2 ps, first point", DFF, verify.FlopDelayTask(DFF, S0, L0, True, True), "c2q_s", "cell_rise",
     "CLK->QN rising_edge", gate.CELL, "abs", {}),
    ("delay 5 %, last point", DFF, verify.FlopDelayTask(DFF, SN, LN, True, True), "c2q_s", "cell_rise",
     "CLK->QN rising_edge", gate.CELL, "rel", {}),
    ("falling-clock flop transition 2 ps", DFFL, verify.FlopDelayTask(DFFL, S0, L0, False, False), "transition_s",
     "fall_transition", "CLK->QN falling_edge", gate.CELL, "abs", {}),
    ("inverter delay 5 %", INV, verify.CombTask(INV, SN, LN), "cell_fall", "cell_fall",
     "A->Y combinational", gate.CELL, "rel", {}),
    ("setup, D rise of two D edges", DFF, verify.ConstraintTask(DFF, "setup", True, *CP[0], 0.1, True), "value_s",
     "rise_constraint", "CLK->D setup_rising", "CLK->D setup_rising", "abs", {}),
    ("hold, D fall of two D edges", DFFL, verify.ConstraintTask(DFFL, "hold", False, *CP[1], 0.1, False), "value_s",
     "fall_constraint", "CLK->D hold_falling", "CLK->D hold_falling", "abs", {}),
    ("tau_b 5 %", DFF, verify.MetaTask(DFF, True, TAU_B, 1.4e-10), "tau_heldout_s", "ensettle_tau_b",
     "metastability D rise", gate.TAU_B, "rel", {}),
    ("tau_b 0.2 ps", DFF, verify.MetaTask(DFF, True, 2e-12, 1.4e-10), "tau_heldout_s", "ensettle_tau_b",
     "metastability D rise", gate.TAU_B, "abs", {"tau_b": 2e-12}),
    ("tau_a 5 %", DFFL, verify.PairTask(DFFL, False, TAU_A), "tau_direct_s", "ensettle_tau_a",
     "keeper sign down", gate.TAU_A, "rel", {}),
    ("tau_a 0.2 ps", DFF, verify.PairTask(DFF, False, 2e-12), "tau_direct_s", "ensettle_tau_a",
     "keeper sign down", gate.TAU_A, "abs", {"tau_a": 2e-12}),
]
TOL = {**{e: config.DELAY_TOL for e in DELAY_COEF}, "rise_constraint": config.CONSTRAINT_TOL,
       "fall_constraint": config.CONSTRAINT_TOL, "ensettle_tau_b": config.TAU_TOL, "ensettle_tau_a": config.TAU_TOL}


def _comb_dict(field: str) -> str:
    return "delay_s" if field.startswith("cell_") else "transition_s"


def _liberty_at(lib: Library, task, field: str) -> float:
    """The value verify's row compares at that task (the table is exact there, the attribute is itself)."""
    out = _answer(lib, task)
    return getattr(out, _comb_dict(field))[field] if isinstance(out, CombOutcome) else getattr(out, field)


def _plant_fn(field: str, sim: float):
    """The answer with `field` (an attribute, or an entry of an inverter run's dict) set to `sim`."""
    def change(out):
        if isinstance(out, CombOutcome):
            d = _comb_dict(field)
            return dataclasses.replace(out, **{d: {**getattr(out, d), field: sim}})
        return dataclasses.replace(out, **{field: sim})
    return change


@pytest.mark.parametrize("side", [1, -1], ids=["liberty above", "liberty below"])
@pytest.mark.parametrize("k", [1 + EPS, 1 - EPS], ids=["just past", "just inside"])
@pytest.mark.parametrize("case", CASES, ids=[c[0] for c in CASES])
def test_one_item_just_past_among_passing_ones_leaves_out_its_unit_alone(monkeypatch, tmp_path, header, case, k,
                                                                        side):
    """The one planted item decides `ok` and the gate: just past, the report is not ok, its row alone
    misses, and the gate leaves out exactly its unit with the planted error and limit (no problem: a
    value, not a check that could not run); just inside, everything passes and nothing is left out."""
    name, cell, task, field, entry, arc, unit, term, taus = case
    lib = _library(header, **taus)
    liberty = _liberty_at(lib, task, field)
    sim = _simulated(TOL[entry], liberty, side, k, term)
    rep = _run(monkeypatch, tmp_path, lib, {task: _plant_fn(field, sim)})
    t = rep.table
    numeric = t[t["entry"].isin(list(TOL) + ["capacitance", "rise_capacitance", "fall_capacitance"])]
    assert (t["entry"] == "cell_rise").sum() >= 3 * 36 and numeric["margin"].notna().all()
    g = gate.decide("pex_po10", t)
    assert g.problems == []
    if k < 1:
        assert rep.ok and len(rep.misses()) == 0 and g.left_out == []
        return
    assert not rep.ok
    (miss_row,) = rep.misses().to_dict("records")
    assert (miss_row["cell"], miss_row["arc"], miss_row["entry"]) == (cell, arc, entry)
    assert miss_row["margin"] == pytest.approx(k, rel=1e-6)
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(cell, unit)]
    (miss,) = g.left_out[0].misses
    assert miss.entry == entry and miss.arc == arc
    assert miss.error == pytest.approx(side * k * TOL[entry].limit(sim), rel=1e-6)
    expected_limit = TOL[entry].abs if term == "abs" else TOL[entry].rel * abs(sim)
    assert miss.limit == pytest.approx(expected_limit, rel=1e-12)


@pytest.mark.parametrize("first", ["pex", "cdl"])
def test_one_netlist_kind_of_two(monkeypatch, tmp_path, header, first):
    """The same library verified as pex and as cdl in one process, with one point just past on pex only,
    in either order: pex misses that point alone, cdl passes everything. The process cache of task
    results (keyed by context and task) must not hand one kind's answer to the other."""
    task = verify.FlopDelayTask(DFF, S0, L0, True, True)
    liberty = _liberty_at(_library(header), task, "c2q_s")
    plant = {task: _plant_fn("c2q_s", _simulated(config.DELAY_TOL, liberty, 1, 1 + EPS, "abs"))}
    monkeypatch.setattr(verify, "_DONE", {})
    reports = {}
    for kind in (first, "cdl" if first == "pex" else "pex"):
        reports[kind] = _run(monkeypatch, tmp_path, _library(header, kind), plant, kind="pex", fresh=False)
    assert not reports["pex"].ok and reports["cdl"].ok
    assert [(lo.cell, lo.unit) for lo in gate.decide("pex_po10", reports["pex"].table).left_out] == [(DFF, gate.CELL)]
    assert gate.decide("cdl_po10", reports["cdl"].table).left_out == []


SENSES = [(DFF, "sense", d, "non_unate") for d in ("positive_unate", "negative_unate", None)] + \
         [(INV, "inv_sense", d, "negative_unate") for d in ("positive_unate", "non_unate", None)]


@pytest.mark.parametrize("cell,kw,declared,simulated", SENSES, ids=[f"{c[:5]}-{d}" for c, _, d, _ in SENSES])
def test_a_cell_declared_with_another_sense_is_left_out_alone(monkeypatch, tmp_path, header, cell, kw, declared,
                                                              simulated):
    """On one CLK edge QN rose in one run and fell in the other: non_unate; INVx1's Y moved opposite
    to A: negative_unate. A delay arc declaring anything else (or nothing) is a miss of that cell
    alone (its delay arc, so the whole cell), a value and not a check that could not run."""
    rep = _run(monkeypatch, tmp_path, _library(header, **{kw: declared}))
    (row,) = rep.misses().to_dict("records")
    assert (row["cell"], row["entry"]) == (cell, "timing_sense")
    assert row["detail"] == f"declared {declared}, simulated {simulated}"
    g = gate.decide("pex_po10", rep.table)
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(cell, gate.CELL)] and g.problems == []
    assert g.left_out[0].primary.value_text() == "wrong sense"


def test_a_wrong_nom_voltage_fails_the_report_and_stops_the_gate(monkeypatch, tmp_path, header):
    """A file that says 0.63 V while verify re-simulates config.TT (0.7 V): the library row fails, the
    report is not ok though every cell passes, and the gate refuses to decide on it."""
    lib = _library(header)
    lib.header = dataclasses.replace(header, nom_voltage_v=0.63)
    rep = _run(monkeypatch, tmp_path, lib)
    (row,) = rep.misses().to_dict("records")
    assert (row["cell"], row["arc"], row["entry"]) == ("", "library", "nom_voltage")
    assert row["detail"] == "declared 0.63, re-simulated at 0.7" and not rep.ok
    with pytest.raises(gate.GateError, match="nom_voltage fails"):
        gate.decide("pex_po10", rep.table)


@pytest.mark.parametrize("note", [None, "Method A, sign down"], ids=["Method A not run", "Method A ran"])
def test_a_flop_without_ensettle_tau_a(monkeypatch, tmp_path, header, note):
    """Method A is optional: without ensettle_tau_a and ensettle_meta_a_note (not run) the flop has no
    tau_a row and the report passes; with the note but no tau and no ensettle_left_out entry the value is
    missing: a failing row "absent from the library", a problem for the gate, the attribute left out."""
    lib = _library(header)
    lib.cells[0].tau_a_s, lib.cells[0].meta_a_note = None, note
    rep = _run(monkeypatch, tmp_path, lib)
    rows = rep.table[(rep.table["cell"] == DFF) & (rep.table["entry"] == "ensettle_tau_a")]
    g = gate.decide("pex_po10", rep.table)
    if note is None:
        assert len(rows) == 0 and rep.ok and g.left_out == [] and g.problems == []
        return
    (row,) = rows.to_dict("records")
    assert not row["passed"] and row["failure"] == "" and "absent from the library" in row["detail"]
    assert not rep.ok
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(DFF, gate.TAU_A)]
    (problem,) = g.problems
    assert "ensettle_tau_a" in problem and "could not run" in problem


@pytest.mark.parametrize("order", ["as verified", "reversed"])
def test_worst_margins_of_a_whole_table_in_either_order(monkeypatch, tmp_path, header, order):
    """One point planted just inside (margin 0.999) among points at margin 0: VerifyReport.summary's
    worst_margin for its (cell, arc, entry) and gate.summary's worst_margin_written are that point's, with
    the table in verify's order or reversed (every other group's worst stays 0)."""
    task = verify.FlopDelayTask(DFFL, SN, LN, False, False)
    liberty = _liberty_at(_library(header), task, "c2q_s")
    sim = _simulated(config.DELAY_TOL, liberty, -1, 1 - EPS, "rel")
    rep = _run(monkeypatch, tmp_path, _library(header), {task: _plant_fn("c2q_s", sim)})
    if order == "reversed":
        rep.table = rep.table.iloc[::-1].reset_index(drop=True)
    s = rep.summary().set_index(["cell", "arc", "entry"])
    assert s.loc[(DFFL, "CLK->QN falling_edge", "cell_fall"), "worst_margin"] == pytest.approx(1 - EPS, rel=1e-6)
    others = s.drop(index=(DFFL, "CLK->QN falling_edge", "cell_fall"))["worst_margin"].dropna()
    assert len(others) > 20 and (others < 1e-9).all() and (s["misses"] == 0).all()
    g = gate.decide("pex_po10", rep.table)
    assert gate.summary("pex_po10", rep.table, rep.table, g)["worst_margin_written"] == pytest.approx(1 - EPS, rel=1e-6)


# -- the miss a left-out unit shows first --------------------------------------------------------------
SHIPPED = gate.Miss("shipped", "clock-to-Q", "cell_rise+cell_fall median", "98 grid points", 0.11, 0.10)  # 1.1
SMALL = gate.Miss("verify", "CLK->QN rising_edge", "cell_fall", "p", 2.2e-12, 2e-12)  # 1.1
LARGE = gate.Miss("verify", "CLK->QN rising_edge", "cell_rise", "p", -8e-12, 2e-12)  # 4.0 (Liberty below)
FAILED = gate.Miss("verify", "CLK->QN rising_edge", "cell_rise", "q", math.nan, math.nan, "simulation", "x")


@pytest.mark.parametrize("misses,primary", [
    ((SHIPPED, LARGE), SHIPPED), ((LARGE, SHIPPED), SHIPPED),  # the shipped median first, though smaller
    ((SMALL, LARGE), LARGE), ((LARGE, SMALL), LARGE),  # else the larger margin, by |error|
    ((LARGE, FAILED), FAILED), ((FAILED, LARGE), FAILED),  # a check that could not run outranks a value
], ids=["shipped last", "shipped first", "small first", "large first", "failed last", "failed first"])
def test_left_out_primary_in_either_order(misses, primary):
    lo = gate.LeftOut("pex_po10", DFF, gate.CELL, misses)
    assert lo.primary is primary
    assert lo.reason().startswith(f"the cell left out: {primary.arc} {primary.text()}")
    row = gate.summary("pex_po10", pd.DataFrame(columns=list(verify.COLUMNS)),
                       pd.DataFrame(columns=list(verify.COLUMNS)), gate.GateResult("pex_po10", [lo]))["left_out"][0]
    assert row["gate"] == primary.gate and row["margin"] == primary.margin


def test_the_planted_tables_are_exact_at_verify_points(header):
    """The premise of every case above: the Liberty value verify looks up at its off-grid points equals
    the analytic value the fake run returns (so the clean items sit at margin ~0 and the planted one
    decides alone)."""
    from ensettle.checks.interp import lookup_by_variable

    lib = _library(header)
    table = lib.cells[0].pins[2].timings[0].tables["cell_rise"]
    for s in verify.SLEWS_S:
        for c in verify.LOADS_F:
            at = {"input_net_transition": s, "total_output_net_capacitance": c}
            assert lookup_by_variable(table, at) == pytest.approx(_delay("cell_rise", s, c), rel=1e-12, abs=0)
    assert np.isclose(_delay("cell_rise", S0, L0), 12.3e-12, rtol=0.01)
    assert np.isclose(_delay("cell_rise", SN, LN), 238e-12, rtol=0.01)

"""The gate between measuring and writing (src/ensettle/gate.py), on a small made-up library and
verify tables built with verify's own row and pass rule (no ngspice).

Each gate's row is planted just past its limit (a thousandth), on each side and for each term of its
verdict (the delay gate `max(5 %, 2 ps)` has two), on ONE entry of one cell while every other row
passes: exactly that entry's unit must be left out, and nothing else. The same row just inside must
leave nothing out. Where the gate ranks misses (the miss a left-out unit shows first, the worst
margin written) it is tested on unequal inputs in both orders.
"""
from __future__ import annotations

import math

import numpy as np
import pandas as pd
import pytest

from ensettle import config, gate
from ensettle.checks.compare import ShippedFigure
from ensettle.checks.verify import COLUMNS, _absent_rows, _row, gate as passes
from ensettle.liberty.model import CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin, Table, TimingArc
from ensettle.liberty.read import read_library
from ensettle.liberty.write import library_name, write_library

EPS = 1e-3
DFF, DFFL, INV = "DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
C2Q, SETUP, HOLD = "CLK->QN rising_edge", "CLK->D setup_rising", "CLK->D hold_rising"
S = (10e-12, 40e-12, 160e-12)
L = (1.44e-15, 5.76e-15, 23.04e-15)
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _table(vars_, i1, i2, base):
    return Table(vars_, i1, i2, base + np.add.outer(0.1 * np.array(i1), 1e3 * np.array(i2)))


def _flop(name: str) -> Cell:
    return Cell(name, 1.0, [
        Pin("QN", "output", function="IQN", max_capacitance_f=L[-1], timings=[
            TimingArc("CLK", "rising_edge", "non_unate", {n: _table(DELAY_VARS, S, L, 20e-12) for n in DELAYS})]),
        Pin("CLK", "input", 0.5e-15, clock=True, rise_capacitance_f=0.5e-15, fall_capacitance_f=0.49e-15),
        Pin("D", "input", 0.6e-15, rise_capacitance_f=0.6e-15, fall_capacitance_f=0.58e-15, timings=[
            TimingArc("CLK", "setup_rising", None, {n: _table(CONSTRAINT_VARS, S, S, 10e-12)
                                                    for n in ("rise_constraint", "fall_constraint")}),
            TimingArc("CLK", "hold_rising", None, {n: _table(CONSTRAINT_VARS, S, S, -5e-12)
                                                   for n in ("rise_constraint", "fall_constraint")})]),
    ], ff=FlipFlop("IQN", "IQNN", "CLK", "!D"), tau_s=13e-12, t0_s=1.4e-10, meta_note="Method B, D rise",
        tau_a_s=13.6e-12, meta_a_note="Method A, sign down")


def _inv() -> Cell:
    return Cell(INV, 1.0, [Pin("A", "input", 0.6e-15, rise_capacitance_f=0.6e-15, fall_capacitance_f=0.6e-15),
                           Pin("Y", "output", function="!A", timings=[TimingArc(
                               "A", "combinational", "negative_unate",
                               {n: _table(DELAY_VARS, S, L, 8e-12) for n in DELAYS})])])


@pytest.fixture
def lib(header) -> Library:
    return Library(library_name("pex", "po5"), header, "pex", "po5", "TT", [_flop(DFF), _flop(DFFL), _inv()])


# (cell, arc, entry, simulated reference): one row per entry type the gate knows
ROWS = [(c, C2Q, e, 100e-12) for c in (DFF, DFFL) for e in DELAYS] + \
       [(c, a, e, 10e-12) for c in (DFF, DFFL) for a in (SETUP, HOLD) for e in ("rise_constraint", "fall_constraint")] + \
       [(c, f"pin {p}", e, 0.5e-15) for c in (DFF, DFFL) for p in ("CLK", "D")
        for e in ("capacitance", "rise_capacitance", "fall_capacitance")] + \
       [(c, "metastability D rise", "ensettle_tau_b", 13e-12) for c in (DFF, DFFL)] + \
       [(c, "keeper sign down", "ensettle_tau_a", 13.6e-12) for c in (DFF, DFFL)] + \
       [(INV, "A->Y combinational", e, 10e-12) for e in DELAYS] + \
       [(INV, "pin A", e, 0.5e-15) for e in ("capacitance", "rise_capacitance", "fall_capacitance")]


def _clean_rows() -> list[dict]:
    rows = [_row("", "library", "nom_voltage", passed=True, detail="declared 0.7, re-simulated at 0.7")]
    for cell, arc, entry, ref in ROWS:
        rows.append(_row(cell, arc, entry, "p", liberty=ref, simulated=ref, passed=True))
    for c in (DFF, DFFL):
        rows.append(_row(c, C2Q, "timing_sense", passed=True, detail="declared non_unate, simulated non_unate"))
    return rows


def _table_of(rows: list[dict]) -> pd.DataFrame:
    t = pd.DataFrame(rows, columns=list(COLUMNS))
    t["passed"] = t["passed"].astype(bool)
    return t


def _plant(cell: str, arc: str, entry: str, liberty: float, simulated: float) -> pd.DataFrame:
    rows = _clean_rows()
    for k, r in enumerate(rows):
        if (r["cell"], r["arc"], r["entry"]) == (cell, arc, entry):
            rows[k] = _row(cell, arc, entry, "p", liberty=liberty, simulated=simulated,
                           passed=passes(entry, liberty, simulated))
    return _table_of(rows)


def _edge_cases(entry: str, reference: float):
    """(liberty, must pass) just past and just inside the limit, both sides, each term of the verdict."""
    tol = {**{e: config.DELAY_TOL for e in DELAYS}, "rise_constraint": config.CONSTRAINT_TOL,
           "fall_constraint": config.CONSTRAINT_TOL, "ensettle_tau_b": config.TAU_TOL,
           "ensettle_tau_a": config.TAU_TOL, "capacitance": config.CAP_TOL, "rise_capacitance": config.CAP_TOL,
           "fall_capacitance": config.CAP_TOL}[entry]
    refs = [reference]
    if tol.rel and tol.abs:  # both terms: one reference where each governs
        refs = [tol.abs / tol.rel * 4, tol.abs / tol.rel / 4]
    for ref in refs:
        lim = tol.limit(ref)
        for sign in (+1, -1):
            yield ref, ref + sign * lim * (1 + EPS), False
            yield ref, ref + sign * lim * (1 - EPS), True


EXPECTED_UNIT = {**{e: gate.CELL for e in DELAYS + ("capacitance", "rise_capacitance", "fall_capacitance")},
                 "ensettle_tau_b": gate.TAU_B, "ensettle_tau_a": gate.TAU_A}


@pytest.mark.parametrize("cell,arc,entry,ref", ROWS, ids=[f"{c[:4]}-{a}-{e}" for c, a, e, _ in ROWS])
def test_one_entry_just_past_its_limit_leaves_out_its_unit_alone(cell, arc, entry, ref):
    for sim, liberty, ok in _edge_cases(entry, ref):
        g = gate.decide("pex_po5", _plant(cell, arc, entry, liberty, sim))
        assert not g.problems
        if ok:
            assert g.left_out == [], (entry, liberty, sim)
            continue
        unit = arc if entry.endswith("_constraint") else EXPECTED_UNIT[entry]
        assert [(lo.cell, lo.unit) for lo in g.left_out] == [(cell, unit)], (entry, liberty, sim)
        miss = g.left_out[0].primary
        assert miss.margin == pytest.approx(1 + EPS, rel=1e-6) and miss.entry == entry
        assert g.left_out[0].shortfall_id == f"out-pex_po5-{cell.split('_')[0]}-{unit.split()[-1]}"


def test_every_row_passing_leaves_nothing_out():
    g = gate.decide("pex_po5", _table_of(_clean_rows()))
    assert g.left_out == [] and g.problems == []


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_clock_to_q_median_against_the_kits_tables_takes_out_the_cell(kind):
    """Just past the kind's median limit on one flop: that flop goes, the other stays; just inside:
    nothing goes."""
    lim = config.SHIPPED_MEDIAN_REL[kind]
    for median, ok in ((lim * (1 + EPS), False), (lim * (1 - EPS), True)):
        figs = [ShippedFigure(kind, DFF, 98, median, 2 * median, lim), ShippedFigure(kind, DFFL, 98, 0.01, 0.02, lim)]
        g = gate.decide(f"{kind}_po10", _table_of(_clean_rows()), figs)
        if ok:
            assert g.left_out == []
        else:
            assert [(lo.cell, lo.unit) for lo in g.left_out] == [(DFF, gate.CELL)]
            assert g.left_out[0].primary.gate == "shipped"
            assert g.left_out[0].reason().startswith("the cell left out: clock-to-Q cell_rise+cell_fall median")
            assert f"median {100 * median:.1f} %" in g.left_out[0].reason()


def test_a_cell_out_carries_its_other_misses_and_the_shipped_one_first():
    """A cell left out for its clock-to-Q median also missed a setup table: one unit (the cell), the
    shipped miss shown first though the setup miss has the larger margin."""
    t = _plant(DFF, SETUP, "fall_constraint", 10e-12 + 8e-12, 10e-12)
    figs = [ShippedFigure("cdl", DFF, 98, 0.36, 0.5, 0.25)]
    g = gate.decide("cdl_po5", t, figs)
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(DFF, gate.CELL)]
    lo = g.left_out[0]
    assert len(lo.misses) == 2 and lo.primary.gate == "shipped" and "and 1 more miss" in lo.reason()


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_the_miss_shown_first_is_the_worst_in_either_order(order):
    """Two misses on one setup arc with unequal margins: the larger is the one named, in either order."""
    rows = _clean_rows()
    big = _row(DFF, SETUP, "fall_constraint", "q", liberty=18e-12, simulated=10e-12, passed=False)
    small = _row(DFF, SETUP, "rise_constraint", "q", liberty=13e-12, simulated=10e-12, passed=False)
    rows += [small, big] if order == "small first" else [big, small]
    g = gate.decide("pex_po5", _table_of(rows))
    (lo,) = g.left_out
    assert lo.unit == SETUP and lo.primary.entry == "fall_constraint"
    assert lo.primary.margin == pytest.approx(4.0) and "8 ps (limit 2 ps)" in lo.reason()


def test_a_check_that_could_not_run_leaves_its_unit_out_and_is_a_problem():
    rows = _clean_rows()
    rows.append(_row(DFF, SETUP, "rise_constraint", "r", liberty=10e-12, failure="simulation",
                     detail="Timestep too small"))
    rows.append(_row(DFFL, HOLD, "fall_constraint", "r", liberty=10e-12, failure="search", detail="no bracket"))
    g = gate.decide("pex_po5", _table_of(rows))
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(DFF, SETUP), (DFFL, HOLD)]
    assert len(g.problems) == 2 and "simulation" in g.problems[0] and "search" in g.problems[1]
    assert all(math.isinf(lo.primary.margin) for lo in g.left_out)


def test_an_entry_absent_from_the_candidate_or_without_a_procedure_is_a_problem():
    rows = _clean_rows()
    rows.append(_row(DFF, "hold_rising", "rise_constraint", detail="absent from the library"))
    rows.append(_row(DFFL, "CLK->QN min_pulse_width", "timing", detail="no verify procedure for this arc"))
    g = gate.decide("cdl_po10", _table_of(rows))
    assert [(lo.cell, lo.unit) for lo in g.left_out] == [(DFF, gate.CELL), (DFFL, gate.CELL)]
    assert len(g.problems) == 2


def test_declared_absences_are_not_misses_and_a_failed_library_row_stops_the_gate():
    rows = _clean_rows()
    rows.append(_row(DFFL, "metastability", "ensettle_tau_b", failure="recorded", detail="no tau written: x"))
    assert gate.decide("pex_po10", _table_of(rows)).left_out == []
    rows[0] = _row("", "library", "nom_voltage", passed=False, detail="declared 0.63, re-simulated at 0.7")
    with pytest.raises(gate.GateError):
        gate.decide("pex_po10", _table_of(rows))


def test_apply_removes_each_unit_and_names_it_and_the_file_says_so(lib, tmp_path):
    """Arc, attribute and cell units each leave the written file, which names them with their reason;
    liberty-parser reads the names back and verify turns them into "left out" rows, not misses."""
    rows = _clean_rows()
    rows += [_row(DFF, SETUP, "fall_constraint", "p2", liberty=18.02e-12, simulated=10e-12, passed=False),
             _row(DFF, "metastability D rise", "ensettle_t0_b", "p", liberty=1e-10, simulated=1e-10, passed=False),
             _row(DFFL, "keeper sign down", "ensettle_tau_a", "p", liberty=20e-12, simulated=13e-12, passed=False)]
    figs = [ShippedFigure("pex", INV, 98, 0.3, 0.4, 0.10)]  # not a flop in real life: any cell will do here
    g = gate.decide("pex_po5", _table_of(rows), figs)
    assert {(lo.cell, lo.unit) for lo in g.left_out} == {(DFF, SETUP), (DFF, gate.TAU_B), (DFFL, gate.TAU_A),
                                                          (INV, gate.CELL)}
    out = gate.apply(lib, g)
    assert [c.name for c in lib.cells] == [DFF, DFFL, INV]  # the candidate is untouched
    path = write_library(out, tmp_path / "gated.lib")
    back = read_library(path)
    cells = {c.name: c for c in back.cells}
    assert list(cells) == [DFF, DFFL] and list(back.cells_left_out) == [INV]
    assert "median 30.0 % (limit 10 %)" in back.cells_left_out[INV]
    d = cells[DFF]
    assert [a.timing_type for p in d.pins for a in p.timings] == ["rising_edge", "hold_rising"]
    assert set(d.left_out) == {SETUP, gate.TAU_B} and d.tau_s is None and d.t0_s is None
    assert "8.02 ps (limit 2 ps)" in d.left_out[SETUP] and "no tau written" in d.meta_note
    assert cells[DFFL].tau_a_s is None and cells[DFFL].tau_s == pytest.approx(13e-12)
    assert set(cells[DFFL].left_out) == {gate.TAU_A}
    # verify's completeness rows: the declared arc is "left out", an undeclared one a miss
    verify_rows: list[dict] = []
    _absent_rows(verify_rows, d, {("setup_rising", "rise_constraint"), ("hold_falling", "rise_constraint")})
    by_arc = {r["arc"]: r for r in verify_rows}
    assert by_arc[SETUP]["failure"] == "left out" and not by_arc[SETUP]["passed"]
    assert by_arc["hold_falling"]["failure"] == "" and by_arc["hold_falling"]["detail"] == "absent from the library"


def test_apply_refuses_a_unit_the_library_does_not_hold(lib):
    bad = gate.GateResult("pex_po5", [gate.LeftOut("pex_po5", DFF, "CLK->D setup_falling",
                                                   (gate.Miss("verify", "CLK->D setup_falling", "rise_constraint",
                                                              "p", 3e-12, 2e-12),))])
    with pytest.raises(gate.ApplyError):
        gate.apply(lib, bad)
    bad.left_out[0] = gate.LeftOut("pex_po5", "NOPE", gate.CELL, bad.left_out[0].misses)
    with pytest.raises(gate.ApplyError):
        gate.apply(lib, bad)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_summary_worst_margin_written_in_either_order(order):
    """The worst margin of what was written is the largest, whatever the row order; a left-out
    cell's entries count as left out, not written."""
    rows = _clean_rows()
    a = _row(DFF, C2Q, "cell_rise", "x", liberty=100e-12 + 4.5e-12, simulated=100e-12, passed=True)  # 0.9
    b = _row(DFF, C2Q, "cell_fall", "x", liberty=100e-12 + 1e-12, simulated=100e-12, passed=True)  # 0.2
    rows += [b, a] if order == "small first" else [a, b]
    cand = _table_of(rows)
    g = gate.decide("pex_po10", cand)
    written = cand[cand["cell"] != DFFL].copy()
    written = pd.concat([written, _table_of([_row(DFFL, "", "cell", failure="left out", detail="x")])])
    g.left_out.append(gate.LeftOut("pex_po10", DFFL, gate.CELL, (gate.Miss("shipped", "clock-to-Q", "m", "", 0.3, 0.1),)))
    s = gate.summary("pex_po10", cand, written, g)
    assert s["worst_margin_written"] == pytest.approx(0.9)
    n_dffl = len({(r["cell"], r["arc"], r["entry"]) for r in rows if r["cell"] == DFFL})
    assert s["entries_left_out"] == n_dffl and s["units_left_out"] == 1 and s["all_written_passed"]


def test_a_garbled_or_missing_input_fails():
    """A verify table without its pass column, or a left-out attribute that is not 'UNIT: reason',
    cannot be gated or read: an error, never an empty answer."""
    t = _table_of(_clean_rows()).drop(columns=["passed"])
    with pytest.raises(KeyError):
        gate.decide("pex_po5", t)
    from ensettle.liberty.schema import left_out_items, left_out_text

    with pytest.raises(ValueError):
        left_out_items("CLK->D setup_rising missed by 8 ps")
    with pytest.raises(ValueError):
        left_out_text({"CLK->D setup_rising": "a; b"})
    assert left_out_items(left_out_text({"a": "x", "ensettle_tau_b": "y"})) == {"a": "x", "ensettle_tau_b": "y"}


def test_the_written_file_must_declare_exactly_what_the_gate_left_out():
    """The pipeline's last check: verify's "left out" rows of the written file against the gate's units.
    One unit missing from the file, or one declared that the gate did not leave out, is a problem."""
    from ensettle.pipeline import _declared_match

    g = gate.GateResult("pex_po5", [gate.LeftOut("pex_po5", DFF, SETUP, (gate.Miss("verify", SETUP, "rise_constraint",
                                                                                   "p", 3e-12, 2e-12),))])
    declared = _table_of([_row(DFF, SETUP, "rise_constraint", failure="left out", detail="x"),
                          _row(DFF, SETUP, "fall_constraint", failure="left out", detail="x")])
    assert _declared_match("pex_po5", g, declared) == []
    assert len(_declared_match("pex_po5", g, _table_of(_clean_rows()))) == 1
    extra = pd.concat([declared, _table_of([_row(INV, "", "cell", failure="left out", detail="y")])])
    (problem,) = _declared_match("pex_po5", g, extra)
    assert "declared left out in the file but not by the gate" in problem and INV in problem

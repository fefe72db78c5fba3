"""rise_capacitance / fall_capacitance / capacitance without ngspice: the held states, the decks that
hold them, the maximum per edge, the Liberty round trip (writer, reader, liberty-parser check), the
verify gate on each of the three entries (a case just past CAP_TOL on each side fails), the planted
faults and the report section.

Synthetic values (not measurements): the measured ones come from the sim tests.
"""
from __future__ import annotations

import json
import math

import pytest
from liberty.parser import parse_liberty

from ensettle import config
from ensettle.cells import KNOWN
from ensettle.checks import faults_cap
from ensettle.checks.resim_cap import CapMethodError, CapOutcome, PinCapCheck, cap_deck, held_levels, held_text
from ensettle.checks.verify import CapTask, TaskResult, _Plan
from ensettle.liberty.check import liberty_problems
from ensettle.liberty.model import Cell, Library, Pin
from ensettle.liberty.read import read_library
from ensettle.liberty.write import library_name, library_text, write_library
from ensettle.procedures.pin_cap import HeldCap, PinCap, held_label, held_states, pin_cap_deck

DFF, DFFL, INV = "DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
FF = 1e-15
JUST = 1e-3  # 0.1 % of the limit inside or outside it
ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance")


# -- held states ---------------------------------------------------------------------------------
def test_held_states_are_every_level_of_every_other_input():
    assert held_states(DFF, "D") == ((("CLK", False),), (("CLK", True),))
    assert held_states(DFF, "CLK") == ((("D", False),), (("D", True),))
    assert held_states(INV, "A") == ((),)
    assert [held_label(h) for h in held_states(DFF, "D")] == ["CLK=VSS", "CLK=VDD"]
    assert held_label(()) == "none"
    with pytest.raises(KeyError):
        held_states(DFF, "QN")


@pytest.mark.parametrize("cell", list(KNOWN))
def test_verify_enumerates_the_same_states_on_its_own(cell):
    """verify's held_levels is its own code; for every known cell it must cover the same states (2^(n-1)
    per pin), or its maximum would be taken over another set."""
    for pin in KNOWN[cell].inputs:
        assert held_levels(cell, pin) == held_states(cell, pin)
        assert len(held_levels(cell, pin)) == 2 ** (len(KNOWN[cell].inputs) - 1)
        assert [held_text(h) for h in held_levels(cell, pin)] == [held_label(h) for h in held_states(cell, pin)]


def test_both_decks_hold_the_other_input_at_the_level_asked(tmp_path):
    from ensettle.bench import make_context

    ctx = make_context("pex", tmp_path / "runs")  # decks only: nothing runs
    vdd = f"{ctx.vdd_v:g}"
    for high, level in ((False, "0"), (True, vdd)):
        deck, *_ = pin_cap_deck(ctx, DFF, "D", (("CLK", high),), config.TMAX_S)
        assert f"\nVH_CLK h_clk 0 {level}\n" in deck
        assert f"held CLK={'VDD' if high else 'VSS'}" in deck.splitlines()[0]
        vdeck = cap_deck(ctx, DFF, "D", (("CLK", high),))
        assert f"\nVHELD_CLK held_clk 0 {level}\n" in vdeck
    inv, *_ = pin_cap_deck(ctx, INV, "A", (), config.TMAX_S)
    assert "VH_" not in inv
    with pytest.raises(ValueError):
        pin_cap_deck(ctx, DFF, "D", (), config.TMAX_S)  # CLK left floating
    with pytest.raises(CapMethodError):
        cap_deck(ctx, DFF, "D", ())


# -- the maximum per edge ------------------------------------------------------------------------
def _states() -> tuple[HeldCap, ...]:
    # rise is largest with CLK at VSS, fall with CLK at VDD: each edge keeps its own state
    return (HeldCap("CLK=VSS", 0.56 * FF, 0.50 * FF, "run/a", 1.0),
            HeldCap("CLK=VDD", 0.45 * FF, 0.54 * FF, "run/b", 2.0))


def test_each_edge_takes_its_own_largest_state():
    c = PinCap.from_states(DFF, "D", _states())
    assert (c.rise_f, c.rise_held, c.fall_f, c.fall_held) == (0.56 * FF, "CLK=VSS", 0.54 * FF, "CLK=VDD")
    assert c.capacitance_f == 0.56 * FF and c.runs == 2 and c.cpu_s == 3.0
    assert c.held_note == "rise CLK=VSS, fall CLK=VDD"
    assert PinCap.edges([c], DFF, "D") == {"rise_capacitance_f": 0.56 * FF, "fall_capacitance_f": 0.54 * FF,
                                          "cap_held": "rise CLK=VSS, fall CLK=VDD"}
    inv = PinCap.from_states(INV, "A", (HeldCap("none", 0.6 * FF, 0.61 * FF, "run/c", 1.0),))
    assert inv.held_note is None and inv.capacitance_f == 0.61 * FF
    with pytest.raises(RuntimeError):
        PinCap.edges([c, c], DFF, "D")
    with pytest.raises(ValueError):
        PinCap.from_states(DFF, "D", ())


def test_the_results_json_and_the_report_name_the_held_state(tmp_path):
    from ensettle.characterize import KindResults
    from ensettle.pipeline import save_results
    from ensettle.report import pin_cap_section

    save_results(KindResults("pex", caps=[PinCap.from_states(DFF, "D", _states())]), tmp_path / "results" / "pex.json")
    data = json.loads((tmp_path / "results" / "pex.json").read_text())["caps"][0]
    assert (data["rise_held"], data["fall_held"]) == ("CLK=VSS", "CLK=VDD")
    assert [s["held"] for s in data["states"]] == ["CLK=VSS", "CLK=VDD"]
    text = "\n".join(pin_cap_section(tmp_path))
    assert "| pex | DFFHQNx1_ASAP7_75t_R | D | 0.5600 | CLK=VSS | 0.5400 | CLK=VDD | 0.5600 |" in text


# -- Liberty -------------------------------------------------------------------------------------
def _library(header, d_rise=0.5596e-15, d_fall=0.5434e-15) -> Library:
    dff = Cell(DFF, 0.2916, [
        Pin("QN", "output", function="IQN"),
        Pin("CLK", "input", 0.4698123e-15, clock=True, rise_capacitance_f=0.4698123e-15,
            fall_capacitance_f=0.4697654e-15, cap_held="rise D=VSS, fall D=VSS"),
        Pin("D", "input", max(d_rise, d_fall), rise_capacitance_f=d_rise, fall_capacitance_f=d_fall,
            cap_held="rise CLK=VSS, fall CLK=VSS"),
    ])
    inv = Cell(INV, 0.04374, [Pin("A", "input", 0.6151e-15, rise_capacitance_f=0.6151e-15,
                                  fall_capacitance_f=0.61504e-15),
                              Pin("Y", "output", function="!A")])
    return Library(library_name("pex", "po10"), header, "pex", "po10", "TT", [dff, inv], comment="synthetic")


def test_rise_and_fall_capacitance_round_trip(header, tmp_path):
    lib = _library(header)
    path = write_library(lib, tmp_path / "caps.lib")
    back = read_library(path)
    for cell, cell_back in zip(lib.cells, back.cells):
        for pin, pin_back in zip(cell.pins, cell_back.pins):
            for attr in ("capacitance_f", "rise_capacitance_f", "fall_capacitance_f"):
                want = getattr(pin, attr)
                got = getattr(pin_back, attr)
                assert (got is None) == (want is None), (cell.name, pin.name, attr)
                if want is not None:
                    assert got == float(format(want / header.cap_unit_f, ".6g")) * header.cap_unit_f
            assert pin_back.cap_held == pin.cap_held
    text = path.read_text()
    assert "      capacitance : 0.5596;\n      rise_capacitance : 0.5596;\n      fall_capacitance : 0.5434;\n" in text
    assert "define (ensettle_cap_held, pin, string);" in text
    assert 'ensettle_cap_held : "rise CLK=VSS, fall CLK=VSS";' in text


def test_liberty_parser_sees_rise_and_fall_and_the_check_passes(header, tmp_path):
    path = write_library(_library(header), tmp_path / "caps.lib")
    assert liberty_problems(path, header) == []
    lib = parse_liberty(path.read_text())
    cell = next(c for c in lib.get_groups("cell") if str(c.args[0]) == DFF)
    d = next(p for p in cell.get_groups("pin") if str(p.args[0]) == "D")
    values = tuple(float(d[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance"))
    assert values == (0.5596, 0.5596, 0.5434)
    assert d["ensettle_cap_held"].value == "rise CLK=VSS, fall CLK=VSS"


def test_an_undeclared_cap_held_attribute_is_caught(header, tmp_path):
    path = write_library(_library(header), tmp_path / "caps.lib")
    bad = tmp_path / "undeclared.lib"
    bad.write_text(path.read_text().replace("  define (ensettle_cap_held, pin, string);\n", ""))
    problems = liberty_problems(bad)
    assert len(problems) == 2 and all("attribute ensettle_cap_held is neither" in p for p in problems)


def test_a_pin_without_rise_and_fall_writes_only_capacitance(header):
    lib = _library(header)
    lib.cells[1].pins[0] = Pin("A", "input", 0.6151e-15)
    text = library_text(lib)
    block = text[text.index("pin (A)"):text.index("pin (Y)")]
    assert "capacitance : 0.6151;" in block and "rise_capacitance" not in block and "ensettle_cap_held" not in block


# -- verify's gate on each entry -----------------------------------------------------------------
def _outcome(cell: str, pin: str, held: str, rise_f: float, fall_f: float) -> CapOutcome:
    return CapOutcome(cell, pin, held, rise_f, fall_f, 0.5 * FF, 0.5 * FF, 0.7 * rise_f, 0.7 * fall_f, "run", 1.0,
                      False)


def _check(states) -> PinCapCheck:
    return PinCapCheck(DFF, "D", tuple(_outcome(DFF, "D", *s) for s in states))


SIM = (("CLK=VSS", 0.56 * FF, 0.50 * FF), ("CLK=VDD", 0.45 * FF, 0.54 * FF))  # rise 0.56 @VSS, fall 0.54 @VDD


def _rows(header, d_rise: float, d_fall: float, d_cap: float, check: PinCapCheck | None = None,
          failure: str = "") -> dict[str, dict]:
    lib = _library(header, d_rise, d_fall)
    pin = lib.cells[0].pins[2]
    pin.capacitance_f = d_cap
    plan = _Plan(lib, 0.1)
    task = CapTask(DFF, "D")
    res = TaskResult(task, None if failure else (check or _check(SIM)), failure, "boom" if failure else "")
    seen: set = set()
    plan._caps(lib.cells[0], ("D",), {task: res}, seen)
    assert seen == {("pin", "D.capacitance")}
    return {r["entry"]: r for r in plan.rows}


def test_verify_takes_each_edge_at_its_own_held_state(header):
    rows = _rows(header, 0.56 * FF, 0.54 * FF, 0.56 * FF)
    assert list(rows) == list(ENTRIES)
    rise, fall = rows["rise_capacitance"], rows["fall_capacitance"]
    assert rise["simulated"] == 0.56 * FF and "rise max at held CLK=VSS" in rise["detail"]
    assert fall["simulated"] == 0.54 * FF and "fall max at held CLK=VDD" in fall["detail"]
    assert rows["capacitance"]["simulated"] == 0.56 * FF
    assert "the file says rise CLK=VSS, fall CLK=VSS" in rows["rise_capacitance"]["detail"]
    assert all(r["passed"] and r["failure"] == "" for r in rows.values())


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("side", [1.0, -1.0], ids=["above", "below"])
def test_a_value_just_past_cap_tol_fails_that_entry_alone(header, entry, side):
    """5 % of the simulated value (CAP_TOL has no absolute part): 0.1 % of the limit inside passes,
    0.1 % outside fails, on the entry moved and on no other."""
    sim = {"rise_capacitance": 0.56 * FF, "fall_capacitance": 0.54 * FF, "capacitance": 0.56 * FF}
    limit = config.CAP_TOL.limit(sim[entry])
    assert limit == pytest.approx(0.05 * sim[entry], rel=1e-12)
    for scale, ok in ((1 - JUST, True), (1 + JUST, False)):
        values = dict(sim)
        values[entry] = sim[entry] + side * scale * limit
        rows = _rows(header, values["rise_capacitance"], values["fall_capacitance"], values["capacitance"])
        assert rows[entry]["passed"] is ok, (entry, side, scale)
        assert rows[entry]["margin"] == pytest.approx(scale, rel=1e-9)
        assert all(r["passed"] for e, r in rows.items() if e != entry)


def test_absent_rise_or_fall_is_a_miss_and_a_failed_run_fails_every_entry(header):
    lib_rows = _rows(header, 0.56 * FF, 0.54 * FF, 0.56 * FF, failure="method")
    assert all(not r["passed"] and r["failure"] == "method" and math.isnan(r["simulated"]) for r in lib_rows.values())
    lib = _library(header)
    lib.cells[0].pins[2].fall_capacitance_f = None
    plan = _Plan(lib, 0.1)
    plan._caps(lib.cells[0], ("D",), {CapTask(DFF, "D"): TaskResult(CapTask(DFF, "D"), _check(SIM))}, set())
    rows = {r["entry"]: r for r in plan.rows}
    assert not rows["fall_capacitance"]["passed"] and rows["fall_capacitance"]["detail"] == "absent from the library"
    assert rows["rise_capacitance"]["passed"] and rows["capacitance"]["passed"]


# -- planted faults ------------------------------------------------------------------------------
def test_swap_and_scale_change_one_pin_only(header):
    lib = _library(header)
    swapped = faults_cap.swap_pin_capacitance(lib, DFF, "D")
    d, d0 = swapped.cells[0].pins[2], lib.cells[0].pins[2]
    assert (d.rise_capacitance_f, d.fall_capacitance_f, d.capacitance_f) == (
        d0.fall_capacitance_f, d0.rise_capacitance_f, d0.capacitance_f)
    assert lib.cells[0].pins[2].rise_capacitance_f == 0.5596e-15  # the original is untouched
    for entry, attr in faults_cap.ENTRY_FIELDS.items():
        doubled = faults_cap.scale_pin_capacitance(lib, DFF, "D", entry, 2.0)
        for pin, pin0 in zip(doubled.cells[0].pins, lib.cells[0].pins):
            for a in faults_cap.ENTRY_FIELDS.values():
                want = getattr(pin0, a)
                if pin.name == "D" and a == attr:
                    want = 2 * want
                assert getattr(pin, a) == want
    with pytest.raises(faults_cap.FaultError):
        faults_cap.scale_pin_capacitance(lib, DFF, "QN", "capacitance", 2.0)
    with pytest.raises(faults_cap.FaultError):
        faults_cap.scale_pin_capacitance(lib, DFF, "D", "max_capacitance", 2.0)


def test_a_swap_is_caught_where_rise_and_fall_differ_by_more_than_cap_tol(header):
    """Rise 0.60 fF and fall 0.50 fF (17 % apart): swapped, both rows miss by a value, capacitance holds.
    Rise 0.56 and fall 0.54 (3.6 %, as the measured D pins are): swapped, both rows stay inside."""
    wide = _check((("CLK=VSS", 0.60 * FF, 0.50 * FF), ("CLK=VDD", 0.45 * FF, 0.44 * FF)))
    lib = _library(header, 0.60 * FF, 0.50 * FF)
    diff = faults_cap.rise_fall_difference(lib).set_index(["cell", "pin"])
    assert diff.loc[(DFF, "D"), "rise_beyond"] and diff.loc[(DFF, "D"), "fall_beyond"]
    assert not diff.loc[(DFF, "CLK"), "rise_beyond"]
    rows = _rows(header, 0.50 * FF, 0.60 * FF, 0.60 * FF, wide)
    assert not rows["rise_capacitance"]["passed"] and not rows["fall_capacitance"]["passed"]
    assert all(abs(rows[e]["error"]) > rows[e]["limit"] and rows[e]["failure"] == "" for e in ENTRIES[:2])
    assert rows["capacitance"]["passed"]
    narrow = _rows(header, 0.54 * FF, 0.56 * FF, 0.56 * FF)
    assert all(r["passed"] for r in narrow.values())


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_on_one_entry_is_caught_on_that_entry(header, entry, factor):
    values = {"rise_capacitance": 0.56 * FF, "fall_capacitance": 0.54 * FF, "capacitance": 0.56 * FF}
    values[entry] *= factor
    rows = _rows(header, values["rise_capacitance"], values["fall_capacitance"], values["capacitance"])
    assert [e for e, r in rows.items() if not r["passed"]] == [entry]
    assert abs(rows[entry]["error"]) > 5 * rows[entry]["limit"]

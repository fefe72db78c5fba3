"""resim_cap's own checks of its method, and its maxima, without ngspice.

`cap_outcome` turns one run's .meas results into a CapOutcome after two checks that belong to the
method, not to the Liberty under test:
- SETTLED_V: the drop across R at each window's end (the pin still that far from the source means
  charge still to come, so the area undercounts);
- REF_CHECK_REL: the known C_REF_F on its own R, recovered by the same area method in the same run.
Each is planted a thousandth of its limit past (must raise CapMethodError naming it) and inside (must
give the outcome), on both signs and on each edge, with every other measure clean; a NaN or a missing
measure is refused.

The maxima: CapOutcome.capacitance_f = max(rise, fall); PinCapCheck takes, per edge, the largest value
over the held states, and capacitance the larger edge. Tested with fall above rise and rise above fall,
and the largest state first, in the middle and last (every order of three states), through verify's
pin rows as well.
"""
from __future__ import annotations

import itertools
import math
from pathlib import Path

import pytest

from ensettle import config
from ensettle.checks.resim_cap import (C_REF_F, R_OHM, REF_CHECK_REL, SETTLED_V, CapMethodError, CapOutcome,
                                       PinCapCheck, cap_outcome)
from ensettle.checks.resim_common import MeasureFailed
from ensettle.checks.verify import CapTask, TaskResult, _Plan
from ensettle.liberty.model import Cell, Pin
from ensettle.sim.runner import SimResult

EPS = 1e-3
FF = 1e-15
VDD = config.TT.vdd_v
DFF = "DFFHQNx1_ASAP7_75t_R"
PIN_RISE, PIN_FALL = 0.56 * FF, 0.54 * FF


def _measures(**changes: float) -> dict[str, float]:
    """A clean run: areas of a 0.56 / 0.54 fF pin and of C_REF_F exactly, small drops of both signs."""
    m = {"area_pin_rise": PIN_RISE * R_OHM * VDD, "area_pin_fall": -PIN_FALL * R_OHM * VDD,
         "area_ref_rise": C_REF_F * R_OHM * VDD, "area_ref_fall": -C_REF_F * R_OHM * VDD,
         "drop_rise_end": 2e-5, "drop_fall_end": -3e-5, "t50_pin_rise": 6e-12, "t50_pin_fall": 5.8e-12,
         "pin_end": 1e-5}
    m.update(changes)
    return m


def _outcome(measures: dict[str, float]) -> CapOutcome:
    res = SimResult(Path("runs/x"), {}, measures, (), 1.5)
    return cap_outcome(res, DFF, "D", (("CLK", False),), VDD)


def test_a_clean_run_gives_the_pin_and_the_reference():
    out = _outcome(_measures())
    assert out.rise_f == pytest.approx(PIN_RISE, rel=1e-12) and out.fall_f == pytest.approx(PIN_FALL, rel=1e-12)
    assert out.ref_rise_f == pytest.approx(C_REF_F, rel=1e-12) and out.ref_fall_f == pytest.approx(C_REF_F, rel=1e-12)
    assert out.t50_rise_f == pytest.approx(6e-12 / (R_OHM * math.log(2)), rel=1e-12)
    assert out.held == "CLK=VSS" and out.run_dir == "runs/x" and out.cpu_s == 1.5


# (measure, its value at side * k of the limit); the fall area is negative in a clean run
EDGE_CASES = ([(f"drop_{e}_end", lambda side, k: side * k * SETTLED_V, e) for e in ("rise", "fall")] +
              [(f"area_ref_{e}", lambda side, k, s=s: s * C_REF_F * (1 + side * k * REF_CHECK_REL) * R_OHM * VDD,
                f"ref_{e}") for e, s in (("rise", 1), ("fall", -1))])


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("k", [1 + EPS, 1 - EPS], ids=["just past", "just inside"])
@pytest.mark.parametrize("name,value,says", EDGE_CASES, ids=[c[0] for c in EDGE_CASES])
def test_each_method_check_just_past_and_just_inside(name, value, says, k, side):
    """SETTLED_V (5e-4 V) on the drop at each window's end, of either sign; REF_CHECK_REL (0.5 %) on
    C_REF_F recovered high or low on each edge. Past: a CapMethodError naming the edge and the limit;
    inside: the outcome, with the pin's values untouched by the planted measure."""
    m = _measures(**{name: value(side, k)})
    if k > 1:
        with pytest.raises(CapMethodError, match=says) as err:
            _outcome(m)
        assert "\n" not in str(err.value) and "limit" in str(err.value) and "runs/x" in str(err.value)
        return
    out = _outcome(m)
    assert out.rise_f == pytest.approx(PIN_RISE, rel=1e-12) and out.fall_f == pytest.approx(PIN_FALL, rel=1e-12)


@pytest.mark.parametrize("name", ["drop_rise_end", "drop_fall_end", "area_ref_rise", "area_ref_fall"])
def test_a_nan_or_missing_check_measure_is_refused(name):
    """A NaN compares false with every limit: the checks are written so that it fails them. A measure
    the run did not give is MeasureFailed, never a default."""
    with pytest.raises(CapMethodError):
        _outcome(_measures(**{name: math.nan}))
    m = _measures()
    del m[name]
    with pytest.raises(MeasureFailed, match=name):
        _outcome(m)


# -- maxima ---------------------------------------------------------------------------------------------
def _state(held: str, rise: float, fall: float) -> CapOutcome:
    return CapOutcome(DFF, "D", held, rise, fall, C_REF_F, C_REF_F, 0.8 * rise, 0.8 * fall, "run", 0.0, False)


@pytest.mark.parametrize("rise,fall", [(0.50 * FF, 0.60 * FF), (0.60 * FF, 0.50 * FF)], ids=["fall larger", "rise larger"])
def test_one_state_capacitance_is_the_larger_edge(rise, fall):
    assert _state("none", rise, fall).capacitance_f == 0.60 * FF


# three held states: rise largest in "r", fall largest in "f", neither in "n"; in SETS[0] the fall
# maximum is the larger, in SETS[1] the rise maximum
SETS = [(_state("r", 0.55 * FF, 0.50 * FF), _state("f", 0.45 * FF, 0.62 * FF), _state("n", 0.30 * FF, 0.31 * FF)),
        (_state("r", 0.66 * FF, 0.50 * FF), _state("f", 0.45 * FF, 0.58 * FF), _state("n", 0.30 * FF, 0.31 * FF))]
ORDERS = [(i, p) for i in range(2) for p in itertools.permutations(range(3))]


@pytest.mark.parametrize("which,order", ORDERS, ids=[f"{'fall' if i == 0 else 'rise'} larger-{p}" for i, p in ORDERS])
def test_each_edge_takes_its_largest_state_in_every_order(which, order):
    states = tuple(SETS[which][i] for i in order)
    check = PinCapCheck(DFF, "D", states)
    assert check.worst("rise").held == "r" and check.worst("fall").held == "f"
    assert check.rise_f == SETS[which][0].rise_f and check.fall_f == SETS[which][1].fall_f
    assert check.capacitance_f == (0.62 * FF if which == 0 else 0.66 * FF)


@pytest.mark.parametrize("which,order", ORDERS, ids=[f"{'fall' if i == 0 else 'rise'} larger-{p}" for i, p in ORDERS])
def test_verify_pin_rows_take_the_same_maxima(which, order):
    """verify's three rows of pin D against a file that states the true maxima: each passes with the
    simulated value of its own maximum (capacitance: the larger edge), whatever the state order. A
    file whose capacitance is the smaller edge's maximum misses by more than CAP_TOL (the edges are
    11 % and 12 % apart here)."""
    states = tuple(SETS[which][i] for i in order)
    rise, fall = SETS[which][0].rise_f, SETS[which][1].fall_f
    for cap, ok in ((max(rise, fall), True), (min(rise, fall), False)):
        pin = Pin("D", "input", cap, rise_capacitance_f=rise, fall_capacitance_f=fall)
        cell = Cell(DFF, 0.3, [pin])
        plan = _Plan(None, 0.1)
        task = CapTask(DFF, "D")
        plan._caps(cell, ("D",), {task: TaskResult(task, PinCapCheck(DFF, "D", states))}, set())
        rows = {r["entry"]: r for r in plan.rows}
        assert rows["rise_capacitance"]["simulated"] == rise and rows["fall_capacitance"]["simulated"] == fall
        assert rows["capacitance"]["simulated"] == max(rise, fall)
        assert rows["rise_capacitance"]["passed"] and rows["fall_capacitance"]["passed"]
        assert rows["capacitance"]["passed"] is ok


@pytest.mark.parametrize("first", [True, False], ids=["NaN state first", "NaN state last"])
def test_a_state_without_a_value_is_refused_in_either_order(first):
    """max() with a NaN key keeps or skips it by its place in the list; the check refuses it either way."""
    states = [_state("a", math.nan, 0.5 * FF), _state("b", 0.6 * FF, 0.5 * FF)]
    check = PinCapCheck(DFF, "D", tuple(states if first else states[::-1]))
    with pytest.raises(CapMethodError, match="rise"):
        check.worst("rise")
    assert check.fall_f == 0.5 * FF
    with pytest.raises(CapMethodError):
        PinCapCheck(DFF, "D", ()).worst("fall")

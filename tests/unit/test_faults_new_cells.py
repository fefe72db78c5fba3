"""The planted Liberty faults on the two new flops (DFFLQNx1 samples on CLK falling, DFFHQNx2 on CLK
rising), without running ngspice: what each fault changes in the model and in the text, and what
verify would then re-simulate.

Synthetic table values (not measurements): these tests check the faults, not a cell. The catches by
value are in tests/sim/test_faults_new_cells.py.
"""
from __future__ import annotations

import numpy as np
import pytest

from ensettle import config
from ensettle.cells import flop
from ensettle.checks import faults_liberty as faults
from ensettle.checks.resim_maxcap import maxcap_tasks
from ensettle.checks.verify import SLEWS_S, CapTask, FlopDelayTask, _flop_arc, _Plan, midpoints
from ensettle.liberty.model import CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin, Table, TimingArc
from ensettle.liberty.read import read_library, read_text
from ensettle.liberty.write import library_name, write_library

DFFL, DFFH2 = "DFFLQNx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"
S, L = (10e-12, 40e-12, 160e-12), config.DELAY_LOAD_GRID_F[1::2]  # a small synthetic 3x3 library


def _table(seed: int, variables, index_2, base_s: float) -> Table:
    values = base_s * (1.0 + np.random.default_rng(seed).uniform(0.0, 3.0, (len(S), len(index_2)))) / 3.0
    return Table(variables, S, index_2, values)


def _flop_cell(name: str, seed: int) -> Cell:
    """A flop written the way characterize writes it: arcs named after the description's edge."""
    d = flop(name)
    delay = {n: _table(seed + i, DELAY_VARS, L, 30e-12) for i, n in enumerate(("cell_rise", "cell_fall",
                                                                              "rise_transition", "fall_transition"))}
    cons = {t: {n: _table(seed + 10 + 2 * j + i, CONSTRAINT_VARS, S, 10e-12)
                for i, n in enumerate(("rise_constraint", "fall_constraint"))}
            for j, t in enumerate((d.setup_timing_type, d.hold_timing_type))}
    return Cell(name, 0.3, [
        Pin(d.out, "output", function=d.out_function, max_capacitance_f=46.08e-15,
            timings=[TimingArc(d.clock, d.delay_timing_type, "non_unate", delay)]),
        Pin(d.clock, "input", capacitance_f=0.47e-15, rise_capacitance_f=0.47e-15, fall_capacitance_f=0.46e-15,
            clock=True, cap_held="rise D=VSS, fall D=VSS"),
        Pin(d.data, "input", capacitance_f=0.55e-15, rise_capacitance_f=0.55e-15, fall_capacitance_f=0.53e-15,
            cap_held="rise CLK=VDD, fall CLK=VDD",
            timings=[TimingArc(d.clock, t, None, tabs) for t, tabs in cons.items()]),
    ], ff=FlipFlop(d.ff.iq, d.ff.iqn, d.clocked_on, d.ff.next_state), tau_s=5.1e-12, t0_s=1.2e-14,
        meta_note="Method B, cdl netlist, D rise", tau_a_s=5.0e-12, meta_a_note="Method A, sign up")


@pytest.fixture
def lib(header) -> Library:
    return Library(library_name("cdl", "po10"), header, "cdl", "po10", "TT",
                   [_flop_cell(DFFL, 0), _flop_cell(DFFH2, 100)], comment="synthetic test values")


def _arc_types(cell: Cell) -> dict[tuple[str, str], TimingArc]:
    return {(p.name, a.timing_type): a for p in cell.pins for a in p.timings}


def _cell(lib: Library, name: str) -> Cell:
    return next(c for c in lib.cells if c.name == name)


def test_the_new_cells_are_described_with_their_edges():
    assert (flop(DFFL).delay_timing_type, flop(DFFL).setup_timing_type, flop(DFFL).hold_timing_type,
            flop(DFFL).clocked_on) == ("falling_edge", "setup_falling", "hold_falling", "!CLK")
    assert (flop(DFFH2).delay_timing_type, flop(DFFH2).setup_timing_type, flop(DFFH2).hold_timing_type,
            flop(DFFH2).clocked_on) == ("rising_edge", "setup_rising", "hold_rising", "CLK")


@pytest.mark.parametrize("cell, wrong", [(DFFL, "rising_edge"), (DFFH2, "falling_edge")])
def test_wrong_edge_renames_the_clock_to_q_arc_only(lib, cell, wrong):
    before = _arc_types(_cell(lib, cell))
    out = faults.wrong_edge(lib, cell)
    after = _arc_types(_cell(out, cell))
    d = flop(cell)
    right = d.delay_timing_type
    assert set(after) == (set(before) - {(d.out, right)}) | {(d.out, wrong)}
    for name, table in before[(d.out, right)].tables.items():  # the tables as they were
        np.testing.assert_array_equal(after[(d.out, wrong)].tables[name].values, table.values)
    assert after[(d.out, wrong)].timing_sense == before[(d.out, right)].timing_sense
    for key in set(before) - {(d.out, right)}:
        assert after[key].tables.keys() == before[key].tables.keys()
    assert _cell(out, cell).ff == _cell(lib, cell).ff  # clocked_on keeps the true edge
    other = DFFH2 if cell == DFFL else DFFL
    assert set(_arc_types(_cell(out, other))) == set(_arc_types(_cell(lib, other)))
    assert _arc_types(_cell(lib, cell)).keys() == before.keys()  # the input library is not changed


def test_wrong_edge_with_constraints_renames_setup_and_hold(lib):
    out = faults.wrong_edge(lib, DFFL, constraints=True)
    assert set(_arc_types(_cell(out, DFFL))) == {("QN", "rising_edge"), ("D", "setup_rising"), ("D", "hold_rising")}
    out = faults.wrong_edge(lib, DFFH2, constraints=True)
    assert set(_arc_types(_cell(out, DFFH2))) == {("QN", "falling_edge"), ("D", "setup_falling"),
                                                  ("D", "hold_falling")}


def test_wrong_edge_twice_finds_no_arc_to_rename(lib):
    with pytest.raises(faults.FaultError):
        faults.wrong_edge(faults.wrong_edge(lib, DFFL), DFFL)


@pytest.mark.parametrize("cell", [DFFL, DFFH2])
def test_verify_re_simulates_a_wrong_edge_arc_at_the_edge_it_names(lib, cell, tmp_path):
    """The catch relies on this: after writing and reading back, the faulted arc is planned at the
    edge it names (the other one), as a delay arc of the same cell, for every verify point."""
    d = flop(cell)
    back = read_library(write_library(faults.wrong_edge(lib, cell), tmp_path / "edge.lib"))
    arc = _arc_types(_cell(back, cell))[(d.out, faults.OTHER_EDGE[d.delay_timing_type])]
    assert _flop_arc(d, d.out, arc) == ("delay", "", not d.clock_rising)
    plan = _Plan(faults.only_arc(back, cell, d.out, arc.timing_type), 0.1)
    plan.plan()
    delay = {t for t in plan.tasks if isinstance(t, FlopDelayTask)}
    loads = midpoints(arc.tables["cell_rise"].index_2)  # verify's loads: midpoints of the arc's own index
    assert delay == {FlopDelayTask(cell, s, c, r, not d.clock_rising)
                     for s in SLEWS_S for c in loads for r in (True, False)}


@pytest.mark.parametrize("cell", [DFFL, DFFH2])
def test_only_arc_keeps_one_cell_and_one_arc(lib, cell, tmp_path):
    d = flop(cell)
    out = faults.only_arc(lib, cell, d.out, d.delay_timing_type)
    assert [c.name for c in out.cells] == [cell]
    c = out.cells[0]
    assert set(_arc_types(c)) == {(d.out, d.delay_timing_type)}
    for name, table in _arc_types(_cell(lib, cell))[(d.out, d.delay_timing_type)].tables.items():
        np.testing.assert_array_equal(_arc_types(c)[(d.out, d.delay_timing_type)].tables[name].values, table.values)
    assert all(p.capacitance_f is None and p.rise_capacitance_f is None and p.fall_capacitance_f is None
               for p in c.pins if p.direction == "input")
    assert (c.tau_s, c.t0_s, c.tau_a_s, c.meta_note, c.meta_a_note) == (None,) * 5
    assert c.ff == _cell(lib, cell).ff
    assert len(lib.cells) == 2 and _cell(lib, cell).tau_s is not None  # the input library is not changed
    back = read_library(write_library(out, tmp_path / "one.lib"))
    assert set(_arc_types(back.cells[0])) == {(d.out, d.delay_timing_type)}
    # verify plans the arc's slews x load midpoints for both QN edges and, as it does for every flop
    # whether or not the file carries a capacitance, one capacitance task per input pin (2 runs each,
    # one per held state of the other input; their rows are not written for a pin without one), and the
    # output's max_capacitance corner (checks/resim_maxcap.py)
    plan = _Plan(back, 0.1)
    plan.plan()
    delay = [t for t in plan.tasks if isinstance(t, FlopDelayTask)]
    assert len(delay) == len(SLEWS_S) * (len(L) - 1) * 2
    assert all(t.clock_rising == d.clock_rising for t in delay)
    assert set(plan.tasks) - set(delay) == {CapTask(cell, p) for p in d.inputs} | set(maxcap_tasks(back.cells[0]))


def test_only_cell_keeps_one_cell_whole(lib):
    out = faults.only_cell(lib, DFFL)
    assert [c.name for c in out.cells] == [DFFL]
    assert _arc_types(out.cells[0]).keys() == _arc_types(_cell(lib, DFFL)).keys()
    assert out.cells[0].tau_s == _cell(lib, DFFL).tau_s and out.cells[0].pins[1].capacitance_f == 0.47e-15
    assert len(lib.cells) == 2
    with pytest.raises(faults.FaultError):
        faults.only_cell(lib, "INVx1_ASAP7_75t_R")


@pytest.mark.parametrize("factor, unit", [(1000.0, "(1000, ff)"), (1e-3, "(0.001, ff)")])
def test_cap_unit_fault_changes_only_the_header_unit(lib, tmp_path, factor, unit):
    path = write_library(lib, tmp_path / "clean.lib")
    text = read_text(path)
    assert text.count("capacitive_load_unit (1, ff);") == 1
    wrong = faults.wrong_cap_unit(text, factor)
    assert wrong == text.replace("capacitive_load_unit (1, ff);", f"capacitive_load_unit {unit};")
    (tmp_path / "wrong.lib").write_text(wrong)
    clean, back = read_library(path), read_library(tmp_path / "wrong.lib")
    assert back.header.cap_unit_f == pytest.approx(factor * clean.header.cap_unit_f, rel=1e-12)
    for c, cb in zip(clean.cells, back.cells):
        for p, pb in zip(c.pins, cb.pins):
            if p.capacitance_f is not None:
                assert pb.capacitance_f == pytest.approx(factor * p.capacitance_f, rel=1e-12)
        for key, arc in _arc_types(c).items():
            for name, table in arc.tables.items():
                tb = _arc_types(cb)[key].tables[name]
                np.testing.assert_array_equal(tb.values, table.values)  # times untouched
                if table.variables == DELAY_VARS:
                    np.testing.assert_allclose(tb.index_2, np.array(table.index_2) * factor, rtol=1e-12)
    with pytest.raises(faults.FaultError):
        faults.wrong_cap_unit('library (x) {\n  time_unit : "1ps";\n}\n', 1000)

"""The planted faults tests/sim/test_faults_edges_session.py simulates, without ngspice: what each changes
in the model or the text, what verify then reads from it, and that a fault which cannot be planted says
so in one line (never a silent copy of the clean library).

Synthetic values (tests/unit/test_faults_new_cells.py builds the cells): these tests check the faults,
not a cell.
"""
from __future__ import annotations

import copy

import numpy as np
import pytest

from ensettle.cells import flop
from ensettle.checks import faults_cap
from ensettle.checks import faults_liberty as faults
from ensettle.checks.verify import _meta_edge, _pair_sign, read_pushout_pct
from ensettle.liberty.model import Library
from ensettle.liberty.read import read_library, read_text
from ensettle.liberty.write import library_name, write_library

from test_faults_new_cells import DFFH2, DFFL, _arc_types, _cell, _flop_cell


@pytest.fixture
def lib(header) -> Library:
    return Library(library_name("cdl", "po10"), header, "cdl", "po10", "TT",
                   [_flop_cell(DFFL, 0), _flop_cell(DFFH2, 100)], comment="synthetic test values")


NOTE_SWAPS = {  # fault: (note field, note with {w} for the word, the two words, figure fields, verify's reader)
    "meta_edge": (faults.swap_meta_edge, "meta_note",
                  "Method B, cdl netlist, D {w} (larger tau of both D edges), D {w} again", ("rise", "fall"),
                  ("tau_s", "t0_s"), _meta_edge),
    "tau_a_sign": (faults.swap_tau_a_sign, "meta_a_note", "Method A, cdl netlist: sign {w} (D rise; larger tau "
                   "of both signs)", ("up", "down"), ("tau_a_s",), _pair_sign),
}


@pytest.mark.parametrize("which", NOTE_SWAPS)
@pytest.mark.parametrize("first", [True, False], ids=["rise-or-up", "fall-or-down"])
def test_a_note_swap_names_the_other_edge_or_sign_in_both_orders(lib, which, first):
    """D rise <-> D fall (Method B's note), sign up <-> down (Method A's), every mention; the figures
    kept; verify then reads the other edge or sign; the input library is not changed."""
    fault, field, note, words, figures, reader = NOTE_SWAPS[which]
    start, other = words if first else words[::-1]
    c = _cell(lib, DFFL)
    setattr(c, field, note.format(w=start))
    out = _cell(fault(lib, DFFL), DFFL)
    assert getattr(out, field) == note.format(w=other)
    assert [getattr(out, f) for f in figures] == [getattr(c, f) for f in figures]
    assert reader(out) is (other == words[0])
    assert getattr(c, field) == note.format(w=start)


@pytest.mark.parametrize("fault,field,value,says", [
    (faults.swap_meta_edge, "meta_note", "Method B, no edge named", "the note names no D edge"),
    (faults.swap_meta_edge, "tau_s", None, "carries no ensettle_tau_b"),
    (faults.swap_tau_a_sign, "meta_a_note", "Method A, no sign named", "the note names no sign"),
    (faults.swap_tau_a_sign, "tau_a_s", None, "carries no ensettle_tau_a"),
], ids=["b note without edge", "no tau_b", "a note without sign", "no tau_a"])
def test_a_note_swap_that_cannot_be_planted_says_why(lib, fault, field, value, says):
    setattr(_cell(lib, DFFL), field, value)
    with pytest.raises(faults.FaultError, match=says):
        fault(lib, DFFL)


def test_exchange_constraints_takes_the_other_librarys_setup_and_hold_alone(lib):
    other = copy.deepcopy(lib)
    d = flop(DFFL)
    for t in (d.setup_timing_type, d.hold_timing_type):
        for table in faults.find_arc(other, DFFL, d.data, t).tables.values():
            table.values = table.values + 7e-12
    out = faults.exchange_constraints(lib, other, DFFL)
    after, before, theirs = (_arc_types(_cell(x, DFFL)) for x in (out, lib, other))
    for key, arc in after.items():
        src = theirs if key[1] in (d.setup_timing_type, d.hold_timing_type) else before
        for name, table in arc.tables.items():
            np.testing.assert_array_equal(table.values, src[key].tables[name].values)
    assert out.pushout == lib.pushout and out.header == lib.header
    assert not np.array_equal(before[(d.data, d.setup_timing_type)].tables["rise_constraint"].values,
                              after[(d.data, d.setup_timing_type)].tables["rise_constraint"].values)


def test_exchange_constraints_refuses_tables_that_do_not_match(lib):
    other = copy.deepcopy(lib)
    d = flop(DFFL)
    del faults.find_arc(other, DFFL, d.data, d.hold_timing_type).tables["fall_constraint"]
    with pytest.raises(faults.FaultError, match="hold_falling: tables"):
        faults.exchange_constraints(lib, other, DFFL)


def test_wrong_pushout_pct_changes_the_percent_verify_reads_and_nothing_else(lib, tmp_path):
    path = write_library(lib, tmp_path / "po10.lib")
    text = read_text(path)
    assert read_pushout_pct(path) == 10
    bad = tmp_path / "labelled5.lib"
    bad.write_text(faults.wrong_pushout_pct(text, 5))
    assert read_pushout_pct(bad) == 5
    changed = [(a, b) for a, b in zip(text.splitlines(), read_text(bad).splitlines()) if a != b]
    assert changed == [("  ensettle_pushout_pct : 10;", "  ensettle_pushout_pct : 5;")]


@pytest.mark.parametrize("text,says", [("library (x) {\n}\n", "no ensettle_pushout_pct"),
                                       ("  ensettle_pushout_pct : 10;\n", "already 10")])
def test_wrong_pushout_pct_that_changes_nothing_says_so(text, says):
    with pytest.raises(faults.FaultError, match=says):
        faults.wrong_pushout_pct(text, 10)


def test_wrong_edge_on_the_constraint_arcs_alone(lib):
    d = flop(DFFL)
    out = faults.wrong_edge(lib, DFFL, constraints=True, clock_to_q=False)
    assert set(_arc_types(_cell(out, DFFL))) == {(d.out, d.delay_timing_type), ("D", "setup_rising"),
                                                 ("D", "hold_rising")}
    with pytest.raises(faults.FaultError, match="renames nothing"):
        faults.wrong_edge(lib, DFFL, constraints=False, clock_to_q=False)


@pytest.mark.parametrize("factor,expect", [(2.0, 92.16e-15), (None, None)], ids=["x2", "removed"])
def test_scale_max_capacitance_doubles_or_removes_it_in_the_file(lib, tmp_path, factor, expect):
    d = flop(DFFL)
    out = faults_cap.scale_max_capacitance(lib, DFFL, d.out, factor)
    back = read_library(write_library(out, tmp_path / "mc.lib"))
    got = next(p for p in _cell(back, DFFL).pins if p.name == d.out).max_capacitance_f
    assert got == (None if expect is None else pytest.approx(expect))
    assert next(p for p in _cell(lib, DFFL).pins if p.name == d.out).max_capacitance_f == 46.08e-15
    with pytest.raises(faults.FaultError, match="has no max_capacitance"):
        faults_cap.scale_max_capacitance(faults_cap.scale_max_capacitance(lib, DFFL, d.out, None), DFFL, d.out, 2.0)

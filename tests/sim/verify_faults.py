"""What the fault tests share (tests/sim/test_verify.py, test_faults_new_cells_session.py,
test_faults_edges_session.py): a faulted library's verify report against the clean one, row by row, and
the SHORTFALLS row of a planted fault that no value catches."""
from __future__ import annotations

import pandas as pd
import pytest

from ensettle.checks.resim_maxcap import ARC_SUFFIX
from ensettle.checks.verify import VerifyReport, format_report
from ensettle.shortfalls import read_shortfalls
from limits import MARGIN_MAX, check_caught, check_missed_by

ROW_KEY = ["cell", "arc", "entry", "point"]


def at_max_cap(arc: str) -> str:
    """verify's arc name of a delay arc's max_capacitance rows (checks/resim_maxcap.py)."""
    return arc + ARC_SUFFIX


def keeper_arc(lib, cell: str) -> str:
    """verify's arc name of the cell's ensettle_tau_a row: the sign its ensettle_meta_a_note names."""
    note = next(c for c in lib.cells if c.name == cell).meta_a_note
    return "keeper sign up" if "sign up" in note else "keeper sign down"


def meta_arc(lib, cell: str) -> str:
    """verify's arc name of the cell's ensettle_tau_b rows: the D edge its ensettle_meta_b_note names."""
    note = next(c for c in lib.cells if c.name == cell).meta_note
    if "no tau written" in note:  # a recorded Method B failure (verify: failure "recorded")
        return "metastability"
    return "metastability D rise" if "D rise" in note else "metastability D fall"


def misses_text(rep: VerifyReport) -> str:
    return format_report(VerifyReport(rep.library, rep.netlist_kind, rep.pushout_pct, rep.misses(), rep.runs,
                                      rep.cached_runs, rep.cpu_s))


Renamed = tuple[str, str, str]


def rename_arcs(table: pd.DataFrame, renamed: Renamed | list[Renamed] | None) -> pd.DataFrame:
    """A copy of a faulted report's table with each (cell, faulted arc name, clean arc name) renamed back
    to the clean name, the arc's max_capacitance rows (at_max_cap) with it."""
    out = table.copy()
    for cell, wrong, right in ([renamed] if isinstance(renamed, tuple) else renamed or []):
        for w, r in ((wrong, right), (at_max_cap(wrong), at_max_cap(right))):
            out.loc[(out["cell"] == cell) & (out["arc"] == w), "arc"] = r
    return out


def split_absent(rep: VerifyReport, renamed: Renamed | list[Renamed] | None,
                 absent: set[tuple[str, str, str]]) -> pd.DataFrame:
    """The faulted table renamed back (rename_arcs) without the rows verify adds for the true arcs missing
    from the faulted file: those must be exactly `absent`, each saying "absent from the library"."""
    fault = rename_arcs(rep.table, renamed)
    is_absent = [(c, a, e) in absent for c, a, e in zip(fault["cell"], fault["arc"], fault["entry"])]
    gone = fault[is_absent]
    assert set(zip(gone["cell"], gone["arc"], gone["entry"])) == set(absent) and len(gone) == len(absent)
    assert (gone["detail"] == "absent from the library").all() and not gone["passed"].any()
    return fault[[not x for x in is_absent]]


def listed_or_caught(row_id: str, caught: bool, measured: float, half_digit: float, what: str) -> None:
    """A planted fault verify cannot catch by a value stands in SHORTFALLS.md as `row_id`, whose measured
    column starts with `measured` (SI: a fraction for %, seconds for ps, a count), within `half_digit` (half
    a unit of its last printed digit); a fault that is caught has no such row (it would be stale)."""
    rows = read_shortfalls()
    if caught:
        assert row_id not in rows, f"{what}: caught by a value now, the SHORTFALLS row {row_id} must go"
        return
    assert row_id in rows, f"{what}: not caught by a value (measured {measured:.6g}) and not listed as {row_id}"
    assert rows[row_id].measured_value() == pytest.approx(measured, abs=half_digit), \
        f"{what}: measured {measured:.6g}, SHORTFALLS {row_id} says {rows[row_id].measured!r}"


def assert_caught_only_on(rep: VerifyReport, clean: VerifyReport, allowed: set[tuple[str, str, str]],
                           required: set[tuple[str, str, str]], renamed: Renamed | list[Renamed] | None = None,
                           absent: set[tuple[str, str, str]] = frozenset()) -> pd.DataFrame:
    """Against the clean report, row by row: every `required` (cell, arc, entry) has a point that passed
    before and misses now by a value (failure == "", |error| > limit); no row outside `allowed` changed.
    `renamed` = (cell, faulted arc name, clean arc name), or a list of them: that cell's arc written with the
    other edge (its max_capacitance rows, under at_max_cap of the arc, are renamed with it); `absent`
    are the (cell, timing_type, entry) rows verify adds because the true arc is missing from the faulted
    file: they must be exactly those, each saying so. Returns the rows caught by a value."""
    fault = split_absent(rep, renamed, absent)
    both = clean.table.merge(fault, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(clean.table) == len(fault)
    new = both[both["passed_clean"] & ~both["passed_fault"]]
    check_caught(len(new))
    assert (new["failure_fault"] == "").all(), misses_text(rep)
    numeric = new[new["entry"] != "timing_sense"]  # a sense row is a declaration against a simulation: no error
    if len(numeric):
        check_missed_by(numeric["error_fault"], numeric["limit_fault"], MARGIN_MAX,
                        labels=list(zip(numeric["arc"], numeric["entry"], numeric["point"])))
    caught = set(zip(new["cell"], new["arc"], new["entry"]))
    assert required <= caught, misses_text(rep)
    on_fault = [(c, a, e) in allowed for c, a, e in zip(both["cell"], both["arc"], both["entry"])]
    rest = both[[not x for x in on_fault]]
    assert (rest["passed_clean"] == rest["passed_fault"]).all(), misses_text(rep)
    same = rest.dropna(subset=["liberty_clean"])
    assert (same["liberty_clean"] == same["liberty_fault"]).all()
    return new

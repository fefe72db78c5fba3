"""What the fault tests share (tests/sim/test_verify.py, test_faults_new_cells_session.py): a faulted
library's verify report against the clean one, row by row."""
from __future__ import annotations

import pandas as pd

from ensettle.checks.verify import VerifyReport, format_report

ROW_KEY = ["cell", "arc", "entry", "point"]


def misses_text(rep: VerifyReport) -> str:
    return format_report(VerifyReport(rep.library, rep.netlist_kind, rep.pushout_pct, rep.misses(), rep.runs,
                                      rep.cached_runs, rep.cpu_s))


def assert_caught_only_on(rep: VerifyReport, clean: VerifyReport, allowed: set[tuple[str, str, str]],
                           required: set[tuple[str, str, str]], renamed: tuple[str, str, str] | None = None,
                           absent: set[tuple[str, str, str]] = frozenset()) -> pd.DataFrame:
    """Against the clean report, row by row: every `required` (cell, arc, entry) has a point that passed
    before and misses now by a value (failure == "", |error| > limit); no row outside `allowed` changed.
    `renamed` = (cell, faulted arc name, clean arc name): that cell's arc written with the other edge; `absent`
    are the (cell, timing_type, entry) rows verify adds because the true arc is missing from the faulted
    file: they must be exactly those, each saying so. Returns the rows caught by a value."""
    fault = rep.table.copy()
    if renamed:
        cell, wrong, right = renamed
        fault.loc[(fault["cell"] == cell) & (fault["arc"] == wrong), "arc"] = right
    is_absent = [(c, a, e) in absent for c, a, e in zip(fault["cell"], fault["arc"], fault["entry"])]
    gone = fault[is_absent]
    assert set(zip(gone["cell"], gone["arc"], gone["entry"])) == set(absent) and len(gone) == len(absent)
    assert (gone["detail"] == "absent from the library").all() and not gone["passed"].any()
    fault = fault[[not x for x in is_absent]]
    both = clean.table.merge(fault, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(clean.table) == len(fault)
    new = both[both["passed_clean"] & ~both["passed_fault"]]
    assert len(new) > 0, "the fault was not caught"
    assert (new["failure_fault"] == "").all(), misses_text(rep)
    numeric = new[new["entry"] != "timing_sense"]
    assert (numeric["error_fault"].abs() > numeric["limit_fault"]).all()
    caught = set(zip(new["cell"], new["arc"], new["entry"]))
    assert required <= caught, misses_text(rep)
    on_fault = [(c, a, e) in allowed for c, a, e in zip(both["cell"], both["arc"], both["entry"])]
    rest = both[[not x for x in on_fault]]
    assert (rest["passed_clean"] == rest["passed_fault"]).all(), misses_text(rep)
    same = rest.dropna(subset=["liberty_clean"])
    assert (same["liberty_clean"] == same["liberty_fault"]).all()
    return new

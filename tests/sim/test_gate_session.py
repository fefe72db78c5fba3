"""The gate on this session's characterization (tests/conftest.py pipeline_out): every check ran, every
written entry passed (tests/sim/test_verify.py re-simulates each written file), and every unit left out
stands in SHORTFALLS.md by name with the error this session measured; a listed unit that is written now
fails (its row must go). Rows are matched per (netlist kind, cell) pair: a row of a pair CI does not
characterize (config.CI_SAMPLE, README "CI sample") is the main job's, and its run names the main job
alone."""
from __future__ import annotations

import json

import pytest

from ensettle import config
from ensettle.gate import CELL
from ensettle.liberty.read import read_library
from ensettle.shortfalls import read_shortfalls
from limits import LISTED_ERROR_TOL_S, LISTED_MEDIAN_TOL, check_listed_near

# (netlist kind, cell stem) of every pair the session characterizes
SESSION_PAIRS = {(kind, c.split("_")[0]) for kind, cells in config.CI_SAMPLE.items() for c in cells}
MAIN_JOB_RUN, CI_RUN = "bash run.sh characterize", "bash run.sh test"


def _main_job_alone(run: str) -> bool:
    """The run column names the main job, with its commit, and not the CI session."""
    return MAIN_JOB_RUN in run and "commit" in run and CI_RUN not in run


def row_pair(sid: str) -> tuple[str, str] | None:
    """(netlist kind, cell stem) a SHORTFALLS row is about, from its id; None for a row of no one pair
    (a cost, Method A's planted timestep switch, a downstream design: tests/tools/test_downstream.py)."""
    parts = sid.split("-")
    if parts[0] in ("out", "refine"):  # out-<kind>_<po>-<stem>-<unit>, refine-<kind>_<po>-<stem>-...
        return parts[1].split("_", 1)[0], parts[2]
    if sid.startswith("method-b-"):  # method-b-<stem>-<kind>-<edge>
        return parts[3], parts[2]
    if parts[0] == "agree":  # agree-<stem>-<kind>-<edge>-<pair>
        return parts[2], parts[1]
    if sid.startswith("method-c-"):  # method-c-<quantity>-<kind>-...: Method C's cell
        return parts[3], config.METHOD_C_CELLS[0].split("_")[0]
    return None


def test_the_main_job_ran_every_check(pipeline_out):
    """No check could not run (a simulation, measure or search failure, an entry without a procedure, a
    report section missing, a number that is not one): the main job would end non-zero."""
    out, job = pipeline_out
    assert job.ok, "\n".join(job.problems)
    data = json.loads((out / "results" / "gate.json").read_text())
    assert data["problems"] == [] and set(data["libraries"]) == set(job.written)
    assert "## What the libraries hold (the gate)" in (out / "report.md").read_text()


def _listed_error_off(sid: str, row, miss) -> str | None:
    """The row's measured value against this session's (check_listed_near: LISTED_MEDIAN_TOL for a median,
    LISTED_ERROR_TOL_S for a time): None where it holds, else the check's one line."""
    tol, what = (LISTED_MEDIAN_TOL, "median") if miss.gate == "shipped" else (LISTED_ERROR_TOL_S, "error")
    try:
        check_listed_near(row.measured_value(), miss.error, tol, what, where=sid)
    except AssertionError as err:
        return str(err)
    return None


def test_every_unit_left_out_is_listed_with_this_sessions_error(pipeline_out):
    _, job = pipeline_out
    rows = read_shortfalls()
    missing, off = [], []
    for key, gate in job.gates.items():
        for lo in gate.left_out:
            row = rows.get(lo.shortfall_id)
            print(f"{lo.shortfall_id}: {lo.reason()}")
            if row is None:
                missing.append(f"{lo.shortfall_id}: {lo.reason()}")
            elif problem := _listed_error_off(lo.shortfall_id, row, lo.primary):
                off.append(f"{problem} (listed {row.measured}, measured now {lo.primary.value_text()})")
            elif not row.run.strip():
                off.append(f"{lo.shortfall_id}: no run named")
    assert not missing, "left out but not listed in SHORTFALLS.md:\n" + "\n".join(missing)
    assert not off, "\n".join(off)


def test_a_listed_unit_that_is_written_now_fails(pipeline_out):
    """Rows out-<library>-<cell>-<unit> of a (netlist kind, cell) pair this session characterizes must name
    a unit the gate left out this session; rows of pairs CI does not characterize (e.g.
    out-cdl_po10-DFFHQNx1-cell) name the main job's run alone."""
    _, job = pipeline_out
    now = {lo.shortfall_id for g in job.gates.values() for lo in g.left_out}
    for sid, row in read_shortfalls().items():
        if not sid.startswith("out-"):
            continue
        _, key, _stem, _unit = sid.split("-", 3)
        assert key in {f"{k}_{p}" for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS}, sid
        if row_pair(sid) in SESSION_PAIRS:
            assert sid in now, f"{sid} is listed but written now: remove its SHORTFALLS row"
        else:
            assert _main_job_alone(row.run), (sid, row.run)


def test_rows_of_pairs_ci_does_not_characterize_name_the_main_job_alone():
    """Every row about one (netlist kind, cell) pair (out-, refine-, method-b-, agree-, method-c-) whose
    pair is not in config.CI_SAMPLE was measured by the main job alone: CI cannot confirm or refute it,
    so its run column must not name the CI session."""
    assert row_pair("out-cdl_po5-DFFHQNx1-cell") == ("cdl", "DFFHQNx1")
    assert row_pair("refine-pex_po5-DFFLQNx1-setup_falling-rise_constraint") == ("pex", "DFFLQNx1")
    assert row_pair("method-b-DFFLQNx1-pex-fall") == row_pair("agree-DFFLQNx1-pex-rise-a_vs_b") == ("pex", "DFFLQNx1")
    assert row_pair("method-c-tau-cdl-fall-40ps") == ("cdl", "DFFHQNx1") and row_pair("cost-ci-wall") is None
    rows = read_shortfalls()
    outside = {sid: row for sid, row in rows.items() if row_pair(sid) not in (None, *SESSION_PAIRS)}
    for sid, row in outside.items():
        print(f"{sid}: {row.run}")
        assert _main_job_alone(row.run), (sid, row.run)


def test_a_cell_left_out_is_absent_from_the_file_and_named_in_it(pipeline_out, characterized_libs):
    _, job = pipeline_out
    for (kind, po), path in characterized_libs.items():
        lib = read_library(path)
        gate = job.gates[f"{kind}_{po}"]
        out = {lo.cell: lo.reason() for lo in gate.left_out if lo.unit == CELL}
        assert lib.cells_left_out == out
        assert not set(out) & {c.name for c in lib.cells}
        for lo in gate.left_out:
            if lo.unit != CELL:
                cell = next(c for c in lib.cells if c.name == lo.cell)
                assert cell.left_out[lo.unit] == lo.reason()


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_both_pushout_settings_leave_out_the_same_cells(pipeline_out, kind):
    """The clock-to-Q median and the delay and capacitance entries do not depend on the pushout setting:
    a cell left out of one library of a kind for those is left out of the other too."""
    _, job = pipeline_out
    cells = [{lo.cell for lo in job.gates[f"{kind}_{po}"].left_out
              if lo.unit == CELL and lo.primary.entry not in ("rise_constraint", "fall_constraint")}
             for po in config.PUSHOUT_SETTINGS]
    assert cells[0] == cells[1]


def test_a_table_refinement_left_unresolved_is_listed(pipeline_out, characterized_libs):
    """A written constraint table whose refinement stopped at its count with an interval still predicted
    to miss by more than REFINE_TOL_S (a jump along a line across the table) stands in SHORTFALLS.md
    as refine-<library>-<cell>-<timing_type>-<entry> with the predicted error measured now (0.5 ps);
    a listed table of this session that is resolved, or not written, fails."""
    from ensettle.cells import FLOPS
    from ensettle.procedures.constraint import predicted_midpoint_errors

    out, _ = pipeline_out
    rows = read_shortfalls()
    want: dict[str, float] = {}
    for kind in config.NETLIST_KINDS:
        data = json.loads((out / "results" / f"{kind}.json").read_text())
        for t in data["constraint_tables"]:
            desc = FLOPS[t["cell"]]
            ttype = desc.setup_timing_type if t["kind"] == "setup" else desc.hold_timing_type
            entry = "rise_constraint" if t["d_rising"] else "fall_constraint"
            cols = sorted({c["clk_slew_s"] for c in t["curves"]})
            ds = sorted({c["d_slew_s"] for c in t["curves"]})
            for po in config.PUSHOUT_SETTINGS:
                lib = read_library(characterized_libs[(kind, po)])
                if t["cell"] not in {c.name for c in lib.cells}:
                    continue
                values = {po: {(c["d_slew_s"], c["clk_slew_s"]): c["search"]["crossings"][po]["pass_x_s"]
                               for c in t["curves"]}}
                worst = max(e for e, _, _ in predicted_midpoint_errors(values, ds, cols))
                if worst > config.REFINE_TOL_S:
                    want[f"refine-{kind}_{po}-{t['cell'].split('_')[0]}-{ttype}-{entry}"] = worst
    for sid, worst in want.items():
        print(f"{sid}: {worst * 1e12:.2f} ps")
        assert sid in rows, f"{sid}: refinement left {worst * 1e12:.2f} ps predicted; not listed"
        check_listed_near(rows[sid].measured_value(), worst, LISTED_ERROR_TOL_S, "predicted error", where=sid)
    for sid in rows:
        if sid.startswith("refine-") and row_pair(sid) in SESSION_PAIRS:
            assert sid in want, f"{sid} is listed but resolved or not written now: remove its row"

"""Planted faults on what the other fault tests leave out, re-simulated by `ensettle verify` on the
session's CANDIDATE libraries (tests/conftest.py). Each must be caught by a value outside its tolerance on
the faulted entry and nowhere else (verify_faults.assert_caught_only_on); a fault no value can catch
stands in SHORTFALLS.md under its id with the measured figure, and its test holds that figure (and asks
for the catch while no row lists it: verify_faults.listed_or_caught).

- max_capacitance (checks/resim_maxcap.py): the clean libraries pass on every output pin; doubled on
  one pin it misses by a value (twice the delay tables' largest load) on that pin alone; removed, it is
  a miss saying so.
- The setup and hold arcs written with the other CLK edge (faults_liberty.wrong_edge(constraints=True,
  clock_to_q=False)): verify re-finds each constraint at the edge the arc names.
- ensettle_meta_b_note naming the other D edge, ensettle_meta_a_note the other sign (the figures kept):
  verify re-simulates the edge or sign the note names.
- The po5 and po10 constraint tables exchanged between a kind's two libraries, and a file whose
  ensettle_pushout_pct names the other setting: verify re-finds each constraint at the file's percent,
  so either way a setting's tables meet the other setting's direct runs. The rows that must miss are
  the points where the two settings differ by more than CONSTRAINT_TOL against the direct run.

New ngspice work, measured on an empty run folder (ngspice CPU of the runs, development machine): the
max_capacitance corner, 3 runs per netlist kind in the session's own verify of every library (46.08 fF:
2.9 CPU-s pex, 1.8 cdl), 3 more per kind for the doubled figure (92.16 fF: 4.8 and 2.7 CPU-s); the
constraint arcs at the other edge, 12 searches per kind whose ends move out to the return edge (215 new
runs, 246 CPU-s pex; 215 runs, 141 CPU-s cdl);
the other sign's Method A check, 5 runs per kind (4.0 and 3.0 CPU-s: its Vmeta bisection is the clean
check's own runs); the other D edge's Method B check nothing new (the session's agreement step checks
both D edges in the same deck). The exchanged tables and the pushout labels reuse the session's runs.
About 410 CPU-s in all, 3.5 min on CI's 2 cores. Each test prints what it cost (verify's cpu_s: the runs it
made, a cached run costs none).
"""
from __future__ import annotations

import re

import pandas as pd
import pytest

from ensettle import config
from ensettle.cells import FLOPS
from ensettle.checks import faults_cap
from ensettle.checks import faults_liberty as faults
from ensettle.checks.interp import lookup_by_variable
from ensettle.checks.resim_maxcap import DELAY_ENTRIES, delay_arc, load_bound_f
from ensettle.checks.verify import CONSTRAINT_ENTRIES, VerifyReport, gate, verify_library
from ensettle.liberty.read import read_library, read_text
from ensettle.liberty.write import write_library

from limits import FORMULA_REL, WRONG_EDGE_CONSTRAINT_TIMES, check_margins, check_missed_by, check_rel_close
from verify_faults import (ROW_KEY, assert_caught_only_on, at_max_cap, keeper_arc, listed_or_caught, meta_arc,
                           misses_text, rename_arcs, split_absent)

KEYS = [(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS]
IDS = ["_".join(k) for k in KEYS]
# one library per netlist kind where a fault needs new runs (CI's time: README "CI sample")
PO10 = [k for k in KEYS if k[1] == "po10"]
PO10_IDS = ["_".join(k) for k in PO10]
FLOP = {k: next(c for c in cells if c in FLOPS) for k, cells in config.CI_SAMPLE.items()}
OTHER_PO = {"po10": "po5", "po5": "po10"}


@pytest.fixture(scope="module")
def reports(candidate_libs, runs_root) -> dict[tuple[str, str], VerifyReport]:
    return {key: verify_library(candidate_libs[key], runs_root) for key in KEYS}


def _cost(what: str, rep: VerifyReport) -> None:
    print(f"cost {what}: {rep.runs} runs ({rep.cached_runs} cached), {rep.cpu_s:.1f} CPU-s")


def _verify(lib, runs_root, tmp_path, name: str) -> VerifyReport:
    rep = verify_library(write_library(lib, tmp_path / f"{name}.lib"), runs_root)
    _cost(name, rep)
    return rep


def _outputs(lib):
    """(cell, output pin, verify's max_capacitance arc name) of every output pin with a delay arc."""
    for c in lib.cells:
        for p in c.pins:
            if p.direction == "output":
                a = delay_arc(p)
                yield c, p, at_max_cap(f"{a.related_pin}->{p.name} {a.timing_type}")


# -- max_capacitance ----------------------------------------------------------------------------
def _shipped_max_transition_s(kit) -> float:
    """default_max_transition of the kit's shipped SEQ header, in seconds."""
    path = kit.shipped_liberty(config.TT.liberty_seq)
    from ensettle.kit import read_liberty_header

    m = re.search(r"^\s*default_max_transition\s*:\s*([0-9.eE+-]+)\s*;", read_text(path), re.M)
    assert m, f"{path}: no default_max_transition"
    return float(m.group(1)) * read_liberty_header(path).time_unit_s


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_max_capacitance_of_every_output_passes_on_the_clean_library(candidate_libs, reports, kit, key):
    """Every output pin: max_capacitance within its delay tables' largest load (46.08 fF, the last index)
    and the four tables at (320 ps, max_capacitance) within DELAY_TOL of the direct runs, by a value.
    Not gated, printed: the direct run's transitions there against the kit's default_max_transition;
    resim_maxcap's docstring says why (the kit's max_capacitance lets QN and Y rise slower than 320 ps,
    as measured here: the assertion holds that reason)."""
    lib = read_library(candidate_libs[key])
    t = reports[key].table
    limit = _shipped_max_transition_s(kit)
    for cell, pin, arc in _outputs(lib):
        rows = t[(t["cell"] == cell.name) & (t["arc"] == arc)].set_index("entry")
        assert sorted(rows.index) == sorted(("max_capacitance",) + DELAY_ENTRIES), rows.index
        assert rows["passed"].all() and (rows["failure"] == "").all(), misses_text(reports[key])
        bound = rows.loc["max_capacitance"]
        assert bound["liberty"] == pin.max_capacitance_f == load_bound_f(delay_arc(pin)) == bound["simulated"]
        corner = rows.loc[list(DELAY_ENTRIES)]
        check_margins(corner["margin"], labels=list(corner.index), where=f"{key} {cell.name} {arc}")
        assert not corner["extrapolated"].any()
        for entry, r in corner.iterrows():
            print(f"{key} {cell.name} {arc} {entry} at {r['point']}: lib {r['liberty'] * 1e12:.3f} ps, direct "
                  f"{r['simulated'] * 1e12:.3f} ps, margin {r['margin']:.3f}")
        rise = corner.loc["rise_transition", "simulated"]
        print(f"{key} {cell.name}: rise_transition at max_capacitance {rise * 1e12:.1f} ps against the kit's "
              f"default_max_transition {limit * 1e12:g} ps (not a gate)")
        assert rise > limit


@pytest.mark.parametrize("key", PO10, ids=PO10_IDS)
def test_max_capacitance_doubled_is_caught_on_that_pin_alone(candidate_libs, reports, runs_root, tmp_path, key):
    """max_capacitance x2 on each output pin in turn (92.16 fF): that pin's max_capacitance row misses by a
    value (46.08 fF past the tables' largest load, limit their print rounding); its corner rows re-simulate
    at 92.16 fF against the tables' extrapolation (measured: within DELAY_TOL, margins up to 0.68 on INVx1's
    transitions), and may move; nothing else does."""
    lib = read_library(candidate_libs[key])
    for cell, pin, arc in _outputs(lib):
        rep = _verify(faults_cap.scale_max_capacitance(lib, cell.name, pin.name, 2.0), runs_root, tmp_path,
                      f"maxcap_x2_{cell.name}")
        allowed = {(cell.name, arc, e) for e in ("max_capacitance",) + DELAY_ENTRIES}
        new = assert_caught_only_on(rep, reports[key], allowed, {(cell.name, arc, "max_capacitance")})
        r = new.set_index("entry").loc["max_capacitance"]
        print(f"caught {key} {cell.name}: max_capacitance {r['liberty_fault'] * 1e15:.2f} fF against the tables' "
              f"{r['simulated_fault'] * 1e15:.2f} fF")
        check_rel_close(r["error_fault"], pin.max_capacitance_f, FORMULA_REL, "max_capacitance error",
                        where=f"{key} {cell.name}")


def test_max_capacitance_removed_is_a_miss_saying_so(candidate_libs, reports, runs_root, tmp_path):
    """No max_capacitance on INVx1's Y: one row, a miss "max_capacitance absent from the library", no run
    and no corner rows for it, everything else as in the clean library."""
    key = PO10[0]
    lib = read_library(candidate_libs[key])
    cell, pin, arc = next(o for o in _outputs(lib) if o[0].name not in FLOPS)
    rep = _verify(faults_cap.scale_max_capacitance(lib, cell.name, pin.name, None), runs_root, tmp_path, "maxcap_gone")
    mine = rep.table[(rep.table["cell"] == cell.name) & (rep.table["arc"] == arc)]
    assert len(mine) == 1 and mine.iloc[0]["entry"] == "max_capacitance" and not mine.iloc[0]["passed"]
    assert mine.iloc[0]["detail"] == "max_capacitance absent from the library"
    clean = reports[key].table
    clean = clean[~((clean["cell"] == cell.name) & (clean["arc"] == arc))]
    rest = rep.table.drop(mine.index)
    both = clean.merge(rest, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(clean) == len(rest) and (both["passed_clean"] == both["passed_fault"]).all()


# -- the constraint arcs at the other CLK edge --------------------------------------------------------
def _constraint_arcs(dff: str) -> dict[str, str]:
    """{timing_type: verify's arc name} of the flop's setup and hold groups."""
    d = FLOPS[dff]
    return {t: f"{d.clock}->{d.data} {t}" for t in (d.setup_timing_type, d.hold_timing_type)}


@pytest.mark.parametrize("key", PO10, ids=PO10_IDS)
def test_constraint_arcs_at_the_other_clock_edge_are_caught_by_value(candidate_libs, reports, runs_root, tmp_path,
                                                                     key):
    """setup_/hold_rising written where _falling belongs (or the reverse), tables untouched, the clock-to-Q
    arc left as it is. verify re-finds each constraint at the edge the arc names, where the flop does not
    sample: it samples at the deck's return edge, HIGH_S later, so every constraint moves by about that
    (measured at D 226 / CLK 7.1 ps: -110 to -123 ps setup, +116 to +130 ps hold, limit 2 ps). With a fast
    D ramp the search's first bracket does not reach the return edge (setup captures at both ends, hold at
    neither); the end that fails its sign moves outward (resim_constraint.WIDEN_MAX_STEPS) until it
    brackets, so every one of the 12 rows on each kind is a value more than 50 limits off; the true arcs
    are reported absent; nothing else moves."""
    kind = key[0]
    dff = FLOP[kind]
    lib = read_library(candidate_libs[key])
    rep = _verify(faults.wrong_edge(lib, dff, constraints=True, clock_to_q=False), runs_root, tmp_path, "con_edge")
    arcs = _constraint_arcs(dff)
    renamed = [(dff, f"{FLOPS[dff].clock}->{FLOPS[dff].data} {faults.OTHER_EDGE[t]}", a) for t, a in arcs.items()]
    absent = {(dff, t, e) for t in arcs for e in CONSTRAINT_ENTRIES}
    fault = split_absent(rep, renamed, absent)
    clean = reports[key].table
    both = clean.merge(fault, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(clean) == len(fault)
    on = (both["cell"] == dff) & both["arc"].isin(arcs.values())
    con, rest = both[on & both["passed_clean"]], both[~on]
    assert len(con) == on.sum() == 2 * 2 * 3, misses_text(reports[key])  # every row passed clean
    assert (rest["passed_clean"] == rest["passed_fault"]).all(), misses_text(rep)
    by_value = con[(con["failure_fault"] == "") & ~con["passed_fault"]]
    failed = con[con["failure_fault"] != ""]
    for _, r in con.iterrows():
        what = (f"{r['simulated_fault'] * 1e12:+.1f} ps against {r['liberty_fault'] * 1e12:+.2f} ps"
                if r["failure_fault"] == "" else f"[{r['failure_fault']}] {r['detail_fault']}")
        print(f"{key} {r['arc']} {r['entry']} at {r['point']}: {what}")
    assert set(zip(by_value["arc"], by_value["entry"])) == {(a, e) for a in arcs.values() for e in CONSTRAINT_ENTRIES}
    print(f"{key}: smallest margin {by_value['margin_fault'].min():.4g} of {len(by_value)} rows")
    check_missed_by(by_value["error_fault"], by_value["limit_fault"], WRONG_EDGE_CONSTRAINT_TIMES,
                    labels=list(zip(by_value["arc"], by_value["entry"], by_value["point"])))
    assert failed.empty and len(by_value) == len(con), misses_text(rep)


# -- metastability notes naming the other D edge or sign ----------------------------------------------
def _note_swap(lib, clean: VerifyReport, rep: VerifyReport, dff: str, entries: tuple[str, ...], right: str,
               wrong: str) -> tuple[pd.DataFrame, set]:
    """The swapped note's rows against the clean ones (renamed back), and the (cell, arc, entry) rows that
    passed clean and miss now by a value."""
    fault = rename_arcs(rep.table, (dff, wrong, right))
    both = clean.table.merge(fault, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(clean.table) == len(fault)
    rows = both[(both["cell"] == dff) & (both["arc"] == right) & both["entry"].isin(entries)]
    assert len(rows) == len(entries) and (rows["failure_fault"] == "").all(), misses_text(rep)
    for _, r in rows.iterrows():
        print(f"{dff} {wrong} (written for {right}) {r['entry']}: lib {r['liberty_fault']:.6g}, direct "
              f"{r['simulated_fault']:.6g} (clean: {r['simulated_clean']:.6g}), margin {r['margin_fault']:.3f}")
    caught = rows[rows["passed_clean"] & ~rows["passed_fault"]]
    return rows.set_index("entry"), set(zip(caught["cell"], caught["arc"], caught["entry"]))


OTHER_ARC = {"metastability D rise": "metastability D fall", "metastability D fall": "metastability D rise",
             "keeper sign up": "keeper sign down", "keeper sign down": "keeper sign up"}


@pytest.mark.parametrize("which", ["tau_b_edge", "tau_a_sign"])
@pytest.mark.parametrize("key", PO10, ids=PO10_IDS)
def test_metastability_note_naming_the_other_edge_or_sign(candidate_libs, reports, runs_root, tmp_path, key,
                                                          which):
    """ensettle_meta_b_note naming the other D edge (ensettle_tau_b / ensettle_t0_b kept), or
    ensettle_meta_a_note the other sign (ensettle_tau_a kept): verify checks the figures against the
    direct runs of the edge or sign the note names. Measured: the two D edges' direct taus are 0.75 %
    apart on DFFHQNx1 pex (13.16 / 13.06 ps) and 1.8 % on DFFLQNx1 cdl (4.98 / 4.89 ps), inside TAU_TOL;
    the T0 window catches the cdl swap (a factor 8.6, limit 1.25) but not the pex one (1.15); the two
    signs' direct taus are 0.18 % apart on pex (13.79 / 13.77 ps) and 0.16 % on cdl (5.19 / 5.20 ps).
    Caught: by a value on those rows alone; not caught: the relative error of the tau row against the
    other edge's or sign's direct runs stands in SHORTFALLS.md (fault-tau-b-edge-swap-<kind>: 0.89 % pex;
    fault-tau-a-sign-swap-<kind>: 0.35 % pex, 0.27 % cdl)."""
    kind = key[0]
    dff = FLOP[kind]
    lib = read_library(candidate_libs[key])
    if which == "tau_b_edge":
        right, entries = meta_arc(lib, dff), ("ensettle_tau_b", "ensettle_t0_b")
        fault_lib = faults.swap_meta_edge(lib, dff)
    else:
        right, entries, fault_lib = keeper_arc(lib, dff), ("ensettle_tau_a",), faults.swap_tau_a_sign(lib, dff)
    rep = _verify(fault_lib, runs_root, tmp_path, which)
    rows, caught = _note_swap(lib, reports[key], rep, dff, entries, right, OTHER_ARC[right])
    assert rows["passed_clean"].all()
    tau = rows.loc[entries[0]]
    listed_or_caught(f"fault-{which.replace('_', '-')}-swap-{kind}", bool(caught),
                     abs(tau["error_fault"]) / tau["simulated_fault"], 5e-5,
                     f"{dff}'s {entries[0]} under the other {'D edge' if which == 'tau_b_edge' else 'sign'} ({kind})")
    allowed = {(dff, right, e) for e in entries}
    if caught:
        assert_caught_only_on(rep, reports[key], allowed, caught, renamed=(dff, OTHER_ARC[right], right))


# -- po5 and po10 ------------------------------------------------------------------------------------
def _pushout_misses(tables_lib, sims: VerifyReport, dff: str) -> tuple[set, pd.DataFrame]:
    """Which constraint rows of `dff` must miss when `tables_lib`'s tables meet the direct runs of `sims`
    (a report at the other pushout setting): (cell, arc, entry) with a point where the lookup misses
    CONSTRAINT_TOL against the direct run; and the differences, printed."""
    t = sims.table
    rows = t[(t["cell"] == dff) & t["entry"].isin(CONSTRAINT_ENTRIES) & (t["failure"] == "")]
    arcs = {a: tt for tt, a in _constraint_arcs(dff).items()}
    out = []
    for _, r in rows.iterrows():
        table = faults.find_arc(tables_lib, dff, FLOPS[dff].data, arcs[r["arc"]]).tables[r["entry"]]
        at = dict(zip(table.variables, (r["index_1"], r["index_2"])))
        looked = lookup_by_variable(table, at)
        out.append({"arc": r["arc"], "entry": r["entry"], "point": r["point"], "other_tables": looked,
                    "direct": r["simulated"], "error": looked - r["simulated"],
                    "misses": not gate(r["entry"], looked, r["simulated"])})
    diff = pd.DataFrame(out)
    print(diff.to_string())
    return {(dff, a, e) for a, e, m in zip(diff["arc"], diff["entry"], diff["misses"]) if m}, diff


@pytest.mark.parametrize("fault", ["tables_exchanged", "pct_relabelled"])
@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_the_other_pushout_setting_is_caught_by_value(candidate_libs, reports, runs_root, tmp_path, key, fault):
    """tables_exchanged: the library `key` holding the other setting's setup and hold tables of its flop;
    pct_relabelled: the other setting's file with its ensettle_pushout_pct changed to this setting's. Either
    way one setting's tables meet the direct runs at `key`'s percent (the session's runs). Every table
    whose two settings differ past CONSTRAINT_TOL against the direct run at a verify point misses there by
    a value (measured, at D 226 / CLK 7.1 ps or 7.1 / 28 ps or 57 / 113 ps: 3 of the 4 tables of DFFHQNx1
    pex, up to 7.5 ps apart; DFFLQNx1 cdl's setup_falling rise_constraint, 6.7 and 18 ps apart), at least
    one table per kind; the others agree within the tolerance at every point, where the settings cannot be
    told apart (DFFLQNx1 cdl: its other three tables within 1.8 ps), and must pass; nothing else moves."""
    kind, po = key
    other = (kind, OTHER_PO[po])
    dff = FLOP[kind]
    if fault == "tables_exchanged":
        tables = read_library(candidate_libs[other])
        faulted = _verify(faults.exchange_constraints(read_library(candidate_libs[key]), tables, dff), runs_root,
                          tmp_path, f"{po}_with_{other[1]}_tables")
        clean = reports[key]
    else:
        tables = read_library(candidate_libs[other])
        path = tmp_path / f"{other[1]}_labelled_{po}.lib"
        path.write_text(faults.wrong_pushout_pct(read_text(candidate_libs[other]), 100 * config.PUSHOUT_SETTINGS[po]))
        faulted = verify_library(path, runs_root)
        _cost(path.stem, faulted)
        clean = reports[other]
    assert faulted.pushout_pct == pytest.approx(100 * config.PUSHOUT_SETTINGS[po])
    required, diff = _pushout_misses(tables, reports[key], dff)
    assert required, "the two settings' tables agree within CONSTRAINT_TOL at every verify point"
    allowed = {(dff, a, e) for a in _constraint_arcs(dff).values() for e in CONSTRAINT_ENTRIES}
    new = assert_caught_only_on(faulted, clean, allowed, required)
    caught = set(zip(new["cell"], new["arc"], new["entry"]))
    assert caught == required, (caught, required)
    f = faulted.table
    con = f[(f["cell"] == dff) & f["entry"].isin(CONSTRAINT_ENTRIES)]
    assert (con["failure"] == "").all() and len(con) == len(diff)
    assert list(~con["passed"]) == list(diff["misses"]), misses_text(faulted)  # row for row, as predicted

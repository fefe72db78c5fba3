"""What the session's characterization measured (ngspice runs afresh in the pipeline fixture)."""
import json
from pathlib import Path

import pandas as pd
import pytest

from ensettle import config
from ensettle.cells import FLOPS
from ensettle.checks.compare import clk_to_q_figure
from ensettle.liberty.read import read_library
from ensettle.shortfalls import read_shortfalls
from ensettle.sta import sta_read_check
from limits import (LIBERTY_ROUNDING_S, PIN_CAP_KIT_REL, READ_BACK_REL, check_parasitics_slow,
                    check_po5_not_below_po10, check_rel_close, check_table_grows, check_tau_in_ps)

ROOT = Path(__file__).resolve().parents[2]
DFF, INV = "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
# the session's flops, each on the netlist kind CI characterizes it on (config.CI_SAMPLE)
FLOP_KINDS = [(c, k) for k, cells in config.CI_SAMPLE.items() for c in cells if c in FLOPS]
FLOP_KIND_IDS = [f"{c.split('_')[0]}-{k}" for c, k in FLOP_KINDS]
# the cells CI characterizes on both netlist kinds
BOTH_KINDS = [c for c in config.CI_SAMPLE[config.NETLIST_KINDS[0]]
              if all(c in config.CI_SAMPLE[k] for k in config.NETLIST_KINDS)]


def _flops(kind: str) -> list[str]:
    return [c for c in config.CI_SAMPLE[kind] if c in FLOPS]


def _results(out: Path, kind: str) -> dict:
    return json.loads((out / "results" / f"{kind}.json").read_text())


def _arc(lib, cell, pin, timing_type):
    c = next(c for c in lib.cells if c.name == cell)
    p = next(p for p in c.pins if p.name == pin)
    return next(a for a in p.timings if a.timing_type == timing_type)


def test_sta_reads_every_written_liberty_silently(characterized_libs):
    report = sta_read_check(list(characterized_libs.values()))
    assert "warning" not in report.output.lower() and "error" not in report.output.lower()


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_every_search_held_one_timestep_and_resolved(pipeline_out, kind):
    out, _ = pipeline_out
    data = _results(out, kind)
    cons = data["constraints"]
    # setup/hold x rise/fall per flop, each table at least the kit's 7x7 (plus the CLK columns its
    # refinement added), both pushout settings from each curve
    tables = data["constraint_tables"]
    assert len(tables) == 2 * 2 * len(_flops(kind))
    assert all(len(t["curves"]) >= 49 and len(t["curves"]) % 7 == 0 for t in tables)
    assert len(cons) == 2 * sum(len(t["curves"]) for t in tables)
    for c in cons:
        s = c["search"]
        assert {p["tmax_s"] for p in s["probes"]} == {s["tmax_s"]} == {config.TMAX_S}
        assert s["stop_reason"] == "resolution"
        assert abs(s["pass_x_s"] - s["fail_x_s"]) <= config.SEARCH_RESOLUTION_S
        assert c["value_s"] == s["pass_x_s"]
        target = (1 + c["pushout"]) * c["ref_c2q_s"]
        passing = [p for p in s["probes"] if p["passed"]]
        assert all(p["value_s"] is not None and p["value_s"] <= target for p in passing)
        assert all(p["value_s"] is None or p["value_s"] > target for p in s["probes"] if not p["passed"])
        # the outermost crossing: no failing probe outside the written value
        assert all(p["x_s"] < c["value_s"] for p in s["probes"] if not p["passed"])


@pytest.mark.parametrize("cell,kind", FLOP_KINDS, ids=FLOP_KIND_IDS)
def test_po5_constraints_are_no_smaller_than_po10(candidate_libs, cell, kind):
    """A stricter pushout can only ask for more setup and more hold (catches min for max)."""
    po10, po5 = read_library(candidate_libs[(kind, "po10")]), read_library(candidate_libs[(kind, "po5")])
    desc = FLOPS[cell]
    for ttype in (desc.setup_timing_type, desc.hold_timing_type):
        for name in ("rise_constraint", "fall_constraint"):
            a = _arc(po10, cell, desc.data, ttype).tables[name].values
            b = _arc(po5, cell, desc.data, ttype).tables[name].values
            check_po5_not_below_po10(b, a, rounding_s=LIBERTY_ROUNDING_S, where=f"{cell} {kind} {ttype} {name}")


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_delay_tables_grow_with_load_and_slew(candidate_libs, kind):
    lib = read_library(candidate_libs[(kind, "po10")])
    arcs = [(c, FLOPS[c].out, FLOPS[c].delay_timing_type) for c in _flops(kind)] + [(INV, "Y", "combinational")]
    for cell, pin, ttype in arcs:
        arc = _arc(lib, cell, pin, ttype)
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            # more load, slower (axis 1); a delay also grows with a slower input (axis 0)
            axes = (1, 0) if name.startswith("cell_") else (1,)
            check_table_grows(arc.tables[name].values, axes, where=f"{cell} {kind} {name}")


def test_parasitics_slow_the_inverter(candidate_libs):
    """The extracted netlist's wiring slows the same cell at every point of its delay tables. INVx1 is
    the one cell CI runs on both kinds (config.CI_SAMPLE): pex / cdl 1.005-1.24, median 1.035, measured
    by the main job (one stage, little wiring). The flops' own ratio (1.15-2.2, median 1.6-1.8 on each
    flop, main job; checked > 1.1 at every point and median > 1.3 while CI ran a flop on both kinds) is
    the main job's alone: no flop runs on both kinds in CI (README "CI sample")."""
    assert BOTH_KINDS == [INV]
    pex = _arc(read_library(candidate_libs[("pex", "po10")]), INV, "Y", "combinational")
    cdl = _arc(read_library(candidate_libs[("cdl", "po10")]), INV, "Y", "combinational")
    for name in ("cell_rise", "cell_fall"):
        check_parasitics_slow(pex.tables[name].values / cdl.tables[name].values, where=f"{INV} {name}")


@pytest.mark.parametrize("cell,kind", FLOP_KINDS, ids=FLOP_KIND_IDS)
def test_clock_to_q_against_shipped_tables(pipeline_out, characterized_libs, cell, kind):
    """Per flop: median |error| within 10 % (pex) / 25 % (cdl) over its 98 grid points, or the flop is
    not written in either library of that kind: the file names it (ensettle_cells_left_out) with the
    median measured now (its SHORTFALLS row: tests/sim/test_gate_session.py)."""
    out, _ = pipeline_out
    df = pd.read_csv(out / "results" / "shipped_compare.csv")
    fig = clk_to_q_figure(df, kind, cell)
    assert fig.points == 2 * len(config.DELAY_SLEW_GRID_S) * len(config.DELAY_LOAD_GRID_F)
    for po in config.PUSHOUT_SETTINGS:
        lib = read_library(characterized_libs[(kind, po)])
        if fig.passes:
            assert cell in {c.name for c in lib.cells}, (cell, kind, po, lib.cells_left_out.get(cell))
        else:
            assert cell not in {c.name for c in lib.cells}
            assert f"median {100 * fig.median_abs_rel:.1f} %" in lib.cells_left_out[cell], lib.cells_left_out


def test_pin_capacitance_of_the_extracted_netlist_is_near_the_kits(candidate_libs):
    """Not a gate of the brief: a sanity check that charge integration measures the same pin, within
    PIN_CAP_KIT_REL (5 %) of the kit's value (tests/limits.py: measured within 1.05 %)."""
    from ensettle.checks.compare import shipped_library
    from ensettle.kit import find_kit

    ours = read_library(candidate_libs[("pex", "po10")])
    for cell in config.CI_SAMPLE["pex"]:  # the kit's tables are the extracted netlist's
        theirs = shipped_library(find_kit(), cell)
        for pin in next(c for c in ours.cells if c.name == cell).pins:
            if pin.direction != "input":
                continue
            ref = next(p for p in theirs.cells[0].pins if p.name == pin.name).capacitance_f
            check_rel_close(pin.capacitance_f, ref, PIN_CAP_KIT_REL, "pin capacitance", where=f"{cell} {pin.name}")


@pytest.mark.parametrize("cell,kind", FLOP_KINDS, ids=FLOP_KIND_IDS)
def test_tau_and_t0_reach_the_liberty_as_declared_attributes(pipeline_out, candidate_libs, cell, kind):
    """Method B's worse edge, as measured, read back from both pushout CANDIDATE libraries by
    liberty-parser (the written ones hold it where it passed its gate: test_verify). An edge that gave
    no tau must be a SHORTFALLS row; the cell then carries the note and no tau."""
    out, _ = pipeline_out
    edges = _results(out, kind)["meta"][cell]["edges"]
    failed = {e: v["summary"]["failed"] for e, v in edges.items() if "failed" in v["summary"]}
    if failed:
        rows = read_shortfalls()
        for e in failed:
            assert f"method-b-{cell.split('_')[0]}-{kind}-{e}" in rows, (cell, kind, e, failed[e])
        for po in config.PUSHOUT_SETTINGS:
            c = next(c for c in read_library(candidate_libs[(kind, po)]).cells if c.name == cell)
            assert c.tau_s is None and c.t0_s is None and "no tau written" in c.meta_note
        return
    assert not any(k.startswith(f"method-b-{cell.split('_')[0]}-{kind}-") for k in read_shortfalls()), \
        "a listed Method B failure fits now: remove its SHORTFALLS row"
    worse = max(edges.values(), key=lambda e: e["summary"]["tau_ps"])["summary"]
    for po in config.PUSHOUT_SETTINGS:
        path = candidate_libs[(kind, po)]
        text = path.read_text()
        for name, group, typ in (("ensettle_tau_b", "cell", "float"), ("ensettle_t0_b", "cell", "float"),
                                 ("ensettle_meta_b_note", "cell", "string")):
            assert f"define ({name}, {group}, {typ});" in text
            assert text.index(f"define ({name},") < text.index(f"{name} :")
        c = next(c for c in read_library(path).cells if c.name == cell)
        check_rel_close(c.tau_s, worse["tau_ps"] * 1e-12, READ_BACK_REL, "tau read back", where=f"{cell} {po}")
        check_rel_close(c.t0_s, worse["t0_s"], READ_BACK_REL, "T0 read back", where=f"{cell} {po}")
        assert f"D {worse['d_edge']}" in c.meta_note and f"{kind} netlist" in c.meta_note
        check_tau_in_ps(c.tau_s, where=f"{cell} {po}")  # ps, not ns

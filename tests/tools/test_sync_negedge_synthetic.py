"""The downstream scripts on a library that holds both flops (synthetic values, tests/tools/conftest.py;
no session characterization): Yosys maps the negative-edge synchronizer tests/cases/sync2n.v onto
DFFLQNx1 and the positive-edge tests/cases/sync2.v onto DFFHQNx1 from one file; its equivalence proof
sees the clock edge; sync_mtbf.tcl launches a falling-edge path on CLK's fall and reads tau and T0 of
the cell the launching flop instantiates, never of the other flop in the file.

What a gated library declares absent ends each step with a definite answer, never a skip:
* a cell without tau: the path step is whole (path points, slack, t_res, the deck write_path_spice
  wrote, and ngspice runs that deck: one transient), and the MTBF step ends with StaNoTauError
  naming the cell's note;
* a flop whose setup timing group is left out: STA has no setup check on the path, and the script
  ends with StaNoSetupError naming the arc as the cell's ensettle_left_out does;
* a flop left out of the library (ensettle_cells_left_out): Yosys refuses to map the design that
  needs it.

Both synthetic flops have the same tables and differ in tau, T0 and edge only, so the two designs
must time alike (c2q, arrival, slack, t_res) and differ in tau, T0, MTBF and the launching edge.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import flop as catalog_flop
from ensettle.liberty.read import read_library
from ensettle.liberty.write import write_library
from ensettle.sta.mtbf import (SYNC_F_DATA_HZ, PathSpiceFiles, StaMtbf, StaMtbfError, StaNoSetupError,
                               StaNoTauError, StaPath, sta_mtbf)
from ensettle.sta.path_spice import check_path, exported_files, write_lib_subckts
from ensettle.yosys import YosysError, map_design, prove_equivalent
from limits import (FORMULA_REL, LN_MTBF_ABS, NEGEDGE_ABS_S, STA_PRINT_REL, check_close, check_increasing,
                    check_rel_close)

CASES = Path(__file__).resolve().parents[1] / "cases"
DFFH = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
# top -> (its flop, the other edge's flop, the clock edge it samples on)
DESIGNS = {"sync2": (DFFH, DFFL, "rise"), "sync2n": (DFFL, DFFH, "fall")}
SDC = CASES / "sync2_pex.sdc"  # the SDC names ports only (clk, d_async, q): it serves both tops here
NO_TAU_NOTE = "Method B, pex netlist: no tau written; D rise: synthetic floor"


def setup_unit(name: str) -> str:
    """The gate's unit for a catalog flop's setup timing group, e.g. "CLK->D setup_rising"."""
    f = catalog_flop(name)
    return f"{f.clock}->{f.data} {f.setup_timing_type}"


@pytest.fixture(scope="module")
def lib(synthetic_library, tmp_path_factory) -> Path:
    return write_library(synthetic_library("pex", "po10"), tmp_path_factory.mktemp("lib") / "both.lib")


@pytest.fixture(scope="module")
def mapped(lib, tmp_path_factory):
    out = tmp_path_factory.mktemp("mapped")
    return {top: map_design(CASES / f"{top}.v", lib, top, out / f"{top}.v", {flop: 2, INV: 2, other: 0})
            for top, (flop, other, _) in DESIGNS.items()}


@pytest.mark.parametrize("top", DESIGNS)
def test_each_design_maps_onto_its_edges_flop(mapped, top):
    flop, other, edge = DESIGNS[top]
    res = mapped[top]
    assert res.cells == {flop: 2, INV: 2} and other not in res.cells
    counted = "P 2 N 0" if edge == "rise" else "P 0 N 2"
    assert f"ensettle_map: flops by clock edge {counted}" in res.output
    assert "ensettle_map: equivalence proven" in res.output


@pytest.mark.parametrize("top", DESIGNS)
def test_the_proof_rejects_the_other_edges_flop(lib, mapped, tmp_path, top):
    """equiv_simple/equiv_induct step one clock cycle at a time: swapping the flop for the other edge's
    leaves them nothing to find. The per-edge flop count before them must."""
    flop, other, edge = DESIGNS[top]
    swapped = tmp_path / "swapped.v"
    swapped.write_text(mapped[top].netlist.read_text().replace(flop, other))
    with pytest.raises(YosysError) as err:
        prove_equivalent(CASES / f"{top}.v", lib, top, swapped)
    rtl, net = ("P 2 N 0", "P 0 N 2") if edge == "rise" else ("P 0 N 2", "P 2 N 0")
    assert any(f"flops by clock edge (P rising, N falling): RTL {rtl}, netlist {net}" in p
               for p in err.value.problems), err.value.problems


def test_a_zero_count_is_asserted(lib, tmp_path):
    with pytest.raises(YosysError) as err:
        map_design(CASES / "sync2n.v", lib, "sync2n", tmp_path / "n.v", {DFFL: 0})
    assert any("2 elements instead of the asserted 0: t:" + DFFL in p for p in err.value.problems)


@pytest.fixture(scope="module")
def sta_both(lib, mapped):
    return {top: sta_mtbf(lib, mapped[top].netlist, SDC, SYNC_F_DATA_HZ, top) for top in DESIGNS}


def test_the_negedge_path_launches_on_clk_fall(sta_both):
    pos, neg = sta_both["sync2"], sta_both["sync2n"]
    assert (pos.launch_edge, pos.capture_edge) == ("rise", "rise")
    assert (neg.launch_edge, neg.capture_edge) == ("fall", "fall")
    assert "(falling edge-triggered flip-flop clocked by clk)" in neg.checks
    assert "CLK v -> QN ^" in neg.dcalc and "CLK v -> QN v" in neg.dcalc and "CLK ^" not in neg.dcalc
    # the ideal clock falls half a period in: the launching edge's arrival, not CLK's rise at 0
    assert pos.clk_arrival_s == 0.0
    check_rel_close(neg.clk_arrival_s, neg.period_s / 2, FORMULA_REL, "CLK arrival")
    # same tables on both flops: the same path timing, measured from each design's own launching edge
    for attr in ("c2q_s", "arrival_s", "slack_s", "t_res_s", "clk_slew_s"):
        check_close(getattr(neg, attr), getattr(pos, attr), FORMULA_REL, NEGEDGE_ABS_S, attr)
    assert [p.edge for p in neg.points] == [p.edge for p in pos.points]
    check_increasing([0.0, neg.c2q_s, neg.arrival_s, neg.period_s / 2], ["0", "clock-to-Q", "arrival", "half period"])


@pytest.mark.parametrize("order", [(DFFH, DFFL, INV), (DFFL, DFFH, INV), (INV, DFFH, DFFL)],
                         ids=["H-first", "L-first", "INV-first"])
def test_tau_and_t0_are_the_instantiated_cells(synthetic_library, mapped, tmp_path, order):
    """Whichever flop comes first in the file, each design reads its own flop's tau and T0."""
    path = write_library(synthetic_library("pex", "po10", order=order), tmp_path / "ordered.lib")
    cells = {c.name: c for c in read_library(path).cells}
    assert cells[DFFH].tau_s != cells[DFFL].tau_s and cells[DFFH].t0_s != cells[DFFL].t0_s
    for top, (flop, _, _) in DESIGNS.items():
        s = sta_mtbf(path, mapped[top].netlist, SDC, SYNC_F_DATA_HZ, top)
        assert s.launch_cell == flop
        check_rel_close(s.tau_s, cells[flop].tau_s, STA_PRINT_REL, "tau", where=top)
        check_rel_close(s.t0_s, cells[flop].t0_s, STA_PRINT_REL, "T0", where=top)
        mtbf = math.exp(s.t_res_s / cells[flop].tau_s) / (cells[flop].t0_s * s.f_clk_hz * s.f_data_hz)
        check_close(s.ln_mtbf, math.log(mtbf), 0.0, LN_MTBF_ABS, "ln MTBF", where=top)


@pytest.fixture(scope="module")
def no_tau(synthetic_library, kit, mapped, tmp_path_factory):
    """sync2n on a library whose DFFLQNx1 carries no tau (a failed Method B leaves it so: no tau, no
    T0, the note), with write_path_spice asked for: (library path, the StaNoTauError)."""
    out = tmp_path_factory.mktemp("no_tau")
    meta = {DFFH: (3.2e-12, 1.5e-14, "synthetic"), DFFL: (None, None, NO_TAU_NOTE)}
    path = write_library(synthetic_library("pex", "po10", meta=meta), out / "no_tau.lib")
    subckts = write_lib_subckts(kit, "pex", [DFFH, DFFL, INV], out / "cells.sp")
    spice = PathSpiceFiles(out / "path" / "path.sp", subckts, kit.model(config.TT))
    with pytest.raises(StaNoTauError) as err:
        sta_mtbf(path, mapped["sync2n"].netlist, SDC, SYNC_F_DATA_HZ, "sync2n", spice)
    return path, err.value


def test_a_cell_without_tau_names_its_note_after_its_path(no_tau, sta_both, mapped):
    """The MTBF step on sync2n ends with StaNoTauError carrying the note; the path step before it is
    whole (the same timing as the DFFHQNx1 design: same tables); sync2 on the same file (DFFHQNx1 has
    its tau) is unaffected."""
    path, err = no_tau
    assert not re.search(r"cell \(DFFLQNx1_ASAP7_75t_R\) \{[^}]*ensettle_tau_b", path.read_text())
    assert (err.cell, err.note) == (DFFL, NO_TAU_NOTE)
    assert err.problems[0] == f'{DFFL} carries no tau: ensettle_meta_b_note "{NO_TAU_NOTE}"'
    assert "ensettle_mtbf: mtbf_s" not in err.output and "ensettle_mtbf: tau_s" not in err.output
    assert "ensettle_mtbf: path_done" in err.output
    s = err.path
    assert isinstance(s, StaPath) and not isinstance(s, StaMtbf)
    assert (s.launch_cell, s.capture_cell, s.launch_edge, s.capture_edge) == (DFFL, DFFL, "fall", "fall")
    assert [p.pin.split("/")[1] for p in s.points] == ["QN", "A", "Y", "D"]
    assert "CLK v -> QN ^" in s.dcalc and "slack (MET)" in s.checks
    neg = sta_both["sync2n"]
    for attr in ("c2q_s", "arrival_s", "slack_s", "t_res_s", "clk_arrival_s", "period_s"):
        assert getattr(s, attr) == getattr(neg, attr), attr
    assert s.wire_f == neg.wire_f and s.points == neg.points
    h = sta_mtbf(path, mapped["sync2"].netlist, SDC, SYNC_F_DATA_HZ, "sync2")
    assert h.launch_cell == DFFH
    check_rel_close(h.tau_s, 3.2e-12, STA_PRINT_REL, "tau")


def test_a_cell_without_tau_still_has_its_path_checked_by_ngspice(no_tau, tmp_path):
    """The path needs no tau: the deck write_path_spice wrote before the MTBF step ended is made
    runnable and ngspice measures the arrival at the capturing flop's D (one transient on the pex
    netlists). The tables are synthetic, so only that the check ran on STA's own arrival is asserted,
    not that it passes (the session's libraries assert that, tests/tools/test_downstream.py)."""
    _, err = no_tau
    deck, sub = exported_files(err.path.spice_file)
    assert deck.is_file() and sub.is_file()
    check, sim, runnable = check_path(make_context("pex", tmp_path), err.path)
    assert check.sta_arrival_s == err.path.arrival_s and check.sim_arrival_s == sim.arrival_s
    check_increasing([0.0, sim.c2q_s, sim.arrival_s], ["0", "ngspice clock-to-Q", "ngspice arrival"])
    assert math.isfinite(check.margin)
    assert f"x{err.path.capture} " in runnable.text and f"{err.path.launch_d_pin} 0 PWL(" in runnable.text


@pytest.mark.parametrize("top", DESIGNS)
def test_a_left_out_setup_arc_is_named_not_timed(synthetic_library, mapped, tmp_path, top):
    """The capturing flop's setup timing group left out (its ensettle_left_out unit): STA has no setup
    check on the path, so there is no slack and no t_res; the script names the missing arc, the same
    unit the library declares, and stops before any path value or MTBF."""
    flop, _, _ = DESIGNS[top]
    path = write_library(synthetic_library("pex", "po10", setup_out={flop: "synthetic miss"}), tmp_path / "ns.lib")
    declared = {c.name: c for c in read_library(path).cells}[flop].left_out
    assert list(declared) == [setup_unit(flop)] == [f"CLK->D setup_{'rising' if flop == DFFH else 'falling'}"]
    with pytest.raises(StaNoSetupError) as err:
        sta_mtbf(path, mapped[top].netlist, SDC, SYNC_F_DATA_HZ, top)
    assert (err.value.cell, err.value.arc) == (flop, setup_unit(flop))
    assert any(f"has no {setup_unit(flop)} arc in the Liberty file: STA has no setup check on "
               f"{err.value.instance}/D" in p for p in err.value.problems), err.value.problems
    assert "ensettle_mtbf: t_res_s" not in err.value.output and "ensettle_mtbf: path_done" not in err.value.output


@pytest.mark.parametrize("out", [(DFFH,), (DFFL,), (DFFH, DFFL)], ids=["H-out", "L-out", "both-out"])
def test_a_left_out_flop_is_refused_by_yosys(synthetic_library, tmp_path, out):
    """A flop the library leaves out (ensettle_cells_left_out names it) cannot carry a design: with no
    flop left, dfflibmap has nothing to map onto; with the other edge's flop left, Yosys maps onto it
    behind a clock inverter and the asserted count of the design's own flop fails. A design whose
    flop is still in the library maps as before."""
    path = write_library(synthetic_library("pex", "po10", cells_out={c: "synthetic miss" for c in out}),
                         tmp_path / "out.lib")
    lib = read_library(path)
    assert lib.cells_left_out == {c: "synthetic miss" for c in out}
    assert not set(out) & {c.name for c in lib.cells}
    for top, (flop, other, _) in DESIGNS.items():
        expect = {flop: 2, INV: 2, other: 0}
        if flop not in out:
            assert map_design(CASES / f"{top}.v", path, top, tmp_path / f"{top}.v", expect).cells == {flop: 2, INV: 2}
            continue
        with pytest.raises(YosysError) as err:
            map_design(CASES / f"{top}.v", path, top, tmp_path / f"{top}.v", expect)
        refusal = ("cannot be legalized: D flip-flops are not supported" if other in out
                   else f"selection contains 0 elements instead of the asserted 2: t:{flop}")
        assert any(refusal in p for p in err.value.problems), err.value.problems


def test_a_cell_without_tau_or_note_is_an_error_too(synthetic_library, mapped, tmp_path):
    meta = {DFFH: (3.2e-12, 1.5e-14, "synthetic"), DFFL: (None, None, None)}
    path = write_library(synthetic_library("pex", "po10", meta=meta), tmp_path / "bare.lib")
    with pytest.raises(StaMtbfError) as err:
        sta_mtbf(path, mapped["sync2n"].netlist, SDC, SYNC_F_DATA_HZ, "sync2n")
    assert not isinstance(err.value, StaNoTauError)
    assert any(f"cell {DFFL} has no ensettle_tau_b/ensettle_t0_b and no ensettle_meta_b_note" in p
               for p in err.value.problems)

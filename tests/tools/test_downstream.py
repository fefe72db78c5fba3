"""Downstream check (issue 2, part 6; issue 6, item 5) on the Liberty files this session's pipeline
wrote. Each file holds the session's cells (config.CI_SAMPLE_CELLS: DFFHQNx1 sampling on CLK rising,
DFFLQNx1 on CLK falling, INVx1) and serves both synchronizers:

* tests/cases/sync2.v (posedge) maps onto DFFHQNx1 and tests/cases/sync2n.v (negedge) onto
  DFFLQNx1, with the same file alone; each mapping asserts its flop twice, the two QN inverters as
  INVx1, the other edge's flop absent, nothing unmapped, and is proven equivalent to its RTL (the
  proof counts flops per clock edge first: its unrolled steps cannot see the edge).
* OpenSTA prints report_dcalc for the first flop and the flop-to-flop slack and turns it into t_res
  and MTBF (sync_mtbf.tcl), with the launching flop's own ensettle_tau_b/ensettle_t0_b; on sync2n the
  launching and capturing edges are CLK falls. A flop whose Method B recorded a failure carries no
  tau, only ensettle_meta_b_note: the MTBF step must then end with StaNoTauError naming that note.
* write_path_spice exports the path, the project makes it runnable and ngspice confirms STA's arrival
  within config.PATH_TOL; the MTBF window at STA's t_res is measured by direct runs
  (checks/verify_meta.check_window) and gated with config.TAU_TOL. The SDC of each design and kind
  (tests/cases/<top>_<kind>.sdc) puts t_res inside the offsets Method B fitted for its flop.

ngspice work: one path run per design and netlist kind, and the window checks (their dt_meta
bisection is shared by both pushout settings of a kind through the run cache; Method B's own runs come
from the pipeline's cache).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.kit import find_kit
from ensettle.liberty.model import Cell
from ensettle.liberty.read import read_library
from ensettle.sim.pool import pmap, workers
from ensettle.sta.mtbf import (SYNC_F_DATA_HZ, PathSpiceFiles, StaMtbf, StaMtbfError, StaNoTauError,
                               sta_mtbf)
from ensettle.sta.path_spice import (PathSpiceError, check_path, check_port_order, exported_files,
                                     lib_subckt_text, path_gate, write_lib_subckts)
from ensettle.yosys import YosysError, map_design, netlist_cells, prove_equivalent

CASES = Path(__file__).resolve().parents[1] / "cases"
DFFH = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"


@dataclass(frozen=True)
class Design:
    top: str
    flop: str  # the cell both flops map onto
    other: str  # the other edge's flop: in the same Liberty, never used by this design
    edge: str  # the CLK edge both flops sample on

    @property
    def rtl(self) -> Path:
        return CASES / f"{self.top}.v"

    def sdc(self, kind: str) -> Path:
        return CASES / f"{self.top}_{kind}.sdc"

    @property
    def expect(self) -> dict[str, int]:
        return {self.flop: 2, INV: 2, self.other: 0}


DESIGNS = {"sync2": Design("sync2", DFFH, DFFL, "rise"), "sync2n": Design("sync2n", DFFL, DFFH, "fall")}
KEYS = [(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS]
IDS = [f"{k}-{p}" for k, p in KEYS]
RUNS = [(top, k, p) for top in DESIGNS for k, p in KEYS]  # design x library
RUN_IDS = [f"{top}-{k}-{p}" for top, k, p in RUNS]


def cells_of(lib_path: Path) -> dict[str, Cell]:
    """The cells of a written Liberty file by name, as liberty-parser reads them."""
    return {c.name: c for c in read_library(lib_path).cells}


def sta_of(sta_results, top: str, kind: str, po: str) -> StaMtbf | None:
    """The design's STA result on one library, or None where the flop carries no tau: that must be
    Method B's recorded failure, listed in SHORTFALLS.md (test_sta_dcalc_slack_t_res_and_mtbf
    asserts the error itself); nothing downstream of the MTBF is checked there."""
    s = sta_results[(top, kind, po)]
    if isinstance(s, StaNoTauError):
        from ensettle.shortfalls import read_shortfalls

        assert "no tau written" in s.note, s.note
        prefix = f"method-b-{s.cell.split('_')[0]}-{kind}-"
        assert any(k.startswith(prefix) for k in read_shortfalls()), (prefix, s.note)
        return None
    return s


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_session_library_holds_both_flops_and_the_inverter(characterized_libs, key):
    cells = cells_of(characterized_libs[key])
    assert list(cells) == list(config.CI_SAMPLE_CELLS) == [DFFH, DFFL, INV]
    assert cells[DFFH].ff.clocked_on == "CLK" and cells[DFFL].ff.clocked_on == "!CLK"
    assert cells[INV].ff is None


@pytest.fixture(scope="module")
def mapped(characterized_libs, tmp_path_factory):
    out = tmp_path_factory.mktemp("mapped")
    results = {}
    for top, kind, po in RUNS:
        d = DESIGNS[top]
        results[(top, kind, po)] = map_design(d.rtl, characterized_libs[(kind, po)], top,
                                              out / f"{top}_{kind}_{po}.v", d.expect)
    return results


@pytest.fixture(scope="module")
def sta_results(characterized_libs, mapped, tmp_path_factory) -> dict[tuple[str, str, str], StaMtbf | StaNoTauError]:
    out = tmp_path_factory.mktemp("sta")
    kit = find_kit()
    results = {}
    for top, kind, po in RUNS:
        lib = characterized_libs[(kind, po)]
        subckts = write_lib_subckts(kit, kind, list(cells_of(lib)), out / f"cells_{kind}_{po}.sp")
        spice = PathSpiceFiles(out / f"{top}_{kind}_{po}" / "path.sp", subckts, kit.model(config.TT))
        try:
            results[(top, kind, po)] = sta_mtbf(lib, mapped[(top, kind, po)].netlist, DESIGNS[top].sdc(kind),
                                                SYNC_F_DATA_HZ, top, spice)
        except StaNoTauError as err:  # asserted against the library's note in the MTBF test
            results[(top, kind, po)] = err
    return results


# -- Yosys ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_yosys_maps_each_synchronizer_onto_its_edges_flop(mapped, characterized_libs, run):
    top, kind, po = run
    d = DESIGNS[top]
    res = mapped[run]
    assert res.equivalence_proven
    assert "ensettle_map: equivalence proven" in res.output
    # two flops of the design's edge; the QN -> Q inverters that dfflibmap asked for; no other flop
    assert res.cells == {d.flop: 2, INV: 2} and d.other not in res.cells
    assert netlist_cells(res.netlist) == res.cells and set(res.cells) <= set(cells_of(characterized_libs[(kind, po)]))
    counted = "P 2 N 0" if d.edge == "rise" else "P 0 N 2"
    assert f"ensettle_map: flops by clock edge {counted}" in res.output
    assert not re.search(r"\\\$|\$_", res.netlist.read_text())  # no internal cell left


@pytest.mark.parametrize("top", DESIGNS)
def test_equivalence_proof_rejects_a_wrong_netlist(mapped, characterized_libs, tmp_path, top):
    """One cycle too early (q after the first flop) and the other edge's flop, each refused."""
    d = DESIGNS[top]
    kind, po = KEYS[0]
    lib, good = characterized_libs[(kind, po)], mapped[(top, kind, po)].netlist
    text = good.read_text()
    one_stage = tmp_path / "one_stage.v"
    one_stage.write_text(text.replace("assign q = s2;", "assign q = s1;"))
    other_edge = tmp_path / "other_edge.v"
    other_edge.write_text(text.replace(d.flop, d.other))
    assert one_stage.read_text() != text and other_edge.read_text() != text
    prove_equivalent(d.rtl, lib, top, good)  # the written netlist proves
    with pytest.raises(YosysError) as err:
        prove_equivalent(d.rtl, lib, top, one_stage)
    assert any("unproven $equiv" in p for p in err.value.problems)
    with pytest.raises(YosysError) as err:
        prove_equivalent(d.rtl, lib, top, other_edge)
    assert any("flops by clock edge (P rising, N falling)" in p for p in err.value.problems)


@pytest.mark.parametrize("top", DESIGNS)
def test_flop_count_assertion_fails_on_a_wrong_count(characterized_libs, tmp_path, top):
    d = DESIGNS[top]
    lib = characterized_libs[KEYS[0]]
    with pytest.raises(YosysError) as err:
        map_design(d.rtl, lib, top, tmp_path / "three.v", {d.flop: 3})
    assert any("instead of the asserted 3" in p for p in err.value.problems)
    with pytest.raises(YosysError) as err:  # the design's own flop asserted absent
        map_design(d.rtl, lib, top, tmp_path / "none.v", {d.flop: 0})
    assert any(f"2 elements instead of the asserted 0: t:{d.flop}" in p for p in err.value.problems)


# -- OpenSTA --------------------------------------------------------------------------------------
def sdc_period_s(top: str, kind: str) -> float:
    m = re.search(r"create_clock\s+-name\s+clk\s+-period\s+([0-9.]+)\s", DESIGNS[top].sdc(kind).read_text())
    assert m, "no create_clock in the SDC"
    return float(m.group(1)) * 1e-12  # the SDC is in the Liberty's units: ps


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_sta_dcalc_slack_t_res_and_mtbf(sta_results, characterized_libs, run):
    top, kind, po = run
    d = DESIGNS[top]
    lib = read_library(characterized_libs[(kind, po)])
    cells = {c.name: c for c in lib.cells}
    cell = cells[d.flop]
    s = sta_results[run]
    if cell.tau_s is None:
        # Method B recorded a failure for this flop: no tau, no T0, the note; the MTBF step says so
        assert cell.t0_s is None and cell.meta_note and "no tau written" in cell.meta_note, cell.meta_note
        assert isinstance(s, StaNoTauError), s
        assert (s.cell, s.note) == (d.flop, cell.meta_note)
        assert s.problems[0] == f'{d.flop} carries no tau: ensettle_meta_b_note "{cell.meta_note}"'
        assert "ensettle_mtbf: mtbf_s" not in s.output
        return
    assert isinstance(s, StaMtbf), s
    arrow = "^" if d.edge == "rise" else "v"
    # report_dcalc of the first flop's clock-to-output arc, from this library, on the design's edge
    assert f"Library: {lib.name}" in s.dcalc and f"Cell: {d.flop}" in s.dcalc
    assert "Arc type: Reg Clk to Q" in s.dcalc
    assert f"CLK {arrow} -> QN ^" in s.dcalc and f"CLK {arrow} -> QN v" in s.dcalc
    assert "slack (MET)" in s.checks
    edge_word = {"rise": "rising", "fall": "falling"}[d.edge]
    assert f"Startpoint: {s.launch} ({edge_word} edge-triggered flip-flop clocked by clk)" in s.checks
    # the flop-to-flop path: first flop -> inverter -> second flop, launched and captured on the edge
    assert (s.launch_cell, s.capture_cell) == (d.flop, d.flop) and s.launch != s.capture
    assert (s.launch_edge, s.capture_edge) == (d.edge, d.edge)
    assert [p.pin.split("/")[1] for p in s.points] == ["QN", "A", "Y", "D"]
    assert s.points[-1].arrival_s == s.arrival_s and s.points[0].arrival_s == s.c2q_s
    # f_clk is the SDC's, f_data the stated one; a falling edge arrives half a period in
    assert s.period_s == pytest.approx(sdc_period_s(top, kind), rel=1e-9)
    assert s.f_clk_hz == pytest.approx(1 / s.period_s, rel=1e-9)
    assert s.f_data_hz == SYNC_F_DATA_HZ
    assert s.clk_slew_s == pytest.approx(20e-12, rel=1e-6)
    assert s.clk_arrival_s == pytest.approx(0.0 if d.edge == "rise" else s.period_s / 2, abs=1e-18)
    # t_res = slack + clock-to-Q; both positive and t_res inside the period
    assert 0 < s.c2q_s < s.arrival_s < s.period_s and s.slack_s > 0
    assert s.t_res_s == pytest.approx(s.slack_s + s.c2q_s, rel=1e-9)
    # tau and T0: the script's own reading of the Liberty text equals liberty-parser's for this
    # design's flop, not the other flop in the same file
    assert s.tau_s == pytest.approx(cell.tau_s, rel=1e-6) and s.t0_s == pytest.approx(cell.t0_s, rel=1e-6)
    other = cells[d.other]
    if other.tau_s is not None:  # the two flops' figures differ, so a reading of the wrong one shows
        assert other.tau_s != pytest.approx(cell.tau_s, rel=1e-6) or other.t0_s != pytest.approx(cell.t0_s, rel=1e-6)
    # MTBF recomputed here from read_library's tau and T0 equals the Tcl's
    mtbf = math.exp(s.t_res_s / cell.tau_s) / (cell.t0_s * s.f_clk_hz * s.f_data_hz)
    assert s.mtbf_s == pytest.approx(mtbf, rel=1e-6)
    assert s.ln_mtbf == pytest.approx(math.log(mtbf), abs=1e-6)


def test_sta_run_fails_without_a_declared_tau(characterized_libs, mapped, tmp_path):
    key = KEYS[0]
    assert cells_of(characterized_libs[key])[DFFH].tau_s is not None, f"{DFFH} carries no tau in {key}"
    bad = tmp_path / "no_tau.lib"
    bad.write_text(characterized_libs[key].read_text().replace("define (ensettle_tau_b, cell, float);", ""))
    with pytest.raises(StaMtbfError) as err:
        sta_mtbf(bad, mapped[("sync2", *key)].netlist, DESIGNS["sync2"].sdc(key[0]), SYNC_F_DATA_HZ, "sync2")
    assert any("does not declare ensettle_tau_b" in p for p in err.value.problems)


@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_both_pushout_settings_give_the_same_arrival(sta_results, top, kind):
    a, b = (sta_of(sta_results, top, kind, po) for po in config.PUSHOUT_SETTINGS)
    if a is None or b is None:  # no tau: asserted in sta_of against its SHORTFALLS row
        assert a is None and b is None
        return
    assert a.arrival_s == b.arrival_s and a.c2q_s == b.c2q_s  # same clock-to-Q and INV tables
    assert a.slack_s != b.slack_s  # the setup constraint differs between the two settings


# -- write_path_spice and ngspice ---------------------------------------------------------------------
@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_exported_deck_maps_each_kinds_port_order(sta_results, tmp_path, top, kind):
    s = sta_of(sta_results, top, kind, "po10")
    if s is None:  # no tau: no MTBF and no exported path (asserted in sta_of against its SHORTFALLS row)
        return
    deck, _ = exported_files(s.spice_file)
    text = deck.read_text()
    ctx = make_context(kind, tmp_path)
    subs = {c: ctx.subckt(c) for c in (s.launch_cell, INV)}
    checked = check_port_order(text, subs)
    assert f"x{s.launch}" in checked and len(checked) == 2
    assert re.search(rf"^x{re.escape(s.launch)}\s.*\s{DESIGNS[top].flop}\s*$", text, re.M)
    # a node order other than the subcircuit's is refused
    line = next(ln for ln in text.splitlines() if ln.startswith(f"x{s.launch} "))
    words = line.split()
    words[1], words[2] = words[2], words[1]
    with pytest.raises(PathSpiceError):
        check_port_order(text.replace(line, " ".join(words)), subs)


def test_lib_subckt_file_repeats_each_called_name(tmp_path):
    ctx = make_context("pex", tmp_path)
    text = lib_subckt_text([ctx.subckt(INV)])
    lines = text.splitlines()
    calls = [i for i, ln in enumerate(lines) if ln[:1] in "xX" and ln]
    assert calls and all(lines[i + 1] == f"* calls {lines[i].split()[-1]}" for i in calls)


@pytest.fixture(scope="module")
def path_checks(sta_results, runs_root):
    checks = {}
    for top in DESIGNS:
        for kind in config.NETLIST_KINDS:
            s = sta_results[(top, kind, "po10")]
            if isinstance(s, StaMtbf):
                checks[(top, kind)] = check_path(make_context(kind, runs_root), s)
    return checks


@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_ngspice_confirms_the_path_arrival(path_checks, sta_results, top, kind):
    s = sta_of(sta_results, top, kind, "po10")
    if s is None:  # no tau: asserted in sta_of against its SHORTFALLS row
        assert (top, kind) not in path_checks
        return
    check, sim, deck = path_checks[(top, kind)]
    assert check.sta_arrival_s == s.arrival_s and check.sim_arrival_s == sim.arrival_s
    assert check.passed, (f"{top} {kind}: STA {s.arrival_s * 1e12:.3f} ps, ngspice {sim.arrival_s * 1e12:.3f} ps, "
                          f"error {100 * check.error_rel:.2f} %")
    # the deck is the one write_path_spice wrote, made runnable: OSDI via the runner, .temp, stimulus
    assert f".temp {config.TT.temp_c:g}" in deck.text and ".options klu" in deck.text
    assert f"x{s.capture} " in deck.text and f"{s.launch_d_pin} 0 PWL(" in deck.text
    assert 0 < sim.c2q_s < sim.arrival_s
    # the launching CLK edge ngspice measured from is STA's: the source PWL starts low for a rising
    # launch, high for a falling one (the same timeline at the other level)
    clk_pwl = re.search(rf"^v\S*\s+{re.escape(deck.clk_node)}\s+0\s+PWL\(\s*(\S+)\s+(\S+)", deck.text, re.M)
    assert clk_pwl and float(clk_pwl.group(1)) == 0.0
    assert (float(clk_pwl.group(2)) > 0) == (DESIGNS[top].edge == "fall"), clk_pwl.group(0)


def test_path_gate_just_past_and_just_inside():
    sim = 100e-12
    eps = 1e-3
    lim = config.PATH_TOL.rel
    assert not path_gate(sim * (1 + lim * (1 + eps)), sim).passed
    assert not path_gate(sim * (1 - lim * (1 + eps)), sim).passed
    assert path_gate(sim * (1 + lim * (1 - eps)), sim).passed
    assert path_gate(sim * (1 - lim * (1 - eps)), sim).passed
    with pytest.raises(PathSpiceError):
        path_gate(100e-12, 0.0)


# -- the MTBF window at STA's t_res ----------------------------------------------------------------------
def _windows_of(args):
    """Both pushout settings of one design and kind, in turn: the second reuses the first's dt_meta
    runs. The edge checked is the fitted one whose tau the Liberty carries (Method B's worse edge)."""
    from ensettle.checks.verify_meta import check_window
    from ensettle.procedures.meta_cell import EdgeFailure, run_meta

    top, kind, runs_root, stas = args
    ctx = make_context(kind, runs_root)
    meta = run_meta(ctx, DESIGNS[top].flop, n_workers=1)  # the pipeline's runs, from the cache
    fitted = [e for e in meta.edges.values() if not isinstance(e, EdgeFailure)]
    out = {}
    for po, s in stas.items():
        edge = min(fitted, key=lambda e: abs(e.tau_s - s.tau_s))
        out[po] = (edge, check_window(ctx, s.launch_cell, edge, s.t_res_s, tau_s=s.tau_s, t0_s=s.t0_s))
    return (top, kind), out


@pytest.fixture(scope="module")
def windows(sta_results, runs_root):
    tasks = []
    for top in DESIGNS:
        for kind in config.NETLIST_KINDS:
            stas = {po: sta_results[(top, kind, po)] for po in config.PUSHOUT_SETTINGS}
            if all(isinstance(s, StaMtbf) for s in stas.values()):
                tasks.append((top, kind, runs_root, stas))
    done = dict(pmap(_windows_of, tasks, min(2, workers())))
    return {(top, kind, po): w for (top, kind), by_po in done.items() for po, w in by_po.items()}


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_window_at_sta_t_res(sta_results, windows, run):
    s = sta_of(sta_results, *run)
    if s is None:  # no tau: asserted in sta_of against its SHORTFALLS row
        assert run not in windows
        return
    edge, w = windows[run]
    assert edge.cell == s.launch_cell == DESIGNS[run[0]].flop
    assert s.tau_s == pytest.approx(edge.tau_s, rel=1e-4) and s.t0_s == pytest.approx(edge.t0_s, rel=1e-4)
    assert w.t_res_s == s.t_res_s and w.tau_s == s.tau_s
    assert w.passed, (f"{run}: window at t_res {s.t_res_s * 1e12:.2f} ps measured {w.half_window_measured_s:.3e} s, "
                      f"predicted {w.half_window_predicted_s:.3e} s; tau-equivalent "
                      f"{w.tau_equivalent_s * 1e12:.3f} ps vs tau {w.tau_s * 1e12:.3f} ps (margin {w.margin:.2f})")

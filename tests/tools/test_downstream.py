"""Downstream check (issue 2, part 6) on the Liberty files this session's pipeline wrote.

Yosys maps tests/cases/sync2.v with each Liberty alone (two flops, equivalence proven); OpenSTA
prints report_dcalc for the first flop and the flop-to-flop slack and turns it into t_res and MTBF
(sync_mtbf.tcl); write_path_spice exports the path, the project makes it runnable and ngspice
confirms STA's arrival within config.PATH_TOL; the MTBF window at STA's t_res is measured by direct
runs (checks/verify_meta.check_window) and gated with config.TAU_TOL.

ngspice work: one path run per netlist kind, and the window checks (their dt_meta bisection is
shared by both pushout settings of a kind through the run cache; Method B's own runs come from the
pipeline's cache).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.kit import find_kit
from ensettle.liberty.read import read_library
from ensettle.sim.pool import pmap, workers
from ensettle.sta.mtbf import SYNC_F_DATA_HZ, PathSpiceFiles, StaMtbf, StaMtbfError, sta_mtbf
from ensettle.sta.path_spice import (PathSpiceError, check_path, check_port_order, exported_files,
                                     lib_subckt_text, path_gate, write_lib_subckts)
from ensettle.yosys import YosysError, map_design, netlist_cells, prove_equivalent

CASES = Path(__file__).resolve().parents[1] / "cases"
RTL = CASES / "sync2.v"
TOP = "sync2"
KEYS = [(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS]
IDS = [f"{k}-{p}" for k, p in KEYS]


def sdc_for(kind: str) -> Path:
    return CASES / f"sync2_{kind}.sdc"


def cells_of(lib_path: Path) -> tuple[str, str, list[str]]:
    """(flop cell, inverter cell, all cells) of a written Liberty file."""
    lib = read_library(lib_path)
    flops = [c.name for c in lib.cells if c.ff is not None]
    invs = [c.name for c in lib.cells if c.ff is None]
    assert len(flops) == 1 and len(invs) == 1, (flops, invs)
    return flops[0], invs[0], [c.name for c in lib.cells]


@pytest.fixture(scope="module")
def mapped(characterized_libs, tmp_path_factory):
    out = tmp_path_factory.mktemp("mapped")
    results = {}
    for kind, po in KEYS:
        lib = characterized_libs[(kind, po)]
        flop, _, _ = cells_of(lib)
        results[(kind, po)] = map_design(RTL, lib, TOP, out / f"sync2_{kind}_{po}.v", {flop: 2})
    return results


@pytest.fixture(scope="module")
def sta_results(characterized_libs, mapped, tmp_path_factory) -> dict[tuple[str, str], StaMtbf]:
    out = tmp_path_factory.mktemp("sta")
    kit = find_kit()
    results = {}
    for kind, po in KEYS:
        lib = characterized_libs[(kind, po)]
        _, _, cells = cells_of(lib)
        subckts = write_lib_subckts(kit, kind, cells, out / f"cells_{kind}_{po}.sp")
        spice = PathSpiceFiles(out / f"{kind}_{po}" / "path.sp", subckts, kit.model(config.TT))
        results[(kind, po)] = sta_mtbf(lib, mapped[(kind, po)].netlist, sdc_for(kind), SYNC_F_DATA_HZ,
                                       TOP, spice)
    return results


# -- Yosys ----------------------------------------------------------------------------------------
@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_yosys_maps_sync2_with_the_liberty_alone(mapped, characterized_libs, key):
    lib = characterized_libs[key]
    flop, inv, cells = cells_of(lib)
    res = mapped[key]
    assert res.equivalence_proven
    assert "ensettle_map: equivalence proven" in res.output
    assert res.cells == {flop: 2, inv: 2}  # two flops; QN -> Q inverters that dfflibmap asked for
    assert netlist_cells(res.netlist) == res.cells and set(res.cells) <= set(cells)
    assert not re.search(r"\\\$|\$_", res.netlist.read_text())  # no internal cell left


def test_equivalence_proof_rejects_a_wrong_netlist(mapped, characterized_libs, tmp_path):
    key = KEYS[0]
    lib, good = characterized_libs[key], mapped[key].netlist
    text = good.read_text()
    one_stage = tmp_path / "one_stage.v"  # q taken after the first flop: one cycle too early
    one_stage.write_text(text.replace("assign q = s2;", "assign q = s1;"))
    assert one_stage.read_text() != text
    prove_equivalent(RTL, lib, TOP, good)  # the written netlist proves
    with pytest.raises(YosysError) as err:
        prove_equivalent(RTL, lib, TOP, one_stage)
    assert any("unproven $equiv" in p for p in err.value.problems)


def test_flop_count_assertion_fails_on_a_wrong_count(characterized_libs, tmp_path):
    lib = characterized_libs[KEYS[0]]
    flop, _, _ = cells_of(lib)
    with pytest.raises(YosysError) as err:
        map_design(RTL, lib, TOP, tmp_path / "three.v", {flop: 3})
    assert any("instead of the asserted 3" in p for p in err.value.problems)


# -- OpenSTA --------------------------------------------------------------------------------------
def sdc_period_s(kind: str) -> float:
    m = re.search(r"create_clock\s+-name\s+clk\s+-period\s+([0-9.]+)\s", sdc_for(kind).read_text())
    assert m, "no create_clock in the SDC"
    return float(m.group(1)) * 1e-12  # the SDC is in the Liberty's units: ps


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_sta_dcalc_slack_t_res_and_mtbf(sta_results, characterized_libs, key):
    s = sta_results[key]
    lib = read_library(characterized_libs[key])
    flop, inv, _ = cells_of(characterized_libs[key])
    cell = next(c for c in lib.cells if c.name == flop)
    # report_dcalc of the first flop's clock-to-output arc, from this library
    assert f"Library: {lib.name}" in s.dcalc and f"Cell: {flop}" in s.dcalc
    assert "Arc type: Reg Clk to Q" in s.dcalc and "CLK ^ -> QN ^" in s.dcalc and "CLK ^ -> QN v" in s.dcalc
    assert "slack (MET)" in s.checks
    # the flop-to-flop path: first flop -> inverter -> second flop
    assert (s.launch_cell, s.capture_cell) == (flop, flop) and s.launch != s.capture
    assert [p.pin.split("/")[1] for p in s.points] == ["QN", "A", "Y", "D"]
    assert s.points[-1].arrival_s == s.arrival_s and s.points[0].arrival_s == s.c2q_s
    # f_clk is the SDC's, f_data the stated one
    assert s.period_s == pytest.approx(sdc_period_s(key[0]), rel=1e-9)
    assert s.f_clk_hz == pytest.approx(1 / s.period_s, rel=1e-9)
    assert s.f_data_hz == SYNC_F_DATA_HZ
    assert s.clk_slew_s == pytest.approx(20e-12, rel=1e-6)
    # t_res = slack + clock-to-Q; both positive and t_res inside the period
    assert 0 < s.c2q_s < s.arrival_s < s.period_s and s.slack_s > 0
    assert s.t_res_s == pytest.approx(s.slack_s + s.c2q_s, rel=1e-9)
    # tau and T0: the script's own reading of the Liberty text equals liberty-parser's
    assert s.tau_s == pytest.approx(cell.tau_s, rel=1e-6) and s.t0_s == pytest.approx(cell.t0_s, rel=1e-6)
    # MTBF recomputed here from read_library's tau and T0 equals the Tcl's
    mtbf = math.exp(s.t_res_s / cell.tau_s) / (cell.t0_s * s.f_clk_hz * s.f_data_hz)
    assert s.mtbf_s == pytest.approx(mtbf, rel=1e-6)
    assert s.ln_mtbf == pytest.approx(math.log(mtbf), abs=1e-6)


def test_sta_run_fails_without_a_declared_tau(characterized_libs, mapped, tmp_path):
    key = KEYS[0]
    bad = tmp_path / "no_tau.lib"
    bad.write_text(characterized_libs[key].read_text().replace("define (ensettle_tau_b, cell, float);", ""))
    with pytest.raises(StaMtbfError) as err:
        sta_mtbf(bad, mapped[key].netlist, sdc_for(key[0]), SYNC_F_DATA_HZ, TOP)
    assert any("does not declare ensettle_tau_b" in p for p in err.value.problems)


def test_both_pushout_settings_give_the_same_arrival(sta_results):
    for kind in config.NETLIST_KINDS:
        a, b = (sta_results[(kind, po)] for po in config.PUSHOUT_SETTINGS)
        assert a.arrival_s == b.arrival_s and a.c2q_s == b.c2q_s  # same clock-to-Q and INV tables
        assert a.slack_s != b.slack_s  # the setup constraint differs between the two settings


# -- write_path_spice and ngspice ---------------------------------------------------------------------
def test_exported_deck_maps_each_kinds_port_order(sta_results, tmp_path):
    for kind in config.NETLIST_KINDS:
        s = sta_results[(kind, "po10")]
        deck, _ = exported_files(s.spice_file)
        text = deck.read_text()
        ctx = make_context(kind, tmp_path)
        subs = {c: ctx.subckt(c) for c in (s.launch_cell, "INVx1_ASAP7_75t_R")}
        checked = check_port_order(text, subs)
        assert f"x{s.launch}" in checked and len(checked) == 2
        # a node order other than the subcircuit's is refused
        line = next(ln for ln in text.splitlines() if ln.startswith(f"x{s.launch} "))
        words = line.split()
        words[1], words[2] = words[2], words[1]
        with pytest.raises(PathSpiceError):
            check_port_order(text.replace(line, " ".join(words)), subs)


def test_lib_subckt_file_repeats_each_called_name(tmp_path):
    ctx = make_context("pex", tmp_path)
    text = lib_subckt_text([ctx.subckt("INVx1_ASAP7_75t_R")])
    lines = text.splitlines()
    calls = [i for i, ln in enumerate(lines) if ln[:1] in "xX" and ln]
    assert calls and all(lines[i + 1] == f"* calls {lines[i].split()[-1]}" for i in calls)


@pytest.fixture(scope="module")
def path_checks(sta_results, runs_root):
    checks = {}
    for kind in config.NETLIST_KINDS:
        ctx = make_context(kind, runs_root)
        checks[kind] = check_path(ctx, sta_results[(kind, "po10")])
    return checks


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_ngspice_confirms_the_path_arrival(path_checks, sta_results, kind):
    check, sim, deck = path_checks[kind]
    s = sta_results[(kind, "po10")]
    assert check.sta_arrival_s == s.arrival_s and check.sim_arrival_s == sim.arrival_s
    assert check.passed, (f"{kind}: STA {s.arrival_s * 1e12:.3f} ps, ngspice {sim.arrival_s * 1e12:.3f} ps, "
                          f"error {100 * check.error_rel:.2f} %")
    # the deck is the one write_path_spice wrote, made runnable: OSDI via the runner, .temp, stimulus
    assert f".temp {config.TT.temp_c:g}" in deck.text and ".options klu" in deck.text
    assert f"x{s.capture} " in deck.text and f"{s.launch_d_pin} 0 PWL(" in deck.text
    assert 0 < sim.c2q_s < sim.arrival_s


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
def _windows_of_kind(args):
    """Both pushout settings of one kind, in turn: the second reuses the first's dt_meta runs."""
    from ensettle.checks.verify_meta import check_window
    from ensettle.procedures.meta_cell import run_meta

    kind, runs_root, stas = args
    ctx = make_context(kind, runs_root)
    meta = run_meta(ctx, "DFFHQNx1_ASAP7_75t_R", n_workers=1)  # the pipeline's runs, from the cache
    out = {}
    for po, s in stas.items():
        edge = min(meta.edges.values(), key=lambda e: abs(e.tau_s - s.tau_s))  # the one the Liberty carries
        out[po] = (edge, check_window(ctx, s.launch_cell, edge, s.t_res_s, tau_s=s.tau_s, t0_s=s.t0_s))
    return kind, out


@pytest.fixture(scope="module")
def windows(sta_results, runs_root):
    tasks = [(kind, runs_root, {po: sta_results[(kind, po)] for po in config.PUSHOUT_SETTINGS})
             for kind in config.NETLIST_KINDS]
    done = dict(pmap(_windows_of_kind, tasks, min(2, workers())))
    return {(kind, po): done[kind][po] for kind, po in KEYS}


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_window_at_sta_t_res(sta_results, windows, key):
    s = sta_results[key]
    edge, w = windows[key]
    assert s.tau_s == pytest.approx(edge.tau_s, rel=1e-4) and s.t0_s == pytest.approx(edge.t0_s, rel=1e-4)
    assert w.t_res_s == s.t_res_s and w.tau_s == s.tau_s
    assert w.passed, (f"{key}: window at t_res {s.t_res_s * 1e12:.2f} ps measured {w.half_window_measured_s:.3e} s, "
                      f"predicted {w.half_window_predicted_s:.3e} s; tau-equivalent "
                      f"{w.tau_equivalent_s * 1e12:.3f} ps vs tau {w.tau_s * 1e12:.3f} ps (margin {w.margin:.2f})")

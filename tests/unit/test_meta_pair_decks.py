"""Method A without ngspice: the opened loop, the rendered decks, the session log parser and the
ordering check on one sign's points."""
from __future__ import annotations

from pathlib import Path

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import DFFHQNx1, FLOPS, flop
from ensettle.procedures.meta_pair import (PairBench, PairError, PairSpec, SignSweep, check_sign_floor,
                                           check_vmeta, open_loop_subckt, order_sign, sweep_offsets_v)
from ensettle.sim.runner import SimulationError
from ensettle.sim.session import parse_points

CELL = "DFFHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    root = tmp_path_factory.mktemp("runs")
    return {k: PairBench(make_context(k, root), PairSpec(CELL)) for k in config.NETLIST_KINDS}


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_the_loop_opens_only_at_the_cut_devices(benches, kind):
    """Each cut device's terminal on the perturbed net moves to LOOPOUT; the node and LOOPOUT become
    ports of a renamed top cell; nothing else changes."""
    b = benches[kind]
    sub = b.ctx.subckt(CELL)
    loop = DFFHQNx1.loop[kind]
    text, name = open_loop_subckt(sub.text, CELL, loop.perturb, loop.cut)
    before, after = sub.text.splitlines(), text.splitlines()
    changed = [(x, y) for x, y in zip(before, after) if x != y]
    assert len(before) == len(after)
    assert len(changed) == 1 + len(loop.cut)
    header = next(y for x, y in changed if y.lower().startswith(".subckt"))
    assert header.split()[1] == name == f"{CELL}_open" and header.split()[-2:] == [loop.perturb, "LOOPOUT"]
    for dev, node in loop.cut:
        old = next(x for x in before if x.split()[:1] == [dev])
        new = next(y for y in after if y.split()[:1] == [dev])
        assert old.split()[1:5].count(node) == 1 and new.split()[1:5].count("LOOPOUT") == 1
        assert new.replace("LOOPOUT", node) == old


def test_a_cut_device_that_is_not_there_is_an_error(benches):
    sub = benches["cdl"].ctx.subckt(CELL)
    with pytest.raises(PairError):
        open_loop_subckt(sub.text, CELL, "MH", (("NMM99", "MH"),))
    with pytest.raises(PairError):  # NMM6's terminals do not include MS twice... nor MH as drain
        open_loop_subckt(sub.text, CELL, "MH", (("NMM6", "pd3"),))


def test_the_point_block_carries_its_offset_timestep_and_thresholds(benches):
    """One point's .control block, rendered: the literal .ic value to 17 digits, the max timestep of
    the sweep, the header's far thresholds, the sign's own stop and ordering variables."""
    b = benches["cdl"]
    vic = 0.34752555000421177
    block = b.point_block(vic, False, config.TMAX_META_S, "x")
    assert f"alterparam vic = {vic:.17g}" in block and float(f"{vic:.17g}") == vic
    assert f"tran {config.TMAX_META_S:.6e} {config.META_A_TSTOP_S:.6e} 0 {config.TMAX_META_S:.6e}" in block
    assert "$stop_down" in block and "$prev_down" in block and "stop_up" not in block
    assert "let ts = t_down" in block  # down: MH falls, read on MH itself
    assert f"v(x1.mh)={0.9 * 0.7:.6g} rise=1" in block and f"v(x1.mh)={0.1 * 0.7:.6g} fall=1" in block
    assert "ENSETTLE_POINT INDEX" in block and "ENSETTLE_END INDEX" in block
    up = b.point_block(vic, True, 1e-12, "x")
    assert "let ts = t_up" in up and "0 1.000000e-12" in up


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_the_decks_name_the_loop_node_and_hold_the_cell(benches, kind):
    b = benches[kind]
    base = b.base_deck()
    node = DFFHQNx1.loop[kind].perturb.lower()
    assert f".ic v(x1.{node})={{vic}}" in base and "\n.control" not in base and "\n.tran" not in base
    assert "VHCLK clk 0 0.7" in base and "VHD d 0 0" in base
    dc = b.dc_deck(0.0, 0.7, 1e-3)
    assert ".dc VIN 0 0.69999999999999996 1.000000e-03" in dc and "loopin loopout" in dc


def test_session_points_are_parsed_at_full_precision():
    """Only the lines between a point's two markers are its figures: ngspice's own echo of the NEXT
    point's `meas` result (`t_down   =  6.36e-11`) comes before that point's marker and must not be
    read as this point's (it once was: every figure shifted by one point, slopes unchanged)."""
    log = ("junk\nt_down              =  9.9e-11\nENSETTLE_POINT 1\nt_up = 7.33844012345678901e-11\n"
           "t_down = -1.0\nout_0 = 3.6e-01\nENSETTLE_END 1\nt_down              =  6.360370e-11\n"
           "ENSETTLE_POINT 0\nt_up = -1\nt_down = 2e-11\nout_0 = 0.1\nENSETTLE_END 0\n"
           "t_down              =  5e-11\n")
    got = parse_points(log, 3, ("t_up", "t_down", "out_0"), Path("."))
    assert got[0] == {"t_up": -1.0, "t_down": 2e-11, "out_0": 0.1}
    assert got[1] == {"t_up": 7.33844012345678901e-11, "t_down": -1.0, "out_0": 0.36}
    assert got[2] is None  # never reached: the sweep stopped itself
    with pytest.raises(SimulationError):
        parse_points("ENSETTLE_POINT 0\nt_up = 1\nENSETTLE_END 0\n", 1, ("t_up", "t_down"), Path("."))


def _fig(t_up, t_down, node_0, node_end, tmax=config.TMAX_META_S):
    return {"t_up": t_up, "t_down": t_down, "t_end": config.META_A_TSTOP_S, "node_0": node_0,
            "node_end": node_end, "tmax": tmax}


def test_ordering_ends_a_sign_at_the_first_point_that_does_not_settle_later(benches):
    """Large offsets whose output is already past the threshold are skipped, not a break; the first
    settled point that is not later than the one before is the floor; so is a point that resolves
    the wrong way."""
    b = benches["cdl"]
    dvs = [1e-2, 1e-3, 1e-4, 1e-5, 1e-6, 1e-7]
    figs = [_fig(-1, -1, 0.69, 0.7), _fig(10e-12, -1, 0.5, 0.7), _fig(20e-12, -1, 0.4, 0.7),
            _fig(30e-12, -1, 0.37, 0.7), _fig(29e-12, -1, 0.36, 0.7), None]
    s = order_sign(b, True, dvs, figs)
    assert s.status == ["beyond", "settled", "settled", "settled", "ordering", "not run"]
    assert s.floor_v == 1e-6 and s.stop == "ordering"
    assert s.kept() == ([1e-3, 1e-4, 1e-5], [10e-12, 20e-12, 30e-12])
    wrong = order_sign(b, True, dvs[:4], figs[:3] + [_fig(-1, 40e-12, 0.36, 0.0)])
    assert wrong.stop == "wrong" and wrong.floor_v == 1e-5


def test_floor_gate_and_vmeta_agreement_just_past_their_limits():
    lim = config.META_A_FLOOR_MAX_V
    for floor, ok in ((lim, True), (lim * 1.01, False)):
        s = SignSweep(True, stop="ordering", floor_v=floor)
        assert check_sign_floor(s)[0] is ok
    assert not check_sign_floor(SignSweep(True, stop="end", floor_v=None))[0]
    v = 0.3475
    a = config.META_A_VMETA_AGREE_V
    assert check_vmeta(v, v + a).passed and check_vmeta(v, v - a).passed
    assert not check_vmeta(v, v + 1.01 * a).passed and not check_vmeta(v, v - 1.01 * a).passed


def test_sweep_grid_stops_where_doubles_run_out():
    d = sweep_offsets_v(0.3475)
    assert d[0] == 10 ** -config.META_A_K_START
    assert all(b < a for a, b in zip(d, d[1:]))
    assert 0.3475 + d[-1] != 0.3475 and 0.3475 + d[-1] / 10 ** (1 / config.META_A_PER_DECADE) == 0.3475


def test_a_point_is_cached_under_its_own_block(benches):
    """The block's hash is the point's identity: another offset, sign or max timestep is another point;
    a switched timestep (the planted fault) never reads the clean point's cached result."""
    from ensettle.checks.faults import switching_tmax_pair
    from ensettle.sim.session import PointSweep

    b = benches["cdl"]
    keys = {PointSweep.key(b.point_block(v, up, t, "x")) for v, up, t in
            ((0.3, True, 2.5e-13), (0.3, True, 1e-12), (0.3, False, 2.5e-13), (0.31, True, 2.5e-13))}
    assert len(keys) == 4
    faulted = switching_tmax_pair(b, 1, 1e-12)
    first = faulted.point_block(0.3, True, 2.5e-13, "x")
    second = faulted.point_block(0.3, True, 2.5e-13, "x")
    assert first == b.point_block(0.3, True, 2.5e-13, "x")
    assert "tran 1.000000e-12" in second and "let tmax = 2.500000e-13" in second  # runs 1 ps, says 0.25 ps
    assert PointSweep.key(second) != PointSweep.key(first)


def test_every_flop_names_its_loop_and_fault_devices_per_kind():
    for c in FLOPS.values():
        assert set(c.loop) == set(config.NETLIST_KINDS) == set(c.feedback_inverter)
        assert flop(c.name) is c
    assert DFFHQNx1.d_edge_of_sign(True) == "fall" and DFFHQNx1.d_edge_of_sign(False) == "rise"
    with pytest.raises(KeyError):
        flop("nokit_DFF")


def test_a_point_that_ran_with_another_timestep_is_refused():
    """The sweep's timestep bookkeeping: every point that ran must report the one max timestep."""
    from ensettle.procedures.meta_pair import check_one_tmax
    from ensettle.search import SearchError

    good = SignSweep(True, tmax_s=[config.TMAX_META_S, config.TMAX_META_S, float("nan")])
    check_one_tmax({"up": good}, config.TMAX_META_S)
    bad = SignSweep(False, tmax_s=[config.TMAX_META_S, 1.0001 * config.TMAX_META_S])
    with pytest.raises(SearchError):
        check_one_tmax({"up": good, "down": bad}, config.TMAX_META_S)

"""A cell joins by its description alone: DFFLQNx2_ASAP7_75t_R, described as DFFLQNx1 with
the kit's x2 load index and nothing else, gets every characterization task of its kind, passes the
port check against the netlist, and its clock-to-Q at the falling edge from the characterizer's deck
agrees with the verifier's own deck (the verifier driving the wrong edge sees the flop answer late).
Nothing outside the description is touched: the registry gains one entry for the test's duration."""
from __future__ import annotations

import dataclasses
from collections import Counter

import pytest

from ensettle import cells, config
from ensettle.bench import make_context
from ensettle.cells.catalog import DFFLQNx1, X2_LOAD_GRID_F
from ensettle.characterize import cell_tasks
from ensettle.checks.resim_flop import HIGH_S, FlopProbe, max_setup_s, run_probe
from ensettle.checks.verify import VERIFY_TMAX_S
from ensettle.procedures.clk_to_q import c2q_task
from limits import FORMULA_REL, check_rel_close

NEW = "DFFLQNx2_ASAP7_75t_R"
CLK_SLEW_S, LOAD_F, D_SLEW_S = 20e-12, 2.88e-15, 10e-12


@pytest.fixture
def described(monkeypatch):
    desc = dataclasses.replace(DFFLQNx1, name=NEW, load_grid_f=X2_LOAD_GRID_F)
    monkeypatch.setitem(cells.KNOWN, NEW, desc)
    monkeypatch.setitem(cells.FLOPS, NEW, desc)
    return desc


def test_a_flop_joins_by_its_description_alone(described, tmp_path):
    ctx = make_context("cdl", tmp_path / "runs")
    assert ctx.subckt(NEW).ports  # the port check passed against the kit's netlist
    classes = Counter(k for k, _, _ in cell_tasks(ctx, (NEW,), methods=("B",)))
    assert classes == {"metastability": 2, "setup_hold": 2 * 2, "clk_to_q": 2 * 7 * 7,
                       "pin_capacitance": 2}
    loads = {args[3] for k, _, (_, args) in cell_tasks(ctx, (NEW,), methods=()) if k == "clk_to_q"}
    check_rel_close(max(loads), 92.16e-15, FORMULA_REL, "largest load")  # the kit's x2 load index
    for out_rising in (True, False):
        point = c2q_task((ctx, NEW, CLK_SLEW_S, LOAD_F, out_rising, config.TMAX_S))
        captured = out_rising != described.out_inverted
        probe = FlopProbe(NEW, CLK_SLEW_S, D_SLEW_S, LOAD_F, captured,
                          max_setup_s(ctx.header, CLK_SLEW_S, D_SLEW_S), clock_rising=False)
        direct = run_probe(ctx, probe, VERIFY_TMAX_S)
        assert direct.captured and config.DELAY_TOL.passes(point.c2q_s, direct.c2q_s), (point, direct)
        wrong = run_probe(ctx, dataclasses.replace(probe, clock_rising=True), VERIFY_TMAX_S)
        assert wrong.c2q_s - direct.c2q_s > HIGH_S  # the flop answers at the return edge

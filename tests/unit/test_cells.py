"""The cell descriptions (src/ensettle/cells/): one entry per cell, checked against the netlist's
ports; the Liberty names follow from the sampling edge; an unknown cell names the known ones."""
from __future__ import annotations

import dataclasses

import pytest

from ensettle import config
from ensettle.cells import (CATALOG, FLOPS, KNOWN, CellDescriptionError, UnknownCellError, check_ports,
                            describe, flop)
from ensettle.cells.catalog import DFFHQNx1, DFFHQNx2, DFFLQNx1, INVx1
from ensettle.kit import extract_subckt, find_kit


def test_every_brief_cell_so_far_is_described_once():
    assert [c.name for c in CATALOG] == list(KNOWN)
    assert set(config.DEFAULT_CELLS) <= set(KNOWN)
    assert set(FLOPS) == {DFFHQNx1.name, DFFHQNx2.name, DFFLQNx1.name}


def test_unknown_cell_lists_the_known_ones():
    with pytest.raises(UnknownCellError) as err:
        describe("NOPE_ASAP7_75t_R")
    assert all(name in str(err.value) for name in KNOWN)
    with pytest.raises(UnknownCellError):
        flop(INVx1.name)  # a known cell, not a flop


@pytest.mark.parametrize("cell", [DFFHQNx1, DFFHQNx2, DFFLQNx1])
def test_liberty_names_follow_the_sampling_edge(cell):
    rise = cell.sampling_edge == "rise"
    assert cell.delay_timing_type == ("rising_edge" if rise else "falling_edge")
    assert (cell.setup_timing_type, cell.hold_timing_type) == (
        ("setup_rising", "hold_rising") if rise else ("setup_falling", "hold_falling"))
    assert cell.clocked_on == ("CLK" if rise else "!CLK")
    # Method A's held state: CLK where the sampling edge left it, D at 0
    assert dict(cell.hold_levels) == {"CLK": 1.0 if rise else 0.0, "D": 0.0}


def test_the_negative_edge_flop_is_the_only_falling_one():
    assert [c.name for c in FLOPS.values() if not c.clock_rising] == [DFFLQNx1.name]


def test_x2_delay_index_is_the_kits_x2_index():
    assert DFFHQNx2.load_grid_f == pytest.approx(tuple(2 * c for c in config.DELAY_LOAD_GRID_F))
    assert max(DFFHQNx2.load_grid_f) == pytest.approx(92.16e-15)
    assert DFFHQNx1.load_grid_f == DFFLQNx1.load_grid_f == config.DELAY_LOAD_GRID_F


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
@pytest.mark.parametrize("cell", list(KNOWN))
def test_each_description_matches_its_netlist_ports_and_nodes(kind, cell):
    desc = describe(cell)
    sub = extract_subckt(find_kit(), kind, cell)
    check_ports(desc, sub.ports, kind)
    if cell in FLOPS:  # the nodes and devices the description names exist in that netlist
        d = FLOPS[cell]
        lines = sub.text.splitlines()
        names = {ln.split()[0].upper() for ln in lines if ln[:1] in "nN" and ln.split()}
        loop = d.loop[kind]
        for device, _ in loop.cut:
            assert device.upper() in names, (cell, kind, device)
        for device in d.feedback_inverter[kind]:
            assert device.upper() in names, (cell, kind, device)
        tokens = set(sub.text.split())
        assert loop.perturb in tokens and loop.partner in tokens, (cell, kind, loop)
        for _, node in loop.cut:
            assert node in tokens, (cell, kind, node)


def test_a_description_whose_pins_differ_from_the_netlist_is_refused():
    wrong = dataclasses.replace(DFFHQNx1, data="DIN")
    sub = extract_subckt(find_kit(), "cdl", DFFHQNx1.name)
    with pytest.raises(CellDescriptionError) as err:
        check_ports(wrong, sub.ports, "cdl")
    assert "DIN" in str(err.value) and "'D'" in str(err.value)


def test_a_bad_sampling_edge_is_refused():
    with pytest.raises(ValueError):
        dataclasses.replace(DFFHQNx1, sampling_edge="both")

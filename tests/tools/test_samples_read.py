"""The committed Liberty samples (samples/*.lib, written by the main job) are read in CI by every
downstream reader: OpenSTA with no error and no warning (sta_read_check, which also runs the
liberty-parser attribute check against the shipped header), liberty-parser (read_library), and Yosys.

The samples are gated like every written library: each cell of the main job (config.DEFAULT_CELLS)
is either in the sample or named, with its reason, in the sample's own ensettle_cells_left_out (the
plain-netlist samples hold INVx1 alone: every flop's clock-to-Q misses the kit's shipped tables).
A cell that is neither fails: regenerate samples/. So each synchronizer has one definite outcome per
sample, never a skip: where the sample holds its flop, Yosys maps tests/cases/sync2.v onto the
rising-edge DFFHQNx1 and tests/cases/sync2n.v onto the falling-edge DFFLQNx1 with the sample alone,
whatever other flops it holds, and proves each equivalent; where the sample leaves that flop out,
the mapping is refused (no flop left: dfflibmap has nothing to map onto; another flop left: it maps
onto that one and the asserted count of the design's own flop fails).

Samples are never trusted for values: nothing here compares a number with them.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from ensettle import config
from ensettle.cells import flop
from ensettle.liberty.read import read_library
from ensettle.liberty.write import library_name
from ensettle.sta import sta_read_check
from ensettle.yosys import YosysError, map_design

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SAMPLES = sorted((ROOT / "samples").glob("*.lib"))
DFFH = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
DESIGNS = {"sync2": DFFH, "sync2n": DFFL}  # top -> the flop it must map onto


def test_one_sample_per_kind_and_pushout():
    assert [p.name for p in SAMPLES] == sorted(f"{library_name(k, po)}.lib" for k in config.NETLIST_KINDS
                                               for po in config.PUSHOUT_SETTINGS)


@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.stem)
def test_sta_and_liberty_parser_read_the_sample(path, header):
    lib = read_library(path)
    report = sta_read_check([path], expected_header=header)
    assert report.libraries == {lib.name: len(lib.cells)}
    names = [c.name for c in lib.cells]
    assert INV in names, names
    # every cell of the main job is written or named as left out with its reason, never both
    for name in config.DEFAULT_CELLS:
        assert (name in names) != (name in lib.cells_left_out), (path.name, name, names, lib.cells_left_out)
        assert name in names or lib.cells_left_out[name].strip(), (path.name, name)
    assert set(lib.cells_left_out) <= set(config.DEFAULT_CELLS), lib.cells_left_out
    # every flop is a catalog cell clocked on the catalog's edge
    for cell in lib.cells:
        if cell.ff is not None:
            assert cell.ff.clocked_on == flop(cell.name).clocked_on, cell.name


def test_sta_reads_every_sample_in_one_session(header):
    report = sta_read_check(SAMPLES, expected_header=header)
    assert set(report.libraries) == {p.stem for p in SAMPLES}


@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("path", SAMPLES, ids=lambda p: p.stem)
def test_yosys_maps_the_synchronizers_with_the_sample_alone(path, top, tmp_path):
    lib = read_library(path)
    want = DESIGNS[top]
    flops = [c.name for c in lib.cells if c.ff is not None]
    expect = {want: 2, INV: 2} | {c: 0 for c in flops if c != want}
    if want in flops:
        res = map_design(CASES / f"{top}.v", path, top, tmp_path / f"{top}.v", expect)
        assert res.cells == {want: 2, INV: 2} and res.equivalence_proven
        return
    # the sample leaves the design's flop out, and says so itself: the mapping must be refused
    assert want in lib.cells_left_out, f"{path.name} neither holds nor names {want} (flops {flops}): regenerate samples/"
    assert lib.cells_left_out[want].strip()
    with pytest.raises(YosysError) as err:
        map_design(CASES / f"{top}.v", path, top, tmp_path / f"{top}.v", expect)
    refusal = ("cannot be legalized: D flip-flops are not supported" if not flops
               else f"selection contains 0 elements instead of the asserted 2: t:{want}")
    assert any(refusal in p for p in err.value.problems), err.value.problems

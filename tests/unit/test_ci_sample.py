"""CI's sample (config.CI_SAMPLE, README "CI sample"): the (netlist kind, cell) pairs the test session
characterizes. It must run every code path at least once: every cell kind with all its arc types,
both clock edges, both netlist kinds each with an edge flop and the combinational kind, Method C's cell;
and the pipeline must hand each kind its own cells, through characterization, the libraries and the
agreement runs. No ngspice: the pipeline is stopped where the characterization would start."""
from __future__ import annotations

import pytest

from ensettle import config
from ensettle.cells import COMBS, FLOPS, describe

PAIRS = [(kind, cell) for kind, cells in config.CI_SAMPLE.items() for cell in cells]


def test_the_sample_holds_default_cells_on_known_kinds():
    assert list(config.CI_SAMPLE) == list(config.NETLIST_KINDS)
    assert {cell for _, cell in PAIRS} <= set(config.DEFAULT_CELLS)
    assert len(PAIRS) == len(set(PAIRS))
    for _, cell in PAIRS:
        describe(cell)  # a catalog cell


def test_the_sample_covers_every_cell_kind_edge_and_netlist_kind():
    """Every cell kind of the catalog (edge flop, combinational) on every netlist kind; both clock edges;
    Method C's cell on some kind."""
    for kind, cells in config.CI_SAMPLE.items():
        assert any(c in FLOPS for c in cells), f"{kind}: no edge flop"
        assert any(c in COMBS for c in cells), f"{kind}: no combinational cell"
    edges = {FLOPS[cell].sampling_edge for _, cell in PAIRS if cell in FLOPS}
    assert edges == {f.sampling_edge for f in FLOPS.values()} == {"rise", "fall"}
    assert any(cell in config.METHOD_C_CELLS for _, cell in PAIRS)


def test_every_sampled_flop_has_an_inverter_beside_it():
    """Yosys maps a synchronizer's QN inverters from the same Liberty as its flop (README "Downstream
    check"): a kind that runs a flop runs INVx1 too."""
    for kind, cells in config.CI_SAMPLE.items():
        if any(c in FLOPS for c in cells):
            assert "INVx1_ASAP7_75t_R" in cells, kind


class _Stop(Exception):
    pass


def test_the_pipeline_hands_each_kind_its_own_cells(monkeypatch, tmp_path):
    """run_characterize(cells_by_kind=...) makes one context per kind and one characterization call with
    the mapping; `cells` on every kind (the main job) gives every kind the same cells; both is an error."""
    from ensettle import pipeline

    class Ctx:
        def __init__(self, kind):
            self.kind = kind

    seen = []

    def fake_characterize(ctxs, cells, *args, **kwargs):
        seen.append(([c.kind for c in ctxs], cells))
        raise _Stop

    monkeypatch.setattr(pipeline, "make_context", lambda kind, *a, **kw: Ctx(kind))
    monkeypatch.setattr(pipeline, "characterize", fake_characterize)
    with pytest.raises(_Stop):
        pipeline.run_characterize((), tmp_path, cells_by_kind=config.CI_SAMPLE)
    assert seen[-1] == (list(config.CI_SAMPLE), dict(config.CI_SAMPLE))
    with pytest.raises(_Stop):
        pipeline.run_characterize(config.DEFAULT_CELLS, tmp_path)
    assert seen[-1] == (list(config.NETLIST_KINDS), {k: config.DEFAULT_CELLS for k in config.NETLIST_KINDS})
    with pytest.raises(ValueError):
        pipeline.run_characterize(config.DEFAULT_CELLS, tmp_path, cells_by_kind=config.CI_SAMPLE)


def test_characterize_asks_each_kind_for_its_own_cells(monkeypatch):
    """characterize takes the cells on every kind, or a mapping netlist kind -> its cells."""
    from ensettle import characterize as ch

    class Ctx:
        def __init__(self, kind):
            self.kind = kind

    asked = []
    monkeypatch.setattr(ch, "cell_tasks", lambda ctx, cells, *a, **kw: asked.append((ctx.kind, cells)) or [])
    monkeypatch.setattr(ch, "pmap", lambda fn, items, *a, **kw: [])
    ctxs = [Ctx(k) for k in config.NETLIST_KINDS]
    assert set(ch.characterize(ctxs, config.CI_SAMPLE)) == set(config.NETLIST_KINDS)
    assert asked == list(config.CI_SAMPLE.items())
    asked.clear()
    ch.characterize(ctxs, config.DEFAULT_CELLS)
    assert asked == [(k, config.DEFAULT_CELLS) for k in config.NETLIST_KINDS]

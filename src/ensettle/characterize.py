"""The main job: characterize the cell list on both netlist kinds and build the Liberty models.

Every procedure yields small independent tasks; one process pool runs them all; the results are
merged into `liberty.model` objects afterwards (one library per netlist kind and pushout setting).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Any, Callable

import numpy as np

from . import config
from .bench import Context
from .cells import COMBS, FLOPS, describe
from .liberty.model import (CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin, Table,
                            TimingArc)
from .procedures.clk_to_q import C2QPoint, c2q_task, c2q_tasks
from .procedures.comb_delay import CombPoint, comb_task, comb_tasks
from .procedures.constraint import ConstraintPoint, ConstraintTable, table_task, table_tasks
from .procedures.meta_cell import EdgeFailure, EdgeResult, MetaResult, MetaSpec
from .procedures.meta_cell import edge_task as meta_edge_task
from .procedures.meta_pair import PairResult, PairSpec, pair_task
from .procedures.clock_slew import TaskOutcome as SlewOutcome
from .procedures.clock_slew import clock_slew_tasks
from .procedures.clock_slew import tau_task as slew_tau_task
from .procedures.pin_cap import PinCap, pin_cap_task, pin_cap_tasks
from .liberty.write import library_name
from .progress import Progress, TaskError
from .sim.pool import pmap


def _call(item: tuple[Callable[[Any], Any], Any]) -> Any:
    fn, args = item
    return fn(args)


@dataclass
class KindResults:
    """Everything measured on one netlist kind."""

    kind: str
    c2q: list[C2QPoint] = field(default_factory=list)
    comb: list[CombPoint] = field(default_factory=list)
    caps: list[PinCap] = field(default_factory=list)
    constraints: list[ConstraintPoint] = field(default_factory=list)
    constraint_tables: list[ConstraintTable] = field(default_factory=list)  # the curves and their traces
    meta: dict[str, MetaResult] = field(default_factory=dict)  # cell -> Method B, both D edges
    pair: dict[str, PairResult] = field(default_factory=dict)  # cell -> Method A, both signs
    slew: list[SlewOutcome] = field(default_factory=list)  # Method C task outcomes (procedures/clock_slew.py)
    cpu_s: dict[str, float] = field(default_factory=dict)  # arc class -> CPU-seconds
    runs: dict[str, int] = field(default_factory=dict)  # arc class -> ngspice runs


METHODS = ("A", "B", "C")  # metastability methods: A the keeper, B the cell itself, C clock slew


QUEUE_RANK = {"setup_hold": 0, "metastability": 1, "keeper": 2, "clock_slew": 3}  # the rest after these
LATE_RANK = len(QUEUE_RANK) + 1


def _shares_method_b(klass: str, item: tuple[Callable, Any], methods: tuple[str, ...]) -> bool:
    """Method C's tau at Method B's own CLK slew: Method B's own decks, read from the cache when queued last."""
    fn, args = item
    return (klass == "clock_slew" and "B" in methods and fn is slew_tau_task
            and args[3] == config.META_CLK_SLEW_S)


def cell_tasks(ctx: Context, cells: tuple[str, ...], methods: tuple[str, ...] = METHODS,
               slews_s: tuple[float, ...] = config.METHOD_C_CLK_SLEWS_S
               ) -> list[tuple[str, str, tuple[Callable, Any]]]:
    """(arc class, cell, (task function, its argument)) for every small independent job on one netlist kind."""
    unknown = set(methods) - set(METHODS)
    if unknown:
        raise KeyError(f"unknown metastability methods {sorted(unknown)}: known {', '.join(METHODS)}")
    items: list[tuple[str, str, tuple[Callable, Any]]] = []
    for cell in cells:
        describe(cell)  # an unknown cell is an error that lists the known ones, before any task
    flops = [cell for cell in cells if cell in FLOPS]
    # the longest sequential jobs (a constraint table, one Method B D edge, one cell's Method A) go first
    # so the pool ends together
    items += [("setup_hold", cell, (table_task, a)) for cell in flops for a in table_tasks(ctx, cell)]
    if "B" in methods:
        items += [("metastability", cell, (meta_edge_task, (ctx, MetaSpec(cell=cell, d_rising=r))))
                  for cell in flops for r in (True, False)]
    if "A" in methods:
        items += [("keeper", cell, (pair_task, (ctx, PairSpec(cell)))) for cell in flops]
    late: list[tuple[str, str, tuple[Callable, Any]]] = []
    if "C" in methods:
        for cell in (c for c in flops if c in config.METHOD_C_CELLS):
            for fn, args in clock_slew_tasks(ctx, cell, slews_s):
                # Method C's tau at Method B's own CLK slew is Method B's run: queued last, it reads
                # the point cache instead of simulating the same decks beside Method B
                shared = _shares_method_b("clock_slew", (fn, args), methods)
                (late if shared else items).append(("clock_slew", cell, (fn, args)))
    for cell in cells:
        if cell in FLOPS:
            items += [("clk_to_q", cell, (c2q_task, a)) for a in c2q_tasks(ctx, cell)]
        if cell in COMBS:
            items += [("combinational", cell, (comb_task, a)) for a in comb_tasks(ctx, cell)]
        items += [("pin_capacitance", cell, (pin_cap_task, a)) for a in pin_cap_tasks(ctx, cell)]
    return items + late


def characterize(ctxs: list[Context], cells: tuple[str, ...] | dict[str, tuple[str, ...]],
                 n_workers: int | None = None,
                 methods: tuple[str, ...] = METHODS, slews_s: tuple[float, ...] = config.METHOD_C_CLK_SLEWS_S,
                 progress: Progress | None = None) -> dict[str, KindResults]:
    """Run every task of every netlist kind in one pool; merge per kind. `cells` runs on every kind, or
    maps each netlist kind to its own cells (CI's sample, config.CI_SAMPLE).

    `progress` is told each task's (netlist kind, cell, arc class) before the pool starts and each
    result as it finishes. A task that raises ends the job with a TaskError naming its netlist kind,
    cell, arc class, point and log, raised from the task's own exception."""
    by_kind = cells if isinstance(cells, dict) else {ctx.kind: cells for ctx in ctxs}  # netlist kind -> its cells
    labelled = [(ctx.kind, klass, cell, item) for ctx in ctxs
                for klass, cell, item in cell_tasks(ctx, by_kind[ctx.kind], methods, slews_s)]
    # the pool runs the longest sequential jobs of every kind first (a constraint table takes minutes,
    # a clock-to-Q point a second), so the pool ends together; Method C's tau at Method B's own CLK
    # slew last of all (cell_tasks: it reads Method B's points)
    labelled.sort(key=lambda t: LATE_RANK if _shares_method_b(t[1], t[3], methods)
                  else QUEUE_RANK.get(t[1], len(QUEUE_RANK)))

    def failed(index: int, exc: Exception) -> None:
        kind, klass, cell, (_, args) = labelled[index]
        raise TaskError.of(kind, cell, klass, args, exc) from exc

    if progress is not None:
        progress.start([(kind, cell, klass) for kind, klass, cell, _ in labelled])
    try:
        results = pmap(_call, [item for *_, item in labelled], n_workers,
                       on_done=progress.done if progress is not None else None, on_error=failed)
    finally:
        if progress is not None:
            progress.finish()
    out = {ctx.kind: KindResults(ctx.kind) for ctx in ctxs}
    for (kind, klass, _, _), res in zip(labelled, results):
        kr = out[kind]
        kr.cpu_s[klass] = kr.cpu_s.get(klass, 0.0) + getattr(res, "cpu_s", 0.0)
        runs = getattr(res, "runs", 1)
        kr.runs[klass] = kr.runs.get(klass, 0) + runs
        if isinstance(res, C2QPoint):
            kr.c2q.append(res)
        elif isinstance(res, CombPoint):
            kr.comb.append(res)
        elif isinstance(res, PinCap):
            kr.caps.append(res)
        elif isinstance(res, ConstraintTable):
            kr.constraint_tables.append(res)
            kr.constraints += res.points()
        elif isinstance(res, (EdgeResult, EdgeFailure)):
            kr.meta.setdefault(res.cell, MetaResult(cell=res.cell, kind=kind)).edges[res.edge] = res
        elif isinstance(res, PairResult):
            kr.pair[res.cell] = res
        elif isinstance(res, SlewOutcome):
            kr.slew.append(res)
        elif isinstance(res, tuple) and all(isinstance(o, SlewOutcome) for o in res):
            kr.slew += res  # Method C's setup: one outcome per pushout setting
        else:
            raise TypeError(f"unknown task result {type(res).__name__}")
    return out


# -- Liberty models ------------------------------------------------------------------------------
def _grid(points, key_1: str, key_2: str, value: str, idx_1, idx_2, select=lambda p: True) -> np.ndarray:
    vals = np.full((len(idx_1), len(idx_2)), np.nan)
    for p in points:
        if not select(p):
            continue
        i, j = idx_1.index(getattr(p, key_1)), idx_2.index(getattr(p, key_2))
        vals[i, j] = getattr(p, value)
    if np.isnan(vals).any():
        raise RuntimeError(f"table {value}: {int(np.isnan(vals).sum())} grid points were not measured")
    return vals


def flop_cell(cell: str, res: KindResults, pushout: float, area_um2: float) -> Cell:
    desc = FLOPS[cell]
    sl, ld = tuple(config.DELAY_SLEW_GRID_S), tuple(desc.load_grid_f)
    c2q = [p for p in res.c2q if p.cell == cell]
    tables = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        sel = (lambda r: lambda p: p.out_rising == r)(rising)
        tables[f"cell_{edge}"] = Table(DELAY_VARS, sl, ld, _grid(c2q, "clk_slew_s", "load_f", "c2q_s", sl, ld, sel))
        tables[f"{edge}_transition"] = Table(DELAY_VARS, sl, ld,
                                             _grid(c2q, "clk_slew_s", "load_f", "transition_s", sl, ld, sel))
    q_arc = TimingArc(desc.clock, desc.delay_timing_type, "non_unate", tables)
    cons = [p for p in res.constraints if p.cell == cell and p.pushout == pushout]
    d_arcs = []
    for kind, ttype in (("setup", desc.setup_timing_type), ("hold", desc.hold_timing_type)):
        t = {}
        for rising, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            # each table on its own index: the kit's, with the CLK columns its refinement added
            src = [c for c in res.constraint_tables if (c.cell, c.kind, c.d_rising) == (cell, kind, rising)]
            if len(src) != 1:
                raise RuntimeError(f"{cell} {kind} d_rising={rising}: {len(src)} constraint tables measured")
            ds, cs = src[0].d_slews_s(), src[0].clk_slews_s()
            sel = (lambda k, r: lambda p: p.kind == k and p.d_rising == r)(kind, rising)
            t[name] = Table(CONSTRAINT_VARS, ds, cs, _grid(cons, "d_slew_s", "clk_slew_s", "value_s", ds, cs, sel))
        d_arcs.append(TimingArc(desc.clock, ttype, None, t))
    caps = {c.pin: c.capacitance_f for c in res.caps if c.cell == cell}
    meta = res.meta.get(cell)
    pair = res.pair.get(cell)
    return Cell(
        name=cell,
        area_um2=area_um2,
        pins=[
            Pin(desc.clock, "input", caps[desc.clock], clock=True, **PinCap.edges(res.caps, cell, desc.clock)),
            Pin(desc.data, "input", caps[desc.data], timings=d_arcs, **PinCap.edges(res.caps, cell, desc.data)),
            Pin(desc.out, "output", function=desc.out_function, max_capacitance_f=max(ld),
                timings=[q_arc]),
        ],
        ff=FlipFlop(desc.ff.iq, desc.ff.iqn, desc.clocked_on, desc.ff.next_state),
        # a Method B edge that gave no tau leaves both unwritten (the larger is not known) and says why
        tau_s=meta.tau_s if meta and meta.complete else None,
        t0_s=meta.t0_s if meta and meta.complete else None,
        meta_note=(meta.meta_note if meta.complete else meta.failure_note) if meta else None,
        tau_a_s=pair.tau_s if pair else None,
        meta_a_note=pair.note if pair else None,
    )


def comb_cell(cell: str, res: KindResults, area_um2: float) -> Cell:
    desc = COMBS[cell]
    sl, ld = tuple(config.DELAY_SLEW_GRID_S), tuple(config.DELAY_LOAD_GRID_F)
    pts = [p for p in res.comb if p.cell == cell]
    tables = {name: Table(DELAY_VARS, sl, ld, _grid(pts, "in_slew_s", "load_f", f"{name}_s", sl, ld))
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    sense = desc.timing_sense
    caps = {c.pin: c.capacitance_f for c in res.caps if c.cell == cell}
    return Cell(
        name=cell,
        area_um2=area_um2,
        pins=[
            Pin(desc.input, "input", caps[desc.input], **PinCap.edges(res.caps, cell, desc.input)),
            Pin(desc.out, "output", function=desc.function, max_capacitance_f=max(config.DELAY_LOAD_GRID_F),
                timings=[TimingArc(desc.input, "combinational", sense, tables)]),
        ],
    )


def build_libraries(ctx: Context, res: KindResults, cells: tuple[str, ...], areas: dict[str, float]) -> dict[str, Library]:
    libs = {}
    for po_name, po in config.PUSHOUT_SETTINGS.items():
        out_cells = []
        for cell in cells:
            if cell in FLOPS:
                out_cells.append(flop_cell(cell, res, po, areas[cell]))
            else:
                out_cells.append(comb_cell(cell, res, areas[cell]))
        libs[po_name] = Library(
            name=library_name(res.kind, po_name, ctx.corner.name),
            header=ctx.header,
            netlist_kind=res.kind,
            pushout=po_name,
            corner=ctx.corner.name,
            cells=out_cells,
            comment=(f"Ensettle: measured with ngspice on the kit's {'extracted' if res.kind == 'pex' else 'plain'} "
                     f"netlists, {ctx.corner.name} {ctx.corner.temp_c:g} C {ctx.corner.vdd_v:g} V, "
                     f"setup/hold by {po * 100:g}% clock-to-Q pushout"),
        )
    return libs

"""`ensettle bench`: the plain bisection and the curve search side by side, in one run.

The curve search (procedures/constraint.py `table_task`) measures whole setup/hold tables on the
grid, each curve giving both pushout settings; the plain search (`constraint_task`: bracket-then-bisect
per setting, OUTER_CHECKS checks toward the undisturbed offset) runs on a subset of the same grid
points (`plain_slews_s` x `plain_slews_s`). Both run uncached (every probe simulated) in one process
pool, the curve search first, then the plain one, so their walls are measured under the same load.

Figures, per method: ngspice transients per constraint value (median and mean; for the curve search
over the whole table and over the plain subset alone), CPU-seconds per value, wall per value; the
ratios plain / curve of each; and at every common point |curve - plain| against CONSTRAINT_TOL.
Ratios, not absolute seconds, are the figures: the machines are shared and noisy.
"""
from __future__ import annotations

import json
import statistics
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any, Callable

from . import config
from .bench import make_context
from .cells import FLOPS
from .procedures.constraint import ConstraintPoint, ConstraintTable, constraint_task, table_task
from .sim.pool import pmap

PLAIN_SLEWS_S = (10e-12, 40e-12, 160e-12)  # the 3x3 grid the plain search wrote before the 7x7 index


@dataclass
class MethodFigures:
    method: str  # "curve" or "plain"
    values: int  # constraint values found (one per pushout setting and point)
    runs: int  # ngspice transients, the undisturbed reference included
    cpu_s: float
    wall_s: float
    runs_per_value: list[float] = field(default_factory=list)  # per point: runs / values it gave

    @property
    def median_runs(self) -> float:
        return statistics.median(self.runs_per_value)

    @property
    def mean_runs(self) -> float:
        return self.runs / self.values

    def row(self) -> dict[str, Any]:
        return {"method": self.method, "values": self.values, "runs": self.runs,
                "median runs/value": round(self.median_runs, 2), "mean runs/value": round(self.mean_runs, 2),
                "CPU-s/value": round(self.cpu_s / self.values, 3), "wall-s/value": round(self.wall_s / self.values, 3)}


@dataclass
class Agreement:
    kind: str
    cell: str
    arc: str  # setup / hold
    d_rising: bool
    d_slew_s: float
    clk_slew_s: float
    pushout: str
    curve_s: float
    plain_s: float

    @property
    def error_s(self) -> float:
        return self.curve_s - self.plain_s

    @property
    def passed(self) -> bool:
        return config.CONSTRAINT_TOL.passes(self.curve_s, self.plain_s)


@dataclass
class BenchResult:
    curve: MethodFigures
    curve_subset: MethodFigures  # the curve search's cost at the plain search's points alone
    plain: MethodFigures
    agreement: list[Agreement]

    def ratios(self) -> dict[str, float]:
        """plain / curve, per constraint value."""
        c, p = self.curve, self.plain
        return {"median runs per value": p.median_runs / c.median_runs,
                "mean runs per value": p.mean_runs / c.mean_runs,
                "CPU per value": (p.cpu_s / p.values) / (c.cpu_s / c.values),
                "wall per value": (p.wall_s / p.values) / (c.wall_s / c.values)}

    def as_dict(self) -> dict:
        return {"curve": {**asdict(self.curve), **self.curve.row()},
                "curve_subset": {**asdict(self.curve_subset), **self.curve_subset.row()},
                "plain": {**asdict(self.plain), **self.plain.row()},
                "ratios": self.ratios(),
                "agreement": [{**asdict(a), "error_s": a.error_s, "passed": a.passed} for a in self.agreement]}


def _timed(fn: Callable, items: list, n_workers: int | None) -> tuple[list, float]:
    t0 = time.perf_counter()
    out = pmap(fn, items, n_workers)
    return out, time.perf_counter() - t0


def run_bench(cells: tuple[str, ...], kinds: tuple[str, ...], runs_root: Path, n_workers: int | None = None,
              grid_s: tuple[float, ...] = config.CONSTRAINT_SLEW_GRID_S,
              plain_slews_s: tuple[float, ...] = PLAIN_SLEWS_S, tmax_s: float = config.TMAX_S) -> BenchResult:
    missing = [s for s in plain_slews_s if s not in grid_s]
    if missing:
        raise ValueError(f"plain search slews {missing} are not on the grid {grid_s}")
    flops = [c for c in cells if c in FLOPS]
    ctxs = {k: make_context(k, runs_root, use_cache=False) for k in kinds}
    arcs = [(arc, r) for arc in ("setup", "hold") for r in (True, False)]
    table_args = [(ctxs[k], cell, arc, r, tuple(grid_s), tmax_s) for k in kinds for cell in flops for arc, r in arcs]
    tables: list[ConstraintTable]
    tables, curve_wall = _timed(table_task, table_args, n_workers)
    plain_args = [(ctxs[k], cell, arc, r, sd, sc, po, tmax_s) for k in kinds for cell in flops for arc, r in arcs
                  for sd in plain_slews_s for sc in plain_slews_s for po in config.PUSHOUT_SETTINGS.values()]
    plain: list[ConstraintPoint]
    plain, plain_wall = _timed(constraint_task, plain_args, n_workers)

    n_po = len(config.PUSHOUT_SETTINGS)
    curves = [(a[0].kind, t, c) for a, t in zip(table_args, tables) for c in t.curves]
    subset = [(k, t, c) for k, t, c in curves if c.d_slew_s in plain_slews_s and c.clk_slew_s in plain_slews_s]
    curve_fig = MethodFigures("curve", n_po * len(curves), sum(c.runs for *_, c in curves),
                              sum(c.cpu_s for *_, c in curves), curve_wall, [c.runs / n_po for *_, c in curves])
    # the subset's wall is not measured on its own: its share of the curve search's wall by CPU
    sub_cpu = sum(c.cpu_s for *_, c in subset)
    subset_fig = MethodFigures("curve, at plain's points", n_po * len(subset), sum(c.runs for *_, c in subset),
                               sub_cpu, curve_wall * sub_cpu / curve_fig.cpu_s, [c.runs / n_po for *_, c in subset])
    plain_fig = MethodFigures("plain", len(plain), sum(len(p.search.probes) + 1 for p in plain),
                              sum(p.cpu_s for p in plain), plain_wall, [len(p.search.probes) + 1.0 for p in plain])
    names = {po: name for name, po in config.PUSHOUT_SETTINGS.items()}
    found = {(k, c.cell, c.kind, c.d_rising, c.d_slew_s, c.clk_slew_s): c for k, _, c in subset}
    agreement = [Agreement(ctx.kind, cell, arc, r, sd, sc, names[po],
                           found[(ctx.kind, cell, arc, r, sd, sc)].value_s(names[po]), p.value_s)
                 for (ctx, cell, arc, r, sd, sc, po, _), p in zip(plain_args, plain)]
    return BenchResult(curve_fig, subset_fig, plain_fig, agreement)


def main_job_costs(out: Path) -> list[dict[str, Any]]:
    """The main job's ngspice runs and CPU-seconds per arc class, from its results (OUT/results/<kind>.json)."""
    rows = []
    for kind in config.NETLIST_KINDS:
        path = out / "results" / f"{kind}.json"
        if path.is_file():
            data = json.loads(path.read_text())
            for klass in sorted(data["cpu_s"]):
                rows.append({"kind": kind, "arc class": klass, "ngspice runs": data["runs"].get(klass, 0),
                             "CPU-seconds": round(data["cpu_s"][klass])})
    return rows


def format_bench(res: BenchResult, main_rows: list[dict[str, Any]] | None = None) -> str:
    import pandas as pd

    from .report import _table

    bad = [a for a in res.agreement if not a.passed]
    worst = max(res.agreement, key=lambda a: abs(a.error_s))
    lines = [_table(pd.DataFrame([res.curve.row(), res.curve_subset.row(), res.plain.row()])), "",
             "Plain / curve, per constraint value: " + ", ".join(f"{k} {v:.2f}x" for k, v in res.ratios().items()),
             "",
             f"Curve against plain at {len(res.agreement)} common values: worst |difference| "
             f"{abs(worst.error_s) * 1e12:.3f} ps ({worst.kind} {worst.arc} D "
             f"{'rise' if worst.d_rising else 'fall'} {worst.d_slew_s * 1e12:g}/{worst.clk_slew_s * 1e12:g} ps "
             f"{worst.pushout}); limit {config.CONSTRAINT_TOL.what}; "
             + ("all within." if not bad else f"{len(bad)} outside."), ""]
    if main_rows:
        lines += ["The main job's ngspice runs and CPU-seconds per arc class:", "", _table(pd.DataFrame(main_rows)), ""]
    return "\n".join(lines)

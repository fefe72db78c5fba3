"""`ensettle verify LIB`: re-simulate every Liberty entry type with the verifier's own decks at points
the tables never saw, and fail on any miss.

What is compared (Liberty value looked up as STA does, see interp.py; gates from config):
  - flop CLK -> QN (rising_edge or falling_edge): cell_rise, cell_fall, rise_transition,
    fall_transition at off-grid CLK slews x QN loads, DELAY_TOL; the timing_sense found by simulation
    (QN moves both ways on one CLK edge: non_unate) against the declared one;
  - flop D setup_/hold_rising or _falling: rise_constraint, fall_constraint at off-grid D x CLK
    slews, re-found by brentq on the pushout criterion at the file's ensettle_pushout_pct,
    CONSTRAINT_TOL;
  The CLK edge each re-simulation drives is the one the arc's timing_type names, not the one the cell
  description gives: an arc written with the wrong edge is then re-simulated at that edge, and the
  flop answers at the other one, a clock-to-Q off by more than the verify deck's CLK high time
  (resim_flop.py). The entry types a cell must carry come from its description (cells/).
  - combinational arcs (INVx1 A -> Y): the four tables at off-grid slews x loads, DELAY_TOL, and the
    sense found by simulation (does Y move opposite to A?) against the declared one;
  - input pin capacitance by the RC-response method, CAP_TOL;
  - completeness: every entry type the cell must have is present; an entry the verifier has no
    procedure for is a miss, not a pass.
The decks read the thresholds and slew derate from the file's own header, so a value is checked in
the meaning the file gives it. Every row records the Liberty value, the simulated value, the error,
the limit and whether it passed; a run that failed is a miss with its reason (`failure` column:
"simulation", "measure", "search", "method"), never a default value.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np
import pandas as pd

from .. import config
from ..bench import Context, make_context
from ..cells import COMBS, FLOPS
from ..liberty.model import Library, Table, TimingArc
from ..sim.pool import pmap
from ..sim.runner import SimulationError
from .interp import lookup_by_variable, on_grid, outside
from .resim_cap import CapMethodError, CapOutcome
from .resim_comb import CombOutcome, run_comb
from .resim_common import MeasureFailed, RunTally
from .resim_constraint import ConstraintResult, ConstraintSearchError, find_constraint
from .resim_flop import FlopOutcome, FlopProbe, max_setup_s, run_probe
from .resim_maxcap import MaxCapTask, maxcap_rows, maxcap_tasks, run_maxcap
from .verify_meta import TauCheck, VerifyMetaError, verify_tau
from .verify_pair import PairTauCheck, VerifyPairError, verify_tau_a

# One max timestep for every verify run (and so for every probe of a search). Against the
# characterizer's config.TMAX_S (0.25 ps) it moves clock-to-Q by < 0.005 ps and a pushout probe by
# < 0.04 ps (measured), and a different step keeps numerical artefacts from cancelling.
VERIFY_TMAX_S = 1e-12


def midpoints(grid: Iterable[float]) -> tuple[float, ...]:
    """Geometric midpoints of consecutive grid values: 10, 40, 160 ps -> 20, 80 ps."""
    g = list(grid)
    return tuple(math.sqrt(a * b) for a, b in zip(g, g[1:]))


SLEWS_S = midpoints(config.DELAY_SLEW_GRID_S)  # 7.1, 14, 28, 57, 113, 226 ps
LOADS_F = midpoints(config.DELAY_LOAD_GRID_F)  # 1.02 ... 32.6 fF
CONSTRAINT_SLEWS_S = midpoints(config.CONSTRAINT_SLEW_GRID_S)  # 7.1, 14, 28, 57, 113, 226 ps
# (D slew, CLK slew), both indices off the grid:
# - 7.1 / 28 ps: a D slew below 10 ps, where a routed design's flops see theirs; setup and
#   hold differ there between D edges by more than CONSTRAINT_TOL (a rise/fall swap is caught);
# - 226 / 7.1 ps: a slow D against a fast clock, where every constraint entry of every flop is more
#   than twice CONSTRAINT_TOL from zero (measured: 5.2 ps and up), so a factor of 2 on any entry misses;
# - 57 / 113 ps: a slow clock, where clock-to-Q is not monotonic in the offset and setup is not in
#   the CLK slew.
CONSTRAINT_POINTS_S = ((CONSTRAINT_SLEWS_S[0], CONSTRAINT_SLEWS_S[2]), (CONSTRAINT_SLEWS_S[5], CONSTRAINT_SLEWS_S[0]),
                       (CONSTRAINT_SLEWS_S[3], CONSTRAINT_SLEWS_S[4]))

DELAY_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_ENTRIES = ("rise_constraint", "fall_constraint")
CAP_ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance")  # each against its own maximum
TOLERANCES = {**{e: config.DELAY_TOL for e in DELAY_ENTRIES},
              **{e: config.CONSTRAINT_TOL for e in CONSTRAINT_ENTRIES},
              **{e: config.CAP_TOL for e in CAP_ENTRIES},
              "ensettle_tau_b": config.TAU_TOL, "ensettle_tau_a": config.TAU_TOL}

# failures that are the file's own declaration that a value is absent, with its reason: a recorded
# Method B failure (no tau written) and a unit the gate left out (ensettle_left_out, ..._cells_left_out)
DECLARED_ABSENT = ("recorded", "left out")

COLUMNS = ("cell", "arc", "entry", "point", "index_1", "index_2", "extrapolated", "liberty", "simulated",
           "error", "limit", "margin", "passed", "failure", "detail")


class VerifyError(RuntimeError):
    """The library cannot be verified at all (unknown netlist kind, no pushout percent, ...)."""


# -- tasks ---------------------------------------------------------------------------------------
@dataclass(frozen=True)
class FlopDelayTask:
    cell: str
    clk_slew_s: float
    load_f: float
    out_rising: bool
    clock_rising: bool  # the CLK edge the Liberty arc names


@dataclass(frozen=True)
class CombTask:
    cell: str
    slew_s: float
    load_f: float


@dataclass(frozen=True)
class CapTask:
    """One input pin; its run covers every held state of the cell's other inputs (resim_cap.run_caps)."""

    cell: str
    pin: str


@dataclass(frozen=True)
class ConstraintTask:
    cell: str
    kind: str  # setup / hold
    d_rising: bool
    d_slew_s: float
    clk_slew_s: float
    pushout: float
    clock_rising: bool  # the CLK edge the Liberty arc names


@dataclass(frozen=True)
class MetaTask:
    cell: str
    d_rising: bool  # the D edge the Liberty's ensettle_meta_b_note names
    tau_s: float
    t0_s: float


@dataclass(frozen=True)
class PairTask:
    cell: str
    up: bool  # Method A's sign the Liberty's ensettle_meta_a_note names
    tau_s: float


Task = FlopDelayTask | CombTask | CapTask | ConstraintTask | MetaTask | PairTask | MaxCapTask


@dataclass
class TaskResult:
    task: Task
    outcome: FlopOutcome | CombOutcome | CapOutcome | ConstraintResult | TauCheck | PairTauCheck | None
    failure: str = ""  # "", "simulation", "measure", "search", "method"
    detail: str = ""
    tally: RunTally = field(default_factory=RunTally)


def run_task(item: tuple[Context, Task]) -> TaskResult:
    ctx, task = item
    tally = RunTally()
    try:
        if isinstance(task, FlopDelayTask):
            inverted = FLOPS[task.cell].out_inverted
            captured_high = task.out_rising != inverted
            d_slew = SLEWS_S[0]
            probe = FlopProbe(task.cell, task.clk_slew_s, d_slew, task.load_f, captured_high,
                              max_setup_s(ctx.header, task.clk_slew_s, d_slew), clock_rising=task.clock_rising)
            out = run_probe(ctx, probe, VERIFY_TMAX_S)
            tally.add(out.cached, out.cpu_s)
        elif isinstance(task, CombTask):
            out = run_comb(ctx, task.cell, task.slew_s, task.load_f, VERIFY_TMAX_S)
            tally.add(out.cached, out.cpu_s)
        elif isinstance(task, CapTask):
            from .resim_cap import run_caps

            out = run_caps(ctx, task.cell, task.pin)
            for state in out.states:
                tally.add(state.cached, state.cpu_s)
        elif isinstance(task, MetaTask):
            out = verify_tau(ctx, task.cell, task.d_rising, task.tau_s, task.t0_s)
            tally.merge(RunTally(out.runs, out.cached, out.cpu_s))
        elif isinstance(task, PairTask):
            out = verify_tau_a(ctx, task.cell, task.up, task.tau_s)
            tally.merge(RunTally(out.runs, out.cached, out.cpu_s))
        elif isinstance(task, MaxCapTask):  # max_capacitance: direct runs at it (resim_maxcap.py)
            out = run_maxcap(ctx, task, VERIFY_TMAX_S)
            tally.merge(out.tally)
        else:
            out = find_constraint(ctx, task.cell, task.kind, task.d_rising, task.d_slew_s, task.clk_slew_s,
                                  config.CONSTRAINT_LOAD_F, task.pushout, VERIFY_TMAX_S, task.clock_rising)
            tally.merge(out.tally)
        return TaskResult(task, out, tally=tally)
    except SimulationError as exc:
        return TaskResult(task, None, "simulation", str(exc), tally)
    except MeasureFailed as exc:
        return TaskResult(task, None, "measure", str(exc), tally)
    except ConstraintSearchError as exc:
        return TaskResult(task, None, "search", str(exc), tally)
    except CapMethodError as exc:
        return TaskResult(task, None, "method", str(exc), tally)
    except (VerifyMetaError, VerifyPairError) as exc:
        return TaskResult(task, None, "search", str(exc), tally)


# -- the report ------------------------------------------------------------------------------------
@dataclass
class VerifyReport:
    library: str
    netlist_kind: str
    pushout_pct: float
    table: pd.DataFrame  # one row per point checked, COLUMNS
    runs: int
    cached_runs: int
    cpu_s: float

    @property
    def ok(self) -> bool:
        """Every entry the file holds passed, and every one it does not hold it declares absent (a
        recorded Method B failure, or a unit the gate left out, with its reason)."""
        t = self.table
        return len(t) > 0 and bool((t["passed"] | t["failure"].isin(DECLARED_ABSENT)).all())

    def misses(self) -> pd.DataFrame:
        """Rows that did not pass, declared absences included (they are shown, not counted by `ok`)."""
        return self.table[~self.table["passed"]]

    def declared_absent(self) -> pd.DataFrame:
        return self.table[self.table["failure"].isin(DECLARED_ABSENT)]

    def summary(self) -> pd.DataFrame:
        """Per cell, arc and entry: points, misses, worst margin (|error| / limit)."""
        g = self.table.groupby(["cell", "arc", "entry"], sort=False)
        return pd.DataFrame({"points": g.size(), "misses": g["passed"].apply(lambda s: int((~s).sum())),
                             "worst_margin": g["margin"].max()}).reset_index()


# -- planning and comparing ------------------------------------------------------------------------
def _fmt_point(names: tuple[str, str], x: tuple[float, float]) -> str:
    parts = []
    for name, v in zip(names, x):
        parts.append(f"{name}={v * 1e15:.4g}fF" if name.endswith("capacitance") else f"{name}={v * 1e12:.4g}ps")
    return " ".join(parts)


def _row(cell: str, arc: str, entry: str, point: str = "", index: tuple[float, float] = (math.nan, math.nan),
         extrapolated: bool = False, liberty: float = math.nan, simulated: float = math.nan,
         passed: bool = False, failure: str = "", detail: str = "") -> dict:
    """One row of the table. An entry with a tolerance passes only with a finite margin: a NaN value,
    error or limit (a garbled or missing input) is never a pass, whatever the caller says; a zero
    limit (a capacitance simulated as 0) gives an infinite margin, or NaN when the error is 0 too."""
    error = liberty - simulated if not (math.isnan(liberty) or math.isnan(simulated)) else math.nan
    tol = TOLERANCES.get(entry)
    limit = tol.limit(simulated) if tol is not None and not math.isnan(simulated) else math.nan
    if math.isnan(error) or math.isnan(limit):
        margin = math.nan
    else:
        margin = abs(error) / limit if limit > 0 else (math.inf if error != 0 else math.nan)
    if tol is not None:
        passed = bool(passed) and margin <= 1.0
    return dict(cell=cell, arc=arc, entry=entry, point=point, index_1=index[0], index_2=index[1],
                extrapolated=extrapolated, liberty=liberty, simulated=simulated, error=error, limit=limit,
                margin=margin, passed=passed, failure=failure, detail=detail)


def gate(entry: str, liberty: float, simulated: float) -> bool:
    """The pass/fail rule of every numeric row: |Liberty - simulated| <= the entry's limit at the
    simulated value (the direct run is the reference)."""
    return TOLERANCES[entry].passes(liberty, simulated)


def _compare(cell: str, arc: str, entry: str, table: Table, at: dict[str, float],
             simulated: float | None, res: TaskResult, why_none: str) -> dict:
    x = (at[table.variables[0]], at[table.variables[1]])
    point = _fmt_point(table.variables, x)
    extrap = outside(table.index_1, x[0]) or outside(table.index_2, x[1])
    if on_grid(table.index_1, x[0]) or on_grid(table.index_2, x[1]):
        raise VerifyError(f"{cell} {arc} {entry}: verify point {point} lies on the table's grid")
    liberty = lookup_by_variable(table, at)
    if res.failure:
        return _row(cell, arc, entry, point, x, extrap, liberty, failure=res.failure, detail=res.detail)
    if simulated is None:
        return _row(cell, arc, entry, point, x, extrap, liberty, failure="measure", detail=why_none)
    return _row(cell, arc, entry, point, x, extrap, liberty, simulated, gate(entry, liberty, simulated),
                detail="extrapolated" if extrap else "")


class _Plan:
    """Walks the library, collects the tasks its entries need, then turns results into rows."""

    def __init__(self, lib: Library, pushout: float):
        self.lib = lib
        self.pushout = pushout
        self.tasks: list[Task] = []
        self.rows: list[dict] = []

    def need(self, task: Task) -> Task:
        if task not in self.tasks:
            self.tasks.append(task)
        return task

    def plan(self) -> None:
        for cell in self.lib.cells:
            if cell.name in FLOPS:
                desc = FLOPS[cell.name]
                for pin in cell.pins:
                    for arc in pin.timings:
                        what = _flop_arc(desc, pin.name, arc)
                        if what is None:
                            continue
                        if what[0] == "delay":
                            for s in SLEWS_S:
                                for c in _delay_loads(arc):
                                    for rising in (True, False):
                                        self.need(FlopDelayTask(cell.name, s, c, rising, what[2]))
                        else:
                            for sd, sc in CONSTRAINT_POINTS_S:
                                for d_rising in (True, False):
                                    self.need(ConstraintTask(cell.name, what[1], d_rising, sd, sc, self.pushout,
                                                             what[2]))
                edge = _meta_edge(cell)
                if edge is not None:
                    self.need(MetaTask(cell.name, edge, cell.tau_s, cell.t0_s))
                sign = _pair_sign(cell)
                if sign is not None:
                    self.need(PairTask(cell.name, sign, cell.tau_a_s))
                inputs = desc.inputs
            elif cell.name in COMBS:
                for s in SLEWS_S:
                    for c in LOADS_F:
                        self.need(CombTask(cell.name, s, c))
                inputs = COMBS[cell.name].inputs
            else:
                continue
            for pin in inputs:
                self.need(CapTask(cell.name, pin))
            for maxcap in maxcap_tasks(cell):  # each output's max_capacitance (resim_maxcap.py)
                self.need(maxcap)

    def compare(self, results: dict[Task, TaskResult]) -> None:
        for name, reason in self.lib.cells_left_out.items():
            self.rows.append(_row(name, "", "cell", failure="left out", detail=reason))
        for cell in self.lib.cells:
            if cell.name in FLOPS or cell.name in COMBS:  # each output's max_capacitance (resim_maxcap.py)
                self.rows += maxcap_rows(cell, results, _row)
            if cell.name in FLOPS:
                self._flop(cell, results)
            elif cell.name in COMBS:
                self._comb(cell, results)
            else:
                self.rows.append(_row(cell.name, "", "cell", detail="no verify procedure for this cell "
                                      "(no description in ensettle.cells)"))

    # flop ----------------------------------------------------------------------------------------
    def _meta(self, cell, results) -> None:
        """ensettle_tau_b against the slope of held-out direct runs (TAU_TOL); ensettle_t0_b through the
        window it predicts with that tau at the same runs (config.WINDOW_LN_TOL)."""
        edge = _meta_edge(cell)
        if edge is None and "ensettle_tau_b" in cell.left_out:
            for entry in ("ensettle_tau_b", "ensettle_t0_b"):
                self.rows.append(_row(cell.name, "metastability", entry, failure="left out",
                                      detail=cell.left_out["ensettle_tau_b"]))
            return
        if edge is None and cell.tau_s is None and cell.meta_note and "no tau written" in cell.meta_note:
            # the characterizer recorded why Method B gave no tau: a miss with that reason, not a value
            self.rows.append(_row(cell.name, "metastability", "ensettle_tau_b", failure="recorded",
                                  detail=cell.meta_note))
            return
        if edge is None:
            what = "ensettle_tau_b/ensettle_t0_b/ensettle_meta_b_note"
            self.rows.append(_row(cell.name, "metastability", "ensettle_tau_b", detail=f"{what} absent from the library"))
            return
        res = results[MetaTask(cell.name, edge, cell.tau_s, cell.t0_s)]
        arc = f"metastability D {'rise' if edge else 'fall'}"
        out: TauCheck | None = res.outcome
        if out is None:
            for entry in ("ensettle_tau_b", "ensettle_t0_b"):
                self.rows.append(_row(cell.name, arc, entry, failure=res.failure, detail=res.detail))
            return
        pts = f"|dt-dt_meta| = {min(out.d_s):.1e}..{max(out.d_s):.1e} s, {len(out.d_s)} runs"
        self.rows.append(_row(cell.name, arc, "ensettle_tau_b", point=pts, liberty=out.tau_lib_s,
                              simulated=out.tau_heldout_s,
                              passed=config.TAU_TOL.passes(out.tau_lib_s, out.tau_heldout_s),
                              detail="slope of held-out clock-to-Q on ln|dt - dt_meta|"))
        row = _row(cell.name, arc, "ensettle_t0_b", point=pts, liberty=out.t0_lib_s, simulated=out.t0_heldout_s,
                   passed=out.window_margin <= 1.0,
                   detail=(f"worst window error: a factor {math.exp(min(out.window_ln_err, 700.0)):.4g} "
                           f"(limit {math.exp(config.WINDOW_LN_TOL):.4g})"))
        row["limit"], row["margin"] = config.WINDOW_LN_TOL, out.window_margin
        row["error"] = out.window_ln_err
        self.rows.append(row)

    def _meta_a(self, cell, results) -> None:
        """ensettle_tau_a against the slope of direct .ic runs at held-out offsets (TAU_TOL). Method A
        is optional (ensettle characterize --methods): the characterizer writes ensettle_tau_a and
        ensettle_meta_a_note together when it ran, neither when it did not (then no row), and a failed
        Method A stops the job (no recorded failure). A cell whose note says Method A ran but which
        holds no tau and no ensettle_left_out entry for it is a miss, "absent from the library"."""
        sign = _pair_sign(cell)
        if sign is None and "ensettle_tau_a" in cell.left_out:
            self.rows.append(_row(cell.name, "keeper", "ensettle_tau_a", failure="left out",
                                  detail=cell.left_out["ensettle_tau_a"]))
        elif sign is None and cell.meta_a_note is not None:
            self.rows.append(_row(cell.name, "keeper", "ensettle_tau_a",
                                  detail=f"ensettle_tau_a absent from the library; ensettle_meta_a_note says "
                                         f"Method A ran: {cell.meta_a_note}"))
        if sign is None:
            return
        res = results[PairTask(cell.name, sign, cell.tau_a_s)]
        arc = f"keeper sign {'up' if sign else 'down'}"
        out: PairTauCheck | None = res.outcome
        if out is None:
            self.rows.append(_row(cell.name, arc, "ensettle_tau_a", failure=res.failure, detail=res.detail))
            return
        pts = f"|dV| = {min(out.dv_v):.1e}..{max(out.dv_v):.1e} V, {len(out.dv_v)} runs"
        self.rows.append(_row(cell.name, arc, "ensettle_tau_a", point=pts, liberty=out.tau_s,
                              simulated=out.tau_direct_s, passed=out.passed,
                              detail=f"slope of held-out settling on ln|dV|, Vmeta {out.vmeta_v:.9f} V in its own deck"))

    def _flop(self, cell, results) -> None:
        desc = FLOPS[cell.name]
        self._meta(cell, results)
        self._meta_a(cell, results)
        seen: set[tuple[str, str]] = set()
        self._caps(cell, desc.inputs, results, seen)
        for pin in cell.pins:
            for arc in pin.timings:
                name = f"{arc.related_pin}->{pin.name} {arc.timing_type}"
                what = _flop_arc(desc, pin.name, arc)
                if what is None:
                    self.rows.append(_row(cell.name, name, "timing", detail="no verify procedure for this arc"))
                    continue
                if what[0] == "delay":
                    self._flop_delay(cell.name, name, arc, what[2], results)
                    seen.add((arc.timing_type, "timing_sense"))
                else:
                    self._constraint(cell.name, name, arc, what[1], what[2], results)
                seen.update((arc.timing_type, t) for t in arc.tables)
        expected = {(desc.delay_timing_type, e) for e in DELAY_ENTRIES + ("timing_sense",)}
        expected |= {(t, e) for t in (desc.setup_timing_type, desc.hold_timing_type) for e in CONSTRAINT_ENTRIES}
        expected |= {("pin", f"{p}.capacitance") for p in desc.inputs}
        _absent_rows(self.rows, cell, expected - seen)

    def _flop_delay(self, cell: str, arc_name: str, arc: TimingArc, clock_rising: bool, results) -> None:
        for entry, table in arc.tables.items():
            if entry not in DELAY_ENTRIES:
                self.rows.append(_row(cell, arc_name, entry, detail="no verify procedure for this table"))
                continue
            rising = entry in ("cell_rise", "rise_transition")
            for s in SLEWS_S:
                for c in _delay_loads(arc):
                    res = results[FlopDelayTask(cell, s, c, rising, clock_rising)]
                    out: FlopOutcome | None = res.outcome
                    sim = None
                    why = ""
                    if out is not None:
                        if not out.captured:
                            why = f"QN did not switch (end {out.qn_end_v:.3g} V); run {out.run_dir}"
                        else:
                            sim = out.c2q_s if entry.startswith("cell_") else out.transition_s
                            why = f".meas failed; run {out.run_dir}"
                    at = {"input_net_transition": s, "total_output_net_capacitance": c}
                    self.rows.append(_compare(cell, arc_name, entry, table, at, sim, res, why))
        # sense: on one CLK edge QN rose in one run and fell in the other -> non_unate
        first = [results[FlopDelayTask(cell, SLEWS_S[0], _delay_loads(arc)[0], r, clock_rising)]
                 for r in (True, False)]
        failed = [r for r in first if r.failure or r.outcome is None or not r.outcome.captured]
        if failed:
            self.rows.append(_row(cell, arc_name, "timing_sense", failure=failed[0].failure or "measure",
                                  detail=failed[0].detail or "QN did not switch on the CLK edge"))
        else:
            simulated = "non_unate"  # QN rose after one CLK edge and fell after another
            self.rows.append(_sense_row(cell, arc_name, arc.timing_sense, simulated))

    def _constraint(self, cell: str, arc_name: str, arc: TimingArc, kind: str, clock_rising: bool,
                    results) -> None:
        for entry, table in arc.tables.items():
            if entry not in CONSTRAINT_ENTRIES:
                self.rows.append(_row(cell, arc_name, entry, detail="no verify procedure for this table"))
                continue
            d_rising = entry == "rise_constraint"
            for sd, sc in CONSTRAINT_POINTS_S:
                res = results[ConstraintTask(cell, kind, d_rising, sd, sc, self.pushout, clock_rising)]
                sim = res.outcome.value_s if res.outcome is not None else None
                at = {"constrained_pin_transition": sd, "related_pin_transition": sc}
                row = _compare(cell, arc_name, entry, table, at, sim, res, "")
                if res.outcome is not None:
                    row["detail"] = (row["detail"] + f" ref c2q {res.outcome.ref_c2q_s * 1e12:.3f} ps, "
                                     f"{len(res.outcome.probes)} probes").strip()
                self.rows.append(row)

    # combinational -----------------------------------------------------------------------------
    def _comb(self, cell, results) -> None:
        desc = COMBS[cell.name]
        pins = desc.pins()
        seen: set[tuple[str, str]] = set()
        self._caps(cell, desc.inputs, results, seen)
        for pin in cell.pins:
            for arc in pin.timings:
                name = f"{arc.related_pin}->{pin.name} {arc.timing_type}"
                if not (arc.timing_type == "combinational" and pin.name == pins["out"]
                        and arc.related_pin == pins["in"]):
                    self.rows.append(_row(cell.name, name, "timing", detail="no verify procedure for this arc"))
                    continue
                seen.add(("combinational", "timing_sense"))
                seen.update(("combinational", t) for t in arc.tables)
                for entry, table in arc.tables.items():
                    if entry not in DELAY_ENTRIES:
                        self.rows.append(_row(cell.name, name, entry, detail="no verify procedure for this table"))
                        continue
                    kind = "delay_s" if entry.startswith("cell_") else "transition_s"
                    for s in SLEWS_S:
                        for c in LOADS_F:
                            res = results[CombTask(cell.name, s, c)]
                            out: CombOutcome | None = res.outcome
                            sim, why = None, ""
                            if out is not None:
                                values = getattr(out, kind)
                                sim = values.get(entry)
                                why = (f".meas failed; run {out.run_dir}" if entry in values else
                                       f"Y never made that edge in the simulation (sense {out.sense}); "
                                       f"run {out.run_dir}")
                            at = {"input_net_transition": s, "total_output_net_capacitance": c}
                            self.rows.append(_compare(cell.name, name, entry, table, at, sim, res, why))
                senses = [results[CombTask(cell.name, s, c)] for s in SLEWS_S for c in LOADS_F]
                failed = [r for r in senses if r.failure]
                if failed:
                    self.rows.append(_row(cell.name, name, "timing_sense", failure=failed[0].failure,
                                          detail=failed[0].detail))
                    continue
                found = {r.outcome.sense for r in senses}
                simulated = found.pop() if len(found) == 1 else "non_unate"
                self.rows.append(_sense_row(cell.name, name, arc.timing_sense, simulated))
        expected = {("combinational", e) for e in DELAY_ENTRIES + ("timing_sense",)}
        expected.add(("pin", f"{pins['in']}.capacitance"))
        _absent_rows(self.rows, cell, expected - seen)

    # pin capacitance ---------------------------------------------------------------------------
    def _caps(self, cell, pin_names: tuple[str, ...], results, seen: set) -> None:
        """Per input pin, three rows, CAP_TOL each: rise_capacitance against the largest rising-edge
        value over the held states of the other inputs (verify's own runs, its own maximum),
        fall_capacitance against the largest falling-edge value (possibly another state), capacitance
        against the larger of those two. A rise/fall entry missing from the file is a miss."""
        by_name = {p.name: p for p in cell.pins}
        for name in pin_names:
            pin = by_name.get(name)
            if pin is None or pin.capacitance_f is None:
                continue
            seen.add(("pin", f"{name}.capacitance"))
            res = results[CapTask(cell.name, name)]
            out = res.outcome  # resim_cap.PinCapCheck
            declared = {"rise_capacitance": pin.rise_capacitance_f, "fall_capacitance": pin.fall_capacitance_f,
                        "capacitance": pin.capacitance_f}
            for entry, liberty in declared.items():
                arc = f"pin {name}"
                if liberty is None:
                    self.rows.append(_row(cell.name, arc, entry, detail="absent from the library"))
                    continue
                if out is None:
                    self.rows.append(_row(cell.name, arc, entry, liberty=liberty, failure=res.failure,
                                          detail=res.detail))
                    continue
                if entry == "capacitance":
                    sim = out.capacitance_f
                    r, f = out.worst("rise"), out.worst("fall")
                    detail = (f"max of rise {r.rise_f * 1e15:.4f} fF (held {r.held}) and fall "
                              f"{f.fall_f * 1e15:.4f} fF (held {f.held}); 50%-delay equivalent {r.t50_rise_f * 1e15:.4f} / "
                              f"{f.t50_fall_f * 1e15:.4f} fF")
                else:
                    edge = entry.split("_")[0]
                    sim = getattr(out, f"{edge}_f")
                    states = ", ".join(f"{s.held} {getattr(s, f'{edge}_f') * 1e15:.4f} fF" for s in out.states)
                    detail = (f"{edge} max at held {out.worst(edge).held} over {states}; "
                              f"the file says {pin.cap_held or 'no held state'}")
                self.rows.append(_row(cell.name, arc, entry, liberty=liberty, simulated=sim,
                                      passed=gate(entry, liberty, sim), detail=detail))


def _absent_rows(rows: list[dict], cell, missing: set[tuple[str, str]]) -> None:
    """A row per expected (timing_type, entry) the cell does not hold: "left out" with the file's own
    reason where ensettle_left_out names that arc, else a miss "absent from the library"."""
    declared = {unit.split()[-1]: (unit, reason) for unit, reason in cell.left_out.items() if "->" in unit}
    for timing_type, entry in sorted(missing):
        if timing_type in declared:
            unit, reason = declared[timing_type]
            rows.append(_row(cell.name, unit, entry, failure="left out", detail=reason))
        else:
            rows.append(_row(cell.name, timing_type, entry, detail="absent from the library"))


def _delay_loads(arc: TimingArc) -> tuple[float, ...]:
    """A flop's verify loads: the geometric midpoints of its own delay tables' load index (the
    cell's drive strength sets the index: DFFHQNx2's reaches 92.16 fF)."""
    tables = [t for name, t in arc.tables.items() if name in DELAY_ENTRIES]
    if not tables:
        return LOADS_F
    idx = tables[0].index_2 if tables[0].variables[1] == "total_output_net_capacitance" else tables[0].index_1
    return midpoints(idx)


# Liberty timing_type -> what the verifier does with a flop arc, and at which CLK edge
DELAY_EDGE = {"rising_edge": True, "falling_edge": False}
CONSTRAINT_EDGE = {"setup_rising": ("setup", True), "hold_rising": ("hold", True),
                   "setup_falling": ("setup", False), "hold_falling": ("hold", False)}


def _flop_arc(desc, pin: str, arc: TimingArc) -> tuple[str, str, bool] | None:
    """("delay", "", clock_rising) for the CLK -> output edge arc, ("constraint", "setup"/"hold",
    clock_rising) for a D constraint arc, None for an arc the verifier has no procedure for."""
    if arc.related_pin != desc.clock:
        return None
    if pin == desc.out and arc.timing_type in DELAY_EDGE:
        return "delay", "", DELAY_EDGE[arc.timing_type]
    if pin == desc.data and arc.timing_type in CONSTRAINT_EDGE:
        kind, edge = CONSTRAINT_EDGE[arc.timing_type]
        return "constraint", kind, edge
    return None


def _meta_edge(cell) -> bool | None:
    """The D edge (True: rise) whose tau the cell carries, from its ensettle_meta_b_note; None if the
    cell carries no metastability figures."""
    if cell.tau_s is None or cell.t0_s is None or not cell.meta_note:
        return None
    m = re.search(r"\bD (rise|fall)\b", cell.meta_note)
    if m is None:
        raise VerifyError(f"{cell.name}: ensettle_meta_b_note does not name the D edge: {cell.meta_note!r}")
    return m.group(1) == "rise"


def _pair_sign(cell) -> bool | None:
    """Method A's sign (True: up) whose tau the cell carries, from its ensettle_meta_a_note; None if the
    cell carries no Method A figure."""
    if cell.tau_a_s is None:
        return None
    m = re.search(r"\bsign (up|down)\b", cell.meta_a_note or "")
    if m is None:
        raise VerifyError(f"{cell.name}: ensettle_meta_a_note does not name the sign: {cell.meta_a_note!r}")
    return m.group(1) == "up"


def _sense_row(cell: str, arc: str, declared: str | None, simulated: str) -> dict:
    return _row(cell, arc, "timing_sense", passed=(declared == simulated),
                detail=f"declared {declared}, simulated {simulated}")


# -- entry points ----------------------------------------------------------------------------------
# Task results of this process, by (context, task): a second library of the same netlist kind and
# header (the other pushout setting, a planted fault) reuses them without a new pool. Failures are
# not kept. The runs themselves are also cached on disk by deck hash (sim/runner.py layout).
_DONE: dict[tuple[Context, Task], TaskResult] = {}


def verify_model(lib: Library, pushout_pct: float, runs_root: Path, n_workers: int | None = None,
                 source: str = "") -> VerifyReport:
    """Verify a Library model (SI values) whose tables mean what `lib.header` says."""
    if lib.netlist_kind not in config.NETLIST_KINDS:
        raise VerifyError(f"{source or lib.name}: netlist kind {lib.netlist_kind!r} is not one of "
                          f"{config.NETLIST_KINDS}: cannot tell which netlist to re-simulate")
    if not (math.isfinite(pushout_pct) and 0 < pushout_pct < 100):
        raise VerifyError(f"{source or lib.name}: pushout percent {pushout_pct} is not usable")
    ctx = make_context(lib.netlist_kind, Path(runs_root))
    ctx = dataclasses.replace(ctx, header=lib.header)  # measure in the file's own thresholds and derate
    plan = _Plan(lib, pushout_pct / 100.0)
    plan.plan()
    # longest first: searches, then flop runs, then the rest
    order = sorted(plan.tasks, key=lambda t: {MetaTask: 0, PairTask: 0, ConstraintTask: 1, CapTask: 2,
                                              FlopDelayTask: 3, MaxCapTask: 3, CombTask: 4}[type(t)])
    todo = [t for t in order if (ctx, t) not in _DONE]
    done = pmap(run_task, [(ctx, t) for t in todo], n_workers) if todo else []
    for r in done:
        if not r.failure:
            _DONE[(ctx, r.task)] = r
    results = {r.task: r for r in done}
    for t in order:
        if t not in results:
            results[t] = dataclasses.replace(_DONE[(ctx, t)], tally=RunTally())  # counted where it ran
    _header_rows(plan, lib, ctx)
    plan.compare(results)
    tally = RunTally()
    for r in done:
        tally.merge(r.tally)
    table = pd.DataFrame(plan.rows, columns=list(COLUMNS))
    table["passed"] = table["passed"].astype(bool)
    return VerifyReport(source or lib.name, lib.netlist_kind, pushout_pct, table, tally.runs, tally.cached,
                        tally.cpu_s)


def _header_rows(plan: _Plan, lib: Library, ctx: Context) -> None:
    """The corner the file claims must be the one re-simulated (config.HEADER_REL_TOL; a NaN fails)."""
    h = lib.header
    for entry, declared, actual in (("nom_voltage", h.nom_voltage_v, ctx.corner.vdd_v),
                                    ("nom_temperature", h.nom_temperature_c, ctx.corner.temp_c)):
        same = math.isclose(declared, actual, rel_tol=config.HEADER_REL_TOL)
        plan.rows.append(_row("", "library", entry, passed=same,
                              detail=f"declared {declared:g}, re-simulated at {actual:g}"))


def read_pushout_pct(path: Path) -> float:
    """The file's ensettle_pushout_pct (percent), read from the file itself."""
    from ..liberty.read import parse_text, read_text

    group = parse_text(read_text(Path(path)), Path(path).name)
    value = group.get("ensettle_pushout_pct")
    if value is None:
        raise VerifyError(f"{path}: no ensettle_pushout_pct: cannot tell which criterion to re-simulate")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise VerifyError(f"{path}: ensettle_pushout_pct {value} is not a number") from None


def verify_library(path: Path, runs_root: Path, n_workers: int | None = None) -> VerifyReport:
    """Read Liberty `path` (with its own units) and verify every entry type against fresh runs."""
    from ..liberty.read import read_library

    path = Path(path)
    return verify_model(read_library(path), read_pushout_pct(path), runs_root, n_workers, source=str(path))


def format_report(rep: VerifyReport) -> str:
    t = rep.table
    lines = [f"verify {rep.library}: netlist {rep.netlist_kind}, pushout {rep.pushout_pct:g}%, "
             f"{len(t)} checks, {int((~t['passed']).sum())} misses; {rep.runs} ngspice runs "
             f"({rep.cached_runs} cached), {rep.cpu_s:.1f} CPU-s"]
    scale = {e: (1e15, "fF") for e in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")}
    for _, r in t.iterrows():
        k, unit = scale.get(r["entry"], (1e12, "ps"))
        status = "ok  " if r["passed"] else "out " if r["failure"] in DECLARED_ABSENT else "MISS"
        if r["entry"] == "ensettle_t0_b" and np.isfinite(r["liberty"]) and np.isfinite(r["simulated"]):
            vals = (f"lib {r['liberty']:.4e} sim {r['simulated']:.4e} s, window |ln| {r['error']:.4f} "
                    f"limit {r['limit']:.4f}")
        elif np.isfinite(r["liberty"]) and np.isfinite(r["simulated"]):
            vals = (f"lib {r['liberty'] * k:9.4f} sim {r['simulated'] * k:9.4f} err {r['error'] * k:+8.4f} "
                    f"limit {r['limit'] * k:7.4f} {unit}")
        else:
            vals = ""
        extra = f" [{r['failure']}]" if r["failure"] else ""
        lines.append(f"{status} {r['cell']:<22} {r['arc']:<26} {r['entry']:<16} {r['point']:<62} {vals}"
                     f"{extra} {r['detail']}".rstrip())
    return "\n".join(lines)


def main(argv: list[str] | None = None, runs_root: Path | None = None, n_workers: int | None = None) -> int:
    """`ensettle verify LIB [LIB ...]`: 0 when every check of every library passed, 1 on any miss.

    runs_root / n_workers given here (cli.py passes them) take the place of --runs-root / --workers."""
    ap = argparse.ArgumentParser(prog="ensettle verify", description=main.__doc__)
    ap.add_argument("libs", nargs="+", type=Path, metavar="LIB")
    ap.add_argument("--runs-root", type=Path, default=Path("out") / "verify-runs",
                    help="run folders, cached by deck hash (default out/verify-runs)")
    ap.add_argument("--workers", type=int, default=None, help="ngspice processes (default: ENSETTLE_WORKERS or nproc)")
    ap.add_argument("--csv", type=Path, default=None, help="write every checked point here (one file per LIB: "
                    "<stem>.verify.csv in this folder)")
    args = ap.parse_args(argv)
    root = Path(runs_root) if runs_root is not None else args.runs_root
    workers = n_workers if n_workers is not None else args.workers
    worst = 0
    for lib_path in args.libs:
        rep = verify_library(lib_path, root, workers)
        print(format_report(rep))
        if args.csv is not None:
            args.csv.mkdir(parents=True, exist_ok=True)
            rep.table.to_csv(args.csv / f"{lib_path.stem}.verify.csv", index=False)
        if not rep.ok:
            worst = 1
    return worst


if __name__ == "__main__":
    sys.exit(main())

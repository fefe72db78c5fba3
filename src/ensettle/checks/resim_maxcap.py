"""An output pin's max_capacitance against the tables it bounds, and a direct run at it.

STA lets a net load an output up to the pin's max_capacitance and reads every such load from the
pin's delay tables. `ensettle verify` checks the figure twice, in rows under the arc
"<related pin>-><output> <timing_type> at max_capacitance":

- entry max_capacitance, point "largest load index": the file's max_capacitance against the largest
  load every one of the arc's delay tables (cell_rise, cell_fall, rise_transition, fall_transition)
  was characterized at, i.e. the least of their last total_output_net_capacitance values: past it,
  each value STA reads up to max_capacitance is a linear extrapolation that nothing measured.
  One-sided: a smaller max_capacitance is a stricter design rule, not an error. The writer prints
  both figures with the same six significant digits (liberty/write.py), so INDEX_REL covers that
  print rounding and nothing more. A max_capacitance that is not a positive number, or an arc with
  no delay table to bound it, is a miss saying so.
- entries cell_rise, cell_fall, rise_transition, fall_transition at (CORNER_SLEW_S, max_capacitance):
  one direct run per output edge in the verifier's own decks (resim_flop.run_probe for a flop, at the
  CLK edge the arc names; resim_comb.run_comb for a gate) against the table lookup there, DELAY_TOL.
  The values the library gives at the heaviest load it allows and the slowest input its tables cover
  are what the cell does; verify's other points stop at the grid's midpoints (32.6 fF, 226 ps), so
  this corner is checked nowhere else. CORNER_SLEW_S is the largest slew of the characterizer's grid
  (config.DELAY_SLEW_GRID_S, the tables' last input_net_transition), taken from config as verify's
  other slews are, not from the file: a file whose time unit is wrong is then re-simulated at the slew
  it should mean and its lookup misses by a value (read from an index printed in ps under a 1ns header
  it would be a 320 ns ramp, a million steps of the max timestep). The load is the file's own.

What is not gated: the output transition at max_capacitance against a maximum transition. The kit's
shipped tables set max_capacitance to their largest load index, 46.08 fF on INVx1, DFFHQNx1 and
DFFLQNx1, where their own rise_transition at a 320 ps input is 404-438 ps, past the shipped header's
default_max_transition of 320 ps; our libraries follow the kit (measured, direct runs at 46.08 fF and
320 ps: QN rise 413.0 ps pex DFFHQNx1, 407.8 ps cdl DFFLQNx1, Y rise 427.9 / 423.3 ps INVx1), and
write no default_max_transition. Such a gate would fail the kit's own figures; a slew limit is STA's
own check (the kit's header, or the design's set_max_transition).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Mapping

from .. import config
from ..bench import Context
from ..cells import flop
from ..liberty.model import Cell, Pin, Table, TimingArc
from .interp import lookup_by_variable, outside
from .resim_comb import run_comb
from .resim_common import RunTally
from .resim_flop import QN_SETTLE_S, QN_SETTLE_S_PER_F, FlopProbe, max_setup_s, run_probe

DELAY_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the delay arcs of an output: timing_type -> the CLK edge it names (None: a combinational arc)
DELAY_TIMING = {"rising_edge": True, "falling_edge": False, "combinational": None}
SLEW_VAR, LOAD_VAR = "input_net_transition", "total_output_net_capacitance"
CORNER_SLEW_S = max(config.DELAY_SLEW_GRID_S)  # 320 ps
# Print rounding of two figures written with six significant digits: at most 5e-6 of either apart.
INDEX_REL = 1e-5
# The flop's D ramp: it ends 100 ps before CLK's starts (resim_flop.max_setup_s), so its slew does not
# enter clock-to-Q; verify's delay points use the same (their first slew, 7.07 ps).
D_SLEW_S = math.sqrt(config.DELAY_SLEW_GRID_S[0] * config.DELAY_SLEW_GRID_S[1])
ARC_SUFFIX = " at max_capacitance"
BOUND_POINT = "largest load index"


@dataclass(frozen=True)
class MaxCapTask:
    cell: str
    slew_s: float  # CORNER_SLEW_S, the input's (CLK's for a flop)
    load_f: float  # the file's max_capacitance
    clock_rising: bool | None  # the CLK edge the delay arc names; None for a combinational arc


@dataclass
class MaxCapOutcome:
    """The direct runs at (slew, max_capacitance): each delay entry's value, or why there is none."""

    values_s: dict[str, float | None]
    why: dict[str, str]  # entry -> why its value is None
    run_dirs: tuple[str, ...]
    tally: RunTally = field(default_factory=RunTally)


def settle_s(load_f: float) -> float:
    """How long a flop probe holds D after the measured edge: resim_flop's own allowance for QN to reach
    its rail at this load. D's return then comes after QN has settled, and the deck runs TAIL_S past it,
    so QN reaches its rail inside the run at any load (at twice the tables' largest load, 92.16 fF, the
    deck's own end left QN rising at 0.58 V: measured, pex DFFHQNx1, 320 ps CLK)."""
    return QN_SETTLE_S + QN_SETTLE_S_PER_F * load_f


def run_maxcap(ctx: Context, task: MaxCapTask, tmax_s: float) -> MaxCapOutcome:
    """One gate run (both output edges) or two flop runs (QN rising, QN falling)."""
    values: dict[str, float | None] = {}
    why: dict[str, str] = {}
    tally = RunTally()
    if task.clock_rising is None:
        out = run_comb(ctx, task.cell, task.slew_s, task.load_f, tmax_s)
        tally.add(out.cached, out.cpu_s)
        for entry in DELAY_ENTRIES:
            got = out.delay_s if entry.startswith("cell_") else out.transition_s
            values[entry] = got.get(entry)
            if values[entry] is None:
                why[entry] = (f".meas failed; run {out.run_dir}" if entry in got else
                              f"the output never made that edge (sense {out.sense}); run {out.run_dir}")
        return MaxCapOutcome(values, why, (out.run_dir,), tally)
    desc = flop(task.cell)
    dirs = []
    for out_rising in (True, False):
        probe = FlopProbe(task.cell, task.slew_s, D_SLEW_S, task.load_f, out_rising != desc.out_inverted,
                          max_setup_s(ctx.header, task.slew_s, D_SLEW_S), hold_s=settle_s(task.load_f),
                          clock_rising=task.clock_rising)
        out = run_probe(ctx, probe, tmax_s)
        tally.add(out.cached, out.cpu_s)
        dirs.append(out.run_dir)
        edge = "rise" if out_rising else "fall"
        for entry, value in ((f"cell_{edge}", out.c2q_s), (f"{edge}_transition", out.transition_s)):
            values[entry] = value if out.captured else None
            if values[entry] is None:
                why[entry] = (f"{desc.out} did not reach its rail (end {out.qn_end_v:.3g} V); run {out.run_dir}"
                              if not out.captured else f".meas failed; run {out.run_dir}")
    return MaxCapOutcome(values, why, tuple(dirs), tally)


# -- planning and rows (checks/verify.py calls these) ----------------------------------------------
def delay_arc(pin: Pin) -> TimingArc | None:
    """The output's delay arc (the first clock-to-output or combinational arc), None if it has none."""
    return next((a for a in pin.timings if a.timing_type in DELAY_TIMING), None)


def _axis(table: Table, variable: str) -> tuple[float, ...]:
    if variable not in table.variables:
        raise ValueError(f"a delay table without {variable}: {table.variables}")
    return table.index_1 if table.variables[0] == variable else table.index_2


def load_bound_f(arc: TimingArc) -> float | None:
    """The largest load every delay table of the arc covers: the least of the tables' last
    total_output_net_capacitance values; None when the arc holds no delay table."""
    tables = [t for name, t in arc.tables.items() if name in DELAY_ENTRIES]
    if not tables:
        return None
    return min(max(_axis(t, LOAD_VAR)) for t in tables)


def _usable(max_cap_f: float | None) -> bool:
    return max_cap_f is not None and math.isfinite(max_cap_f) and max_cap_f > 0


def maxcap_tasks(cell: Cell) -> list[MaxCapTask]:
    """The direct runs the cell's output pins need (none for a pin without a usable figure or tables)."""
    tasks = []
    for pin in cell.pins:
        arc = delay_arc(pin) if pin.direction == "output" else None
        if arc is None or not _usable(pin.max_capacitance_f) or load_bound_f(arc) is None:
            continue
        tasks.append(MaxCapTask(cell.name, CORNER_SLEW_S, pin.max_capacitance_f, DELAY_TIMING[arc.timing_type]))
    return tasks


def arc_name(pin: Pin, arc: TimingArc | None) -> str:
    return (f"{arc.related_pin}->{pin.name} {arc.timing_type}" if arc else pin.name) + ARC_SUFFIX


def bound_row(row: Callable[..., dict], cell: str, arc: str, max_cap_f: float | None, bound_f: float | None) -> dict:
    """The max_capacitance row: error = max_capacitance - the tables' largest load, limit = INDEX_REL of
    that load, margin = max(error, 0) / limit (0 inside the tables: one-sided)."""
    if max_cap_f is None:
        return row(cell, arc, "max_capacitance", BOUND_POINT, detail="max_capacitance absent from the library")
    if bound_f is None:
        return row(cell, arc, "max_capacitance", BOUND_POINT, liberty=max_cap_f,
                   detail="no delay table on the output: no load index to hold max_capacitance to")
    if not _usable(max_cap_f):
        return row(cell, arc, "max_capacitance", BOUND_POINT, liberty=max_cap_f, simulated=bound_f,
                   detail=f"max_capacitance {max_cap_f!r} is not a positive number")
    error, limit = max_cap_f - bound_f, INDEX_REL * bound_f
    r = row(cell, arc, "max_capacitance", BOUND_POINT, liberty=max_cap_f, simulated=bound_f, passed=error <= limit,
            detail=f"the delay tables' largest load {bound_f * 1e15:.6g} fF")
    r["error"], r["limit"], r["margin"] = error, limit, max(error, 0.0) / limit
    return r


def corner_rows(row: Callable[..., dict], cell: str, arc_label: str, arc: TimingArc, task: MaxCapTask,
                outcome: MaxCapOutcome | None, failure: str = "", failure_detail: str = "") -> list[dict]:
    """Each delay table of the arc at (task.slew_s, task.load_f): its lookup against the direct run,
    DELAY_TOL (the entry's own tolerance in verify's table)."""
    at = {SLEW_VAR: task.slew_s, LOAD_VAR: task.load_f}
    # the point names the load by what it is, so a faulted max_capacitance keeps its rows' keys; the value
    # is in the index columns and the detail
    point = f"{SLEW_VAR}={task.slew_s * 1e12:.4g}ps {LOAD_VAR}=max_capacitance"
    where = f"at {task.load_f * 1e15:.4g} fF; "
    rows = []
    for entry in DELAY_ENTRIES:
        table = arc.tables.get(entry)
        if table is None:
            continue  # verify's own rows of the arc name a missing table
        x = (at[table.variables[0]], at[table.variables[1]])
        extrap = outside(table.index_1, x[0]) or outside(table.index_2, x[1])
        liberty = lookup_by_variable(table, at)
        if failure or outcome is None:
            rows.append(row(cell, arc_label, entry, point, x, extrap, liberty, failure=failure or "measure",
                            detail=where + failure_detail))
            continue
        sim = outcome.values_s.get(entry)
        if sim is None:
            rows.append(row(cell, arc_label, entry, point, x, extrap, liberty, failure="measure",
                            detail=where + outcome.why.get(entry, "no value")))
            continue
        rows.append(row(cell, arc_label, entry, point, x, extrap, liberty, sim, config.DELAY_TOL.passes(liberty, sim),
                        detail=where + ("extrapolated; " if extrap else "") + f"run {', '.join(outcome.run_dirs)}"))
    return rows


def maxcap_rows(cell: Cell, results: Mapping, row: Callable[..., dict]) -> list[dict]:
    """Every output pin's rows (module docstring). `results` maps a MaxCapTask to verify's TaskResult
    (outcome, failure, detail); `row` is verify's row maker."""
    rows = []
    for pin in cell.pins:
        if pin.direction != "output":
            continue
        arc = delay_arc(pin)
        bound = load_bound_f(arc) if arc is not None else None
        label = arc_name(pin, arc)
        rows.append(bound_row(row, cell.name, label, pin.max_capacitance_f, bound))
        if bound is None or not _usable(pin.max_capacitance_f):
            continue
        task = MaxCapTask(cell.name, CORNER_SLEW_S, pin.max_capacitance_f, DELAY_TIMING[arc.timing_type])
        res = results[task]
        rows += corner_rows(row, cell.name, label, arc, task, res.outcome, res.failure, res.detail)
    return rows

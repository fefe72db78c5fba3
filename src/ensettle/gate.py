"""The gate between measuring and writing: a library holds only entries that passed their checks.

`decide` reads one candidate library (every entry the characterization measured), its independent
re-simulation (`checks.verify`: its own decks at points the tables and fits never saw) and the
clock-to-Q medians against the kit's shipped tables (`checks.compare`), and says what is left out, by
unit (README "What the gate leaves out"):

- a table that misses (a constraint table: rise_constraint / fall_constraint) takes out its whole
  timing group, the arc (e.g. "CLK->D setup_rising"): a group holding one D edge and not the other
  reads as a checked arc. STA is silent either way (without the group the D pin is no endpoint, and
  OpenSTA's check_setup -unconstrained_endpoints does not list it, measured), so the file names the
  absence (ensettle_left_out) and sta/sync_mtbf.tcl stops naming the missing arc;
- an output's delay arc (cell_rise, cell_fall, rise_transition, fall_transition, timing_sense, or the
  clock-to-Q median against the kit's tables) takes out the whole cell: every cell kind so far has one
  delay arc per output, and a cell whose output no arc reaches cannot be timed (STA would end paths
  at its inputs and start none at its output, silently), so its function cannot stand without it;
- a pin capacitance entry takes out the whole cell: without it STA loads the driver with nothing;
- ensettle_tau_b or ensettle_t0_b takes out both (the MTBF needs the pair): unit "ensettle_tau_b";
- ensettle_tau_a takes out that attribute: unit "ensettle_tau_a".

A check that could not run (a simulation, measurement or search failure, an entry the verifier has no
procedure for, an entry absent from the candidate, a library row that fails) leaves its unit out too,
and is a problem: the main job then ends non-zero. A recorded Method B failure is already absent
from the candidate (no tau written, the note says why) and is not a gate miss.

`apply` returns the library with the units taken out and each one named, with its measured error and
limit, in ensettle_left_out (cell) or ensettle_cells_left_out (library).
"""
from __future__ import annotations

import copy
import math
from dataclasses import dataclass, field

import pandas as pd

from .checks.verify import DECLARED_ABSENT  # the file's own declarations: not checks that could not run
from .liberty.model import Library

CELL = "cell"
TAU_B = "ensettle_tau_b"
TAU_A = "ensettle_tau_a"
CONSTRAINT_ENTRIES = ("rise_constraint", "fall_constraint")
DELAY_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense")
CAP_ENTRIES = ("capacitance", "rise_capacitance", "fall_capacitance")
MAX_CAP = "max_capacitance"  # an output's limit against its tables' largest load (checks/resim_maxcap.py)


class GateError(RuntimeError):
    """The candidate cannot be gated at all (a library row failed: the corner is not the one simulated)."""


@dataclass(frozen=True)
class Miss:
    """One check an entry did not pass."""

    gate: str  # "verify" (independent decks at unseen points) or "shipped" (the kit's tables)
    arc: str  # verify's arc name, e.g. "CLK->D setup_rising", "pin D", "metastability D rise"
    entry: str
    point: str
    error: float  # signed; SI (s, F), a fraction for the shipped median, ln of a window for T0
    limit: float  # same unit
    failure: str = ""  # "": a value outside its limit; else why the check could not run
    detail: str = ""

    @property
    def margin(self) -> float:
        """|error| / limit; infinite where the check could not run."""
        if self.failure or not (math.isfinite(self.error) and math.isfinite(self.limit)) or self.limit <= 0:
            return math.inf
        return abs(self.error) / self.limit

    def value_text(self) -> str:
        """The error and limit in the unit a reader expects (ps, fF, %, a factor)."""
        if self.failure:
            return f"could not be checked ({self.failure})"
        if self.gate == "shipped":
            return f"median {100 * abs(self.error):.1f} % (limit {100 * self.limit:.0f} %)"
        if self.entry == "ensettle_t0_b":
            return f"window off by a factor {math.exp(min(abs(self.error), 700.0)):.3g} " \
                   f"(limit {math.exp(self.limit):.3g})"
        if self.entry in CAP_ENTRIES + (MAX_CAP,):
            return f"{abs(self.error) * 1e15:.4g} fF (limit {self.limit * 1e15:.4g} fF)"
        if self.entry == "timing_sense":
            return "wrong sense"
        return f"{abs(self.error) * 1e12:.3g} ps (limit {self.limit * 1e12:.3g} ps)"

    def text(self) -> str:
        where = f" at {self.point}" if self.point and self.gate == "verify" and "|" not in self.point else ""
        against = "the kit's shipped tables" if self.gate == "shipped" else "the independent re-simulation"
        return f"{self.entry} against {against}{where}: {self.value_text()}"


@dataclass(frozen=True)
class LeftOut:
    """One unit taken out of one library, with every miss that took it out."""

    library: str  # the library's key, e.g. "pex_po5"
    cell: str
    unit: str  # CELL, an arc name ("CLK->D setup_rising"), TAU_B or TAU_A
    misses: tuple[Miss, ...]

    @property
    def primary(self) -> Miss:
        """The miss a reader is shown first: the shipped median (it decides a cell), else the worst."""
        shipped = [m for m in self.misses if m.gate == "shipped"]
        return shipped[0] if shipped else max(self.misses, key=lambda m: m.margin)

    @property
    def shortfall_id(self) -> str:
        return shortfall_id(self.library, self.cell, self.unit)

    def reason(self) -> str:
        p = self.primary
        n = len(self.misses)
        more = f" (and {n - 1} more miss{'es' if n > 2 else ''})" if n > 1 else ""
        what = "the cell" if self.unit == CELL else self.unit
        return (f"{what} left out: {p.arc} {p.text()}{more}").replace(";", ",")


def shortfall_id(library: str, cell: str, unit: str) -> str:
    """e.g. out-pex_po5-DFFHQNx1-CLK->D setup_rising -> 'out-pex_po5-DFFHQNx1-setup_rising'."""
    return f"out-{library}-{cell.split('_')[0]}-{unit.split()[-1]}"


@dataclass
class GateResult:
    library: str
    left_out: list[LeftOut] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)  # checks that could not run


def unit_of(arc: str, entry: str) -> str:
    """The unit a miss on (arc, entry) takes out (module docstring); the whole cell for anything else."""
    if entry in CONSTRAINT_ENTRIES and "->" in arc:
        return arc
    if entry in ("ensettle_tau_b", "ensettle_t0_b"):
        return TAU_B
    if entry == "ensettle_tau_a":
        return TAU_A
    return CELL  # delay tables, timing_sense, pin capacitance, and what no procedure checks


# entries whose row holds a value, an error and a limit (timing_sense is a word, the library rows too)
NUMERIC = CONSTRAINT_ENTRIES + tuple(e for e in DELAY_ENTRIES if e != "timing_sense") + CAP_ENTRIES + (
    MAX_CAP, TAU_B, "ensettle_t0_b", TAU_A)


def _unsound(r) -> str:
    """Why a numeric row that ran (no failure, not absent) cannot be read as checked, else "": its error,
    limit or margin is not a finite number (a NaN passes nothing), or it says passed at a margin past 1."""
    if r["entry"] not in NUMERIC or r["failure"] or "absent" in str(r["detail"]):
        return ""
    values = {k: float(r[k]) for k in ("error", "limit", "margin")}
    bad = [k for k, v in values.items() if not math.isfinite(v)]
    if bad:
        return f"{'/'.join(bad)} not a number: " + ", ".join(f"{k} {v}" for k, v in values.items())
    if bool(r["passed"]) and values["margin"] > 1.0:
        return f"marked passed at margin {values['margin']:.4g}"
    return ""


def decide(library_key: str, verify_table: pd.DataFrame, shipped: list = ()) -> GateResult:
    """What to leave out of one candidate library. `verify_table` is checks.verify's table of the
    candidate; `shipped` the checks.compare.ShippedFigure list of the library's netlist kind."""
    result = GateResult(library_key)
    found: dict[tuple[str, str], list[Miss]] = {}
    for _, r in verify_table.iterrows():
        unsound = _unsound(r)
        if (bool(r["passed"]) and not unsound) or r["failure"] in DECLARED_ABSENT:
            continue
        if not r["cell"]:
            raise GateError(f"{library_key}: {r['arc']} {r['entry']} fails ({r['detail']}): the library is not "
                            f"the corner that was re-simulated")
        miss = Miss("verify", r["arc"], r["entry"], r["point"], float(r["error"]), float(r["limit"]),
                    r["failure"], r["detail"])
        unit = unit_of(r["arc"], r["entry"])
        known = r["entry"] in NUMERIC + ("timing_sense",)
        if r["failure"] or not known or "absent" in str(r["detail"]):
            result.problems.append(f"{library_key} {r['cell']} {r['arc']} {r['entry']} {r['point']}: "
                                   f"the check could not run ({r['failure'] or r['detail']})".strip())
        elif unsound:
            result.problems.append(f"{library_key} {r['cell']} {r['arc']} {r['entry']} {r['point']}: "
                                   f"the row cannot be trusted ({unsound})".strip())
        found.setdefault((r["cell"], unit), []).append(miss)
    for fig in shipped:
        if fig.passes:
            continue
        if not math.isfinite(fig.median_abs_rel):
            result.problems.append(f"{library_key} {fig.cell}: the clock-to-Q median against the kit's tables "
                                   f"is not a number")
        found.setdefault((fig.cell, CELL), []).append(
            Miss("shipped", "clock-to-Q", "cell_rise+cell_fall median", f"{fig.points} grid points",
                 fig.median_abs_rel, fig.limit))
    cells_out = {c for c, u in found if u == CELL}
    for (cell, unit), misses in found.items():
        if cell in cells_out and unit != CELL:
            continue  # the whole cell goes; its misses are listed under the cell
        if unit == CELL:
            misses = misses + [m for (c, u), ms in found.items() if c == cell and u != CELL for m in ms]
        result.left_out.append(LeftOut(library_key, cell, unit, tuple(misses)))
    result.left_out.sort(key=lambda lo: (lo.cell, lo.unit))
    return result


class ApplyError(ValueError):
    """A left-out unit names something the library does not hold."""


def apply(lib: Library, gate: GateResult) -> Library:
    """A copy of `lib` without the left-out units, each named in ensettle_left_out /
    ensettle_cells_left_out with its reason."""
    out = copy.deepcopy(lib)
    cells = {c.name: c for c in out.cells}
    for lo in gate.left_out:
        cell = cells.get(lo.cell)
        if cell is None:
            raise ApplyError(f"{gate.library}: no cell {lo.cell} to leave out")
        if lo.unit == CELL:
            out.cells_left_out[lo.cell] = lo.reason()
            continue
        if lo.unit == TAU_B:
            if cell.tau_s is None:
                raise ApplyError(f"{lo.cell}: no ensettle_tau_b to leave out")
            cell.tau_s = cell.t0_s = None
            cell.meta_note = f"Method B: no tau written (left out, see ensettle_left_out); fit: {cell.meta_note}"
        elif lo.unit == TAU_A:
            if cell.tau_a_s is None:
                raise ApplyError(f"{lo.cell}: no ensettle_tau_a to leave out")
            cell.tau_a_s = None
            cell.meta_a_note = f"Method A: no tau written (left out, see ensettle_left_out); fit: {cell.meta_a_note}"
        else:
            removed = 0
            for pin in cell.pins:
                keep = [a for a in pin.timings if f"{a.related_pin}->{pin.name} {a.timing_type}" != lo.unit]
                removed += len(pin.timings) - len(keep)
                pin.timings = keep
            if removed != 1:
                raise ApplyError(f"{lo.cell}: {removed} arcs named {lo.unit!r}, not one")
        cell.left_out[lo.unit] = lo.reason()
    out.cells = [c for c in out.cells if c.name not in out.cells_left_out]
    return out


def summary(library_key: str, candidate_table: pd.DataFrame, written_table: pd.DataFrame,
            gate: GateResult) -> dict:
    """Per library: entries (cell, arc, entry groups with a value) written and left out, and the worst
    margin of what was written (NaN-free: a written entry without a margin is a problem)."""
    def groups(t: pd.DataFrame) -> set[tuple[str, str, str]]:
        valued = t[(t["cell"] != "") & ~t["failure"].isin(DECLARED_ABSENT)]
        return set(zip(valued["cell"], valued["arc"], valued["entry"]))

    cand, written = groups(candidate_table), groups(written_table)
    numeric = written_table[(written_table["cell"] != "") & ~written_table["failure"].isin(DECLARED_ABSENT)
                            & (written_table["entry"] != "timing_sense")]
    worst = float(numeric["margin"].max()) if len(numeric) else math.nan
    return {"library": library_key, "entries_written": len(written), "entries_left_out": len(cand - written),
            "units_left_out": len(gate.left_out), "worst_margin_written": worst,
            "all_written_passed": bool(written_table[~written_table["failure"].isin(DECLARED_ABSENT)]["passed"].all()),
            "left_out": [{"id": lo.shortfall_id, "cell": lo.cell, "unit": lo.unit, "reason": lo.reason(),
                          "error": lo.primary.error, "limit": lo.primary.limit, "margin": lo.primary.margin,
                          "gate": lo.primary.gate, "misses": len(lo.misses)} for lo in gate.left_out]}

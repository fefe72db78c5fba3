"""Planted Liberty faults, for proving that `verify` catches each one by a value outside its tolerance.

Model faults take a `Library` (SI values) and return a changed deep copy; the text fault edits the
Liberty text itself, the way a wrong unit would really reach a file:
  - swap_edges: exchange two tables of one arc (cell_rise <-> cell_fall, rise_transition <->
    fall_transition, rise_constraint <-> fall_constraint);
  - swap_clk_to_q: the flop's CLK -> QN rise and fall exchanged (delays and transitions);
  - flip_sense: a combinational arc's timing_sense replaced (INVx1 -> positive_unate);
  - wrong_time_unit: the header's time_unit changed by a factor while the numbers stay, e.g. values
    written in ps under a header that says 1ns (factor 1000) or the reverse (factor 1/1000).
`edge_difference` says where a swap is visible: the two tables' difference at the verify points
against the entry's tolerance.
"""
from __future__ import annotations

import copy
import re

import pandas as pd

from ..cells import COMBS, FLOPS
from ..kit import parse_unit
from ..liberty.model import Library, TimingArc
from ..liberty.write import unit_text
from .interp import lookup_by_variable

SWAP_PAIRS = {
    "cell": ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
    "constraint": ("rise_constraint", "fall_constraint"),
}


class FaultError(ValueError):
    pass


def find_arc(lib: Library, cell: str, pin: str, timing_type: str) -> TimingArc:
    for c in lib.cells:
        if c.name != cell:
            continue
        for p in c.pins:
            if p.name != pin:
                continue
            for arc in p.timings:
                if arc.timing_type == timing_type:
                    return arc
    raise FaultError(f"no {timing_type} arc on {cell}/{pin}")


def swap_edges(lib: Library, cell: str, pin: str, timing_type: str, pair: tuple[str, str]) -> Library:
    out = copy.deepcopy(lib)
    arc = find_arc(out, cell, pin, timing_type)
    a, b = pair
    if a not in arc.tables or b not in arc.tables:
        raise FaultError(f"{cell}/{pin} {timing_type} lacks {a} or {b}")
    arc.tables[a], arc.tables[b] = arc.tables[b], arc.tables[a]
    return out


def swap_clk_to_q(lib: Library, cell: str = "DFFHQNx1_ASAP7_75t_R") -> Library:
    """Rise and fall clock-to-Q swapped: cell_rise <-> cell_fall and rise_ <-> fall_transition."""
    desc = FLOPS[cell]
    lib = swap_edges(lib, cell, desc.out, desc.delay_timing_type, SWAP_PAIRS["cell"])
    return swap_edges(lib, cell, desc.out, desc.delay_timing_type, SWAP_PAIRS["transition"])


def flip_sense(lib: Library, cell: str = "INVx1_ASAP7_75t_R", to: str = "positive_unate") -> Library:
    out = copy.deepcopy(lib)
    arc = find_arc(out, cell, COMBS[cell].out, "combinational")
    if arc.timing_sense == to:
        raise FaultError(f"{cell} is already {to}")
    arc.timing_sense = to
    return out


_TIME_UNIT = re.compile(r'(^\s*time_unit\s*:\s*")([^"]+)(")', re.M)


def wrong_time_unit(text: str, factor: float) -> str:
    """Liberty text whose time_unit is `factor` times the true one, numbers untouched."""
    m = _TIME_UNIT.search(text)
    if m is None:
        raise FaultError("no time_unit attribute in the text")
    wrong = unit_text(parse_unit(m.group(2), "s") * factor, "s")
    return text[: m.start()] + m.group(1) + wrong + m.group(3) + text[m.end():]


def edge_difference(lib: Library, cell: str, pin: str, timing_type: str, pair: tuple[str, str],
                    points: list[dict[str, float]], tol) -> pd.DataFrame:
    """|table a - table b| at each point (looked up as STA does) against tol's limit at table a."""
    arc = find_arc(lib, cell, pin, timing_type)
    rows = []
    for at in points:
        a = lookup_by_variable(arc.tables[pair[0]], at)
        b = lookup_by_variable(arc.tables[pair[1]], at)
        rows.append({**at, pair[0]: a, pair[1]: b, "difference": abs(a - b), "limit": tol.limit(a),
                     "beyond_tolerance": abs(a - b) > tol.limit(a)})
    return pd.DataFrame(rows)


def scale_table(lib: Library, cell: str, pin: str, timing_type: str, entry: str, factor: float) -> Library:
    """One table's values multiplied by `factor` (a factor-of-2 fault)."""
    out = copy.deepcopy(lib)
    table = find_arc(out, cell, pin, timing_type).tables[entry]
    table.values = table.values * factor
    return out


def scale_capacitance(lib: Library, cell: str, pin: str, factor: float) -> Library:
    out = copy.deepcopy(lib)
    for c in out.cells:
        for p in c.pins:
            if c.name == cell and p.name == pin:
                if p.capacitance_f is None:
                    raise FaultError(f"{cell}/{pin} has no capacitance")
                p.capacitance_f *= factor
                return out
    raise FaultError(f"no pin {cell}/{pin}")


def setup_for_hold(lib: Library, cell: str = "DFFHQNx1_ASAP7_75t_R") -> Library:
    """Min for max: the hold (early, min) tables and the setup (late, max) tables exchanged."""
    out = copy.deepcopy(lib)
    desc = FLOPS[cell]
    setup = find_arc(out, cell, desc.data, desc.setup_timing_type)
    hold = find_arc(out, cell, desc.data, desc.hold_timing_type)
    setup.tables, hold.tables = hold.tables, setup.tables
    return out


def scale_meta(lib: Library, cell: str = "DFFHQNx1_ASAP7_75t_R", tau_factor: float = 1.0,
               t0_factor: float = 1.0, tau_a_factor: float = 1.0) -> Library:
    """The cell's ensettle_tau_b, ensettle_t0_b and/or ensettle_tau_a multiplied: a factor 1e-3 is a
    tau written in ns under a header that says ps."""
    out = copy.deepcopy(lib)
    c = next(c for c in out.cells if c.name == cell)
    if c.tau_s is None or c.t0_s is None:
        raise ValueError(f"{cell} carries no ensettle_tau_b / ensettle_t0_b")
    c.tau_s *= tau_factor
    c.t0_s *= t0_factor
    if tau_a_factor != 1.0:
        if c.tau_a_s is None:
            raise ValueError(f"{cell} carries no ensettle_tau_a")
        c.tau_a_s *= tau_a_factor
    return out

"""Planted Liberty faults, for proving that `verify` catches each one by a value outside its tolerance.

Model faults take a `Library` (SI values) and return a changed deep copy; the text fault edits the
Liberty text itself, the way a wrong unit would really reach a file:
  - swap_edges: exchange two tables of one arc (cell_rise <-> cell_fall, rise_transition <->
    fall_transition, rise_constraint <-> fall_constraint);
  - swap_clk_to_q: the flop's CLK -> QN rise and fall exchanged (delays and transitions);
  - flip_sense: a combinational arc's timing_sense replaced (INVx1 -> positive_unate);
  - wrong_edge: a flop's clock-to-output arc written with the other CLK edge (rising_edge where
    falling_edge belongs, or the reverse), optionally its setup/hold arcs too, tables untouched;
  - wrong_time_unit: the header's time_unit changed by a factor while the numbers stay, e.g. values
    written in ps under a header that says 1ns (factor 1000) or the reverse (factor 1/1000);
  - wrong_cap_unit: the same for capacitive_load_unit (fF values under a header that says 1pf);
  - swap_meta_edge / swap_tau_a_sign: ensettle_meta_b_note naming the other D edge, ensettle_meta_a_note
    the other sign, the figures untouched (verify re-simulates the edge or sign the note names);
  - exchange_constraints: one cell's setup and hold tables taken from another library of the same
    cell (the other pushout setting's), everything else kept;
  - wrong_pushout_pct: the text's ensettle_pushout_pct changed, the tables untouched (a po5 file
    labelled 10 %).
`only_cell` and `only_arc` are no faults: they cut a library down to one cell (and one of its arcs), so
that verify re-simulates only what a fault on that cell moves, or a cheap fresh reference for a cell
the session did not characterize.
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


def _with_value(text: str, pattern: re.Pattern, name: str, new_value) -> str:
    """`text` with the value (group 2) of its one `name` attribute replaced by new_value(old value text)."""
    m = pattern.search(text)
    if m is None:
        raise FaultError(f"no {name} attribute in the text")
    return text[: m.start(2)] + new_value(m.group(2)) + text[m.end(2):]


def wrong_time_unit(text: str, factor: float) -> str:
    """Liberty text whose time_unit is `factor` times the true one, numbers untouched."""
    return _with_value(text, _TIME_UNIT, "time_unit", lambda old: unit_text(parse_unit(old, "s") * factor, "s"))


# Liberty's name for the same arc at the other CLK edge
OTHER_EDGE = {"rising_edge": "falling_edge", "falling_edge": "rising_edge",
              "setup_rising": "setup_falling", "setup_falling": "setup_rising",
              "hold_rising": "hold_falling", "hold_falling": "hold_rising"}


def wrong_edge(lib: Library, cell: str, constraints: bool = False, clock_to_q: bool = True) -> Library:
    """The flop's CLK -> output arc named with the other CLK edge (falling_edge -> rising_edge, or the
    reverse), its tables and the ff group untouched; with `constraints`, its setup and hold arcs too
    (setup_falling -> setup_rising, ...); `clock_to_q` False leaves the CLK -> output arc as it is (the
    constraint arcs alone renamed)."""
    desc = FLOPS[cell]
    out = copy.deepcopy(lib)
    arcs = [(desc.out, desc.delay_timing_type)] if clock_to_q else []
    if not (constraints or clock_to_q):
        raise FaultError("wrong_edge with neither the clock-to-output arc nor the constraint arcs renames nothing")
    if constraints:
        arcs += [(desc.data, desc.setup_timing_type), (desc.data, desc.hold_timing_type)]
    for pin, timing_type in arcs:
        find_arc(out, cell, pin, timing_type).timing_type = OTHER_EDGE[timing_type]
    return out


_CAP_UNIT = re.compile(r"(^\s*capacitive_load_unit\s*\(\s*)([^,\s]+)(\s*,\s*)(\w+)(\s*\))", re.M)


def wrong_cap_unit(text: str, factor: float) -> str:
    """Liberty text whose capacitive_load_unit is `factor` times the true one, numbers untouched
    (the unit's multiplier scaled, its name kept: (1, ff) x 1000 -> (1000, ff), read as 1 pF)."""
    m = _CAP_UNIT.search(text)
    if m is None:
        raise FaultError("no capacitive_load_unit attribute in the text")
    wrong = f"{float(m.group(2)) * factor:g}"
    return text[: m.start(2)] + wrong + text[m.end(2):]


def only_cell(lib: Library, cell: str) -> Library:
    """The library with `cell` alone, everything of that cell kept."""
    out = copy.deepcopy(lib)
    out.cells = [c for c in out.cells if c.name == cell]
    if not out.cells:
        raise FaultError(f"no cell {cell} in the library")
    return out


def only_arc(lib: Library, cell: str, pin: str, timing_type: str) -> Library:
    """The library cut down to `cell` with the one arc `timing_type` on `pin`: the cell's other arcs,
    its input pins' capacitances and its metastability figures dropped (verify reports each as absent
    and runs nothing for them), the other cells gone. Not a fault: a reference that costs only that
    arc's verify runs."""
    out = copy.deepcopy(lib)
    keep = find_arc(out, cell, pin, timing_type)
    c = next(c for c in out.cells if c.name == cell)
    for p in c.pins:
        p.timings = [keep] if p.name == pin else []
        if p.direction == "input":
            p.capacitance_f = p.rise_capacitance_f = p.fall_capacitance_f = None
            p.cap_held = None
    c.tau_s = c.t0_s = c.tau_a_s = None
    c.meta_note = c.meta_a_note = None
    out.cells = [c]
    return out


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


_META_EDGE = re.compile(r"\bD (rise|fall)\b")
_PAIR_SIGN = re.compile(r"\bsign (up|down)\b")
_OTHER_WORD = {"rise": "fall", "fall": "rise", "up": "down", "down": "up"}


def _swap_note(lib: Library, cell: str, figure: str, note: str, pattern: re.Pattern, what: str) -> Library:
    """The cell's `note` attribute with every `pattern` word swapped for the other one, `figure` kept."""
    out = copy.deepcopy(lib)
    c = next((c for c in out.cells if c.name == cell), None)
    if c is None or getattr(c, figure) is None:
        raise FaultError(f"{cell} carries no {'ensettle_tau_b' if figure == 'tau_s' else 'ensettle_tau_a'}")
    text = getattr(c, note)
    if not text or pattern.search(text) is None:
        raise FaultError(f"the note names no {what}: {text!r}")
    setattr(c, note, pattern.sub(lambda m: m.group(0).replace(m.group(1), _OTHER_WORD[m.group(1)]), text))
    return out


def swap_meta_edge(lib: Library, cell: str) -> Library:
    """ensettle_meta_b_note naming the other D edge ("D rise" <-> "D fall", every mention), ensettle_tau_b
    and ensettle_t0_b untouched: the figures of one edge written under the other's name."""
    return _swap_note(lib, cell, "tau_s", "meta_note", _META_EDGE, "D edge")


def swap_tau_a_sign(lib: Library, cell: str) -> Library:
    """ensettle_meta_a_note naming the other sign ("sign up" <-> "sign down"), ensettle_tau_a untouched."""
    return _swap_note(lib, cell, "tau_a_s", "meta_a_note", _PAIR_SIGN, "sign")


def exchange_constraints(lib: Library, other: Library, cell: str) -> Library:
    """`lib` with `cell`'s setup and hold tables (both D edges) taken from `other`: e.g. the po5
    library holding the po10 library's constraint tables, its header and its ensettle_pushout_pct kept."""
    desc = FLOPS[cell]
    out = copy.deepcopy(lib)
    for timing_type in (desc.setup_timing_type, desc.hold_timing_type):
        mine = find_arc(out, cell, desc.data, timing_type)
        theirs = find_arc(other, cell, desc.data, timing_type)
        if set(mine.tables) != set(theirs.tables):
            raise FaultError(f"{cell} {timing_type}: tables {sorted(mine.tables)} against {sorted(theirs.tables)}")
        mine.tables = copy.deepcopy(theirs.tables)
    return out


_PUSHOUT_PCT = re.compile(r"(^\s*ensettle_pushout_pct\s*:\s*)([^;\s]+)(\s*;)", re.M)


def wrong_pushout_pct(text: str, pct: float) -> str:
    """Liberty text whose ensettle_pushout_pct says `pct`, the tables and every other line untouched."""
    def relabelled(old: str) -> str:
        if float(old) == pct:
            raise FaultError(f"ensettle_pushout_pct is already {pct:g}")
        return f"{pct:g}"

    return _with_value(text, _PUSHOUT_PCT, "ensettle_pushout_pct", relabelled)

"""Names the writer, the reader and the checker share: Ensettle's own (user-defined) Liberty
attributes, the timing types and the table kinds.

Every user-defined attribute is declared in the library group with `define (name, group, type)`
before it is used; `check.py` enforces that on every file we write.
"""
from __future__ import annotations

from dataclasses import dataclass

from .model import CONSTRAINT_TABLES, CONSTRAINT_VARS, DELAY_TABLES, DELAY_VARS


@dataclass(frozen=True)
class UserAttribute:
    name: str
    group: str  # Liberty group it sits in: "library", "cell" or "pin"
    type: str  # Liberty define type: "string" or "float"
    unit: str  # "time" (converted with the library time_unit), "pct" or "" (none)
    doc: str


USER_ATTRIBUTES = {
    a.name: a
    for a in (
        UserAttribute("ensettle_netlist_kind", "library", "string", "",
                      "netlist the tables were measured on: pex (extracted .sp) or cdl (plain)"),
        UserAttribute("ensettle_corner", "library", "string", "", "corner name, e.g. TT"),
        UserAttribute("ensettle_pushout", "library", "string", "",
                      "named pushout setting of setup/hold: po10 or po5"),
        UserAttribute("ensettle_pushout_pct", "library", "float", "pct",
                      "clock-to-Q pushout over its stable value that defines setup/hold, in %"),
        UserAttribute("ensettle_tau_b", "cell", "float", "time",
                      "metastability resolution time constant by Method B (the cell through its clock path), "
                      "in the library time_unit"),
        UserAttribute("ensettle_t0_b", "cell", "float", "time",
                      "metastability window T0 of MTBF = exp(t_res/tau)/(T0 f_clk f_data) by Method B, "
                      "in the library time_unit"),
        UserAttribute("ensettle_meta_b_note", "cell", "string", "",
                      "where tau and T0 came from (method, edge, fit residual)"),
        UserAttribute("ensettle_tau_a", "cell", "float", "time",
                      "metastability resolution time constant by Method A (the keeper: .ic offsets on "
                      "the loop that resolves after the sampling edge), in the library time_unit"),
        UserAttribute("ensettle_meta_a_note", "cell", "string", "",
                      "where ensettle_tau_a came from (loop node, sign, fit residual)"),
        UserAttribute("ensettle_left_out", "cell", "string", "",
                      "what the gate left out of this cell and why, items 'UNIT: reason' separated by '; ' "
                      "(UNIT a timing_type whose whole timing group is absent, or an attribute name)"),
        UserAttribute("ensettle_cells_left_out", "library", "string", "",
                      "cells the gate left out of this library and why, items 'CELL: reason' separated by '; '"),
        UserAttribute("ensettle_cap_held", "pin", "string", "",
                      "the static levels of the cell's other inputs under which the input pin's "
                      "rise_capacitance and fall_capacitance were measured (the larger over all states), "
                      "e.g. rise CLK=VSS, fall CLK=VSS"),
    )
}

LEFT_OUT_SEPARATOR = "; "  # between items of ensettle_left_out / ensettle_cells_left_out


def left_out_text(items: dict[str, str]) -> str:
    """{unit: reason} as one attribute string 'UNIT: reason; UNIT: reason' (ValueError when a unit or
    reason holds the separator, so the reader would split it wrongly)."""
    for unit, reason in items.items():
        if not unit or ":" in unit or ";" in unit or ";" in reason or not reason.strip():
            raise ValueError(f"left-out item {unit!r}: {reason!r} cannot be written as one item")
    return LEFT_OUT_SEPARATOR.join(f"{unit}: {reason}" for unit, reason in items.items())


def left_out_items(text: str | None) -> dict[str, str]:
    """The inverse of left_out_text; ValueError on an item without 'UNIT: '."""
    if not text:
        return {}
    items: dict[str, str] = {}
    for item in text.split(LEFT_OUT_SEPARATOR):
        unit, sep, reason = item.partition(": ")
        if not sep or not unit or not reason:
            raise ValueError(f"left-out item {item!r} is not 'UNIT: reason'")
        items[unit] = reason
    return items


# Timing types the model carries, and whether their tables are delays or constraints
DELAY_TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TIMING_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")

# Table kind -> (template name stem, the two Liberty variables, table names of that kind)
TABLE_KINDS = {
    "delay": ("delay_template", DELAY_VARS, DELAY_TABLES),
    "constraint": ("constraint_template", CONSTRAINT_VARS, CONSTRAINT_TABLES),
}

# Liberty variables that are times (converted with time_unit) and capacitances (capacitive_load_unit)
TIME_VARIABLES = ("input_net_transition", "constrained_pin_transition", "related_pin_transition")
CAP_VARIABLES = ("total_output_net_capacitance",)


def table_kind(variables: tuple[str, str]) -> str:
    """'delay' or 'constraint' for a table's pair of variables; ValueError otherwise."""
    for kind, (_, kind_vars, _) in TABLE_KINDS.items():
        if tuple(variables) == kind_vars:
            return kind
    raise ValueError(f"table variables {variables} are neither {DELAY_VARS} nor {CONSTRAINT_VARS}")


def kind_of_timing_type(timing_type: str) -> str:
    if timing_type in DELAY_TIMING_TYPES:
        return "delay"
    if timing_type in CONSTRAINT_TIMING_TYPES:
        return "constraint"
    raise ValueError(f"timing_type {timing_type!r} is not one Ensettle writes "
                     f"({', '.join(DELAY_TIMING_TYPES + CONSTRAINT_TIMING_TYPES)})")

"""Static check of a Liberty file Ensettle wrote, with liberty-parser.

OpenSTA accepts undeclared attributes silently, so this check covers what it does not: every
attribute and group is one the writer uses (a misspelt Liberty name is a problem), every
user-defined attribute is declared with `define (name, group, type)` before its first use, in the
group it sits in and with a value of its type, and every table names a declared template, has the
template's shape, strictly increasing indices and finite values. Every header value is a finite
number, and optionally equals a given (kit) header within config.HEADER_REL_TOL.
"""
from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

from liberty.types import EscapedString, Group

from .. import config
from ..kit import KitError, LibertyHeader, header_from_group
from .read import LibertyReadError, number_rows, parse_text, text_of, read_text
from .schema import (CONSTRAINT_TIMING_TYPES, DELAY_TIMING_TYPES, TABLE_KINDS, USER_ATTRIBUTES,
                     table_kind)

_TABLE_NAMES = TABLE_KINDS["delay"][2] + TABLE_KINDS["constraint"][2]

# group name -> (standard attributes it may hold, sub-groups it may hold)
SCHEMA: dict[str, tuple[frozenset[str], frozenset[str]]] = {
    "library": (frozenset({
        "comment", "delay_model", "time_unit", "voltage_unit", "current_unit",
        "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
        "voltage_map", "default_operating_conditions"}),
        frozenset({"operating_conditions", "lu_table_template", "cell"})),
    "operating_conditions": (frozenset({"process", "temperature", "voltage"}), frozenset()),
    "lu_table_template": (frozenset({"variable_1", "variable_2", "index_1", "index_2"}), frozenset()),
    "cell": (frozenset({"area"}), frozenset({"pg_pin", "pin", "ff"})),
    "pg_pin": (frozenset({"pg_type", "voltage_name"}), frozenset()),
    "pin": (frozenset({"direction", "clock", "capacitance", "rise_capacitance", "fall_capacitance",
                       "max_capacitance", "function", "related_power_pin", "related_ground_pin"}),
            frozenset({"timing"})),
    "ff": (frozenset({"clocked_on", "next_state"}), frozenset()),
    "timing": (frozenset({"related_pin", "timing_sense", "timing_type"}), frozenset(_TABLE_NAMES)),
    **{name: (frozenset({"index_1", "index_2", "values"}), frozenset()) for name in _TABLE_NAMES},
}

DEFINE_TYPES = ("string", "float", "integer", "boolean")

# the header's plain-number attributes (the units are quoted text, read by kit.parse_unit)
HEADER_NUMBERS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                  "nom_process", "nom_temperature", "nom_voltage")


class LibertyCheckError(ValueError):
    def __init__(self, path: Path, problems: list[str]):
        super().__init__(f"{path}: {len(problems)} problem(s):\n  " + "\n  ".join(problems))
        self.problems = problems


def check_liberty(path: Path, expected_header: LibertyHeader | None = None) -> None:
    """Raise LibertyCheckError listing every problem found in the file (see module docstring)."""
    problems = liberty_problems(path, expected_header)
    if problems:
        raise LibertyCheckError(Path(path), problems)


def liberty_problems(path: Path, expected_header: LibertyHeader | None = None) -> list[str]:
    path = Path(path)
    text = read_text(path)
    try:
        lib = parse_text(text, path.name)
    except LibertyReadError as exc:
        return [f"liberty-parser cannot read it: {exc}"]
    return _Checker(lib, text, path.name, expected_header).run()


def _value_has_type(value, type_name: str) -> bool:
    if type_name == "string":
        return isinstance(value, EscapedString)
    if type_name == "float":
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if type_name == "integer":
        return isinstance(value, int)
    return str(value) in ("true", "false")


class _Checker:
    def __init__(self, lib: Group, text: str, source: str, expected_header: LibertyHeader | None):
        self.lib = lib
        self.text = text
        self.source = source
        self.expected_header = expected_header
        self.problems: list[str] = []
        self.defines: dict[str, tuple[str, str]] = {}  # name -> (group, type)
        self.templates: dict[str, Group] = {}

    def problem(self, where: str, what: str) -> None:
        self.problems.append(f"{where}: {what}")

    def run(self) -> list[str]:
        if self.lib.group_name != "library":
            return [f"top group is {self.lib.group_name}, not library"]
        self.check_defines()
        self.check_header()
        self.check_templates()
        self.walk(self.lib, f"library {text_of(self.lib.args[0]) if self.lib.args else ''}")
        return self.problems

    # --- define (...) -------------------------------------------------------------------------
    def check_defines(self) -> None:
        for d in self.lib.defines:
            where = f"define ({d.attribute_name}, {d.group_name}, {d.attribute_type})"
            if d.attribute_name in self.defines:
                self.problem(where, "declared twice")
            if d.attribute_type not in DEFINE_TYPES:
                self.problem(where, f"type is not one of {DEFINE_TYPES}")
            known = USER_ATTRIBUTES.get(d.attribute_name)
            if known is None:
                self.problem(where, "not an Ensettle attribute")
            elif (known.group, known.type) != (d.group_name, d.attribute_type):
                self.problem(where, f"Ensettle declares it ({known.group}, {known.type})")
            self.defines[d.attribute_name] = (d.group_name, d.attribute_type)
            define_at = re.search(r"\bdefine\s*\(\s*\"?" + re.escape(d.attribute_name) + r"\b", self.text)
            use_at = re.search(r"^\s*" + re.escape(d.attribute_name) + r"\s*:", self.text, re.M)
            if define_at and use_at and use_at.start() < define_at.start():
                self.problem(where, "used before it is declared")

    # --- header ---------------------------------------------------------------------------------
    def check_header(self) -> None:
        if text_of(self.lib.get("delay_model", "")) != "table_lookup":
            self.problem("library", "delay_model is not table_lookup")
        # a plain-number header attribute that is text (nan, a quoted number, a word) is named here;
        # the header reader's own error would not say which attribute it read
        not_numbers = [(key, self.lib[key]) for key in HEADER_NUMBERS if self.lib.get(key) is not None
                       and not _value_has_type(self.lib[key], "float")]
        for key, value in not_numbers:
            self.problem("library header", f"{key} : {value} is not a finite number")
        if not_numbers:
            return
        try:
            header = header_from_group(self.lib, self.source)
        except (KitError, ValueError, TypeError) as exc:
            self.problem("library header", str(exc))
            return
        for f in dataclasses.fields(LibertyHeader):
            if f.name == "source":
                continue
            got = getattr(header, f.name)
            if not math.isfinite(got):
                self.problem("library header", f"{f.name} is {got}, not a finite number")
                continue
            if self.expected_header is None:
                continue
            want = getattr(self.expected_header, f.name)
            if not math.isclose(got, want, rel_tol=config.HEADER_REL_TOL, abs_tol=0.0):
                self.problem("library header",
                             f"{f.name} is {got}, the kit header ({self.expected_header.source}) says {want}")
        ocs = self.lib.get_groups("operating_conditions")
        default = self.lib.get("default_operating_conditions")
        if default is None or text_of(default) not in {text_of(g.args[0]) for g in ocs}:
            self.problem("library", f"default_operating_conditions {default} names no operating_conditions group")

    # --- templates ------------------------------------------------------------------------------
    def check_templates(self) -> None:
        for t in self.lib.get_groups("lu_table_template"):
            name = text_of(t.args[0])
            where = f"lu_table_template ({name})"
            if name in self.templates:
                self.problem(where, "declared twice")
            self.templates[name] = t
            variables = (text_of(t.get("variable_1", "")), text_of(t.get("variable_2", "")))
            try:
                table_kind(variables)
            except ValueError as exc:
                self.problem(where, str(exc))
            for key in ("index_1", "index_2"):
                self.axis(where, t, key)

    def axis(self, where: str, group: Group, key: str):
        if key not in group:
            self.problem(where, f"has no {key}")
            return None
        try:
            arr = number_rows(group, key, f"{where} {key}")
        except LibertyReadError as exc:
            self.problems.append(str(exc))
            return None
        if arr.shape[0] != 1:
            self.problem(where, f"{key} has {arr.shape[0]} rows, expected one")
            return None
        row = arr[0]
        if any(b <= a for a, b in zip(row, row[1:])):
            self.problem(where, f"{key} is not strictly increasing: {list(row)}")
        return row

    # --- every group ----------------------------------------------------------------------------
    def walk(self, group: Group, where: str) -> None:
        allowed_attrs, allowed_groups = SCHEMA[group.group_name]
        for attr in group.attributes:
            self.attribute(group, attr.name, attr.value, where, allowed_attrs)
        for sub in group.groups:
            sub_where = f"{where}/{sub.group_name}({', '.join(text_of(a) for a in sub.args)})"
            if sub.group_name not in allowed_groups:
                self.problem(sub_where, f"group {sub.group_name} is not one Ensettle writes in {group.group_name}")
                continue
            if group.group_name != "library" and sub.defines:
                self.problem(sub_where, "define outside the library group")
            if sub.group_name == "timing":
                self.timing(sub, sub_where)
            elif sub.group_name in _TABLE_NAMES:
                self.table(sub, sub_where)
            self.walk(sub, sub_where)

    def attribute(self, group: Group, name: str, value, where: str, allowed: frozenset[str]) -> None:
        if name in allowed:
            return
        declared = self.defines.get(name)
        if declared is None:
            self.problem(where, f"attribute {name} is neither a Liberty attribute Ensettle writes "
                                f"here nor declared with define")
            return
        group_name, type_name = declared
        if group_name != group.group_name:
            self.problem(where, f"attribute {name} is declared for group {group_name}, "
                                f"used in {group.group_name}")
        if not _value_has_type(value, type_name):
            self.problem(where, f"attribute {name} : {value} is not a {type_name}")

    def timing(self, g: Group, where: str) -> None:
        timing_type = text_of(g.get("timing_type", "combinational"))
        if timing_type in DELAY_TIMING_TYPES:
            kind = "delay"
        elif timing_type in CONSTRAINT_TIMING_TYPES:
            kind = "constraint"
        else:
            self.problem(where, f"timing_type {timing_type} is not one Ensettle writes")
            return
        sense = g.get("timing_sense")
        if sense is not None and text_of(sense) not in ("positive_unate", "negative_unate", "non_unate"):
            self.problem(where, f"timing_sense {sense}")
        if g.get("related_pin") is None:
            self.problem(where, "has no related_pin")
        names = [s.group_name for s in g.groups]
        wrong = [n for n in names if n not in TABLE_KINDS[kind][2]]
        if wrong:
            self.problem(where, f"{kind} arc holds {wrong}")
        if len(set(names)) != len(names):
            self.problem(where, f"a table appears twice: {names}")

    def table(self, g: Group, where: str) -> None:
        if len(g.args) != 1:
            self.problem(where, "names no template")
            return
        template = self.templates.get(text_of(g.args[0]))
        if template is None:
            self.problem(where, f"template {text_of(g.args[0])} is not declared")
            return
        shape = []
        for key in ("index_1", "index_2"):
            row = self.axis(where, g if key in g else template, key)
            t_row = self.axis(f"template {text_of(g.args[0])}", template, key)
            if row is None or t_row is None:
                return
            if len(row) != len(t_row):
                self.problem(where, f"{key} has {len(row)} points, its template {len(t_row)}")
            shape.append(len(row))
        if "values" not in g:
            self.problem(where, "has no values")
            return
        try:
            values = number_rows(g, "values", where)
        except LibertyReadError as exc:
            self.problems.append(str(exc))
            return
        if values.shape != tuple(shape):
            self.problem(where, f"values are {values.shape[0]}x{values.shape[1]}, "
                                f"indices {shape[0]}x{shape[1]}")

"""Read a Liberty file back into a `Library` (SI values), with liberty-parser.

Values are converted with the file's own time_unit and capacitive_load_unit: a file whose declared
unit is wrong reads back wrong by the same factor (verify relies on that). `read_cells` cuts the
header and the named cell groups out of a large (optionally gzipped) file before parsing, which is
how the kit's shipped libraries are read for comparison.

Timing groups of the types in schema (delays and setup/hold) are read; others (min_pulse_width,
power groups) are not part of the model and are passed over. A read arc with a `when` condition
is refused: the model cannot hold it.
"""
from __future__ import annotations

import gzip
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from ..kit import LibertyHeader, header_from_group
from .model import FlipFlop, Cell, Library, Pin, Table, TimingArc
from .schema import (CAP_VARIABLES, CONSTRAINT_TIMING_TYPES, DELAY_TIMING_TYPES, TABLE_KINDS,
                     TIME_VARIABLES, USER_ATTRIBUTES, left_out_items)


class LibertyReadError(ValueError):
    """The file is not Liberty the model can hold (missing cell, template, unit or value)."""


def read_text(path: Path) -> str:
    path = Path(path)
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as fh:
        return fh.read()


def read_library(path: Path) -> Library:
    path = Path(path)
    return library_from_group(parse_text(read_text(path), path.name), source=path.name)


def read_cells(path: Path, cells: list[str] | tuple[str, ...]) -> Library:
    """The header and only the named cells of a (possibly gzipped, large) Liberty file."""
    path = Path(path)
    text = cut_cells(read_text(path), cells, source=path.name)
    return library_from_group(parse_text(text, path.name), source=path.name)


_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.M)
_BRACES = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)


def cut_cells(text: str, cells: list[str] | tuple[str, ...], source: str = "") -> str:
    """Liberty text holding the library header and the named cell groups only."""
    first = _CELL_START.search(text)
    if first is None:
        raise LibertyReadError(f"{source}: no cell group")
    parts = [text[: first.start()]]
    for cell in cells:
        start = re.search(r"^[ \t]*cell[ \t]*\([ \t]*\"?" + re.escape(cell) + r"\"?[ \t]*\)[ \t]*\{",
                          text, re.M)
        if start is None:
            raise LibertyReadError(f"{source}: no cell {cell}")
        depth = 0
        for m in _BRACES.finditer(text, start.end() - 1):
            token = m.group(0)
            if token == "{":
                depth += 1
            elif token == "}":
                depth -= 1
                if depth == 0:
                    parts.append(text[start.start(): m.end()] + "\n")
                    break
        else:
            raise LibertyReadError(f"{source}: cell {cell} is not closed")
    parts.append("}\n")
    return "".join(parts)


def parse_text(text: str, source: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as exc:  # liberty-parser raises plain exceptions with the line number
        raise LibertyReadError(f"{source}: {exc}") from exc


def text_of(value) -> str:
    return value.value if isinstance(value, EscapedString) else str(value)


def number_rows(group: Group, key: str, where: str) -> np.ndarray:
    """A quoted, comma-separated number list (one string per row) as a 2-D array; strict."""
    rows = group[key]
    if not isinstance(rows, list) or not rows:
        raise LibertyReadError(f"{where}: not a list of quoted rows")
    try:
        parsed = [[float(x) for x in text_of(row).replace("\\\n", "").split(",")] for row in rows]
    except ValueError as exc:
        raise LibertyReadError(f"{where}: {exc}") from None
    if len({len(r) for r in parsed}) != 1:
        raise LibertyReadError(f"{where}: rows of different lengths {[len(r) for r in parsed]}")
    array = np.array(parsed, dtype=float)
    if not np.all(np.isfinite(array)):
        raise LibertyReadError(f"{where}: holds a value that is not finite")
    return array


class _Reader:
    def __init__(self, group: Group, source: str):
        self.group = group
        self.source = source
        self.header: LibertyHeader = header_from_group(group, source)
        self.templates = {t.args[0]: t for t in group.get_groups("lu_table_template")}

    def to_si(self, variable: str, values: np.ndarray) -> np.ndarray:
        if variable in TIME_VARIABLES:
            return values * self.header.time_unit_s
        if variable in CAP_VARIABLES:
            return values * self.header.cap_unit_f
        raise LibertyReadError(f"{self.source}: no unit known for table variable {variable}")

    def user(self, group: Group, name: str):
        value = group.get(name)
        if value is None:
            return None
        attr = USER_ATTRIBUTES[name]
        if attr.type == "string":
            return text_of(value)
        number = float(value)
        return number * self.header.time_unit_s if attr.unit == "time" else number

    def library(self) -> Library:
        g = self.group
        return Library(
            name=text_of(g.args[0]),
            header=self.header,
            netlist_kind=self.user(g, "ensettle_netlist_kind") or "",
            pushout=self.user(g, "ensettle_pushout") or "",
            corner=self.user(g, "ensettle_corner") or "",
            cells=[self.cell(c) for c in g.get_groups("cell")],
            comment=text_of(g.get("comment", "")),
            cells_left_out=self.left_out(g, "ensettle_cells_left_out"),
        )

    def left_out(self, group: Group, name: str) -> dict[str, str]:
        try:
            return left_out_items(self.user(group, name))
        except ValueError as exc:
            raise LibertyReadError(f"{self.source}: {name}: {exc}") from None

    def cell(self, g: Group) -> Cell:
        name = text_of(g.args[0])
        ff = None
        ffs = g.get_groups("ff")
        if len(ffs) > 1:
            raise LibertyReadError(f"{self.source}: {name} has {len(ffs)} ff groups")
        if ffs:
            f = ffs[0]
            ff = FlipFlop(iq=text_of(f.args[0]), iqn=text_of(f.args[1]),
                          clocked_on=text_of(f["clocked_on"]), next_state=text_of(f["next_state"]))
        area = g.get("area")
        if area is None:
            raise LibertyReadError(f"{self.source}: {name} has no area")
        return Cell(
            name=name,
            area_um2=float(area),
            pins=[self.pin(name, p) for p in g.get_groups("pin")],
            ff=ff,
            tau_s=self.user(g, "ensettle_tau_b"),
            t0_s=self.user(g, "ensettle_t0_b"),
            meta_note=self.user(g, "ensettle_meta_b_note"),
            tau_a_s=self.user(g, "ensettle_tau_a"),
            meta_a_note=self.user(g, "ensettle_meta_a_note"),
            left_out=self.left_out(g, "ensettle_left_out"),
        )

    def pin(self, cell: str, g: Group) -> Pin:
        cap = g.get("capacitance")
        rise_cap = g.get("rise_capacitance")
        fall_cap = g.get("fall_capacitance")
        max_cap = g.get("max_capacitance")
        function = g.get("function")
        timings = []
        for t in g.get_groups("timing"):
            arc = self.timing(f"{cell}/{text_of(g.args[0])}", t)
            if arc is not None:
                timings.append(arc)
        return Pin(
            name=text_of(g.args[0]),
            direction=text_of(g["direction"]),
            capacitance_f=None if cap is None else float(cap) * self.header.cap_unit_f,
            function=None if function is None else text_of(function),
            clock=text_of(g.get("clock", "false")).lower() == "true",
            max_capacitance_f=None if max_cap is None else float(max_cap) * self.header.cap_unit_f,
            timings=timings,
            rise_capacitance_f=None if rise_cap is None else float(rise_cap) * self.header.cap_unit_f,
            fall_capacitance_f=None if fall_cap is None else float(fall_cap) * self.header.cap_unit_f,
            cap_held=self.user(g, "ensettle_cap_held"),
        )

    def timing(self, where: str, g: Group) -> TimingArc | None:
        timing_type = text_of(g.get("timing_type", "combinational"))
        if timing_type in DELAY_TIMING_TYPES:
            table_names = TABLE_KINDS["delay"][2]
        elif timing_type in CONSTRAINT_TIMING_TYPES:
            table_names = TABLE_KINDS["constraint"][2]
        else:
            return None  # not part of the model (min_pulse_width, ...)
        if g.get("when") is not None:
            raise LibertyReadError(f"{self.source}: {where} {timing_type} arc has a when condition")
        sense = g.get("timing_sense")
        tables = {}
        for sub in g.groups:
            if sub.group_name in table_names:
                tables[sub.group_name] = self.table(f"{where} {timing_type} {sub.group_name}", sub)
        return TimingArc(
            related_pin=text_of(g["related_pin"]),
            timing_type=timing_type,
            timing_sense=None if sense is None else text_of(sense),
            tables=tables,
        )

    def table(self, where: str, g: Group) -> Table:
        template_name = text_of(g.args[0])
        template = self.templates.get(template_name)
        if template is None:
            raise LibertyReadError(f"{self.source}: {where} uses undeclared template {template_name}")
        variables = (text_of(template.get("variable_1")), text_of(template.get("variable_2")))
        if template.get("variable_2") is None:
            raise LibertyReadError(f"{self.source}: {where}: template {template_name} is not 2-D")
        index = []
        for key in ("index_1", "index_2"):
            source_group = g if key in g else template
            if key not in source_group:
                raise LibertyReadError(f"{self.source}: {where} has no {key}")
            index.append(number_rows(source_group, key, f"{self.source}: {where} {key}").ravel())
        values = number_rows(g, "values", f"{self.source}: {where} values")
        if values.shape != (len(index[0]), len(index[1])):
            raise LibertyReadError(f"{self.source}: {where}: values {values.shape} do not match "
                                   f"indices ({len(index[0])}, {len(index[1])})")
        return Table(
            variables=variables,
            index_1=tuple(float(v) for v in self.to_si(variables[0], index[0])),
            index_2=tuple(float(v) for v in self.to_si(variables[1], index[1])),
            values=values * self.header.time_unit_s,
        )


def library_from_group(group: Group, source: str) -> Library:
    if group.group_name != "library":
        raise LibertyReadError(f"{source}: top group is {group.group_name}, not library")
    return _Reader(group, source).library()

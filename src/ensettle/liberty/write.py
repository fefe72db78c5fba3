"""Write a `Library` (SI values) as Liberty text in the units of its header.

The header (thresholds, slew derate, units, nominal PVT) is the shipped kit header carried in
`lib.header`; times are divided by its time_unit and capacitances by its capacitive_load_unit,
here and nowhere else. Attributes come in one fixed order, numbers with NUMBER_FORMAT, so the
same Library always gives the same text. A table value that is not finite refuses to write.
"""
from __future__ import annotations

import math
import os
from pathlib import Path

import numpy as np

from .. import config
from ..kit import LibertyHeader, parse_unit
from .model import Cell, Library, Pin, Table, TimingArc
from .schema import (CAP_VARIABLES, TABLE_KINDS, TIME_VARIABLES, USER_ATTRIBUTES,
                     kind_of_timing_type, left_out_text, table_kind)

NUMBER_FORMAT = ".6g"  # six significant digits; the reader gives back float(printed) * unit
INDENT = "  "
PG_PINS = (("VDD", "primary_power"), ("VSS", "primary_ground"))


class LibertyWriteError(ValueError):
    """The Library cannot be written as valid Liberty (non-finite value, bad name, wrong table)."""


def library_name(kind: str, pushout: str, corner: str = config.TT.name,
                 flavour: str = config.FLAVOUR, kit: str = "asap7") -> str:
    """e.g. ensettle_asap7_R_TT_pex_po10."""
    if kind not in config.NETLIST_KINDS:
        raise LibertyWriteError(f"unknown netlist kind {kind!r}")
    if pushout not in config.PUSHOUT_SETTINGS:
        raise LibertyWriteError(f"unknown pushout setting {pushout!r}")
    return f"ensettle_{kit}_{flavour}_{corner}_{kind}_{pushout}"


def write_library(lib: Library, path: Path) -> Path:
    """Write `lib` to `path` whole or not at all: the text goes to a file beside it that is renamed
    into place, so a reader never sees half a library."""
    path = Path(path)
    text = library_text(lib)  # fails before the file is touched
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.{os.getpid()}.part")
    part.write_text(text)
    os.replace(part, path)
    return path


def library_text(lib: Library) -> str:
    return "\n".join(_Writer(lib).lines()) + "\n"


def number(value: float) -> str:
    """One number as printed in the file (already in the file's unit)."""
    if not math.isfinite(value):
        raise LibertyWriteError(f"value {value} is not finite: a failed run has no default")
    text = format(float(value), NUMBER_FORMAT)
    return "0" if text == "-0" else text


def unit_text(value_si: float, base: str) -> str:
    """1e-12, 's' -> '1ps'; 1e3, 'ohm' -> '1kohm'. Checked to read back to the same value."""
    for prefix, scale in (("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
                          ("", 1.0), ("k", 1e3)):
        mantissa = value_si / scale
        if 1.0 - 1e-9 <= mantissa < 1000.0 * (1 - 1e-9):
            text = f"{mantissa:g}{prefix}{base}"
            if not math.isclose(parse_unit(text, base), value_si, rel_tol=1e-9):
                break
            return text
    raise LibertyWriteError(f"cannot write unit {value_si} {base}")


def _cap_unit_args(cap_unit_f: float) -> str:
    for name, scale in (("ff", 1e-15), ("pf", 1e-12)):
        mantissa = cap_unit_f / scale
        if 1.0 - 1e-9 <= mantissa < 1000.0 * (1 - 1e-9):
            return f"{mantissa:g}, {name}"
    raise LibertyWriteError(f"capacitive_load_unit {cap_unit_f} F is neither ff nor pf based")


def _string(value: str) -> str:
    if any(c in '"\\' or not (" " <= c <= "~") for c in value):
        raise LibertyWriteError(f"string {value!r} holds a quote, a backslash or a character "
                                f"that is not printable ASCII")
    return f'"{value}"'


def _left_out(items: dict[str, str]) -> str:
    try:
        return left_out_text(items)
    except ValueError as exc:
        raise LibertyWriteError(str(exc)) from None


def _name(value: str) -> str:
    if not value or not all(c.isalnum() or c == "_" for c in value):
        raise LibertyWriteError(f"{value!r} is not a plain Liberty name")
    return value


def operating_conditions_name(header: LibertyHeader) -> str:
    """PVT_0P7V_25C, from the header's nominal voltage and temperature."""
    volt = number(header.nom_voltage_v).replace(".", "P").replace("-", "M")
    temp = number(header.nom_temperature_c).replace(".", "P").replace("-", "M")
    return f"PVT_{volt}V_{temp}C"


class _Writer:
    def __init__(self, lib: Library):
        self.lib = lib
        self.h = lib.header
        self.templates = self._templates()

    # --- units at the edge -------------------------------------------------------------------
    def time(self, seconds: float) -> str:
        return number(seconds / self.h.time_unit_s)

    def cap(self, farads: float) -> str:
        return number(farads / self.h.cap_unit_f)

    def volt(self, volts: float) -> str:
        return number(volts / self.h.voltage_unit_v)

    def axis(self, variable: str, values_si: tuple[float, ...]) -> str:
        if variable in TIME_VARIABLES:
            conv = self.time
        elif variable in CAP_VARIABLES:
            conv = self.cap
        else:
            raise LibertyWriteError(f"no unit known for table variable {variable}")
        arr = np.asarray(values_si, dtype=float)
        if arr.ndim != 1 or len(arr) == 0 or not np.all(np.isfinite(arr)) or np.any(np.diff(arr) <= 0):
            raise LibertyWriteError(f"{variable} index {values_si} is not finite and strictly increasing")
        return ", ".join(conv(v) for v in arr)

    # --- templates ---------------------------------------------------------------------------
    def _tables(self):
        for cell in self.lib.cells:
            for pin in cell.pins:
                for arc in pin.timings:
                    for table_name, table in arc.tables.items():
                        yield cell, pin, arc, table_name, table

    def _template_key(self, table: Table) -> tuple[str, str, str]:
        kind = table_kind(table.variables)
        return (kind, self.axis(table.variables[0], table.index_1), self.axis(table.variables[1], table.index_2))

    def _templates(self) -> dict[tuple[str, str, str], str]:
        """(kind, index_1 text, index_2 text) -> template name, in order of first use."""
        names: dict[tuple[str, str, str], str] = {}
        for cell, pin, arc, table_name, table in self._tables():
            where = f"{cell.name}/{pin.name} {arc.timing_type} {table_name}"
            try:
                key = self._template_key(table)
            except ValueError as exc:
                raise LibertyWriteError(f"{where}: {exc}") from None
            if key in names:
                continue
            stem = TABLE_KINDS[key[0]][0]
            base = f"{stem}_{len(table.index_1)}x{len(table.index_2)}"
            taken = sum(1 for n in names.values() if n == base or n.startswith(base + "_"))
            names[key] = base if taken == 0 else f"{base}_{taken + 1}"
        return names

    # --- text --------------------------------------------------------------------------------
    def lines(self) -> list[str]:
        lib, h = self.lib, self.h
        out = [f"library ({_name(lib.name)}) {{"]
        body: list[str] = []
        body.append(f"comment : {_string(lib.comment)};")
        body.append("delay_model : table_lookup;")
        body.append(f"time_unit : {_string(unit_text(h.time_unit_s, 's'))};")
        body.append(f"voltage_unit : {_string(unit_text(h.voltage_unit_v, 'V'))};")
        body.append(f"current_unit : {_string(unit_text(h.current_unit_a, 'A'))};")
        body.append(f"pulling_resistance_unit : {_string(unit_text(h.pulling_resistance_unit_ohm, 'ohm'))};")
        body.append(f"leakage_power_unit : {_string(unit_text(h.leakage_power_unit_w, 'W'))};")
        body.append(f"capacitive_load_unit ({_cap_unit_args(h.cap_unit_f)});")
        for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                    "output_threshold_pct_rise", "output_threshold_pct_fall",
                    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                    "slew_derate_from_library"):
            body.append(f"{key} : {number(getattr(h, key))};")
        body.append(f"nom_process : {number(h.nom_process)};")
        body.append(f"nom_temperature : {number(h.nom_temperature_c)};")
        body.append(f"nom_voltage : {self.volt(h.nom_voltage_v)};")
        body.append(f"voltage_map (VDD, {self.volt(h.nom_voltage_v)});")
        body.append("voltage_map (VSS, 0);")
        oc = operating_conditions_name(h)
        body.append(f"operating_conditions ({oc}) {{")
        body.append(f"{INDENT}process : {number(h.nom_process)};")
        body.append(f"{INDENT}temperature : {number(h.nom_temperature_c)};")
        body.append(f"{INDENT}voltage : {self.volt(h.nom_voltage_v)};")
        body.append("}")
        body.append(f"default_operating_conditions : {oc};")
        lib_attrs = self._library_attributes()
        cell_attrs = {c.name: self._cell_attributes(c) for c in lib.cells}
        pin_attrs = [self._pin_attributes(p) for c in lib.cells for p in c.pins]
        used = ({name for name, _ in lib_attrs} | {n for attrs in cell_attrs.values() for n, _ in attrs}
                | {n for attrs in pin_attrs for n, _ in attrs})
        for attr in USER_ATTRIBUTES.values():  # declared before use, in a fixed order
            if attr.name in used:
                body.append(f"define ({attr.name}, {attr.group}, {attr.type});")
        body += [f"{name} : {value};" for name, value in lib_attrs]
        for (kind, index_1, index_2), name in self.templates.items():
            var_1, var_2 = TABLE_KINDS[kind][1]
            body += [f"lu_table_template ({name}) {{",
                     f"{INDENT}variable_1 : {var_1};",
                     f"{INDENT}variable_2 : {var_2};",
                     f'{INDENT}index_1 ("{index_1}");',
                     f'{INDENT}index_2 ("{index_2}");',
                     "}"]
        for cell in lib.cells:
            body += self._cell(cell, cell_attrs[cell.name])
        out += [INDENT + line for line in body]
        out.append("}")
        return out

    def _library_attributes(self) -> list[tuple[str, str]]:
        lib = self.lib
        attrs: list[tuple[str, str]] = []
        if lib.netlist_kind:
            if lib.netlist_kind not in config.NETLIST_KINDS:
                raise LibertyWriteError(f"unknown netlist kind {lib.netlist_kind!r}")
            attrs.append(("ensettle_netlist_kind", _string(lib.netlist_kind)))
        if lib.corner:
            attrs.append(("ensettle_corner", _string(lib.corner)))
        if lib.pushout:
            if lib.pushout not in config.PUSHOUT_SETTINGS:
                raise LibertyWriteError(f"unknown pushout setting {lib.pushout!r}")
            attrs.append(("ensettle_pushout", _string(lib.pushout)))
            attrs.append(("ensettle_pushout_pct", number(100.0 * config.PUSHOUT_SETTINGS[lib.pushout])))
        if lib.cells_left_out:
            present = sorted(set(lib.cells_left_out) & {c.name for c in lib.cells})
            if present:
                raise LibertyWriteError(f"cells {present} are both written and listed as left out")
            attrs.append(("ensettle_cells_left_out", _string(_left_out(lib.cells_left_out))))
        return attrs

    def _cell_attributes(self, cell: Cell) -> list[tuple[str, str]]:
        attrs: list[tuple[str, str]] = []
        if cell.tau_s is not None:
            attrs.append(("ensettle_tau_b", self.time(cell.tau_s)))
        if cell.t0_s is not None:
            attrs.append(("ensettle_t0_b", self.time(cell.t0_s)))
        if cell.meta_note is not None:
            attrs.append(("ensettle_meta_b_note", _string(cell.meta_note)))
        if cell.tau_a_s is not None:
            attrs.append(("ensettle_tau_a", self.time(cell.tau_a_s)))
        if cell.meta_a_note is not None:
            attrs.append(("ensettle_meta_a_note", _string(cell.meta_a_note)))
        if cell.left_out:
            attrs.append(("ensettle_left_out", _string(_left_out(cell.left_out))))
        return attrs

    def _pin_attributes(self, pin: Pin) -> list[tuple[str, str]]:
        return [] if pin.cap_held is None else [("ensettle_cap_held", _string(pin.cap_held))]

    def _cell(self, cell: Cell, user_attrs: list[tuple[str, str]]) -> list[str]:
        if not (math.isfinite(cell.area_um2) and cell.area_um2 > 0):
            raise LibertyWriteError(f"{cell.name}: area {cell.area_um2} um^2 is not a positive number")
        body = [f"area : {number(cell.area_um2)};"]
        body += [f"{name} : {value};" for name, value in user_attrs]
        for pg_name, pg_type in PG_PINS:
            body += [f"pg_pin ({pg_name}) {{",
                     f"{INDENT}pg_type : {pg_type};",
                     f"{INDENT}voltage_name : {_string(pg_name)};",
                     "}"]
        for pin in cell.pins:
            body += self._pin(cell, pin)
        if cell.ff is not None:
            ff = cell.ff
            body += [f"ff ({_name(ff.iq)}, {_name(ff.iqn)}) {{",
                     f"{INDENT}clocked_on : {_string(ff.clocked_on)};",
                     f"{INDENT}next_state : {_string(ff.next_state)};",
                     "}"]
        return [f"cell ({_name(cell.name)}) {{"] + [INDENT + line for line in body] + ["}"]

    def _pin(self, cell: Cell, pin: Pin) -> list[str]:
        if pin.direction not in ("input", "output", "inout"):
            raise LibertyWriteError(f"{cell.name}/{pin.name}: direction {pin.direction!r}")
        body = [f"direction : {pin.direction};"]
        if pin.clock:
            body.append("clock : true;")
        if pin.capacitance_f is not None:
            body.append(f"capacitance : {self.cap(pin.capacitance_f)};")
        if pin.rise_capacitance_f is not None:
            body.append(f"rise_capacitance : {self.cap(pin.rise_capacitance_f)};")
        if pin.fall_capacitance_f is not None:
            body.append(f"fall_capacitance : {self.cap(pin.fall_capacitance_f)};")
        if pin.max_capacitance_f is not None:
            body.append(f"max_capacitance : {self.cap(pin.max_capacitance_f)};")
        if pin.function is not None:
            body.append(f"function : {_string(pin.function)};")
        body.append("related_power_pin : VDD;")
        body.append("related_ground_pin : VSS;")
        body += [f"{name} : {value};" for name, value in self._pin_attributes(pin)]
        for arc in pin.timings:
            body += self._timing(cell, pin, arc)
        return [f"pin ({_name(pin.name)}) {{"] + [INDENT + line for line in body] + ["}"]

    def _timing(self, cell: Cell, pin: Pin, arc: TimingArc) -> list[str]:
        where = f"{cell.name}/{pin.name} {arc.timing_type} from {arc.related_pin}"
        try:
            kind = kind_of_timing_type(arc.timing_type)
        except ValueError as exc:
            raise LibertyWriteError(f"{where}: {exc}") from None
        allowed = TABLE_KINDS[kind][2]
        unknown = sorted(set(arc.tables) - set(allowed))
        if unknown or not arc.tables:
            raise LibertyWriteError(f"{where}: tables {unknown or 'none'}; a {kind} arc has {allowed}")
        body = [f"related_pin : {_string(arc.related_pin)};"]
        if arc.timing_sense is not None:
            if arc.timing_sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise LibertyWriteError(f"{where}: timing_sense {arc.timing_sense!r}")
            body.append(f"timing_sense : {arc.timing_sense};")
        body.append(f"timing_type : {arc.timing_type};")
        for table_name in allowed:  # fixed order
            if table_name in arc.tables:
                body += self._table(f"{where} {table_name}", table_name, arc.tables[table_name], kind)
        return ["timing () {"] + [INDENT + line for line in body] + ["}"]

    def _table(self, where: str, table_name: str, table: Table, kind: str) -> list[str]:
        key = self._template_key(table)
        if key[0] != kind:
            raise LibertyWriteError(f"{where}: {key[0]} variables {table.variables} in a {kind} arc")
        values = np.asarray(table.values, dtype=float)
        if values.shape != (len(table.index_1), len(table.index_2)):
            raise LibertyWriteError(f"{where}: values {values.shape} do not match indices "
                                    f"({len(table.index_1)}, {len(table.index_2)})")
        if not np.all(np.isfinite(values)):
            raise LibertyWriteError(f"{where}: holds a value that is not finite; a failed run has no default")
        rows = [", ".join(self.time(v) for v in row) for row in values]
        body = [f'index_1 ("{key[1]}");', f'index_2 ("{key[2]}");', "values ( \\"]
        body += [f'{INDENT}"{row}"' + (", \\" if i < len(rows) - 1 else " \\") for i, row in enumerate(rows)]
        body.append(");")
        return [f"{table_name} ({self.templates[key]}) {{"] + [INDENT + line for line in body] + ["}"]

"""liberty/check.py's header equality at its edges, item by item, and a garbled or removed header item.

The check reads every header item of a written file (units, thresholds, slew derate, nominal
process/temperature/voltage) and compares it with the kit's header within config.HEADER_REL_TOL
(1e-9 relative: the items are decimal figures carried over as text, so the bound only absorbs the
float rounding of a converted unit; any real difference, another corner or threshold, is orders larger).
Each case edits ONE item of a header-only library written from the kit header, so the other seventeen
stay right: a value 1.001x the tolerance away, above or below, must be the only problem, naming that
item with both values; 0.999x the tolerance away must pass. No ngspice.
"""
from __future__ import annotations

import dataclasses
import re

import pytest

from ensettle import config
from ensettle.kit import LibertyHeader, find_kit, read_liberty_header
from ensettle.liberty.check import HEADER_NUMBERS, liberty_problems
from ensettle.liberty.model import Library
from ensettle.liberty.write import library_name, write_library

EPS = 1e-3  # "just": a thousandth of the tolerance

# LibertyHeader field -> (the file's attribute, regex of its written value: group 1 is the number)
UNITS = {
    "time_unit_s": ("time_unit", r'time_unit : "([0-9.]+)ps";'),
    "voltage_unit_v": ("voltage_unit", r'voltage_unit : "([0-9.]+)V";'),
    "current_unit_a": ("current_unit", r'current_unit : "([0-9.]+)mA";'),
    "pulling_resistance_unit_ohm": ("pulling_resistance_unit", r'pulling_resistance_unit : "([0-9.]+)kohm";'),
    "leakage_power_unit_w": ("leakage_power_unit", r'leakage_power_unit : "([0-9.]+)pW";'),
    "cap_unit_f": ("capacitive_load_unit", r"capacitive_load_unit \(([0-9.]+), ff\);"),
}
_FIELD_OF = {"nom_temperature": "nom_temperature_c", "nom_voltage": "nom_voltage_v"}
PLAIN = {_FIELD_OF.get(k, k): (k, rf"\n  {k} : ([0-9.]+);") for k in HEADER_NUMBERS}
ITEMS = {**UNITS, **PLAIN}


def test_every_header_field_has_a_case():
    """A field added to LibertyHeader without a case here would go untested at its edges."""
    assert set(ITEMS) == {f.name for f in dataclasses.fields(LibertyHeader)} - {"source"}
    assert config.HEADER_REL_TOL == 1e-9


@pytest.fixture(scope="module")
def kit_header() -> LibertyHeader:
    return read_liberty_header(find_kit().shipped_liberty(config.TT.liberty_seq))


@pytest.fixture(scope="module")
def written(kit_header, tmp_path_factory) -> str:
    """The text of a header-only library written from the kit header (no cell: only the header is checked)."""
    lib = Library(library_name("pex", "po10"), kit_header, "pex", "po10", "TT", [])
    return write_library(lib, tmp_path_factory.mktemp("hdr") / "header.lib").read_text()


def _with(text: str, field: str, factor: float | None = None, raw: str | None = None) -> str:
    """`text` with one header item's number multiplied by `factor` (or replaced by `raw`)."""
    _, pattern = ITEMS[field]
    (m,) = list(re.finditer(pattern, text))
    new = raw if raw is not None else repr(float(m.group(1)) * factor)
    return text[:m.start(1)] + new + text[m.end(1):]


def _problems(tmp_path, text: str, header=None) -> list[str]:
    path = tmp_path / "edited.lib"
    path.write_text(text)
    return liberty_problems(path, header)


def test_the_written_header_equals_the_kit_header(written, kit_header, tmp_path):
    assert _problems(tmp_path, written, kit_header) == []


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("field", sorted(ITEMS))
def test_one_header_item_just_past_the_tolerance_is_the_only_problem(written, kit_header, tmp_path, field, side):
    """The file's item is (1 +/- 1.001 x HEADER_REL_TOL) x the kit's, every other item equal: one problem,
    naming that item, its value and the kit's."""
    factor = 1 + side * config.HEADER_REL_TOL * (1 + EPS)
    (problem,) = _problems(tmp_path, _with(written, field, factor), kit_header)
    want = getattr(kit_header, field)
    assert problem.startswith(f"library header: {field} is ")
    assert problem.endswith(f"the kit header ({kit_header.source}) says {want}")
    got = float(problem.split(" is ")[1].split(",")[0])
    assert got == pytest.approx(want * factor, rel=1e-12) and got != want


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("field", sorted(ITEMS))
def test_one_header_item_just_inside_the_tolerance_passes(written, kit_header, tmp_path, field, side):
    """0.999 x HEADER_REL_TOL away, above or below: the file still carries the kit's value."""
    factor = 1 + side * config.HEADER_REL_TOL * (1 - EPS)
    assert _problems(tmp_path, _with(written, field, factor), kit_header) == []


@pytest.mark.parametrize("field", sorted(PLAIN))
@pytest.mark.parametrize("raw", ["nan", "inf", "abc", '"0.7"'])
def test_a_header_number_that_is_not_one_is_named(written, kit_header, tmp_path, field, raw):
    """NaN, inf, a word or a quoted number in a plain-number item fails with one line naming the item,
    with or without a kit header to compare with (a NaN compared with nothing must not pass)."""
    key, _ = PLAIN[field]
    text = _with(written, field, raw=raw)
    for header in (None, kit_header):
        assert _problems(tmp_path, text, header) == [f"library header: {key} : {raw} is not a finite number"]


@pytest.mark.parametrize("field", sorted(UNITS))
def test_a_garbled_unit_fails(written, kit_header, tmp_path, field):
    """A unit whose number is not one ('1x5ps') cannot be read: one problem naming the text."""
    (problem,) = _problems(tmp_path, _with(written, field, raw="1x5"), kit_header)
    assert problem.startswith("library header: ") and "1x5" in problem and "\n" not in problem


@pytest.mark.parametrize("field", sorted(ITEMS))
def test_a_removed_header_item_fails(written, kit_header, tmp_path, field):
    """The item's line taken out: one problem saying the header has no such item."""
    key, pattern = ITEMS[field]
    (m,) = list(re.finditer(pattern, written))
    text = written[:m.start()] + written[m.end():]
    (problem,) = _problems(tmp_path, text, kit_header)
    assert problem == f"library header: edited.lib: header has no {key}"

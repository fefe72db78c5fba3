"""The liberty-parser check of written files catches what OpenSTA accepts silently."""
from __future__ import annotations

import dataclasses
import re

import numpy as np
import pytest

from ensettle import config
from ensettle.kit import find_kit, read_liberty_header
from ensettle.liberty.check import LibertyCheckError, check_liberty, liberty_problems
from ensettle.liberty.model import DELAY_VARS, Cell, FlipFlop, Library, Pin, Table, TimingArc
from ensettle.liberty.write import library_name, write_library

S, L = (10e-12, 40e-12, 160e-12), config.DELAY_LOAD_GRID_F[1::2]  # a small synthetic 3x3 library


@pytest.fixture(scope="module")
def header():
    return read_liberty_header(find_kit().shipped_liberty(config.TT.liberty_seq))


@pytest.fixture
def good(header, tmp_path):
    grid = 20e-12 + np.add.outer(np.array(S) * 0.5, np.array(L) * 2e3)
    tables = {n: Table(DELAY_VARS, S, L, grid + i * 1e-12)
              for i, n in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    cell = Cell("DFFHQNx1_ASAP7_75t_R", 0.2916, [
        Pin("QN", "output", function="IQN", timings=[TimingArc("CLK", "rising_edge", "non_unate", tables)]),
        Pin("CLK", "input", capacitance_f=0.47e-15, clock=True),
        Pin("D", "input", capacitance_f=0.55e-15),
    ], ff=FlipFlop("IQN", "IQNN", "CLK", "!D"), tau_s=3.2e-12, t0_s=1.5e-14, meta_note="synthetic")
    lib = Library(library_name("pex", "po10"), header, "pex", "po10", "TT", [cell])
    return write_library(lib, tmp_path / "good.lib")


def _edit(path, old, new, count=1, text=None):
    text = path.read_text() if text is None else text
    assert text.count(old) == count, old
    out = path.with_name("edited.lib")
    out.write_text(text.replace(old, new))
    return out


def test_the_written_file_passes_and_matches_the_kit_header(good, header):
    assert liberty_problems(good, header) == []
    check_liberty(good, header)


def test_a_header_that_differs_from_the_kit_is_caught(good, header):
    other = dataclasses.replace(header, slew_derate_from_library=0.5)
    (problem,) = liberty_problems(good, other)
    assert "slew_derate_from_library is 1.0" in problem


def test_an_undeclared_user_attribute_is_caught(good):
    bad = _edit(good, "  define (ensettle_tau_b, cell, float);\n", "")
    (problem,) = liberty_problems(bad)
    assert "attribute ensettle_tau_b is neither" in problem


def test_a_misspelt_liberty_attribute_is_caught(good):
    bad = _edit(good, "timing_sense : non_unate;", "timing_sence : non_unate;")
    (problem,) = liberty_problems(bad)
    assert "attribute timing_sence is neither" in problem


def test_an_attribute_used_before_its_define_is_caught(good):
    text = good.read_text()
    define = "  define (ensettle_pushout, library, string);\n"
    moved = text.replace(define, "").replace('  ensettle_pushout_pct : 10;\n', '  ensettle_pushout_pct : 10;\n' + define)
    bad = good.with_name("moved.lib")
    bad.write_text(moved)
    (problem,) = liberty_problems(bad)
    assert "ensettle_pushout, library, string" in problem and "used before it is declared" in problem


def test_a_user_attribute_in_the_wrong_group_or_of_the_wrong_type_is_caught(good):
    wrong_group = _edit(good, "define (ensettle_tau_b, cell, float);", "define (ensettle_tau_b, library, float);")
    problems = liberty_problems(wrong_group)
    assert any("Ensettle declares it (cell, float)" in p for p in problems)
    assert any("declared for group library, used in cell" in p for p in problems)
    wrong_type = _edit(good, "ensettle_tau_b : 3.2;", 'ensettle_tau_b : "3.2";')
    (problem,) = liberty_problems(wrong_type)
    assert "is not a float" in problem


def _cell_rise_values(text: str) -> tuple[int, int]:
    """Where the values ( ... ) of the first cell_rise table start and end."""
    start = text.index("values", text.index("cell_rise (delay_template_3x3)"))
    return start, text.index(");", start)


_ROW3 = re.compile(r'"([^",]+), ([^",]+), ([^",]+)"')


def test_a_table_whose_shape_differs_from_its_template_is_caught(good):
    text = good.read_text()
    # drop the last column of cell_rise, values and index_2 together: they agree, the template does not
    start, end = _cell_rise_values(text)
    text = text[:start] + _ROW3.sub(r'"\1, \2"', text[start:end]) + text[end:]
    bad = _edit(good, 'index_2 ("1.44, 5.76, 23.04");\n          values ( \\\n            "27.88, 36.52"',
                'index_2 ("1.44, 5.76");\n          values ( \\\n            "27.88, 36.52"', text=text)
    assert liberty_problems(bad) == [
        "library ensettle_asap7_R_TT_pex_po10/cell(DFFHQNx1_ASAP7_75t_R)/pin(QN)/timing()/"
        "cell_rise(delay_template_3x3): index_2 has 2 points, its template 3"]


def test_a_row_too_short_and_a_missing_template_are_caught(good):
    text = good.read_text()
    start, end = _cell_rise_values(text)
    short = good.with_name("short.lib")
    short.write_text(text[:start] + _ROW3.sub(r'"\1, \2"', text[start:end], count=1) + text[end:])
    assert any("rows of different lengths [2, 3, 3]" in p for p in liberty_problems(short))
    nameless = _edit(good, "cell_fall (delay_template_3x3)", "cell_fall (delay_template_9x9)")
    assert any("template delay_template_9x9 is not declared" in p for p in liberty_problems(nameless))


def test_a_syntax_error_is_caught(good):
    bad = good.with_name("trunc.lib")
    bad.write_text(good.read_text()[:500])
    (problem,) = liberty_problems(bad)
    assert problem.startswith("liberty-parser cannot read it")
    with pytest.raises(LibertyCheckError):
        check_liberty(bad)

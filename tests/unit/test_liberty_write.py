"""Liberty writer and reader: round trip, units at the edge, kit header, refusals, shipped cells.

Synthetic table values (not measurements): these tests check the writer and reader, not a cell.
"""
from __future__ import annotations

import dataclasses
import re

import numpy as np
import pytest

from ensettle import config
from ensettle.liberty.area import cell_area_um2
from ensettle.liberty.model import (CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin,
                                    Table, TimingArc)
from ensettle.liberty.read import read_cells, read_library
from ensettle.liberty.write import (NUMBER_FORMAT, LibertyWriteError, library_name, library_text,
                                    write_library)

DFF = "DFFHQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
S, L = (10e-12, 40e-12, 160e-12), config.DELAY_LOAD_GRID_F[1::2]  # a small synthetic 3x3 library


def _values(seed: int, base_s: float, shape=(3, 3)) -> np.ndarray:
    """Values with more digits than the file prints, so rounding is exercised."""
    return base_s * (1.0 + np.random.default_rng(seed).uniform(0.0, 3.0, shape)) / 3.0


def _delay(seed: int, base_s: float = 30e-12) -> Table:
    return Table(DELAY_VARS, S, L, _values(seed, base_s))


def _constraint(seed: int, base_s: float = 10e-12) -> Table:
    return Table(CONSTRAINT_VARS, S, S, _values(seed, base_s) - base_s / 2)


def _library(header, kind="pex", pushout="po10", tau_s=3.21456789e-12) -> Library:
    delay = {n: _delay(i) for i, n in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    dff = Cell(DFF, 0.2916, [
        Pin("QN", "output", function="IQN", max_capacitance_f=46.08e-15,
            timings=[TimingArc("CLK", "rising_edge", "non_unate", delay)]),
        Pin("CLK", "input", capacitance_f=0.4712345e-15, clock=True),
        Pin("D", "input", capacitance_f=0.5523456e-15, timings=[
            TimingArc("CLK", "setup_rising", None, {"rise_constraint": _constraint(10), "fall_constraint": _constraint(11)}),
            TimingArc("CLK", "hold_rising", None, {"rise_constraint": _constraint(12), "fall_constraint": _constraint(13)})]),
    ], ff=FlipFlop("IQN", "IQNN", "CLK", "!D"), tau_s=tau_s, t0_s=1.234567e-14 if tau_s else None,
        meta_note="method B, D rising, residual 0.05 ps" if tau_s else None,
        tau_a_s=1.2345678e-12 * 4 if tau_s else None, meta_a_note="Method A, sign up" if tau_s else None)
    inv_tables = {n: _delay(20 + i, 15e-12) for i, n in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}
    inv = Cell(INV, 0.04374, [
        Pin("A", "input", capacitance_f=0.6123e-15),
        Pin("Y", "output", function="!A", timings=[TimingArc("A", "combinational", "negative_unate", inv_tables)]),
    ])
    return Library(library_name(kind, pushout), header, kind, pushout, "TT", [dff, inv], comment="synthetic test values")


def _printed(value_si: float, unit_si: float) -> float:
    """What the reader gives back for a value: the printed number times the unit."""
    return float(format(value_si / unit_si, NUMBER_FORMAT)) * unit_si


def _arcs(cell: Cell):
    return {(p.name, a.related_pin, a.timing_type): a for p in cell.pins for a in p.timings}


def test_round_trip_gives_back_every_value_to_the_printed_precision(header, tmp_path):
    lib = _library(header)
    back = read_library(write_library(lib, tmp_path / f"{lib.name}.lib"))
    assert back.name == "ensettle_asap7_R_TT_pex_po10"
    assert (back.netlist_kind, back.pushout, back.corner, back.comment) == ("pex", "po10", "TT", "synthetic test values")
    assert [c.name for c in back.cells] == [DFF, INV]
    n_values = 0
    for cell, cell_back in zip(lib.cells, back.cells):
        assert cell_back.area_um2 == float(format(cell.area_um2, NUMBER_FORMAT))
        assert cell_back.ff == cell.ff
        assert [p.name for p in cell_back.pins] == [p.name for p in cell.pins]
        for pin, pin_back in zip(cell.pins, cell_back.pins):
            assert (pin_back.direction, pin_back.function, pin_back.clock) == (pin.direction, pin.function, pin.clock)
            for attr in ("capacitance_f", "max_capacitance_f"):
                want = getattr(pin, attr)
                assert getattr(pin_back, attr) == (None if want is None else _printed(want, header.cap_unit_f))
        arcs, arcs_back = _arcs(cell), _arcs(cell_back)
        assert arcs_back.keys() == arcs.keys()
        for key, arc in arcs.items():
            arc_back = arcs_back[key]
            assert arc_back.timing_sense == arc.timing_sense
            assert arc_back.tables.keys() == arc.tables.keys()
            for name, table in arc.tables.items():
                t = arc_back.tables[name]
                assert t.variables == table.variables
                units = [header.time_unit_s if v != "total_output_net_capacitance" else header.cap_unit_f
                         for v in table.variables]
                assert t.index_1 == tuple(_printed(v, units[0]) for v in table.index_1)
                assert t.index_2 == tuple(_printed(v, units[1]) for v in table.index_2)
                want = np.vectorize(lambda v: _printed(v, header.time_unit_s))(table.values)
                np.testing.assert_array_equal(t.values, want)
                # six significant digits: the printed value is within 5e-6 of the original
                np.testing.assert_allclose(t.values, table.values, rtol=5e-6, atol=0)
                n_values += table.values.size
    assert n_values == 12 * 9  # 4 DFF delay + 4 constraint + 4 INV tables of 3x3
    dff_back = back.cells[0]
    assert dff_back.tau_s == _printed(3.21456789e-12, 1e-12) == 3.21457e-12
    assert dff_back.t0_s == _printed(1.234567e-14, 1e-12)
    assert dff_back.meta_note == "method B, D rising, residual 0.05 ps"
    assert dff_back.tau_a_s == _printed(4.9382712e-12, 1e-12) == 4.93827e-12 != dff_back.tau_s
    assert dff_back.meta_a_note == "Method A, sign up"
    assert back.cells[1].tau_s is None and back.cells[1].t0_s is None and back.cells[1].tau_a_s is None


def test_values_are_printed_in_the_header_units(header):
    lib = _library(header, tau_s=12.5e-12)
    lib.cells[1].pins[1].timings[0].tables["cell_rise"].values[0, 0] = 12.5e-12
    lib.cells[1].pins[0].capacitance_f = 0.5e-15
    text = library_text(lib)
    assert 'time_unit : "1ps";' in text
    assert "capacitive_load_unit (1, ff);" in text
    assert "ensettle_tau_b : 12.5;" in text
    assert "capacitance : 0.5;" in text
    assert re.search(r'cell_rise \(delay_template_3x3\) \{\s*index_1 \("10, 40, 160"\);\s*'
                     r'index_2 \("1.44, 5.76, 23.04"\);\s*values \( \\\s*"12.5, ', text)


def test_a_library_in_ns_writes_ns_and_reads_back_the_same_seconds(header, tmp_path):
    ns_header = dataclasses.replace(header, time_unit_s=1e-9)
    lib = _library(ns_header, tau_s=12.5e-12)
    path = write_library(lib, tmp_path / "ns.lib")
    text = path.read_text()
    assert 'time_unit : "1ns";' in text
    assert "ensettle_tau_b : 0.0125;" in text and "ensettle_tau_a : 0.00493827;" in text
    assert 'index_1 ("0.01, 0.04, 0.16");' in text
    back = read_library(path)
    assert back.header.time_unit_s == 1e-9
    assert back.cells[0].tau_s == pytest.approx(12.5e-12, rel=1e-12)


def test_a_declared_time_unit_off_by_1000_reads_back_1000_times_off(header, tmp_path):
    lib = _library(header)
    good = read_library(write_library(lib, tmp_path / "good.lib"))
    text = (tmp_path / "good.lib").read_text()
    assert text.count('time_unit : "1ps";') == 1
    (tmp_path / "ns.lib").write_text(text.replace('time_unit : "1ps";', 'time_unit : "1ns";'))
    bad = read_library(tmp_path / "ns.lib")
    assert bad.header.time_unit_s == 1e-9
    assert bad.cells[0].tau_s == pytest.approx(1000 * good.cells[0].tau_s, rel=1e-12)
    for key, arc in _arcs(good.cells[0]).items():
        arc_bad = _arcs(bad.cells[0])[key]
        for name, table in arc.tables.items():
            np.testing.assert_allclose(arc_bad.tables[name].values, 1000 * table.values, rtol=1e-12)
            np.testing.assert_allclose(arc_bad.tables[name].index_1, 1000 * np.array(table.index_1), rtol=1e-12)
    # capacitances keep their own unit
    assert bad.cells[0].pins[1].capacitance_f == good.cells[0].pins[1].capacitance_f


def test_written_header_equals_the_kit_header(header, tmp_path):
    back = read_library(write_library(_library(header), tmp_path / "h.lib"))
    assert back.header == dataclasses.replace(header, source="h.lib")
    assert header.time_unit_s == 1e-12 and header.cap_unit_f == 1e-15
    assert header.slew_lower_threshold_pct_rise == 10 and header.slew_upper_threshold_pct_fall == 90
    text = (tmp_path / "h.lib").read_text()
    for line in ("delay_model : table_lookup;", "voltage_map (VDD, 0.7);", "voltage_map (VSS, 0);",
                 "operating_conditions (PVT_0P7V_25C) {", "default_operating_conditions : PVT_0P7V_25C;",
                 'current_unit : "1mA";', 'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1pW";',
                 'voltage_unit : "1V";', "slew_derate_from_library : 1;", "nom_temperature : 25;",
                 "nom_voltage : 0.7;", "nom_process : 1;", "input_threshold_pct_rise : 50;"):
        assert line in text, line


def test_templates_are_named_by_kind_and_size_from_the_tables_used(header):
    lib = _library(header)
    other = Table(DELAY_VARS, (5e-12, 20e-12, 80e-12), L, _values(7, 20e-12))
    lib.cells[1].pins[1].timings[0].tables["cell_rise"] = other
    text = library_text(lib)
    templates = re.findall(r"lu_table_template \((\w+)\) \{\s*variable_1 : (\w+);\s*variable_2 : (\w+);", text)
    assert templates == [
        ("delay_template_3x3", "input_net_transition", "total_output_net_capacitance"),
        ("constraint_template_3x3", "constrained_pin_transition", "related_pin_transition"),
        ("delay_template_3x3_2", "input_net_transition", "total_output_net_capacitance"),
    ]
    assert "cell_rise (delay_template_3x3_2) {" in text


def test_user_attributes_are_declared_before_use_and_only_when_set(header):
    text = library_text(_library(header))
    for name, group, kind in (("ensettle_netlist_kind", "library", "string"), ("ensettle_corner", "library", "string"),
                              ("ensettle_pushout", "library", "string"), ("ensettle_pushout_pct", "library", "float"),
                              ("ensettle_tau_b", "cell", "float"), ("ensettle_t0_b", "cell", "float"),
                              ("ensettle_meta_b_note", "cell", "string"), ("ensettle_tau_a", "cell", "float"),
                              ("ensettle_meta_a_note", "cell", "string")):
        define = text.index(f"define ({name}, {group}, {kind});")
        assert define < text.index(f"{name} :")
    assert "ensettle_pushout_pct : 10;" in text
    assert 'ensettle_netlist_kind : "pex";' in text
    bare = library_text(_library(header, kind="cdl", pushout="po5", tau_s=None))
    assert "ensettle_tau_b" not in bare and "ensettle_t0_b" not in bare and "ensettle_meta_b_note" not in bare
    assert "ensettle_tau_a" not in bare and "ensettle_meta_a_note" not in bare
    assert "ensettle_pushout_pct : 5;" in bare


def test_a_missing_value_refuses_to_write(header, tmp_path):
    with pytest.raises(ValueError, match="not finite"):
        Table(DELAY_VARS, S, L, np.full((3, 3), np.nan))
    lib = _library(header)
    lib.cells[0].pins[0].timings[0].tables["cell_fall"].values[1, 2] = np.nan
    with pytest.raises(LibertyWriteError, match="not finite"):
        write_library(lib, tmp_path / "nan.lib")
    assert not (tmp_path / "nan.lib").exists()
    lib = _library(header, tau_s=float("inf"))
    with pytest.raises(LibertyWriteError, match="not finite"):
        library_text(lib)


def test_a_table_of_the_wrong_kind_refuses_to_write(header):
    lib = _library(header)
    lib.cells[0].pins[2].timings[0].tables["rise_constraint"] = _delay(3)
    with pytest.raises(LibertyWriteError, match="delay variables"):
        library_text(lib)
    lib = _library(header)
    lib.cells[0].pins[0].timings[0].tables["rise_constraint"] = _constraint(3)
    with pytest.raises(LibertyWriteError, match="a delay arc has"):
        library_text(lib)


def test_shipped_cells_read_for_comparison(kit, header):
    seq = read_cells(kit.shipped_liberty(config.TT.liberty_seq), [DFF])
    assert dataclasses.replace(seq.header, source=header.source) == header
    (dff,) = seq.cells
    assert dff.area_um2 == 0.2916
    assert dff.ff == FlipFlop("IQN", "IQNN", "CLK", "!D")
    arcs = _arcs(dff)
    assert set(arcs) == {("QN", "CLK", "rising_edge"), ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising")}
    c2q = arcs[("QN", "CLK", "rising_edge")].tables["cell_rise"]
    assert c2q.values.shape == (7, 7)
    assert c2q.index_1[0] == pytest.approx(5e-12) and c2q.index_2[-1] == pytest.approx(46.08e-15)
    assert 10e-12 < c2q.values[0, 0] < 100e-12  # a clock-to-Q in seconds, not in ps
    inv_lib = read_cells(kit.shipped_liberty(config.TT.liberty_inv), [INV])
    (inv,) = inv_lib.cells
    (arc,) = [a for p in inv.pins for a in p.timings]
    assert (arc.related_pin, arc.timing_type, arc.timing_sense) == ("A", "combinational", "negative_unate")
    assert sorted(arc.tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


def test_area_is_the_1x_lef_size_and_matches_the_shipped_convention(kit):
    # LEF SIZE 1.08 BY 0.27 and 0.162 BY 0.27; the shipped Liberty says 0.2916 and 0.04374
    assert cell_area_um2(kit, DFF) == pytest.approx(1.08 * 0.27, rel=1e-12)
    assert cell_area_um2(kit, INV) == pytest.approx(0.162 * 0.27, rel=1e-12)
    shipped = read_cells(kit.shipped_liberty(config.TT.liberty_seq), [DFF]).cells[0].area_um2
    assert cell_area_um2(kit, DFF) == pytest.approx(shipped, rel=1e-9)

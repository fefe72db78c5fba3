"""OpenSTA reads every Liberty file the writer produces with no error and no warning; a broken file
fails the check. Synthetic values from the model dataclasses (the measured ones come from the
pipeline); no ngspice.
"""
from __future__ import annotations

import os
import re
import subprocess

import numpy as np
import pytest

from ensettle import config
from ensettle.liberty.area import cell_area_um2
from ensettle.liberty.model import (CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin,
                                    Table, TimingArc)
from ensettle.liberty.write import library_name, write_library
from ensettle.sta import StaReadError, sta_read_check

DFF = "DFFHQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
S, L = config.CONSTRAINT_SLEW_GRID_S, config.DELAY_LOAD_GRID_F[1::2]


def _delay(base_s: float) -> Table:
    return Table(DELAY_VARS, S, L, base_s + np.add.outer(0.5 * np.array(S), 2e3 * np.array(L)))


def _constraint(base_s: float) -> Table:
    return Table(CONSTRAINT_VARS, S, S, base_s + np.add.outer(0.1 * np.array(S), -0.05 * np.array(S)))


def _library(kit, header, kind: str, pushout: str) -> Library:
    delays = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    dff = Cell(DFF, cell_area_um2(kit, DFF), [
        Pin("QN", "output", function="IQN", max_capacitance_f=L[-1], timings=[
            TimingArc("CLK", "rising_edge", "non_unate", {n: _delay((20 + i) * 1e-12) for i, n in enumerate(delays)})]),
        Pin("CLK", "input", capacitance_f=0.47e-15, clock=True),
        Pin("D", "input", capacitance_f=0.55e-15, timings=[
            TimingArc("CLK", "setup_rising", None, {"rise_constraint": _constraint(10e-12), "fall_constraint": _constraint(12e-12)}),
            TimingArc("CLK", "hold_rising", None, {"rise_constraint": _constraint(-5e-12), "fall_constraint": _constraint(-6e-12)})]),
    ], ff=FlipFlop("IQN", "IQNN", "CLK", "!D"), tau_s=3.2e-12, t0_s=1.5e-14, meta_note="synthetic",
        tau_a_s=3.4e-12, meta_a_note="synthetic, sign up")
    inv = Cell(INV, cell_area_um2(kit, INV), [
        Pin("A", "input", capacitance_f=0.6e-15),
        Pin("Y", "output", function="!A", timings=[
            TimingArc("A", "combinational", "negative_unate", {n: _delay((8 + i) * 1e-12) for i, n in enumerate(delays)})]),
    ])
    return Library(library_name(kind, pushout), header, kind, pushout, "TT", [dff, inv], comment="synthetic")


@pytest.fixture(scope="module")
def written(kit, header, tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    return [write_library(_library(kit, header, kind, po), out / f"{library_name(kind, po)}.lib")
            for kind in config.NETLIST_KINDS for po in config.PUSHOUT_SETTINGS]


def test_sta_reads_each_written_library_with_no_warning(written, header):
    assert len(written) == 4
    for path in written:
        report = sta_read_check([path], expected_header=header)
        assert report.libraries == {path.stem: 2}
        assert report.output.splitlines() == [f"ensettle_read_check: library {path.stem} cells 2",
                                              "ensettle_read_check: done"]


def test_sta_reads_all_four_in_one_session(written, header):
    report = sta_read_check(written, expected_header=header)
    assert report.libraries == {p.stem: 2 for p in written}


def test_a_table_of_the_wrong_shape_fails_the_check(written, tmp_path):
    text = written[0].read_text()
    start = text.index("values", text.index("cell_rise (delay_template_3x3)"))
    row = re.compile(r'"([^",]+), ([^",]+), ([^",]+)"')
    bad = tmp_path / "shape.lib"
    bad.write_text(text[:start] + row.sub(r'"\1, \2"', text[start:], count=1))
    with pytest.raises(StaReadError) as err:
        sta_read_check([bad])
    sta_lines = [p for p in err.value.problems if p.startswith("sta: ")]
    assert len(sta_lines) == 1 and "Warning" in sta_lines[0] and "cell_rise row has 2 columns but axis has 3" in sta_lines[0]
    assert any("rows of different lengths [2, 3, 3]" in p for p in err.value.problems)


def test_an_undeclared_attribute_fails_although_sta_is_silent(written, tmp_path):
    text = written[0].read_text()
    bad = tmp_path / "undeclared.lib"
    bad.write_text(text.replace("  define (ensettle_t0_b, cell, float);\n", ""))
    with pytest.raises(StaReadError) as err:
        sta_read_check([bad])
    assert [p for p in err.value.problems if p.startswith("sta")] == []
    assert len(err.value.problems) == 1 and "attribute ensettle_t0_b is neither" in err.value.problems[0]
    # and with the attribute check off, sta alone passes it: the check above is what catches it
    assert sta_read_check([bad], check_attributes=False).libraries == {written[0].stem: 2}


def test_a_truncated_file_fails_the_check(written, tmp_path):
    bad = tmp_path / "trunc.lib"
    text = written[0].read_text()
    bad.write_text(text[: text.index("\n", 3000) + 1])  # whole lines, the groups left open
    with pytest.raises(StaReadError) as err:
        sta_read_check([bad], check_attributes=False)
    assert "sta exited with 1" in err.value.problems
    assert any(p.startswith("sta: Error:") and "syntax error" in p for p in err.value.problems)
    assert "sta did not reach the end of read_check.tcl" in err.value.problems


def test_yosys_reads_the_written_library_with_no_warning(written, tmp_path):
    env = dict(os.environ, TMPDIR=str(tmp_path))
    proc = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {written[0]}; ls"],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, check=False)
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout + proc.stderr
    assert not re.search(r"warning|error", out, re.I), out


SYNC_V = """module sync2 (clk, d, q);
  input clk, d;
  output q;
  wire n1, n2, n3;
  DFFHQNx1_ASAP7_75t_R f1 (.CLK(clk), .D(d), .QN(n1));
  INVx1_ASAP7_75t_R i1 (.A(n1), .Y(n2));
  DFFHQNx1_ASAP7_75t_R f2 (.CLK(clk), .D(n2), .QN(n3));
  INVx1_ASAP7_75t_R i2 (.A(n3), .Y(q));
endmodule
"""

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "sync2"
*DATE "0"
*VENDOR "ensettle test"
*PROGRAM "test"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.5
*CONN
*I f1:QN O
*I i1:A I
*CAP
1 {node} 0.5
*END
"""


def test_a_design_and_its_spef_are_read_and_a_bad_spef_fails(written, tmp_path):
    verilog = tmp_path / "sync2.v"
    verilog.write_text(SYNC_V)
    spef = tmp_path / "good.spef"
    spef.write_text(SPEF.format(node="i1:A"))
    report = sta_read_check([written[0]], verilog=verilog, top="sync2", spef_paths=[spef])
    assert f"ensettle_read_check: spef {spef}" in report.output.splitlines()
    bad = tmp_path / "bad.spef"
    bad.write_text(SPEF.format(node="n1"))  # a node that is neither a pin nor net:index
    with pytest.raises(StaReadError) as err:
        sta_read_check([written[0]], verilog=verilog, top="sync2", spef_paths=[bad])
    assert err.value.problems == [f"sta: Warning 1656: {bad} line 22, pin n1 not found."]

"""OpenSTA reads every Liberty file the writer produces with no error and no warning; a broken file
fails the check. Synthetic values from the model dataclasses (the measured ones come from the
pipeline), with the cells of CI's sample in one library (tests/tools/conftest.py: DFFHQNx1 on CLK rising,
DFFLQNx1 on CLK falling, INVx1); no ngspice.
"""
from __future__ import annotations

import os
import re
import subprocess

import pytest

from ensettle import config
from ensettle.liberty.write import library_name, write_library
from ensettle.sta import STA, StaReadError, sta_read_check

DFF = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
N_CELLS = 3  # DFFHQNx1, DFFLQNx1, INVx1: every cell of CI's sample (config.CI_SAMPLE), in one library


@pytest.fixture(scope="module")
def written(synthetic_library, tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    return [write_library(synthetic_library(kind, po), out / f"{library_name(kind, po)}.lib")
            for kind in config.NETLIST_KINDS for po in config.PUSHOUT_SETTINGS]


def test_the_synthetic_library_holds_the_session_cells(written):
    assert {c for cells in config.CI_SAMPLE.values() for c in cells} == {DFF, DFFL, INV}
    text = written[0].read_text()
    assert [c for c in (DFF, DFFL, INV) if f"cell ({c})" in text] == [DFF, DFFL, INV]


def test_sta_reads_each_written_library_with_no_warning(written, header):
    assert len(written) == 4
    for path in written:
        report = sta_read_check([path], expected_header=header)
        assert report.libraries == {path.stem: N_CELLS}
        assert report.output.splitlines() == [f"ensettle_read_check: library {path.stem} cells {N_CELLS}",
                                              "ensettle_read_check: done"]


def test_sta_reads_all_four_in_one_session(written, header):
    report = sta_read_check(written, expected_header=header)
    assert report.libraries == {p.stem: N_CELLS for p in written}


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
    # one problem per cell that carries it, each naming its cell
    assert len(err.value.problems) == 2
    for cell, problem in zip((DFF, DFFL), err.value.problems):
        assert f"cell({cell})" in problem and "attribute ensettle_t0_b is neither" in problem
    # and with the attribute check off, sta alone passes it: the check above is what catches it
    assert sta_read_check([bad], check_attributes=False).libraries == {written[0].stem: N_CELLS}


def test_a_truncated_file_fails_the_check(written, tmp_path):
    bad = tmp_path / "trunc.lib"
    text = written[0].read_text()
    bad.write_text(text[: text.index("\n", 3000) + 1])  # whole lines, the groups left open
    with pytest.raises(StaReadError) as err:
        sta_read_check([bad], check_attributes=False)
    assert "sta exited with 1" in err.value.problems
    assert any(p.startswith("sta: Error:") and "syntax error" in p for p in err.value.problems)
    assert "sta did not reach the end of read_check.tcl" in err.value.problems


def test_sta_holds_each_flops_own_clock_edge(written, tmp_path):
    """report_lib_cell of both flops: OpenSTA reads DFFHQNx1's arcs as rising_edge/setup_rising and
    DFFLQNx1's as falling_edge/setup_falling from one file, with no warning."""
    lib = written[0]
    tcl = tmp_path / "edges.tcl"
    tcl.write_text(f"read_liberty {lib}\nreport_lib_cell {lib.stem}/{DFF}\nputs ==\n"
                   f"report_lib_cell {lib.stem}/{DFFL}\n")
    proc = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tcl)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, check=False)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"warning|error", out, re.I), out
    rising, falling = out.split("\n==\n")
    arc = re.compile(r"^ CLK -> (QN|D)\n  (Reg Clk to Q|setup|hold)\n((?:  [\^v] -> [\^v]\n?)+)", re.M)
    for text, clk in ((rising, "^"), (falling, "v")):
        arcs = {(m.group(1), m.group(2)): [line.split()[0] for line in m.group(3).splitlines()]
                for m in arc.finditer(text)}
        assert set(arcs) == {("QN", "Reg Clk to Q"), ("D", "setup"), ("D", "hold")}, text
        assert all(froms == [clk, clk] for froms in arcs.values()), text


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

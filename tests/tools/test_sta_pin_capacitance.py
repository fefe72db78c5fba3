"""OpenSTA and Yosys read rise_capacitance, fall_capacitance and the declared pin attribute
ensettle_cap_held with no warning, and OpenSTA holds the rise/fall pair (report_lib_cell prints a pin's
capacitance as the range min-max of the two). Synthetic values; no ngspice."""
from __future__ import annotations

import os
import re
import subprocess

from ensettle.liberty.area import cell_area_um2
from ensettle.liberty.model import Cell, FlipFlop, Library, Pin
from ensettle.liberty.write import library_name, write_library
from ensettle.sta import STA, sta_read_check

DFF = "DFFHQNx1_ASAP7_75t_R"


def _written(kit, header, path):
    dff = Cell(DFF, cell_area_um2(kit, DFF), [
        Pin("QN", "output", function="IQN"),
        Pin("CLK", "input", 0.47e-15, clock=True, rise_capacitance_f=0.47e-15, fall_capacitance_f=0.46e-15,
            cap_held="rise D=VSS, fall D=VDD"),
        Pin("D", "input", 0.56e-15, rise_capacitance_f=0.56e-15, fall_capacitance_f=0.54e-15,
            cap_held="rise CLK=VSS, fall CLK=VSS"),
    ], ff=FlipFlop("IQN", "IQNN", "CLK", "!D"))
    lib = Library(library_name("pex", "po10"), header, "pex", "po10", "TT", [dff], comment="synthetic")
    return write_library(lib, path)


def test_sta_and_yosys_read_rise_and_fall_capacitance(kit, header, tmp_path):
    name = library_name("pex", "po10")
    path = _written(kit, header, tmp_path / f"{name}.lib")
    assert "rise_capacitance : 0.56;" in path.read_text()
    report = sta_read_check([path], expected_header=header)
    assert report.libraries == {path.stem: 1}
    tcl = tmp_path / "cell.tcl"
    tcl.write_text(f"read_liberty {path}\nreport_lib_cell {path.stem}/{DFF}\n")
    proc = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tcl)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, check=False)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and not re.search(r"warning|error", out, re.I), out
    assert re.search(r"^\s*D input 0\.54-0\.56\s*$", out, re.M), out
    assert re.search(r"^\s*CLK input 0\.46-0\.47\s*$", out, re.M), out
    env = dict(os.environ, TMPDIR=str(tmp_path))
    proc = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}; ls"], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, env=env, check=False)
    assert proc.returncode == 0 and not re.search(r"warning|error", proc.stdout + proc.stderr, re.I), proc.stderr

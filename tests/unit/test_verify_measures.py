"""Reading ngspice batch-mode .meas output, and the Liberty text fault, without running ngspice."""
from __future__ import annotations

import pytest

from ensettle.checks.faults_liberty import wrong_time_unit
from ensettle.sim.runner import fatal_line, parse_measures
from ensettle.checks.resim_common import edge_points, full_ramp_s, pwl_text

# Lines as ngspice 45 prints them in batch mode (-b, no rawfile)
LOG = """\
  Measurements for Transient Analysis

Error: measure  tc  trig(TARG) : out of interval
 .meas tran tc trig v(a) val=0.5 rise=1 targ v(b) val=0.99 rise=1 failed!
tb                  =  7.344721e-10 targ=  1.234472e-09 trig=  5.000000e-10
area_pin_rise       =   6.57525e-12 from=  4.90000e-12 to=  6.04900e-10
area_pin_fall       =   -6.57607e-12 from=  6.04900e-10 to=  1.20510e-09
vend                =  9.144518e-01
"""


def test_values_failures_and_trailers_are_read():
    values, failed = parse_measures(LOG)
    assert values == {"tb": 7.344721e-10, "area_pin_rise": 6.57525e-12, "area_pin_fall": -6.57607e-12,
                      "vend": 9.144518e-01}
    assert failed == ("tc",)


def test_a_failed_measure_is_not_a_failed_run_but_a_deck_error_is():
    assert fatal_line(LOG) is None
    assert fatal_line(LOG + "Error: no such vector as v(src,pin).\n") is not None
    assert fatal_line("doAnalyses: TRAN:  Timestep too small\n") is not None


def test_time_unit_fault_changes_only_the_header_unit():
    text = 'library (x) {\n  time_unit : "1ps";\n  cell_rise : 66;\n}\n'
    assert wrong_time_unit(text, 1000) == 'library (x) {\n  time_unit : "1ns";\n  cell_rise : 66;\n}\n'
    assert wrong_time_unit(text, 1e-3) == 'library (x) {\n  time_unit : "1fs";\n  cell_rise : 66;\n}\n'


class _Header:
    slew_lower_threshold_pct_rise = 10.0
    slew_upper_threshold_pct_rise = 90.0
    slew_lower_threshold_pct_fall = 20.0
    slew_upper_threshold_pct_fall = 80.0
    slew_derate_from_library = 0.5


def test_ramps_are_written_from_the_header():
    # rise: 80 % span, derate 0.5: a 40 ps Liberty slew is 40 * 0.5 / 0.8 = 25 ps rail to rail
    assert full_ramp_s(_Header, 40e-12, True) == pytest.approx(25e-12, rel=1e-12)
    # fall: 60 % span: 40 * 0.5 / 0.6
    assert full_ramp_s(_Header, 40e-12, False) == pytest.approx(40e-12 * 0.5 / 0.6, rel=1e-12)
    pts = edge_points(False, [(100e-12, 20e-12, True), (300e-12, 40e-12, False)], 0.7)
    assert pts == [pytest.approx(p, rel=1e-12) for p in
                   [(0.0, 0.0), (90e-12, 0.0), (110e-12, 0.7), (280e-12, 0.7), (320e-12, 0.0)]]
    assert pwl_text(pts).split()[:4] == ["0.000000000e+00", "0", "9.000000000e-11", "0"]
    with pytest.raises(ValueError):
        edge_points(False, [(100e-12, 20e-12, False)], 0.7)
    with pytest.raises(ValueError):
        pwl_text([(0.0, 0.0), (0.0, 0.7)])


def test_singular_matrix_is_fatal_unless_a_stepping_solved_it():
    """ngspice's fallbacks: dynamic gmin, true gmin, then source stepping; the first that completes
    before the analysis starts solves the operating point (measured: DFFHQNx2's plain netlist in
    Method A's post-edge state, the node between its off input-stage devices)."""
    warn = "Warning: singular matrix:  check node n.x1.nmm4#t\n\n"
    solved_by_source = (warn + warn + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                        "Note: Starting true gmin stepping\n" + warn + "Warning: True gmin stepping failed\n"
                        "Note: Starting source stepping\nNote: Source stepping completed\n"
                        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    assert fatal_line(solved_by_source) is None
    solved_by_gmin = warn + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert fatal_line(solved_by_gmin) is None
    unsolved = (warn + "Note: Starting source stepping\nWarning: source stepping failed\n"
                "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    assert fatal_line(unsolved) is not None
    assert fatal_line(warn) is not None
    # a completion after the analysis started does not count for the warning before it
    late = warn + "Doing analysis at TEMP = 25.000000\nNote: Source stepping completed\n"
    assert fatal_line(late) is not None

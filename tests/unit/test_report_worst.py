"""The report's worst, median and largest columns (report.py, report_slew.py) on unequal inputs given in
both orders, and check_report on a report that lacks a required section.

Each worst column must be the largest |value| (a negative error counts by its size), each median the
middle value (the mean of the two middle ones for an even count), whichever order the rows arrive in:
a min taken for a max, or the first row taken for either, fails one of the orders. Inputs are small
results files built in tmp_path; no ngspice.
"""
from __future__ import annotations

import json
import re

import pandas as pd
import pytest

from ensettle.procedures.clock_slew import ClockSlewPoint
from ensettle.report import (REQUIRED_SECTIONS, check_report, pin_cap_section, search_section, shipped_section,
                             verify_section, write_report)
from ensettle.report_slew import clock_slew_section

DFF = "DFFHQNx1_ASAP7_75t_R"
ORDERS = ["given", "reversed"]


def _ordered(items: list, order: str) -> list:
    return items if order == "given" else items[::-1]


def _tables(lines: list[str]) -> list[list[dict[str, str]]]:
    """Every markdown table in a section's lines, as rows of {column: cell}."""
    out, header = [], None
    for line in "\n".join(lines).splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if header is None:
            header = cells
            out.append([])
        elif not set("".join(cells)) <= set("-"):
            out[-1].append(dict(zip(header, cells)))
    return out


def _results(tmp_path):
    (tmp_path / "results").mkdir(exist_ok=True)
    return tmp_path / "results"


# --- against the kit's shipped tables ----------------------------------------------------------------
# (rel errors, median |rel|, worst |rel|) per table: odd count, and even count with the largest negative
SHIPPED = {"cell_rise": ([0.01, -0.05, 0.02], "2.0%", "5.0%"),
           "cell_fall": ([0.01, 0.03, -0.10, 0.04], "3.5%", "10.0%")}


@pytest.mark.parametrize("order", ORDERS)
def test_shipped_median_and_worst_columns(tmp_path, order):
    """Per table: median and worst |error| in % and in ps; per flop: the gated figure over both tables
    (seven errors: median 3 %, worst 10 %)."""
    rows = []
    for table, (errs, _, _) in SHIPPED.items():
        for e in _ordered(errs, order):
            rows.append({"kind": "pex", "cell": DFF, "pin": "QN", "timing_type": "rising_edge", "table": table,
                         "index_1": 1e-11, "index_2": 1e-15, "ours_s": 50e-12 * (1 + e), "shipped_s": 50e-12,
                         "error_s": 50e-12 * e, "rel_error": e, "gated": True})
    pd.DataFrame(rows).to_csv(_results(tmp_path) / "shipped_compare.csv", index=False)
    per_table, gated = _tables(shipped_section(tmp_path))
    got = {r["table"]: (r["points"], r["median_rel"], r["worst_rel"], r["median_ps"], r["worst_ps"])
           for r in per_table}
    assert got == {"cell_rise": ("3", "2.0%", "5.0%", "1.00", "2.50"),
                   "cell_fall": ("4", "3.5%", "10.0%", "1.75", "5.00")}
    assert [(r["points"], r["median |error|"], r["worst |error|"], r["met"]) for r in gated] == \
        [("7", "3.0%", "10.0%", "yes")]
    # the pipes of 'median |error|' are escaped: the written report's tables keep their shape
    write_report(tmp_path)
    assert check_report(tmp_path) == []


@pytest.mark.parametrize("order", ORDERS)
def test_verify_median_worst_and_failed_columns(tmp_path, order):
    """Per (library, cell, entry): median and worst |error| (a negative error the largest), worst margin,
    and how many rows failed; the capacitance entry in fF."""
    rows = [("cell_rise", 1e-12, 0.2, True), ("cell_rise", -3e-12, 0.9, True), ("cell_rise", 2e-12, 0.4, True),
            ("capacitance", 0.01e-15, 0.3, True), ("capacitance", -0.04e-15, 1.6, False),
            ("capacitance", 0.02e-15, 0.5, True), ("capacitance", -0.03e-15, 1.2, False)]
    df = pd.DataFrame([{"cell": DFF, "arc": "CLK->QN", "entry": e, "point": "p", "error": err, "margin": m,
                        "passed": ok, "failure": "", "detail": ""} for e, err, m, ok in _ordered(rows, order)])
    df.to_csv(_results(tmp_path) / "verify_pex_po10.csv", index=False)
    (table,) = _tables(verify_section(tmp_path))
    got = {r["entry"]: (r["points"], r["median_err"], r["worst_err"], r["worst_margin"], r["failed"]) for r in table}
    assert got == {"cell_rise": ("3", "2.000 ps", "3.000 ps", "0.90", "0"),
                   "capacitance": ("4", "0.0250 fF", "0.0400 fF", "1.60", "2")}


@pytest.mark.parametrize("rise,fall", [(0.6e-15, 0.5e-15), (0.5e-15, 0.6e-15)], ids=["rise_larger", "fall_larger"])
def test_pin_capacitance_is_the_larger_of_rise_and_fall(tmp_path, rise, fall):
    states = [{"held": "CLK=0", "rise_f": rise, "fall_f": fall}]
    cap = {"cell": DFF, "pin": "D", "rise_f": rise, "rise_held": "CLK=0", "fall_f": fall, "fall_held": "CLK=0",
           "states": states}
    (_results(tmp_path) / "pex.json").write_text(json.dumps({"caps": [cap]}))
    ((row,),) = _tables(pin_cap_section(tmp_path))
    assert (row["rise (fF)"], row["fall (fF)"], row["capacitance (fF)"]) == (
        f"{rise * 1e15:.4f}", f"{fall * 1e15:.4f}", "0.6000")


def _curve(runs: int) -> dict:
    return {"runs": runs, "cpu_s": 1.0, "search": {"steps": [[0.0, "bracket", 0.0]]}}


BENCH_COLUMNS = ("method", "values", "runs", "median runs/value", "mean runs/value", "CPU-s/value", "wall-s/value")


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("runs,median", [([10, 30, 14], "7.0"), ([10, 30, 14, 20], "8.5")], ids=["odd", "even"])
def test_search_median_runs_and_bench_worst_difference(tmp_path, order, runs, median):
    """Transients per constraint value: each curve's runs over its two values, the median over curves;
    the bench's worst |curve - plain| difference is the largest in size (here a negative one)."""
    curves = [_curve(r) for r in _ordered(runs, order)]
    table = {"cell": DFF, "kind": "setup_rising", "d_rising": True, "curves": curves}
    res = _results(tmp_path)
    (res / "pex.json").write_text(json.dumps({"constraint_tables": [table]}))
    agreement = _ordered([{"error_s": 0.1e-12, "passed": True}, {"error_s": -0.5e-12, "passed": True},
                          {"error_s": 0.3e-12, "passed": True}], order)
    method = {c: 1 for c in BENCH_COLUMNS}
    (res / "bench.json").write_text(json.dumps({"curve": {**method, "method": "curve"}, "plain": method,
                                                "curve_subset": method, "ratios": {"runs": 2.0},
                                                "agreement": agreement}))
    lines = search_section(tmp_path)
    (row,), _ = _tables(lines)
    assert row["median runs/value"] == median
    assert f"pex: median {median}," in "\n".join(lines)
    assert "worst |difference| 0.500 ps; 0 outside" in "\n".join(lines)


@pytest.mark.parametrize("order", ORDERS)
def test_method_c_rows_ascend_in_clk_slew(tmp_path, order):
    """Method C's table lists its points by CLK slew, smallest first, whatever order they were merged in."""
    def point(slew_ps: float) -> ClockSlewPoint:
        s = slew_ps * 1e-12
        return ClockSlewPoint("pex", DFF, True, s, 10e-12 + s / 4, 12e-12 + s / 4, 8e-12, 2e-12 + s / 4, 13e-12,
                              10, 1.0)
    pts = _ordered([point(20), point(5), point(80), point(10)], order)
    (table,) = _tables(clock_slew_section(pts, [], tmp_path / "figures"))
    assert [r["CLK slew (ps)"] for r in table] == ["5", "10", "20", "80"]
    assert [r["setup po10 (ps)"] for r in table] == ["11.25", "12.50", "15.00", "30.00"]


# --- a required section missing -----------------------------------------------------------------------
def _all_results(out) -> None:
    """Results that make every section of REQUIRED_SECTIONS required (each predicate's own file or key)."""
    res = _results(out)
    for name in ("gate.json", "verify_pex_po10.csv", "shipped_compare.csv", "agreement.csv", "method_c_pex.json",
                 "session_bench.json"):
        (res / name).write_text("x\n")
    (res / "pex.json").write_text(json.dumps({k: {"x": 1} for k in ("caps", "meta", "pair", "constraint_tables",
                                                                    "runs")}))
    points = out / "runs" / "points" / "ab" / "cd"
    points.mkdir(parents=True)
    (points / "p.json").write_text("{}")


HEADINGS = [h for h, _ in REQUIRED_SECTIONS]


def _report(out, headings, extra: str = "") -> None:
    (out / "report.md").write_text("# Ensettle report\n\n" + "".join(f"{h} (details)\n\ntext\n\n" for h in headings)
                                   + extra)


def test_every_required_section_present_passes(tmp_path):
    _all_results(tmp_path)
    _report(tmp_path, HEADINGS)
    assert check_report(tmp_path) == []


@pytest.mark.parametrize("heading", HEADINGS)
def test_one_required_section_missing_fails(tmp_path, heading):
    """Every other section present: the one problem names the missing one."""
    _all_results(tmp_path)
    _report(tmp_path, [h for h in HEADINGS if h != heading])
    assert check_report(tmp_path) == [f"report.md: section {heading!r} missing although its results exist"]


@pytest.mark.parametrize("how", ["mentioned_in_text", "a_level_three_heading"])
def test_a_section_named_but_not_a_heading_is_missing(tmp_path, how):
    """The heading's words in a paragraph or under '###' are not the section."""
    heading = "## The cache"
    _all_results(tmp_path)
    extra = f"See {heading} below.\n" if how == "mentioned_in_text" else f"#{heading}\n"
    _report(tmp_path, [h for h in HEADINGS if h != heading], extra)
    assert check_report(tmp_path) == [f"report.md: section {heading!r} missing although its results exist"]


@pytest.mark.parametrize("row,cells", [("| 1 | 2 | 3 |", 3), ("| 1 |", 1), ("| median |error| | 2 |", 4)],
                         ids=["a_cell_too_many", "a_cell_too_few", "an_unescaped_pipe"])
def test_a_table_row_that_does_not_match_its_header_fails(tmp_path, row, cells):
    """Markdown shows no table when a row's cells do not match the header's (a stray pipe): one problem
    naming the line; an escaped pipe ('median \\|error\\|') is one cell."""
    (tmp_path / "results").mkdir()
    good = "# Ensettle report\n\n| a | median \\|error\\| |\n|---|---|\n| 1 | 2 |\n"
    (tmp_path / "report.md").write_text(good)
    assert check_report(tmp_path) == []
    (tmp_path / "report.md").write_text(good + row + "\n")
    assert check_report(tmp_path) == [f"report.md:6: a table row of {cells} cells under a header of 2: {row}"]

"""report.check_report: the main job ends non-zero when its report is missing a section whose results
exist, or holds a table cell that is not a number (no ngspice)."""
from __future__ import annotations

import json

from ensettle.report import check_report


def _out(tmp_path, report: str, results: dict[str, str]):
    (tmp_path / "results").mkdir()
    for name, text in results.items():
        (tmp_path / "results" / name).write_text(text)
    (tmp_path / "report.md").write_text(report)
    return tmp_path


GATE = json.dumps({"libraries": {}, "problems": []})
GOOD = "# Ensettle report\n\n## What the libraries hold (the gate)\n\n| a | b |\n|---|---|\n| 1 | - |\n"


def test_a_complete_report_passes(tmp_path):
    assert check_report(_out(tmp_path, GOOD, {"gate.json": GATE})) == []


def test_a_section_missing_while_its_results_exist_fails(tmp_path):
    out = _out(tmp_path, "# Ensettle report\n", {"gate.json": GATE})
    (problem,) = check_report(out)
    assert "What the libraries hold" in problem
    # the same report without those results: nothing is required
    (tmp_path / "results" / "gate.json").unlink()
    assert check_report(out) == []


def test_a_kind_results_file_requires_its_sections(tmp_path):
    out = _out(tmp_path, GOOD, {"gate.json": GATE, "pex.json": json.dumps({"caps": [1], "runs": {"a": 1},
                                                                          "meta": {}, "pair": {}})})
    problems = check_report(out)
    assert any("Input pin capacitance" in p for p in problems)
    assert any("ngspice runs and CPU-seconds" in p for p in problems)
    assert not any("Method B" in p or "Method A" in p for p in problems)  # empty results: not required


def test_a_table_cell_that_is_not_a_number_fails(tmp_path):
    for bad in ("nan", "NaN", "inf", "-inf"):
        (tmp_path / f"o{bad}").mkdir()
        out = _out(tmp_path / f"o{bad}", GOOD + f"| 2 | {bad} |\n", {"gate.json": GATE})
        (problem,) = check_report(out)
        assert "not a number" in problem and ":8:" in problem


def test_no_report_fails(tmp_path):
    (tmp_path / "results").mkdir()
    assert check_report(tmp_path) == [f"{tmp_path / 'report.md'}: no report"]

"""checks/agreement.py: one pair of one row just past TAU_TOL among rows just inside it, on each side and
for each term; and a garbled or removed agreement.csv, which must fail in one line.

Each row (netlist kind, cell, D edge) holds five taus and five pairs (PAIRS: measured, reference); a pair
misses when |measured - reference| > TAU_TOL.limit(reference) = max(5 % x reference, 0.2 ps), the
brief's tau figure. Rows are built from EdgeAgreement dataclasses, no ngspice.
"""
from __future__ import annotations

import json

import pandas as pd
import pytest

from ensettle import config
from ensettle.checks.agreement import (NUMBER_COLUMNS, PAIRS, TEXT_COLUMNS, AgreementReadError, EdgeAgreement,
                                       agreement_id, agreement_table, misses, read_agreement)
from ensettle.report import agreement_section

EPS = 1e-3  # "just": a thousandth of the limit
TAUS = ("tau_a", "tau_b", "tau_direct", "tau_b_heldout", "tau_a_direct")
# references where each term of TAU_TOL governs: 5 % of 10 ps = 0.5 ps > 0.2 ps; 5 % of 1 ps < 0.2 ps
TERMS = {"rel": 10e-12, "abs": 1e-12}
CELL = "DFFHQNx9_ASAP7_75t_R"  # a name no SHORTFALLS row carries: the report marks a miss " MISS"
ROWS = [("pex", "rise"), ("pex", "fall"), ("cdl", "rise"), ("cdl", "fall")]
PLANTED = ("cdl", "rise")


def test_the_tolerance_terms():
    assert (config.TAU_TOL.rel, config.TAU_TOL.abs) == (0.05, 0.2e-12)
    assert config.TAU_TOL.limit(TERMS["rel"]) == pytest.approx(0.05 * TERMS["rel"])
    assert config.TAU_TOL.limit(TERMS["abs"]) == config.TAU_TOL.abs


def _taus(pair: str, reference: float, side: int, scale: float) -> dict[str, float]:
    """The pair's reference at `reference`, its measured tau `scale` limits away on `side`, every other tau
    half-way between: every other pair then sits about half a limit apart and passes."""
    _, m, r = next(p for p in PAIRS if p[0] == pair)
    measured = reference + side * scale * config.TAU_TOL.limit(reference)
    taus = {t: (reference + measured) / 2 for t in TAUS}
    taus[m], taus[r] = measured, reference
    return taus


def _row(kind: str, d_edge: str, taus: dict[str, float]) -> EdgeAgreement:
    return EdgeAgreement(kind=kind, cell=CELL, d_edge=d_edge, sign="down" if d_edge == "rise" else "up", **taus,
                         b_heldout_d_s=(1e-15,), b_heldout_c2q_s=(60e-12,), a_heldout_dv_v=(1e-5,),
                         a_heldout_settle_s=(50e-12,), runs=3, cpu_s=1.5)


def _table(pair: str, term: str, side: int, planted_scale: float):
    """Four rows at 0.999 limits on `pair`, the PLANTED one at `planted_scale` limits."""
    rows = [_row(k, e, _taus(pair, TERMS[term], side, planted_scale if (k, e) == PLANTED else 1 - EPS))
            for k, e in ROWS]
    return agreement_table(rows)


CASES = [(p[0], term, side) for p in PAIRS for term in TERMS for side in (1, -1)]
IDS = [f"{p}-{t}-{'above' if s > 0 else 'below'}" for p, t, s in CASES]


@pytest.mark.parametrize("pair,term,side", CASES, ids=IDS)
def test_one_pair_just_past_among_rows_just_inside(pair, term, side, tmp_path):
    """The planted row's pair at 1.001 limits (measured above or below its reference) is the one miss of
    twenty pairs in four rows; at 0.999 limits nothing misses. The same through agreement.csv."""
    df = _table(pair, term, side, 1 + EPS)
    planted = df[(df["kind"] == PLANTED[0]) & (df["d_edge"] == PLANTED[1])].iloc[0]
    assert planted[f"{pair}_margin"] == pytest.approx(1 + EPS, rel=1e-9)
    assert planted[f"{pair}_pct"] * side > 0
    want = [agreement_id(CELL, PLANTED[0], PLANTED[1], pair)]
    assert misses(df) == want
    df.to_csv(tmp_path / "agreement.csv", index=False)
    assert misses(read_agreement(tmp_path / "agreement.csv")) == want
    inside = _table(pair, term, side, 1 - EPS)
    assert misses(inside) == [] and inside[f"{pair}_margin"].max() == pytest.approx(1 - EPS, rel=1e-9)


def test_the_report_marks_the_planted_pair_alone(tmp_path):
    """The report's agreement table: the one pair past its limit carries ' MISS' (no SHORTFALLS row names
    this cell), every other pair of the four rows carries no mark."""
    (tmp_path / "results").mkdir()
    _table("a_vs_b", "rel", 1, 1 + EPS).to_csv(tmp_path / "results" / "agreement.csv", index=False)
    (tmp_path / "results" / "agreement.json").write_text(json.dumps([]))
    text = "\n".join(agreement_section(tmp_path))
    lines = [ln.split("|")[1:-1] for ln in text.splitlines() if ln.startswith(("| pex ", "| cdl "))]
    assert [tuple(c.strip() for c in cells[:3]) for cells in lines] == [(k, CELL, e) for k, e in ROWS]
    marked = [(cells[0].strip(), cells[2].strip(), c.strip()) for cells in lines for c in cells
              if "MISS" in c or "SHORTFALLS" in c]
    assert marked == [(*PLANTED, "+5.0% (1.00) MISS")]


# --- a garbled or removed agreement.csv -------------------------------------------------------------
@pytest.fixture
def good_csv(tmp_path):
    path = tmp_path / "agreement.csv"
    _table("a_vs_b", "rel", 1, 1 - EPS).to_csv(path, index=False)
    return path


def test_the_good_file_reads_back(good_csv):
    df = read_agreement(good_csv)
    assert len(df) == 4 and list(df.columns) == list(TEXT_COLUMNS + NUMBER_COLUMNS)


def _raises(path, *says: str) -> None:
    with pytest.raises(AgreementReadError) as exc:
        read_agreement(path)
    message = str(exc.value)
    assert message.startswith(f"{path}: ") and "\n" not in message, message
    assert all(s in message for s in says), message


def _set(path, row: int, column: str, value: str) -> None:
    df = pd.read_csv(path, dtype=str)
    df.loc[row, column] = value
    df.to_csv(path, index=False)


@pytest.mark.parametrize("column", TEXT_COLUMNS + NUMBER_COLUMNS)
def test_a_missing_column_fails(good_csv, column):
    pd.read_csv(good_csv).drop(columns=[column]).to_csv(good_csv, index=False)
    _raises(good_csv, f"no column {column}")


@pytest.mark.parametrize("column", ["tau_a_ps", "a_vs_b_margin", "b_vs_b_heldout_pct", "runs"])
@pytest.mark.parametrize("value", ["abc", "", "nan", "inf", "1.2.3"])
def test_a_value_that_is_not_a_finite_number_fails(good_csv, column, value):
    """The third row (cdl rise, line 4) holds the bad value; the error names the line, the cell and the column."""
    _set(good_csv, 2, column, value)
    _raises(good_csv, f"line 4 ({CELL} cdl rise)", f"{column} {value!r} is not a finite number")


@pytest.mark.parametrize("column", TEXT_COLUMNS)
def test_an_empty_word_fails(good_csv, column):
    _set(good_csv, 0, column, "")
    _raises(good_csv, "line 2", f"{column} is empty")


@pytest.mark.parametrize("text,says", [("", "empty (no header, no rows)"), ("\n", "empty"),
                                       (None, "a header and no rows")], ids=["empty", "blank_line", "header_only"])
def test_an_empty_file_fails(good_csv, text, says):
    good_csv.write_text(good_csv.read_text().splitlines()[0] + "\n" if text is None else text)
    _raises(good_csv, says)


@pytest.mark.parametrize("edit,says", [(lambda ln: ln + ",1", "line 3 has 22 fields, the header 21"),
                                       (lambda ln: ln.rsplit(",", 1)[0], "line 3 has 20 fields, the header 21")],
                         ids=["a_field_too_many", "a_field_too_few"])
def test_a_line_of_the_wrong_length_fails(good_csv, edit, says):
    lines = good_csv.read_text().splitlines()
    lines[2] = edit(lines[2])
    good_csv.write_text("\n".join(lines) + "\n")
    _raises(good_csv, says)


def test_a_removed_file_fails(good_csv):
    good_csv.unlink()
    _raises(good_csv, "no such file")


def test_the_report_fails_on_a_garbled_file(good_csv):
    """The report reads agreement.csv through the same reader: a garbled file stops it with that line."""
    results = good_csv.parent / "results"
    results.mkdir()
    text = good_csv.read_text().replace(f"{CELL},", f"{CELL},,", 1)  # a shifted row: one field more
    (results / "agreement.csv").write_text(text)
    (results / "agreement.json").write_text("[]")
    with pytest.raises(AgreementReadError, match="agreement.csv: line 2 has 22 fields, the header 21$"):
        agreement_section(good_csv.parent)

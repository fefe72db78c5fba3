"""shortfalls.read_shortfalls and Shortfall.measured_value on well-formed and malformed tables built in
tmp_path (SHORTFALLS.md itself is never edited).

SHORTFALLS.md is the one list of figures not met; the tests that compare a row with today's measurement
find it by id. A row the reader drops is a figure nobody compares, so every malformed row raises with
its file, line and id (the reader dropped an empty id, a separator-like id and a row without its
leading pipe silently before). measured_value turns the measured column into SI: a number it cannot
read, or reads in the wrong unit, raises (it read '28 min' as 28 and '1e-12' as 1 before).
"""
from __future__ import annotations

import pytest

from ensettle.shortfalls import COLUMNS, ROOT, Shortfall, read_shortfalls

HEAD = "| id | figure | limit | measured | run | reason |\n|---|---|---|---|---|---|\n"
ROWS = ("| agree-a-pex-rise-a_vs_b | tau A vs B | 5 % or 0.2 ps | 5.7% | main job, 3954736 | different loops |\n"
        "| refine-pex_po5-x | worst midpoint error | 1 ps | 8.42 ps | CI session | a jump |\n"
        "| cost-x | CPU-s | 2000 | 4008 (pex), 1575 (cdl) | main job | slow |\n")


def _read(tmp_path, text: str) -> dict[str, Shortfall]:
    path = tmp_path / "SHORTFALLS.md"
    path.write_text(text)
    return read_shortfalls(path)


def test_a_well_formed_table_is_read_whole(tmp_path):
    rows = _read(tmp_path, "# Figures not yet met\n\nSome prose.\n\n" + HEAD + ROWS + "\nMore prose.\n")
    assert list(rows) == ["agree-a-pex-rise-a_vs_b", "refine-pex_po5-x", "cost-x"]
    assert rows["cost-x"] == Shortfall("cost-x", "CPU-s", "2000", "4008 (pex), 1575 (cdl)", "main job", "slow")


def test_an_indented_row_is_read_not_dropped(tmp_path):
    rows = _read(tmp_path, HEAD + ROWS + "  | indented-x | f | 1 | 2 | run | r |\n")
    assert rows["indented-x"].measured == "2"


def test_the_projects_own_list_reads(tmp_path):
    """The committed SHORTFALLS.md passes the reader it is read with, one row per table line."""
    text = (ROOT / "SHORTFALLS.md").read_text()
    lines = [ln for ln in text.splitlines() if ln.strip().startswith("|")]
    assert len(read_shortfalls()) == len(lines) - 2  # the header and its separator


GOOD = "| good-x | f | 1 | 2 | run | r |\n"

MALFORMED = {  # name: (the bad line, what the error says)
    "a_pipe_too_many": ("| bad-x | f | 1 | 2 | run | r | extra |", "row 'bad-x' has 7 columns, not 6"),
    "a_pipe_in_the_reason": ("| bad-x | f | 1 | 2 | run | a | b |", "row 'bad-x' has 7 columns, not 6"),
    "a_pipe_too_few": ("| bad-x | f | 1 2 | run | r |", "row 'bad-x' has 5 columns, not 6"),
    "an_empty_id": ("|  | f | 1 | 2 | run | r |", "row '' has an empty id"),
    "a_separator_like_id": ("| --- | f | 1 | 2 | run | r |", "row '---' has an id that is not one word"),
    "the_id_pipe_moved_right": ("| bad-x f | 1 | 2 | run | r | s |", "row 'bad-x f' has an id that is not one word"),
    "a_pipe_moved_leaving_an_empty_column": ("| bad-x | f 1 | | 2 | run | r |",
                                             "row 'bad-x' has an empty limit column"),
    "an_empty_measured": ("| bad-x | f | 1 |  | run | r |", "row 'bad-x' has an empty measured column"),
    "no_leading_pipe": ("bad-x | f | 1 | 2 | run | r |", "a table row without its leading pipe: 'bad-x | f"),
}


@pytest.mark.parametrize("position", ["first", "last"])
@pytest.mark.parametrize("name", sorted(MALFORMED))
def test_a_malformed_row_raises_naming_it(tmp_path, name, position):
    """One malformed row among good ones, first or last: ValueError with the file, its line and the row."""
    bad, says = MALFORMED[name]
    body = bad + "\n" + ROWS if position == "first" else ROWS + bad + "\n"
    line = 3 if position == "first" else 6
    with pytest.raises(ValueError) as exc:
        _read(tmp_path, HEAD + body)
    message = str(exc.value)
    assert message.startswith(f"{tmp_path / 'SHORTFALLS.md'}:{line}: ") and says in message, message
    assert "\n" not in message


def test_a_duplicated_id_raises_naming_it(tmp_path):
    with pytest.raises(ValueError, match=r"SHORTFALLS.md:7: row 'good-x' listed twice$"):
        _read(tmp_path, HEAD + GOOD + ROWS + GOOD)


@pytest.mark.parametrize("text,line", [
    (GOOD + HEAD + ROWS, 1),  # a row above the header
    (HEAD + ROWS + "\n" + GOOD, 7),  # a row after the table ended (a blank line), not read as part of it
    (HEAD.replace(" reason |", "") + ROWS, 1),  # a header with a column missing is itself the first stray row
], ids=["before_the_header", "after_the_table", "garbled_header"])
def test_a_row_outside_the_table_raises(tmp_path, text, line):
    with pytest.raises(ValueError, match=rf"SHORTFALLS.md:{line}: row '[a-z-]+' is not in the table"):
        _read(tmp_path, text)


@pytest.mark.parametrize("text", ["", "# Figures not yet met\n\nNothing here.\n"], ids=["empty", "no_table"])
def test_a_file_without_the_table_raises(tmp_path, text):
    """A removed table is not an empty list of shortfalls."""
    with pytest.raises(ValueError, match="no table header"):
        _read(tmp_path, text)


def test_columns_are_the_documented_ones():
    assert COLUMNS == ("id", "figure", "limit", "measured", "run", "reason")


def _row(measured: str) -> Shortfall:
    return Shortfall("x-id", "f", "l", measured, "run", "reason")


@pytest.mark.parametrize("measured,value", [
    ("5.7%", 0.057), ("5.0 %", 0.05), ("+0.5%", 0.005), ("-9.6% (fall)", -0.096),
    ("8.42 ps", 8.42e-12), ("-1.77 ps", -1.77e-12), (".5ps", 0.5e-12), ("12.36 ps (predicted 1 ps)", 12.36e-12),
    ("4008 (pex), 1575 (cdl)", 4008.0), ("1e-12", 1e-12), ("2.5E3; at ae5a7e3", 2500.0), ("7", 7.0),
])
def test_measured_value_in_si(measured, value):
    """The first number, a percentage as a fraction, ps as seconds, a plain number as it stands."""
    assert _row(measured).measured_value() == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("measured,says", [
    ("not run", "no number in 'not run'"), ("no fit", "no number"), ("", "no number"), ("- 5%", "no number"),
    ("1.2.3 ps", "no number"), ("ps 5", "no number"),
    ("28 min 34 s", "unit 'min'"), ("12 fF", "unit 'fF'"), ("3 s", "unit 's'"), ("5.0%%", "unit '%%'"),
    ("8.42 psx", "unit 'psx'"),
])
def test_measured_value_of_garbled_text_raises(measured, says):
    """Text that starts with no number, or a number in a unit other than %, ps or none, raises naming
    the row: never a number read in the wrong unit."""
    with pytest.raises(ValueError, match="^shortfall x-id: ") as exc:
        _row(measured).measured_value()
    assert says in str(exc.value)

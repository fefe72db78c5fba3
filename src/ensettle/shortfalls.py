"""SHORTFALLS.md: the one list of figures not yet met and of what the gate left out, each with its
measured value and the run that measured it.

Rows are `| id | figure | limit | measured | run | reason |`. A figure of the study (two methods'
agreement, a cost) stands here while it is not met, with today's measured value; an accuracy gate of a
written entry never does: a written entry passes, or its unit is left out of the library and stands
here by name (`out-<library>-<cell>-<unit>`, gate.shortfall_id) with its measured error. The tests
compare each row that this session measures with its measurement, and fail on a listed figure that
is met now (its row must go).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


COLUMNS = ("id", "figure", "limit", "measured", "run", "reason")
_ID = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")  # one word: a pipe in the wrong place leaves a space or nothing
_NUMBER = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\d.])\s*([A-Za-z%]*)")
_SCALE = {"%": 1e-2, "ps": 1e-12, "": 1.0}  # the measured column's units, to SI (a percentage as a fraction)


@dataclass(frozen=True)
class Shortfall:
    id: str
    figure: str
    limit: str
    measured: str
    run: str  # the run that measured it: command, commit, date
    reason: str

    def measured_value(self) -> float:
        """The first number of the measured column, in SI: `5.7%` is 0.057, `8.42 ps` is 8.42e-12, `4008
        (pex)` is 4008. Text without a leading number, or a number with another unit (`28 min`), raises."""
        m = _NUMBER.match(self.measured)
        if not m:
            raise ValueError(f"shortfall {self.id}: no number in {self.measured!r}")
        scale = _SCALE.get(m.group(2))
        if scale is None:
            raise ValueError(f"shortfall {self.id}: unit {m.group(2)!r} of {self.measured[:40]!r} is not "
                             f"one of %, ps or none")
        return float(m.group(1)) * scale


def _row_problem(cells: list[str]) -> str:
    """Why a table row is not a SHORTFALLS row, or ""."""
    if len(cells) != len(COLUMNS):
        return f"has {len(cells)} columns, not {len(COLUMNS)} ({', '.join(COLUMNS)})"
    if not _ID.fullmatch(cells[0]):
        return "has an empty id" if not cells[0] else "has an id that is not one word"
    empty = [c for c, v in zip(COLUMNS, cells) if not v]
    return f"has an empty {', '.join(empty)} column" if empty else ""


def read_shortfalls(path: Path = ROOT / "SHORTFALLS.md") -> dict[str, Shortfall]:
    """Every row of the table, by id. A malformed row (a column too many or too few, an empty column, an
    id that is not one word, a row outside the table or without its leading pipe), an id listed twice or
    a file without the table's header raises ValueError naming the line and the row: no row is ever
    dropped."""
    rows: dict[str, Shortfall] = {}
    in_table = seen_header = False
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text.startswith("|"):
            if in_table and "|" in text:
                raise ValueError(f"{path}:{n}: a table row without its leading pipe: {text[:80]!r}")
            in_table = False  # a blank line or plain text ends the table
            continue
        cells = [c.strip() for c in text.strip("|").split("|")]
        if tuple(cells) == COLUMNS:
            in_table = seen_header = True
            continue
        if cells and all(c and set(c) <= set("-: ") for c in cells):
            continue  # the header's separator
        where = f"{path}:{n}: row {cells[0]!r}"
        if not in_table:
            raise ValueError(f"{where} is not in the table (under its header | {' | '.join(COLUMNS)} |)")
        problem = _row_problem(cells)
        if problem:
            raise ValueError(f"{where} {problem}: {text[:80]!r}")
        if cells[0] in rows:
            raise ValueError(f"{where} listed twice")
        rows[cells[0]] = Shortfall(*cells)
    if not seen_header:
        raise ValueError(f"{path}: no table header | {' | '.join(COLUMNS)} |")
    return rows

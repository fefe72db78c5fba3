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


@dataclass(frozen=True)
class Shortfall:
    id: str
    figure: str
    limit: str
    measured: str
    run: str  # the run that measured it: command, commit, date
    reason: str

    def measured_value(self) -> float:
        """The first number of the measured column (a percentage is returned as a fraction)."""
        m = re.match(r"\s*([-+]?[0-9.]+)\s*(%|ps)?", self.measured)
        if not m:
            raise ValueError(f"shortfall {self.id}: no number in {self.measured!r}")
        value = float(m.group(1))
        return value / 100 if m.group(2) == "%" else value * 1e-12 if m.group(2) == "ps" else value


def read_shortfalls(path: Path = ROOT / "SHORTFALLS.md") -> dict[str, Shortfall]:
    rows: dict[str, Shortfall] = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] in ("id",) or set(cells[0]) <= set("-: "):
            continue
        if len(cells) != 6:
            raise ValueError(f"{path}: row {cells[0]!r} has {len(cells)} columns, not 6 "
                             f"(id, figure, limit, measured, run, reason)")
        if cells[0] in rows:
            raise ValueError(f"{path}: row {cells[0]!r} listed twice")
        rows[cells[0]] = Shortfall(*cells)
    return rows

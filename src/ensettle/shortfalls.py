"""SHORTFALLS.md: the one list of figures not yet met, each with its measured value.

Rows are `| id | figure | limit | measured | reason |`. Tests accept a miss only when its id is listed
and the listed measured value matches today's measurement; a listed figure that is met fails too
(its row must go).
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
        if len(cells) != 5 or cells[0] in ("id",) or set(cells[0]) <= set("-: "):
            continue
        rows[cells[0]] = Shortfall(*cells)
    return rows


def verify_id(library_key: str, cell: str, arc: str, entry: str, point: str) -> str:
    """The id of a verify miss: library key (e.g. pex_po5), cell (without the library suffix),
    timing type, entry and point."""
    ttype = arc.split()[-1]
    pt = re.sub(r"[a-z_|]+=", "", point).replace(" ", "/")
    return f"verify-{library_key}-{cell.split('_')[0]}-{ttype}-{entry}-{pt}"

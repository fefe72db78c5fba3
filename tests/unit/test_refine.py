"""Index refinement of a constraint table (procedures/constraint.refine_columns), on synthetic tables
(no ngspice): where setup jumps between two CLK columns, as the outermost pushout crossing does when it
moves from the steep part of the curve to its shoulder, columns are added until every interval is
straight to REFINE_TOL_S, worst first, within REFINE_MAX_COLUMNS; a straight table gets none.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pytest

from ensettle import config
from ensettle.checks.interp import lookup
from ensettle.liberty.model import CONSTRAINT_VARS, Table
from ensettle.procedures import constraint
from ensettle.procedures.constraint import REFINE_TOL_S, refine_columns

PS = 1e-12
GRID = config.CONSTRAINT_SLEW_GRID_S  # 5 ... 320 ps


@dataclass
class Curve:
    values: dict[str, float]
    guesses: dict

    def value_s(self, name: str) -> float:
        return self.values[name]


def _run(fn, clk_slews=GRID, d_slews=GRID):
    """refine_columns on a table whose value at (d, clk) per pushout setting is fn(name, d, clk)."""
    values = {n: {(d, c): fn(n, d, c) for d in d_slews for c in clk_slews} for n in config.PUSHOUT_SETTINGS}
    asked = []

    def measure(d, c, guesses):
        asked.append((d, c))
        return Curve({n: fn(n, d, c) for n in config.PUSHOUT_SETTINGS}, guesses)

    record: list[dict] = []
    curves = refine_columns(measure, d_slews, clk_slews, values, record)
    return values, asked, record, curves


def _cols(values) -> list[float]:
    return sorted({c for (_, c) in values["po10"]})


def _table(values, name, d_slews=GRID):
    cols = _cols(values)
    return np.array([[values[name][(d, c)] for c in cols] for d in d_slews]), cols


def test_a_straight_table_gets_no_column():
    values, asked, record, curves = _run(lambda n, d, c: 0.2 * d - 0.05 * c + 3 * PS)
    assert asked == [] and curves == []
    assert [r["curved"] for r in record] == [False] * (len(GRID) - 2)


def _jump(n, d, c):
    """po5 jumps by 6 ps at CLK 130 ps (the shoulder); po10 is straight."""
    if n == "po5":
        return (-10 * PS if c < 130 * PS else -4 * PS) + 0.01 * d
    return -12 * PS + 0.01 * d


def test_a_jump_between_two_columns_is_bracketed_worst_first_within_the_count():
    values, asked, record, curves = _run(_jump)
    added = [r["added_s"] for r in record if r["examined"] == "interval" and r["added_s"] is not None]
    # 80-160 first (4 ps off the line at its column 160), 160-320 next (same deviation, later), then
    # into the jump from both sides of 120 ps (equal deviations: the lower interval first), until the count
    assert added == pytest.approx([120 * PS, 240 * PS, 100 * PS, 140 * PS])
    assert len(added) == constraint.REFINE_MAX_COLUMNS
    assert [c for (_, c) in asked] == pytest.approx([c for c in added for _ in GRID])  # a whole column each
    assert len(curves) == len(asked) == len(GRID) * len(added)
    stopped = [r for r in record if r.get("stopped")]
    assert stopped and all(r["added_s"] is None for r in stopped)
    # every D slew of a new column holds both settings' values, the guesses on the line between its ends
    assert all(set(c.guesses) == set(config.PUSHOUT_SETTINGS) for c in curves)
    # STA's interpolation at an unseen CLK slew inside the jump's old interval: off by 2.9 ps on the
    # kit's index, within the gate after
    po5, cols = _table(values, "po5")
    d, x = 56.57 * PS, 113.1 * PS
    truth = _jump("po5", d, x)
    before = Table(CONSTRAINT_VARS, GRID, GRID, [[_jump("po5", dd, c) for c in GRID] for dd in GRID])
    after = Table(CONSTRAINT_VARS, GRID, tuple(cols), po5)
    assert abs(lookup(before, d, x) - truth) > config.CONSTRAINT_TOL.abs
    assert abs(lookup(after, d, x) - truth) <= REFINE_TOL_S


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_the_worse_interval_gets_the_one_column_in_either_order(monkeypatch, order):
    """Two bends of unequal size, one allowed column: it goes beside the larger bend, whichever comes
    first along the CLK index."""
    monkeypatch.setattr(constraint, "REFINE_MAX_COLUMNS", 1)
    big, small = (GRID[2], GRID[5]) if order == "worse first" else (GRID[5], GRID[2])

    def bent(n, d, c):
        return (3 * PS if c == big else 0.0) + (1.5 * PS if c == small else 0.0)

    values, asked, record, _ = _run(bent)
    (added,) = {c for _, c in asked}
    neighbours = {GRID[i]: (GRID[i - 1], GRID[i + 1]) for i in range(1, len(GRID) - 1)}
    lo, hi = neighbours[big]
    assert added in (0.5 * (lo + big), 0.5 * (big + hi)), (order, added)

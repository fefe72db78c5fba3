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
    (stop,) = record
    assert stop["stopped"] == "every interval within REFINE_TOL_S" and stop["columns_added"] == 0


def _jump(n, d, c):
    """po5 jumps by 6 ps at CLK 130 ps (the shoulder); po10 is straight."""
    if n == "po5":
        return (-10 * PS if c < 130 * PS else -4 * PS) + 0.01 * d
    return -12 * PS + 0.01 * d


def test_a_jump_between_two_columns_is_cut_first_and_bracketed_within_the_count():
    values, asked, record, curves = _run(_jump)
    added = [r["added_s"] for r in record if "added_s" in r]
    assert added[0] == pytest.approx(120 * PS)  # the interval that holds the jump, before any other
    assert len(added) == constraint.REFINE_MAX_COLUMNS and "count" in record[-1]["stopped"]
    assert [c for (_, c) in asked] == pytest.approx([c for c in added for _ in GRID])  # a whole column each
    assert len(curves) == len(asked) == len(GRID) * len(added)
    # every D slew of a new column holds both settings' values, the guesses on the line between its ends
    assert all(set(c.guesses) == set(config.PUSHOUT_SETTINGS) for c in curves)
    cols = _cols(values)
    below = max(c for c in cols if c < 130 * PS)
    above = min(c for c in cols if c >= 130 * PS)
    assert above - below <= 5.001 * PS, (below, above)  # the jump is bracketed to 5 ps
    # each cut's prediction and what its midpoint then showed are recorded
    assert all(r["predicted_s"] > REFINE_TOL_S and r["measured_s"] >= 0 for r in record if "added_s" in r)
    # STA's interpolation at an unseen point inside the jump's old interval: off by 2.5 ps on the
    # kit's index, within the gate after
    po5, cols = _table(values, "po5")
    d, x = 56.57 * PS, 113.1 * PS
    truth = _jump("po5", d, x)
    before = Table(CONSTRAINT_VARS, GRID, GRID, [[_jump("po5", dd, c) for c in GRID] for dd in GRID])
    after = Table(CONSTRAINT_VARS, GRID, tuple(cols), po5)
    assert abs(lookup(before, d, x) - truth) > config.CONSTRAINT_TOL.abs
    assert abs(lookup(after, d, x) - truth) <= REFINE_TOL_S


def test_the_predicted_error_of_a_step_and_of_a_bend():
    """A step of 6 ps inside an interval predicts 3 ps there (half the step); a parabola's prediction
    equals its true midpoint error on every interval with a column on each side."""
    from ensettle.procedures.constraint import series_midpoint_errors

    cols = [c / PS for c in GRID]
    step = series_midpoint_errors(cols, [0.0 if c < 130 else 6.0 for c in cols])
    assert step[4] == pytest.approx(3.0) and max(step) == step[4]
    para = series_midpoint_errors(cols, [1e-4 * c * c for c in cols])
    for j in range(1, len(cols) - 2):
        h = cols[j + 1] - cols[j]
        assert para[j] == pytest.approx(1e-4 * h * h / 4, rel=1e-9), j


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

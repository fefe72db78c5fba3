"""The shipped-median gate (checks/compare.py) at its edges, on one (cell, kind) among several, with its
median and worst in both orders, and fed a garbled or removed shipped library.

The gate: per flop and netlist kind, the median |relative error| of clock-to-Q (cell_rise and cell_fall
of the CLK -> QN edge arc) against the kit's shipped tables must be <= config.SHIPPED_MEDIAN_REL
(10 % extracted, 25 % plain: the brief's figures). Cases are unit tests on constructed comparison rows
and, where the reading of the kit's library is the subject, on a small synthetic "kit" library written
into tmp_path. No ngspice.
"""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from ensettle import config, gate
from ensettle.checks.compare import ShippedCompareError, clk_to_q_figure, clk_to_q_figures, compare_with_shipped
from ensettle.checks.verify import COLUMNS as VERIFY_COLUMNS
from ensettle.kit import Kit, KitError, find_kit, read_liberty_header
from ensettle.liberty.model import DELAY_VARS, Cell, FlipFlop, Library, Pin, Table, TimingArc
from ensettle.liberty.read import LibertyReadError
from ensettle.liberty.write import write_library

EPS = 1e-3  # "just": a thousandth of the limit
DFF, DFFL = "DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R"
KINDS = sorted(config.SHIPPED_MEDIAN_REL)


def _rows(kind: str, cell: str, rel_errors, gated: bool = True) -> list[dict]:
    return [{"kind": kind, "cell": cell, "gated": gated, "rel_error": e} for e in rel_errors]


def _df(*row_lists) -> pd.DataFrame:
    return pd.DataFrame([r for rows in row_lists for r in rows])


def _around(median: float, sign: int) -> list[float]:
    """Five unequal errors of one sign whose median of magnitudes is `median` (two below, two above)."""
    return [sign * median * f for f in (3.0, 0.2, 1.0, 1.5, 0.5)]


def test_the_limits_are_the_briefs():
    assert config.SHIPPED_MEDIAN_REL == {"pex": 0.10, "cdl": 0.25}


@pytest.mark.parametrize("sign", [1, -1], ids=["ours_above", "ours_below"])
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("scale,ok", [(1 + EPS, False), (1 - EPS, True)], ids=["just_past", "just_inside"])
def test_median_just_past_fails_and_just_inside_passes(kind, sign, scale, ok):
    """Our clock-to-Q above the kit's (positive errors) or below it (negative): the median of |error| at
    1.001 x the kind's limit fails, at 0.999 x passes, whatever the worst point (3 x the median) does."""
    lim = config.SHIPPED_MEDIAN_REL[kind]
    fig = clk_to_q_figure(_df(_rows(kind, DFF, _around(lim * scale, sign))), kind, DFF)
    assert fig.median_abs_rel == pytest.approx(lim * scale, rel=1e-12)
    assert fig.worst_abs_rel == pytest.approx(3 * lim * scale, rel=1e-12)
    assert (fig.points, fig.limit, fig.passes) == (5, lim, ok)


PAIRS = [(k, c) for k in KINDS for c in (DFF, DFFL)]


@pytest.mark.parametrize("sign", [1, -1], ids=["ours_above", "ours_below"])
@pytest.mark.parametrize("planted", PAIRS, ids=[f"{k}-{c.split('_')[0]}" for k, c in PAIRS])
def test_one_cell_and_kind_past_among_passing_ones(planted, sign):
    """Four (kind, cell) pairs, three at 0.999 x their limit and one at 1.001 x: that one alone fails.
    Ungated rows (setup, transitions) 10 x past the limit change nothing."""
    rows = []
    for kind, cell in PAIRS:
        lim = config.SHIPPED_MEDIAN_REL[kind]
        rows.append(_rows(kind, cell, _around(lim * (1 + EPS if (kind, cell) == planted else 1 - EPS), sign)))
        rows.append(_rows(kind, cell, [10 * lim, -10 * lim], gated=False))
    figs = clk_to_q_figures(_df(*rows))
    assert [(f.kind, f.cell) for f in figs] == sorted(PAIRS)
    assert [(f.kind, f.cell) for f in figs if not f.passes] == [planted]
    assert all(f.points == 5 for f in figs)


@pytest.mark.parametrize("errors,median,worst", [
    ([0.01, 0.02, 0.09], 0.02, 0.09),  # odd count
    ([0.01, 0.02, 0.04, 0.09], 0.03, 0.09),  # even count: the mean of the two middle values
    ([-0.09, 0.01, -0.02], 0.02, 0.09),  # the largest error negative
    ([0.05, -0.01, 0.03, -0.20, 0.02, 0.04], 0.035, 0.20),
], ids=["odd", "even", "negative_worst", "mixed_signs_even"])
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_median_and_worst_on_unequal_errors_in_both_orders(errors, median, worst, order):
    """The median is the middle |error| (mean of the two middle ones for an even count), not the mean,
    the least or the largest; the worst is the largest |error| (a negative one counts by its size)."""
    errs = errors if order == "given" else errors[::-1]
    fig = clk_to_q_figure(_df(_rows("pex", DFF, errs)), "pex", DFF)
    assert fig.median_abs_rel == pytest.approx(median, rel=1e-12)
    assert fig.worst_abs_rel == pytest.approx(worst, rel=1e-12)


@pytest.mark.parametrize("where", [0, 2, 4])
def test_nan_in_the_median_fails(where):
    """One point whose error is NaN (a shipped value of 0, a value that is not one) among four well inside
    the limit: the median and the worst are NaN and the figure fails; pandas' default skipped the NaN
    and passed the other four. The gate then leaves the cell out and names the NaN as a problem."""
    errs = [0.01, 0.02, 0.02, 0.03]
    errs.insert(where, float("nan"))
    fig = clk_to_q_figure(_df(_rows("pex", DFF, errs)), "pex", DFF)
    assert np.isnan(fig.median_abs_rel) and np.isnan(fig.worst_abs_rel) and fig.points == 5
    assert fig.passes is False
    result = gate.decide("pex_po10", pd.DataFrame(columns=list(VERIFY_COLUMNS)), [fig])
    assert [(lo.cell, lo.unit) for lo in result.left_out] == [(DFF, gate.CELL)]
    assert result.problems == [f"pex_po10 {DFF}: the clock-to-Q median against the kit's tables is not a number"]


def test_no_gated_point_is_an_error():
    """A (cell, kind) with only ungated rows has no figure: an error naming it, never a pass."""
    with pytest.raises(ValueError, match=f"no clock-to-Q points to compare for {DFF} on cdl"):
        clk_to_q_figure(_df(_rows("cdl", DFF, [0.01], gated=False)), "cdl", DFF)


# --- through compare_with_shipped, against a synthetic kit library in tmp_path ----------------------
SLEWS, LOADS = config.DELAY_SLEW_GRID_S[1:6:2], config.DELAY_LOAD_GRID_F[1:6:2]  # 3x3 of the kit's index
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _flop_library(kind: str, header, values: dict[str, np.ndarray], name: str) -> Library:
    arc = TimingArc("CLK", "rising_edge", "non_unate",
                    {t: Table(DELAY_VARS, SLEWS, LOADS, v) for t, v in values.items()})
    pins = [Pin("QN", "output", function="IQN", timings=[arc]), Pin("CLK", "input", capacitance_f=0.5e-15, clock=True),
            Pin("D", "input", capacitance_f=0.6e-15)]
    cell = Cell(DFF, 0.29, pins, ff=FlipFlop("IQN", "IQNN", "CLK", "!D"))
    return Library(name, header, kind, "po10", "TT", [cell])


@pytest.fixture(scope="module")
def header():
    return read_liberty_header(find_kit().shipped_liberty(config.TT.liberty_seq))


def _kit_values() -> dict[str, np.ndarray]:
    """Unequal shipped values: 15-60 ps growing with slew and load, each table offset."""
    base = 15e-12 + np.add.outer(np.array(SLEWS) * 0.1, np.array(LOADS) * 1e3)
    return {t: base + i * 2e-12 for i, t in enumerate(TABLES)}


@pytest.fixture
def kit(tmp_path, header) -> Kit:
    """A kit whose shipped SEQ library (at config.TT.liberty_seq under FLOW_HOME) is the synthetic one."""
    path = tmp_path / config.TT.liberty_seq
    path.parent.mkdir(parents=True)
    write_library(_flop_library("pex", header, _kit_values(), "kit_seq"), path)
    return Kit("asap7", tmp_path, tmp_path)


def _ours(kind: str, header, factor_of=lambda table: 1.0) -> Library:
    return _flop_library(kind, header, {t: v * factor_of(t) for t, v in _kit_values().items()}, "ours")


@pytest.mark.parametrize("sign", [1, -1], ids=["ours_above", "ours_below"])
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("scale,ok", [(1 + EPS, False), (1 - EPS, True)], ids=["just_past", "just_inside"])
def test_compare_edges_against_a_kit_library(kit, header, kind, sign, scale, ok):
    """Our clock-to-Q (1 +/- s x limit) x the kit's at all 18 gated points, s = 1.001 or 0.999: the error is
    relative to the kit's value (relative to ours, 'above' would pass just past and 'below' fail just
    inside). The transitions, 5 x off, are compared too but not gated."""
    lim = config.SHIPPED_MEDIAN_REL[kind]
    ours = _ours(kind, header, lambda t: 1 + sign * lim * scale if t.startswith("cell_") else 5.0)
    df = compare_with_shipped(ours, kit)
    assert len(df) == 36 and int(df["gated"].sum()) == 18
    assert set(df.loc[df["gated"], "table"]) == {"cell_rise", "cell_fall"}
    (fig,) = clk_to_q_figures(df)
    assert (fig.kind, fig.cell, fig.points, fig.passes) == (kind, DFF, 18, ok)
    assert fig.median_abs_rel == pytest.approx(lim * scale, rel=1e-9)


def test_a_zero_in_the_kit_table_fails_the_figure(kit, header, tmp_path):
    """A shipped clock-to-Q of 0 gives that point no relative error (NaN): the figure fails, the 17 good
    points do not carry it."""
    path = tmp_path / config.TT.liberty_seq
    text = path.read_text()
    first = f"{_kit_values()['cell_rise'][0, 0] * 1e12:.6g}"
    assert text.count(f'"{first}, ') == 1
    path.write_text(text.replace(f'"{first}, ', '"0, ', 1))
    (fig,) = clk_to_q_figures(compare_with_shipped(_ours("pex", header), kit))
    assert fig.points == 18 and np.isnan(fig.median_abs_rel) and not fig.passes


def _cell_rise_span(text: str) -> tuple[int, int]:
    start = text.index("cell_rise (")
    return start, text.index("}", start) + 1


def _missing_row(text: str) -> str:
    start, end = _cell_rise_span(text)
    block = text[start:end]
    first_row = block[block.index('"', block.index("values")):]
    first_row = first_row[:first_row.index("\n") + 1]
    return text[:start] + block.replace(first_row, "", 1) + text[end:]


def _bad_number(text: str) -> str:
    start, end = _cell_rise_span(text)
    block = text[start:end]
    i = block.index('"', block.index("values")) + 1
    return text[:start] + block[:i] + "1.2x3" + block[block.index(",", i):] + text[end:]


def _no_cell_fall(text: str) -> str:
    start = text.index("cell_fall (")
    return text[:start] + text[text.index("}", start) + 1:]


def _moved_index(text: str) -> str:
    """cell_fall's own index_2 (the writer puts each table's index in it, as the kit's files do) with its
    middle load moved by 1 %: the kit's table no longer holds our point."""
    start = text.index("cell_fall (")
    i2 = text.index("index_2", start)
    row = text[i2:text.index(");", i2)]
    middle = f"{LOADS[1] * 1e15:.6g}"
    assert row.count(middle) == 1
    moved = row.replace(middle, f"{LOADS[1] * 1.01e15:.6g}")
    return text[:i2] + moved + text[i2 + len(row):]


GARBLED = {
    "truncated_in_the_cell": (lambda t: t[:t.index("cell_fall (")], LibertyReadError, "is not closed"),
    "truncated_in_the_header": (lambda t: t[:t.index("nom_voltage")], LibertyReadError, "no cell group"),
    "a_missing_value_row": (_missing_row, LibertyReadError, r"values \(2, 3\) do not match indices \(3, 3\)"),
    "an_unparseable_number": (_bad_number, LibertyReadError, "could not convert string to float: '1.2x3'"),
    "a_nan_value": (lambda t: _bad_number(t).replace("1.2x3", "nan"), LibertyReadError, "not finite"),
    "a_removed_gated_table": (_no_cell_fall, ShippedCompareError,
                              "rising_edge cell_fall: no such table in the kit's library"),
    "a_gated_point_missing": (_moved_index, ShippedCompareError,
                              "cell_fall: the kit's table has no point at index_1"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_a_garbled_kit_library_fails_with_one_line(kit, header, tmp_path, name):
    """The kit's library truncated, a values row gone, a number that is not one, a gated table removed,
    or its index no longer holding our point: compare raises one line naming what is wrong, never a
    median over the points that are left (18 before, 9 after a table is gone)."""
    edit, error, match = GARBLED[name]
    path = tmp_path / config.TT.liberty_seq
    path.write_text(edit(path.read_text()))
    with pytest.raises(error, match=match) as exc:
        compare_with_shipped(_ours("pex", header), kit)
    assert "\n" not in str(exc.value)


def test_a_removed_kit_library_fails(kit, header, tmp_path):
    (tmp_path / config.TT.liberty_seq).unlink()
    with pytest.raises(KitError, match="shipped Liberty missing") as exc:
        compare_with_shipped(_ours("pex", header), kit)
    assert "\n" not in str(exc.value)

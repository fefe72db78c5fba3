"""Our tables against the kit's shipped tables at the same points (read only to compare).

Our grid points are index values of the shipped templates, so no interpolation is involved: each
point is looked up exactly. The gated figure is the median relative error of clock-to-Q
(cell_rise and cell_fall of each flop's CLK -> output edge arc, cells/) per flop and netlist kind,
against the kind's limit (config.SHIPPED_MEDIAN_REL); every other entry type is reported alongside,
ungated.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import config
from ..cells import FLOPS, describe
from ..kit import Kit
from ..liberty.model import Library
from ..liberty.read import read_cells, read_library

GATED_TABLES = ("cell_rise", "cell_fall")


def _gated(cell: str, pin: str, timing_type: str, table: str) -> bool:
    desc = FLOPS.get(cell)
    return (desc is not None and pin == desc.out and timing_type == desc.delay_timing_type
            and table in GATED_TABLES)


def shipped_library(kit: Kit, cell: str, corner: config.Corner = config.TT) -> Library:
    # the kit ships sequential cells in its SEQ library, inverters and buffers in INVBUF
    rel = corner.liberty_inv if describe(cell).kind == "comb" else corner.liberty_seq
    return read_cells(kit.shipped_liberty(rel), [cell])


def _arcs(lib: Library):
    for cell in lib.cells:
        for pin in cell.pins:
            for arc in pin.timings:
                yield cell.name, pin.name, arc


def _lookup(table, x1: float, x2: float) -> float | None:
    i = np.nonzero(np.isclose(table.index_1, x1, rtol=1e-6, atol=0.0))[0]
    j = np.nonzero(np.isclose(table.index_2, x2, rtol=1e-6, atol=0.0))[0]
    if len(i) == 0 or len(j) == 0:
        return None
    return float(table.values[i[0], j[0]])


class ShippedCompareError(ValueError):
    """The kit's library lacks a gated clock-to-Q table or point that ours holds."""


def compare_with_shipped(ours: Library, kit: Kit, corner: config.Corner = config.TT) -> pd.DataFrame:
    """One row per table point that both libraries hold. Every gated (clock-to-Q) point of ours must be
    in the kit's table (our grid is its index): one that is not raises ShippedCompareError, never a
    median over fewer points. A shipped library that cannot be read raises LibertyReadError."""
    rows = []
    shipped = {}
    for cell in ours.cells:
        shipped[cell.name] = shipped_library(kit, cell.name, corner)
    for cell_name, pin, arc in _arcs(ours):
        ref_arcs = [a for c, p, a in _arcs(shipped[cell_name])
                    if p == pin and a.related_pin == arc.related_pin and a.timing_type == arc.timing_type]
        for name, table in arc.tables.items():
            gated = _gated(cell_name, pin, arc.timing_type, name)
            where = f"{shipped[cell_name].name}: {cell_name} {arc.related_pin}->{pin} {arc.timing_type} {name}"
            ref = ref_arcs[0].tables.get(name) if ref_arcs else None
            if ref is None:
                if gated:
                    raise ShippedCompareError(f"{where}: no such table in the kit's library to compare clock-to-Q with")
                continue
            for a, x1 in enumerate(table.index_1):
                for b, x2 in enumerate(table.index_2):
                    theirs = _lookup(ref, x1, x2)
                    if theirs is None:
                        if gated:
                            raise ShippedCompareError(f"{where}: the kit's table has no point at index_1 "
                                                      f"{x1:.6g}, index_2 {x2:.6g} (SI)")
                        continue
                    mine = float(table.values[a, b])
                    rows.append({
                        "kind": ours.netlist_kind, "cell": cell_name, "pin": pin,
                        "timing_type": arc.timing_type, "table": name, "index_1": x1, "index_2": x2,
                        "ours_s": mine, "shipped_s": theirs, "error_s": mine - theirs,
                        "rel_error": (mine - theirs) / abs(theirs) if theirs != 0 else np.nan,
                        "gated": gated,
                    })
    return pd.DataFrame(rows)


@dataclass(frozen=True)
class ShippedFigure:
    kind: str
    cell: str
    points: int
    median_abs_rel: float
    worst_abs_rel: float
    limit: float

    @property
    def passes(self) -> bool:
        return self.median_abs_rel <= self.limit


def clk_to_q_figure(df: pd.DataFrame, kind: str, cell: str) -> ShippedFigure:
    """One flop's clock-to-Q median against the shipped tables, on one netlist kind."""
    g = df[(df["kind"] == kind) & (df["cell"] == cell) & df["gated"]]
    if g.empty:
        raise ValueError(f"no clock-to-Q points to compare for {cell} on {kind}")
    err = g["rel_error"].abs()
    # NaN (a shipped value of 0, a value that is not a number) is kept: the median and the worst are
    # then NaN, which passes nothing (pandas would skip it by default and judge the rest)
    return ShippedFigure(kind, cell, len(g), float(err.median(skipna=False)), float(err.max(skipna=False)),
                         config.SHIPPED_MEDIAN_REL[kind])


def clk_to_q_figures(df: pd.DataFrame) -> list[ShippedFigure]:
    """Every flop and netlist kind the comparison holds."""
    g = df[df["gated"]]
    return [clk_to_q_figure(df, kind, cell) for kind, cell in
            sorted(set(zip(g["kind"], g["cell"])))]


def compare_file(path: Path, kit: Kit) -> pd.DataFrame:
    return compare_with_shipped(read_library(path), kit)

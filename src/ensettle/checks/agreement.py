"""Where the metastability methods agree: per netlist kind, cell and D edge, tau by Method A (the
keeper), Method B (the cell through its clock path) and direct transient runs, each pair held to
config.TAU_TOL.

The direct references, each a deck of its own (none is the code path that fitted the tau it checks):
* tau_direct: the slope of clock-to-Q on ln|dt - dt_meta| at fixed held-out offsets through the real
  clock path, from a dt_meta found in that deck: what `ensettle verify` measures (verify_meta.verify_tau);
* tau_b_heldout: the same deck at the geometric midpoints of Method B's own fit offsets
  (verify_meta.verify_heldout);
* tau_a_direct: one `.ic` transient per held-out offset at the midpoints of Method A's fit offsets,
  from a Vmeta found in that deck (verify_pair.verify_pair_heldout).
Method A's sign is mapped to the D edge that resolves the same way (cells.EdgeFlop.d_edge_of_sign).
A pair of methods that differs beyond TAU_TOL is a figure not met: it goes in SHORTFALLS.md with its
measured value (`agreement_id`), nothing is widened.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .. import config
from ..bench import Context
from ..cells import flop
from ..procedures.meta_cell import MetaResult
from ..procedures.meta_pair import PairResult
from ..sim.pool import pmap
from .verify_meta import verify_heldout, verify_tau
from .verify_pair import verify_pair_heldout

# (name, measured, reference): the pairs compared, reference second
PAIRS = (("a_vs_b", "tau_a", "tau_b"), ("a_vs_direct", "tau_a", "tau_direct"),
         ("b_vs_direct", "tau_b", "tau_direct"), ("a_vs_a_direct", "tau_a", "tau_a_direct"),
         ("b_vs_b_heldout", "tau_b", "tau_b_heldout"))


def sign_of_edge(cell: str, d_edge: str) -> str:
    c = flop(cell)
    return next(s for s in ("up", "down") if c.d_edge_of_sign(s == "up") == d_edge)


@dataclass
class EdgeAgreement:
    kind: str
    cell: str
    d_edge: str
    sign: str  # Method A's sign for this edge
    tau_a: float
    tau_b: float
    tau_direct: float
    tau_b_heldout: float
    tau_a_direct: float
    # curves for the report's plot (SI): Method B held-out and Method A held-out direct runs
    b_heldout_d_s: tuple[float, ...]
    b_heldout_c2q_s: tuple[float, ...]
    a_heldout_dv_v: tuple[float, ...]
    a_heldout_settle_s: tuple[float, ...]
    runs: int
    cpu_s: float

    def row(self) -> dict:
        out = {"kind": self.kind, "cell": self.cell, "d_edge": self.d_edge, "a_sign": self.sign}
        for name in ("tau_a", "tau_b", "tau_direct", "tau_b_heldout", "tau_a_direct"):
            out[f"{name}_ps"] = getattr(self, name) * 1e12
        for name, a, b in PAIRS:
            va, vb = getattr(self, a), getattr(self, b)
            out[f"{name}_pct"] = 100 * (va - vb) / vb
            out[f"{name}_margin"] = config.TAU_TOL.margin(va, vb)
        out["runs"], out["cpu_s"] = self.runs, self.cpu_s
        return out


def agreement_id(cell: str, kind: str, d_edge: str, pair: str) -> str:
    return f"agree-{cell.split('_')[0]}-{kind}-{d_edge}-{pair}"


def edge_agreement(args: tuple[Context, PairResult, MetaResult, str]) -> EdgeAgreement:
    """The three direct references of one D edge (a process-pool task)."""
    ctx, pair, meta, d_edge = args
    edge = meta.edges[d_edge]
    sign = sign_of_edge(pair.cell, d_edge)
    direct = verify_tau(ctx, meta.cell, d_edge == "rise", edge.tau_s, edge.t0_s)
    held_b = verify_heldout(ctx, edge, miss_side=False)
    held_a = verify_pair_heldout(ctx, pair, sign)
    return EdgeAgreement(
        kind=ctx.kind, cell=meta.cell, d_edge=d_edge, sign=sign, tau_a=pair.signs[sign].tau_s, tau_b=edge.tau_s,
        tau_direct=direct.tau_heldout_s, tau_b_heldout=held_b.tau_heldout_s, tau_a_direct=held_a.tau_direct_s,
        b_heldout_d_s=held_b.d_s, b_heldout_c2q_s=held_b.c2q_measured_s, a_heldout_dv_v=held_a.dv_v,
        a_heldout_settle_s=held_a.settle_s, runs=direct.runs + held_b.runs + held_a.runs,
        cpu_s=direct.cpu_s + held_b.cpu_s + held_a.cpu_s)


def run_agreement(jobs: list[tuple[Context, PairResult, MetaResult]], n_workers: int | None = None
                  ) -> list[EdgeAgreement]:
    """Every D edge of every (context, Method A result, Method B result), in one pool."""
    # a D edge Method B gave no tau for (meta_cell.EdgeFailure, recorded) has nothing to agree with
    tasks = [(ctx, pair, meta, e) for ctx, pair, meta in jobs for e in ("rise", "fall")
             if hasattr(meta.edges.get(e), "tau_s")]
    return pmap(edge_agreement, tasks, n_workers)


def agreement_table(rows: list[EdgeAgreement]) -> pd.DataFrame:
    return pd.DataFrame([r.row() for r in rows])


# agreement.csv's columns (EdgeAgreement.row), the words first
TEXT_COLUMNS = ("kind", "cell", "d_edge", "a_sign")
NUMBER_COLUMNS = (tuple(f"{n}_ps" for n in ("tau_a", "tau_b", "tau_direct", "tau_b_heldout", "tau_a_direct"))
                  + tuple(f"{p}_{s}" for p, _, _ in PAIRS for s in ("pct", "margin")) + ("runs", "cpu_s"))


class AgreementReadError(ValueError):
    """agreement.csv is missing, empty, lacks a column or holds a value that is not one."""


def read_agreement(path) -> pd.DataFrame:
    """agreement.csv as agreement_table wrote it, checked: every column present, at least one row, each
    line as many fields as the header, every word column filled and every number column a finite number.
    Anything else raises AgreementReadError in one line naming the file, and the line and column where
    it applies."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise AgreementReadError(f"{path}: no such file") from None
    table = list(csv.reader(lines))
    if not table or not any(f.strip() for f in table[0]):
        raise AgreementReadError(f"{path}: empty (no header, no rows)")
    header = table[0]
    missing = [c for c in TEXT_COLUMNS + NUMBER_COLUMNS if c not in header]
    if missing:
        raise AgreementReadError(f"{path}: no column {', '.join(missing)}")
    if len(table) == 1:
        raise AgreementReadError(f"{path}: a header and no rows")
    for n, fields in enumerate(table[1:], 2):
        if len(fields) != len(header):
            raise AgreementReadError(f"{path}: line {n} has {len(fields)} fields, the header {len(header)}")
        r = dict(zip(header, fields))
        where = f"{path}: line {n} ({r['cell']} {r['kind']} {r['d_edge']})"
        for c in TEXT_COLUMNS:
            if not r[c].strip():
                raise AgreementReadError(f"{where}: {c} is empty")
        for c in NUMBER_COLUMNS:
            try:
                value = float(r[c])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise AgreementReadError(f"{where}: {c} {r[c]!r} is not a finite number")
    df = pd.DataFrame(table[1:], columns=header)
    return df.astype({c: float for c in NUMBER_COLUMNS})


def misses(df: pd.DataFrame) -> list[str]:
    """The agreement_id of every pair past TAU_TOL (margin above 1, or not a number), row by row."""
    return [agreement_id(r["cell"], r["kind"], r["d_edge"], name) for _, r in df.iterrows()
            for name, _, _ in PAIRS if not r[f"{name}_margin"] <= 1.0]

"""The short report: where every number came from and how far it sits from its references.

Reads what the pipeline left in OUT/results (per-kind JSON, verify CSVs, shipped comparison CSV)
and writes OUT/report.md with error histograms in OUT/figures/.
"""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from . import config  # noqa: E402


def _fmt(x, scale=1e12, nd=2) -> str:
    if x is None or (isinstance(x, float) and not np.isfinite(x)):
        return "-"
    return f"{x * scale:.{nd}f}"


def _table(df: pd.DataFrame) -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for _, row in df.iterrows():
        lines.append("| " + " | ".join(str(row[c]) for c in cols) + " |")
    return "\n".join(lines)


def _hist(values: np.ndarray, title: str, xlabel: str, path: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(values, bins=min(30, max(5, len(values) // 2)), color="#4477aa")
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("points")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


def shipped_section(out: Path) -> list[str]:
    path = out / "results" / "shipped_compare.csv"
    if not path.is_file():
        return []
    df = pd.read_csv(path)
    df["abs_rel"] = df["rel_error"].abs()
    df["abs_ps"] = df["error_s"].abs() * 1e12
    lines = ["## Against the kit's shipped tables (same points, no interpolation)", "",
             "Gated: clock-to-Q (cell_rise, cell_fall of CLK->QN), median |error| <= "
             + ", ".join(f"{int(v * 100)}% ({k})" for k, v in config.SHIPPED_MEDIAN_REL.items())
             + ". Every other entry type is shown, ungated.", ""]
    g = (df.groupby(["kind", "cell", "timing_type", "table"])
           .agg(points=("abs_rel", "size"), median_rel=("abs_rel", "median"), worst_rel=("abs_rel", "max"),
                median_ps=("abs_ps", "median"), worst_ps=("abs_ps", "max"))
           .reset_index())
    for c in ("median_rel", "worst_rel"):
        g[c] = (g[c] * 100).map(lambda v: f"{v:.1f}%")
    for c in ("median_ps", "worst_ps"):
        g[c] = g[c].map(lambda v: f"{v:.2f}")
    lines += [_table(g), ""]
    for kind in sorted(df["kind"].unique()):
        d = df[(df["kind"] == kind) & df["gated"]]
        fig = out / "figures" / f"shipped_c2q_{kind}.png"
        _hist(d["rel_error"].to_numpy() * 100, f"clock-to-Q vs shipped, {kind}", "error (%)", fig)
        lines.append(f"![clock-to-Q vs shipped, {kind}](figures/{fig.name})")
    lines.append("")
    return lines


def verify_section(out: Path) -> list[str]:
    files = sorted((out / "results").glob("verify_*.csv"))
    if not files:
        return []
    df = pd.concat([pd.read_csv(f).assign(library=f.stem[len("verify_"):]) for f in files], ignore_index=True)
    lines = ["## Against independent re-simulation (separate decks, points the tables never saw)", ""]
    if "error" in df.columns:
        df["abs_err"] = df["error"].abs()
    group = [c for c in ("library", "cell", "entry") if c in df.columns]
    agg = {"points": ("abs_err", "size"), "median_err": ("abs_err", "median"), "worst_err": ("abs_err", "max")}
    if "margin" in df.columns:
        agg["worst_margin"] = ("margin", "max")
    if "passed" in df.columns:
        agg["failed"] = ("passed", lambda s: int((~s.astype(bool)).sum()))
    g = df.groupby(group).agg(**agg).reset_index()

    def unit(entry: str, v: float) -> str:
        if not np.isfinite(v):
            return "-"
        if entry == "capacitance":
            return f"{v * 1e15:.4f} fF"
        if entry == "ensettle_t0_b":
            return f"{v:.4f} (ln of window)"
        return f"{v * 1e12:.3f} ps"
    for c in ("median_err", "worst_err"):
        g[c] = [unit(e, v) for e, v in zip(g["entry"], g[c])]
    if "worst_margin" in g.columns:
        g["worst_margin"] = g["worst_margin"].map(lambda v: f"{v:.2f}")
    lines += ["worst_margin = worst |error| / allowed limit (1.0 = on the limit). Sense rows compare the declared "
              "and the simulated timing_sense.", "",
              _table(g), ""]
    for lib in sorted(df["library"].unique()):
        d = df[df["library"] == lib]
        if "margin" in d.columns:
            fig = out / "figures" / f"verify_{lib}.png"
            _hist(d["margin"].to_numpy(), f"verify {lib}", "|error| / limit", fig)
            lines.append(f"![verify {lib}](figures/{fig.name})")
    lines.append("")
    return lines


def meta_section(out: Path) -> list[str]:
    lines = ["## Metastability, Method B (the cell itself)", "",
             "Fit `c2q = t_a - tau ln|dt - dt_meta|` on the capture side; T0 = 2 exp(t_a/tau); the floor is "
             "the bracket width where the ordering check stopped the bisection (the simulator's precision "
             "limit). The Liberty carries the worse (larger-tau) edge.", ""]
    rows = []
    for f in sorted((out / "results").glob("*.json")):
        if f.stem not in config.NETLIST_KINDS:
            continue
        data = json.loads(f.read_text())
        for cell, m in (data.get("meta") or {}).items():
            for edge_name, e in (m.get("edges") or {}).items():
                sm = e["summary"]
                rows.append({
                    "kind": f.stem, "cell": cell, "D edge": edge_name,
                    "tau (ps)": f"{sm['tau_ps']:.3f}", "T0 (s)": f"{sm['t0_s']:.3e}",
                    "t_a (ps)": f"{sm['t_a_ps']:.1f}", "undisturbed c2q (ps)": f"{sm['c2q_ref_ps']:.1f}",
                    "fit points": sm["fit_points"],
                    "|dt-dt_meta| (s)": f"{sm['fit_d_min_s']:.1e}..{sm['fit_d_max_s']:.1e}",
                    "rms / max resid (ps)": f"{sm['fit_rms_ps']:.3f} / {sm['fit_max_ps']:.3f}",
                    "floor (s)": f"{sm['floor_s']:.1e}" if sm["floor_s"] else "-",
                    "stop": sm["stop_reason"], "runs": sm["runs"], "CPU-s": f"{sm['cpu_s']:.0f}",
                })
    lines += [_table(pd.DataFrame(rows)), ""] if rows else ["(no Method B results in this run)", ""]
    return lines


def runs_section(out: Path) -> list[str]:
    rows = []
    for f in sorted((out / "results").glob("*.json")):
        if f.stem not in config.NETLIST_KINDS:
            continue
        data = json.loads(f.read_text())
        for klass, cpu in sorted(data.get("cpu_s", {}).items()):
            rows.append({"kind": f.stem, "arc class": klass, "ngspice runs": data["runs"].get(klass, 0),
                         "CPU-seconds": f"{cpu:.0f}"})
    if not rows:
        return []
    return ["## ngspice runs and CPU-seconds per arc class (characterization)", "",
            "Runs count every probe of a search; a probe whose deck hash was already run is read from its run folder.",
            "", _table(pd.DataFrame(rows)), ""]


def write_report(out: Path) -> Path:
    out = Path(out)
    lines = ["# Ensettle report", "",
             f"ASAP7 {config.FLAVOUR} flavour, {config.TT.name}, {config.TT.temp_c:g} C, {config.TT.vdd_v:g} V; "
             "both netlist kinds (pex = the kit's extracted .sp, cdl = plain), never blended. "
             "Setup/hold by clock-to-Q pushout at " + " and ".join(
                 f"{int(v * 100)}% ({k})" for k, v in config.PUSHOUT_SETTINGS.items()) + ".", ""]
    lines += verify_section(out)
    lines += shipped_section(out)
    lines += meta_section(out)
    lines += runs_section(out)
    path = out / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path

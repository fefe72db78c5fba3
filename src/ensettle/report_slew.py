"""Method C in the report: tables, fits and one figure per netlist kind; and its results as JSON.

The pipeline writes OUT/results/method_c_<kind>.json with `write_results`; the report reads it back
with `read_results` and renders `clock_slew_section`. Values are SI in the JSON and in ps in the text.
"""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import config  # noqa: E402
from .procedures.clock_slew import ClockSlewPoint, SlewFit  # noqa: E402

SCHEMA = "ensettle.method_c/1"
_EDGES = ((True, "rise"), (False, "fall"))
_COLOR = {True: "#4477aa", False: "#cc6677"}


# -- JSON ---------------------------------------------------------------------------------------
def write_results(path: Path, points: list[ClockSlewPoint], fits: list[SlewFit]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"schema": SCHEMA, "points": [dataclasses.asdict(p) for p in points],
            "fits": [dataclasses.asdict(f) for f in fits]}
    path.write_text(json.dumps(data, indent=1, allow_nan=False))
    return path


def read_results(path: Path) -> tuple[list[ClockSlewPoint], list[SlewFit]]:
    data = json.loads(Path(path).read_text())
    if data.get("schema") != SCHEMA:
        raise ValueError(f"{path}: schema {data.get('schema')!r}, expected {SCHEMA!r}")
    points = [ClockSlewPoint(**p) for p in data["points"]]
    fits = [SlewFit(**{**f, "slews_s": tuple(f["slews_s"]), "values_s": tuple(f["values_s"])})
            for f in data["fits"]]
    return points, fits


# -- text -----------------------------------------------------------------------------------------
def _ps(x: float | None, nd: int = 2) -> str:
    return "failed" if x is None else f"{x * 1e12:.{nd}f}"


def _num(x: float | None, fmt: str) -> str:
    return "-" if x is None else format(x, fmt)


def _point_table(pts: list[ClockSlewPoint]) -> list[str]:
    lines = ["| CLK slew (ps) | setup po10 (ps) | setup po5 (ps) | dt_meta (ps) | width (ps) | tau (ps) "
             "| runs (cached) | CPU-s |", "|" + "---|" * 8]
    for p in sorted(pts, key=lambda p: p.clk_slew_s):
        lines.append(f"| {p.clk_slew_s * 1e12:g} | {_ps(p.setup_po10_s)} | {_ps(p.setup_po5_s)} "
                     f"| {_ps(p.dt_meta_s, 3)} | {_ps(p.width_s)} | {_ps(p.tau_s, 3)} "
                     f"| {p.runs} ({p.cached_runs}) | {p.cpu_s:.0f} |")
    return lines


def _fit_table(fits: list[SlewFit]) -> list[str]:
    lines = ["| D edge | quantity | points | slope (ps/ps) | intercept (ps) | intercept / value at largest slew "
             "| line rms (ps) | through origin: slope | rms / rms of data |", "|" + "---|" * 9]
    for f in fits:
        if f.error is not None:
            lines.append(f"| {f.edge} | {f.quantity} | {len(f.slews_s)} | fit failed: {f.error} |" + " - |" * 5)
            continue
        se = f" ± {f.slope_stderr:.4f}" if f.slope_stderr is not None else ""
        bse = f" ± {f.intercept_stderr_s * 1e12:.2f}" if f.intercept_stderr_s is not None else ""
        lines.append(f"| {f.edge} | {f.quantity} | {len(f.slews_s)} | {f.slope:.4f}{se} "
                     f"| {f.intercept_s * 1e12:.2f}{bse} | {f.intercept_frac:+.1%} | {f.line_rms_s * 1e12:.2f} "
                     f"| {f.origin_slope:.4f} | {f.origin_rel_rms:.1%} |")
    return lines


def clock_slew_section(points: list[ClockSlewPoint], fits: list[SlewFit], figures_dir: Path,
                       link_dir: str = "figures") -> list[str]:
    """Markdown lines: per kind, a table per D edge, the fits, the failures and the figure."""
    lines = ["## Setup, metastable window and tau against CLK slew (Method C)", "",
             f"D slew {config.META_D_SLEW_S * 1e12:g} ps, QN load {config.META_LOAD_F * 1e15:g} fF, both D edges. "
             "Setup by clock-to-Q pushout (po10, po5; search as for the Liberty tables); dt_meta by Method B's "
             f"coarse bisection to {config.METHOD_C_DT_META_RESOLUTION_S * 1e12:g} ps; width = setup(po10) - "
             "dt_meta; tau by Method B at each CLK slew. Usama and Kwasniewski's paper on CMOS current mode logic latches predicts setup "
             "and the window width proportional to the clock's transition time: each is fitted (lmfit) with "
             "`a * slew + b`; the departure from proportional is the intercept as a fraction of the value at "
             "the largest slew, and the rms residual of the best line through the origin over the rms of the data.",
             ""]
    if not points:
        return lines + ["(no Method C results in this run)", ""]
    for kind in sorted({p.kind for p in points}):
        kpts = [p for p in points if p.kind == kind]
        kfits = [f for f in fits if f.kind == kind]
        for cell in sorted({p.cell for p in kpts}):
            lines += [f"### {kind}, {cell}", ""]
            for d_rising, edge in _EDGES:
                cpts = [p for p in kpts if p.cell == cell and p.d_rising == d_rising]
                if cpts:
                    lines += [f"D {edge}:", ""] + _point_table(cpts) + [""]
            cfits = [f for f in kfits if f.cell == cell]
            if cfits:
                lines += ["Fits against CLK slew:", ""] + _fit_table(cfits) + [""]
            failed = [(p, q, why) for p in kpts if p.cell == cell for q, why in sorted(p.failures.items())]
            if failed:
                lines += ["Failures (no value written for these):", ""]
                lines += [f"- D {p.edge}, CLK slew {p.clk_slew_s * 1e12:g} ps, {q}: {why}" for p, q, why in failed]
                lines.append("")
        runs, cached, cpu = sum(p.runs for p in kpts), sum(p.cached_runs for p in kpts), sum(p.cpu_s for p in kpts)
        lines += [f"{kind}: {runs} ngspice runs ({cached} read from the run cache), {cpu:.0f} CPU-seconds "
                  "(runs simulated for Method C; a cache hit costs none here).", ""]
        png = plot_clock_slew(kpts, kfits, Path(figures_dir) / f"method_c_{kind}.png")
        lines += [f"![Method C {kind}]({link_dir}/{png.name})", ""]
    return lines


# -- figure ---------------------------------------------------------------------------------------
def plot_clock_slew(points: list[ClockSlewPoint], fits: list[SlewFit], path: Path) -> Path:
    """One PNG for one netlist kind: setup (po10, po5), width and tau against CLK slew (log x)."""
    kinds = {p.kind for p in points}
    if len(kinds) != 1:
        raise ValueError(f"one figure per netlist kind, got {sorted(kinds)}")
    kind = kinds.pop()
    fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    panels = ((axes[0], ("setup_po10", "setup_po5"), "setup (ps)"), (axes[1], ("width",), "width (ps)"),
              (axes[2], ("tau",), "tau (ps)"))
    for ax, quantities, ylabel in panels:
        for d_rising, edge in _EDGES:
            pts = sorted((p for p in points if p.d_rising == d_rising), key=lambda p: p.clk_slew_s)
            for q, style in zip(quantities, ("o-", "s--")):
                xy = [(p.clk_slew_s * 1e12, getattr(p, f"{q}_s") * 1e12) for p in pts
                      if getattr(p, f"{q}_s") is not None]
                if not xy:
                    continue
                x, y = zip(*xy)
                ax.plot(x, y, style, color=_COLOR[d_rising], ms=4, label=f"D {edge} {q}")
            for f in fits:
                if f.d_rising == d_rising and f.quantity == quantities[0] and f.error is None:
                    slew_grid = np.geomspace(min(f.slews_s), max(f.slews_s), 60)
                    ax.plot(slew_grid * 1e12, f.at(slew_grid) * 1e12, ":", color=_COLOR[d_rising], lw=1,
                            label=f"D {edge} {quantities[0]} line fit")
        ax.set_xscale("log")
        ax.set_xlabel("CLK slew (ps)")
        ax.set_ylabel(ylabel)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=6)
    fig.suptitle(f"Method C, {kind}: D slew {config.META_D_SLEW_S * 1e12:g} ps, "
                 f"QN load {config.META_LOAD_F * 1e15:g} fF", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path

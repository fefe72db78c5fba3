"""The short report: where every number came from and how far it sits from its references.

Reads what the pipeline left in OUT/results (per-kind JSON, verify CSVs, shipped comparison CSV)
and writes OUT/report.md with error histograms in OUT/figures/.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from . import config  # noqa: E402
from .checks.agreement import agreement_id, misses, read_agreement  # noqa: E402


def _fmt(x, scale=1e12, nd=2) -> str:
    if x is None or (isinstance(x, float) and not np.isfinite(x)):
        return "-"
    return f"{x * scale:.{nd}f}"


def _cell(value) -> str:
    """A table cell's text: a pipe in it ('median |error|') is escaped, else it splits the cell."""
    return str(value).replace("|", "\\|")


def _table(df: pd.DataFrame) -> str:
    cols = list(df.columns)
    lines = ["| " + " | ".join(map(_cell, cols)) + " |", "|" + "---|" * len(cols)]
    for _, row in df.iterrows():
        lines.append("| " + " | ".join(_cell(row[c]) for c in cols) + " |")
    return "\n".join(lines)


def _row_cells(line: str) -> list[str]:
    """The cells of a markdown table line (split at pipes that are not escaped)."""
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def _section(heading: str, text: str, df: pd.DataFrame) -> list[str]:
    """A report section: its heading, what it shows and how, and its table."""
    return [f"## {heading}", "", text, "", _table(df), ""]


def _hist(values: np.ndarray, title: str, xlabel: str, path: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(values, bins=min(30, max(5, len(values) // 2)), color="#4477aa")
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("points")
    _save(fig, path)


def _save(fig, path: Path) -> None:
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
             "Gated: clock-to-Q (cell_rise, cell_fall of each flop's CLK->QN edge arc), median |error| <= "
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
    from .checks.compare import clk_to_q_figures

    figs = clk_to_q_figures(df)
    if figs:
        lines += ["The gated figure, per flop and netlist kind:", "",
                  _table(pd.DataFrame([{"kind": f.kind, "cell": f.cell, "points": f.points,
                                        "median |error|": f"{f.median_abs_rel:.1%}",
                                        "worst |error|": f"{f.worst_abs_rel:.1%}", "limit": f"{f.limit:.0%}",
                                        "met": "yes" if f.passes else "no (SHORTFALLS)"} for f in figs])), ""]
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
    lines = ["## Against independent re-simulation (separate decks, points the tables never saw)", "",
             "Every entry measured (the candidate libraries, before the gate): the rows that fail here are "
             "what the gate left out (next section).", ""]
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
        if entry.endswith("capacitance"):
            return f"{v * 1e15:.4f} fF"
        if entry == "ensettle_t0_b":
            return f"{v:.4f} (ln of window)"
        return f"{v * 1e12:.3f} ps"
    for c in ("median_err", "worst_err"):
        g[c] = [unit(e, v) for e, v in zip(g["entry"], g[c])]
    if "worst_margin" in g.columns:
        g["worst_margin"] = g["worst_margin"].map(lambda v: f"{v:.2f}" if np.isfinite(v) else "-")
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


def gate_section(out: Path) -> list[str]:
    """What each written library holds: entries written, units left out with their measured error,
    and the worst margin of what was written (README "What the gate leaves out")."""
    path = out / "results" / "gate.json"
    if not path.is_file():
        return []
    data = json.loads(path.read_text())
    rows, left = [], []
    for key, s in data["libraries"].items():
        rows.append({"library": key, "entries written": s["entries_written"],
                     "worst margin written": f"{s['worst_margin_written']:.3f}",
                     "entries left out": s["entries_left_out"], "units left out": s["units_left_out"]})
        left += [{"library": key, "id": lo["id"], "reason": lo["reason"]} for lo in s["left_out"]]
    lines = ["## What the libraries hold (the gate)", "",
             "Each library is written with only the entries that passed their checks (the independent "
             "re-simulation; the clock-to-Q median against the kit's tables), then re-verified from the file. "
             "An entry is a (cell, arc, entry) with a value; a unit is what one miss takes out (an arc, an "
             "attribute or a whole cell). Every unit left out is a SHORTFALLS row.", "", _table(pd.DataFrame(rows)), ""]
    if left:
        lines += ["Left out:", "", _table(pd.DataFrame(left)), ""]
    if data.get("problems"):
        lines += ["Checks that could not run:", ""] + [f"- {p}" for p in data["problems"]] + [""]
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
                if "failed" in sm:  # meta_cell.EdgeFailure: recorded, no value
                    rows.append({"kind": f.stem, "cell": cell, "D edge": edge_name, "tau (ps)": "no fit",
                                 "stop": sm["failed"], "runs": sm["runs"], "CPU-s": f"{sm['cpu_s']:.0f}"})
                    continue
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
    # a recorded failure has no fit: its fit columns are absent ("-"), not numbers that failed (a "nan"
    # printed from a computed value stays "nan" and check_report catches it)
    lines += [_table(pd.DataFrame(rows).astype(object).fillna("-")), ""] if rows else ["(no Method B results in this run)", ""]
    return lines


def pin_cap_section(out: Path) -> list[str]:
    """Per input pin: rise and fall capacitance (each the largest over the held states of the other
    inputs, with the state that gave it), Liberty's capacitance, and every held state's values."""
    rows = []
    for kind, data in _kind_results(out).items():
        for c in data.get("caps") or []:
            states = "; ".join(f"{s['held']}: {s['rise_f'] * 1e15:.4f} / {s['fall_f'] * 1e15:.4f}"
                               for s in c["states"])
            rows.append({"kind": kind, "cell": c["cell"], "pin": c["pin"],
                         "rise (fF)": f"{c['rise_f'] * 1e15:.4f}", "rise held": c["rise_held"],
                         "fall (fF)": f"{c['fall_f'] * 1e15:.4f}", "fall held": c["fall_held"],
                         "capacitance (fF)": f"{max(c['rise_f'], c['fall_f']) * 1e15:.4f}",
                         "every held state, rise / fall (fF)": states})
    if not rows:
        return []
    return _section("Input pin capacitance",
                    "Charge on the pin's own edge / VDD (source current integrated over the edge; the pin ramps up, "
                    "then down). Each other input is held at VSS or VDD, every combination in its own run; "
                    "rise_capacitance and fall_capacitance are each the largest over those states (the state named "
                    "beside it, also in the Liberty's ensettle_cap_held), capacitance the larger of the two.",
                    pd.DataFrame(rows))


def _kind_results(out: Path) -> dict[str, dict]:
    return {f.stem: json.loads(f.read_text()) for f in sorted((out / "results").glob("*.json"))
            if f.stem in config.NETLIST_KINDS}


def keeper_section(out: Path) -> list[str]:
    rows = []
    for kind, data in _kind_results(out).items():
        for cell, p in (data.get("pair") or {}).items():
            for sm in p["summary"]:
                rows.append({
                    "kind": kind, "cell": cell, "sign": sm["sign"], "D edge": sm["d_edge"],
                    "tau_A (ps)": f"{sm['tau_ps']:.3f}", "Vmeta DC (V)": f"{sm['vmeta_dc_v']:.9f}",
                    "Vmeta .ic (V)": f"{sm['vmeta_ic_v']:.9f}", "loop gain": f"{sm['loop_gain']:.0f}",
                    "fit points": sm["fit_points"], "|dV| (V)": f"{sm['fit_dv_min_v']:.1e}..{sm['fit_dv_max_v']:.1e}",
                    "rms / max resid (ps)": f"{sm['fit_rms_ps']:.3f} / {sm['fit_max_ps']:.3f}",
                    "floor (V)": f"{sm['floor_v']:.1e}", "stop": sm["stop"],
                    "sweep sessions / points": f"{sm['sweep_sessions']} / {sm['sweep_points']}",
                    "all sessions / points run / cached": f"{sm['sessions']} / {sm['points_run']} / {sm['points_cached']}",
                    "CPU-s": f"{sm['cpu_s']:.0f}",
                })
    if not rows:
        return []
    return ["## Metastability, Method A (the keeper)", "",
            "CLK held at VDD and D at 0 (the post-edge state); the loop that resolves is the master latch. "
            "Vmeta solves Vout = Vin on the loop opened at the perturbed node (DC), and again by bisecting "
            "`.ic` on the closed loop between its two outcomes (ordering-checked). The sweep offsets the node "
            "by `.ic` = Vmeta +/- 10^-k V in quarter decades, all points in one ngspice session (sessions and "
            "points counted; a point is cached by the hash of its own block). Settling time: release to the "
            "perturbed node crossing the far slew threshold (90 % / 10 % VDD). tau_A = -slope of settling time "
            "on ln|dV| over the small-signal run (|loop gain x dV| <= "
            f"{config.META_A_SMALL_SIGNAL_FRAC:.0%} VDD, {config.META_FIT_FLOOR_FACTOR} floors above the floor). "
            "Sign up pushes the node up; it resolves like a captured D fall.", "",
            _table(pd.DataFrame(rows)), ""]


def _agreement_plot(kind: str, data: dict, agree: list[dict], path: Path) -> None:
    fig, (ax_b, ax_a) = plt.subplots(1, 2, figsize=(10, 3.8))
    colors = {"rise": "#4477aa", "fall": "#cc6677"}
    for cell, m in (data.get("meta") or {}).items():
        for edge, e in m["edges"].items():
            if "fit" not in e:  # an edge that gave no tau (recorded in the Method B table)
                continue
            w, f = e["walk"], e["fit"]
            c = colors[edge]
            ax_b.plot(np.log(w["d_s"]), np.array(w["c2q_s"]) * 1e12, ".", color=c, alpha=0.5,
                      label=f"B walk, D {edge}")
            x = np.log(np.array(f["d_s"]))
            ax_b.plot(x, (f["t_a_s"] - f["tau_s"] * x) * 1e12, "-", color=c,
                      label=f"B fit, tau {f['tau_s'] * 1e12:.2f} ps")
            ax_b.axvline(np.log(e["search"]["floor_s"]), color=c, ls=":", lw=1)
    for cell, p in (data.get("pair") or {}).items():
        for sign, sf in p["signs"].items():
            sw, f = sf["sweep"], sf["fit"]
            edge = next(r["d_edge"] for r in p["summary"] if r["sign"] == sign)
            c = colors[edge]
            pts = [(d, t) for d, t, st in zip(sw["dv_v"], sw["settle_s"], sw["status"]) if st == "settled"]
            ax_a.plot(np.log([d for d, _ in pts]), [t * 1e12 for _, t in pts], ".", color=c, alpha=0.5,
                      label=f"A sweep, {sign} (D {edge})")
            x = np.log(np.array(f["d_s"]))
            ax_a.plot(x, (f["t_a_s"] - f["tau_s"] * x) * 1e12, "-", color=c,
                      label=f"A fit, tau {f['tau_s'] * 1e12:.2f} ps")
            ax_a.axvline(np.log(sw["floor_v"]), color=c, ls=":", lw=1)
    for r in agree:
        c = colors[r["d_edge"]]
        ax_b.plot(np.log(r["b_heldout_d_s"]), np.array(r["b_heldout_c2q_s"]) * 1e12, "x", color="k", ms=5)
        ax_a.plot(np.log(r["a_heldout_dv_v"]), np.array(r["a_heldout_settle_s"]) * 1e12, "x", color="k", ms=5)
    ax_b.set_xlabel("ln(|dt - dt_meta| / 1 s)")
    ax_b.set_ylabel("clock-to-Q (ps)")
    ax_b.set_title(f"Method B, {kind}: x = held-out direct runs, dotted = floor", fontsize=8)
    ax_a.set_xlabel("ln(|dV| / 1 V)")
    ax_a.set_ylabel("settling time (ps)")
    ax_a.set_title(f"Method A, {kind}: x = held-out direct runs, dotted = floor", fontsize=8)
    for ax in (ax_a, ax_b):
        ax.legend(fontsize=6)
        ax.grid(alpha=0.3)
    _save(fig, path)


def agreement_section(out: Path) -> list[str]:
    csv = out / "results" / "agreement.csv"
    if not csv.is_file():
        return []
    from .shortfalls import read_shortfalls

    df = read_agreement(csv)  # a garbled file raises one line naming the row and column
    agree = json.loads((out / "results" / "agreement.json").read_text())
    listed = read_shortfalls()
    missed = set(misses(df))
    rows = []
    for _, r in df.iterrows():
        row = {"kind": r["kind"], "cell": r["cell"], "D edge": r["d_edge"], "A sign": r["a_sign"]}
        for name in ("tau_a", "tau_b", "tau_direct", "tau_a_direct", "tau_b_heldout"):
            row[f"{name} (ps)"] = f"{r[f'{name}_ps']:.3f}"
        for name in ("a_vs_b", "a_vs_direct", "b_vs_direct", "a_vs_a_direct", "b_vs_b_heldout"):
            sid = agreement_id(r["cell"], r["kind"], r["d_edge"], name)
            mark = "" if sid not in missed else (" (SHORTFALLS)" if sid in listed else " MISS")
            row[name] = f"{r[f'{name}_pct']:+.1f}% ({r[f'{name}_margin']:.2f}){mark}"
        rows.append(row)
    lines = ["## Where the methods agree", "",
             "Per netlist kind, cell and D edge: tau_A (Method A's sign that resolves like that D edge), tau_B, and "
             "three direct references in decks of their own: tau_direct (clock-to-Q slope at fixed held-out "
             "offsets through the clock path, as `ensettle verify` measures), tau_a_direct (`.ic` runs at the "
             "midpoints of A's fit offsets), tau_b_heldout (clock-path runs at the midpoints of B's fit "
             "offsets). Each pair: difference in % of the second, and (margin) = |difference| / TAU_TOL "
             "(5 % or 0.2 ps); a margin above 1 is a figure not met, listed in SHORTFALLS.md.", "",
             _table(pd.DataFrame(rows)), ""]
    slew = _method_c_tau_20(out)
    if slew:
        lines += ["Method C's tau at CLK slew 20 ps beside Method B's (the same decks: Method B runs at 20 ps):", "",
                  _table(pd.DataFrame(slew)), ""]
    for kind, data in _kind_results(out).items():
        mine = [a for a in agree if a["kind"] == kind]
        if not mine:
            continue
        fig = out / "figures" / f"agreement_{kind}.png"
        _agreement_plot(kind, data, mine, fig)
        lines.append(f"![methods A and B, {kind}](figures/{fig.name})")
    lines.append("")
    return lines


def _method_c_tau_20(out: Path) -> list[dict]:
    rows = []
    kinds = _kind_results(out)
    for kind in kinds:
        path = out / "results" / f"method_c_{kind}.json"
        if not path.is_file():
            continue
        from .report_slew import read_results

        points, _ = read_results(path)
        for p in points:
            if abs(p.clk_slew_s - config.META_CLK_SLEW_S) > 1e-15 or p.tau_s is None:
                continue
            edge = "rise" if p.d_rising else "fall"
            b = (kinds[kind].get("meta") or {}).get(p.cell, {}).get("edges", {}).get(edge)
            tau_b = b["summary"].get("tau_ps", float("nan")) if b else float("nan")
            rows.append({"kind": kind, "D edge": edge, "tau_C at 20 ps (ps)": f"{p.tau_s * 1e12:.3f}",
                         "tau_B (ps)": f"{tau_b:.3f}"})
    return rows


def cell_cpu(data: dict) -> dict[str, dict[str, float]]:
    """CPU-seconds per cell and arc class on one netlist kind (Method C, a study of one cell, apart)."""
    out: dict[str, dict[str, float]] = {}

    def add(cell: str, klass: str, cpu: float) -> None:
        out.setdefault(cell, {}).setdefault(klass, 0.0)
        out[cell][klass] += cpu
    for t in data.get("constraint_tables", []):
        add(t["cell"], "setup_hold", sum(c["cpu_s"] for c in t["curves"]))
    for p in data.get("c2q", []):
        add(p["cell"], "clk_to_q", p["cpu_s"])
    for p in data.get("comb", []):
        add(p["cell"], "combinational", p["cpu_s"])
    for p in data.get("caps", []):
        add(p["cell"], "pin_capacitance", p["cpu_s"])
    for cell, m in (data.get("meta") or {}).items():
        add(cell, "metastability", sum(e.get("cpu_s", 0.0) for e in m["edges"].values()))
    for cell, p in (data.get("pair") or {}).items():
        add(cell, "keeper", p["transfer"]["cpu_s"] + p["tally"]["cpu_s"])
    return out


def cost_section(out: Path) -> list[str]:
    """CPU per cell and kind, this run's wall time, and what the seven brief cells would take, at one
    corner and at nine corner-flavours."""
    rows, flop_totals = [], {}
    for kind, data in _kind_results(out).items():
        for cell, classes in sorted(cell_cpu(data).items()):
            total = sum(classes.values())
            rows.append({"kind": kind, "cell": cell, **{k: f"{v:.0f}" for k, v in sorted(classes.items())},
                         "total CPU-s": f"{total:.0f}"})
            if "setup_hold" in classes:
                flop_totals.setdefault(kind, []).append(total)
    if not rows:
        return []
    df = pd.DataFrame(rows).fillna("-")
    per_flop = sum(np.mean(v) for v in flop_totals.values())  # both kinds
    lines = ["## CPU per cell", "",
             "CPU-seconds of every ngspice run a cell's own characterization made (Method C apart: a study of "
             "one cell across seven CLK slews), per netlist kind. A point read from the cache counts what it "
             "cost when it ran.", "", _table(df), "",
             f"At this rate one flop costs {per_flop:.0f} CPU-s on both kinds; the seven brief cells (edge flops, "
             f"latches, a clock gate, a scan flop, each with one D table pair or its equivalent) at one corner "
             f"would take about {7 * per_flop:.0f} CPU-s, {7 * per_flop / 8 / 60:.0f} minutes on 8 cores, "
             f"before Method C, verify and the agreement runs; at nine corner-flavours (TT, FF, SS x R, L, SL) "
             f"{9 * 7 * per_flop / 8 / 3600:.1f} hours on 8 cores.", ""]
    wall_path = out / "results" / "wall.json"
    wall = json.loads(wall_path.read_text()) if wall_path.is_file() else {}
    flops = wall.get("flop_kinds")
    if wall.get("wall_s") and wall.get("workers") and flops:
        per = wall["wall_s"] / flops  # a (flop, kind) pair's share of this run's wall, everything included
        lines += [f"This run: {wall['wall_s'] / 60:.1f} minutes wall on {wall['workers']} workers for "
                  f"{flops} (flop, netlist kind) pairs with everything after characterization (verify, the gate, "
                  f"the agreement runs, Method C where it ran, the report). At that rate, everything included: the "
                  f"seven brief cells on both kinds at one corner about {14 * per / 60:.0f} minutes on "
                  f"{wall['workers']} workers, at nine corner-flavours about {9 * 14 * per / 3600:.1f} hours.", ""]
    return lines


def session_bench_section(out: Path) -> list[str]:
    """A live session against a process per point, side by side (session_bench.py, `ensettle bench`)."""
    path = out / "results" / "session_bench.json"
    if not path.is_file():
        return []
    rows = []
    for b in json.loads(path.read_text()):
        r = b["summary"]
        rows.append({"kind": b["kind"], "cell": b["cell"], "points": r["points"],
                     **{f"CPU-s {w}": f"{b['cpu_s'][w]:.2f}" for w in ("process", "snapshot", "session")},
                     **{f"wall-s {w}": f"{b['wall_s'][w]:.2f}" for w in ("process", "snapshot", "session")},
                     "CPU process / session": f"{r['cpu_process_over_session']:.2f}",
                     "CPU snapshot / session": f"{r['cpu_snapshot_over_session']:.2f}",
                     "wall process / session": f"{r['wall_process_over_session']:.2f}",
                     "worst c2q difference (ps)": f"{r['worst_c2q_difference_s'] * 1e12:.2g}"})
    return _section("ngspice sessions against a process per point",
                    "The probes of one setup curve (D falling, D and CLK 20 ps, QN 1.44 fF, offsets from the undisturbed "
                    "one to the failing side), each run three ways in turn by `ensettle bench --what sessions`, "
                    "uncached: `process` = a process per point with the whole timeline (the storing pulse in every "
                    "run: how every capture ran before), `snapshot` = a process per point starting from the snapshot "
                    "(`.ic` of every circuit node at the pulse's end), `session` = points of one live ngspice from the "
                    "snapshot (its start and circuit load counted). CPU-seconds are ngspice's own.",
                    pd.DataFrame(rows))


def _cell_kind_of_label(label: str) -> tuple[str, str]:
    parts = label.split()
    return (parts[0], parts[1]) if len(parts) >= 2 else ("?", "?")


def _deck_owner(title: list[str]) -> tuple[tuple[str, str], str]:
    """((cell, kind), what) from a deck's title words (`* ensettle [verify...] CELL KIND ...`): the run
    folders of verify's decks apart from characterization's own."""
    words = title[2:]
    what = "verify" if words and words[0].startswith("verify") else "run"
    if what == "verify":
        words = words[1:]
    return ((words[0], words[1]) if len(words) >= 2 else ("?", "?")), what


def cache_sizes(runs: Path) -> pd.DataFrame:
    """Per cell and netlist kind: the point cache (files, bytes), characterization's process-run folders
    and verify's (folders, bytes), read from the run root."""
    acc: dict[tuple[str, str], dict[str, int]] = {}

    def add(key: tuple[str, str], what: str, size: int) -> None:
        d = acc.setdefault(key, {f"{w} {c}": 0 for w in ("point", "run", "verify") for c in ("files", "bytes")})
        d[f"{what} files"] += 1
        d[f"{what} bytes"] += size
    for f in (runs / "points").glob("*/*/*.json"):
        try:
            label = json.loads(f.read_text()).get("search", "")
        except (OSError, ValueError):
            label = ""
        add(_cell_kind_of_label(label) if label else ("Method A", "-"), "point", f.stat().st_size)
    for d in runs.glob("??/*"):
        if not d.is_dir():
            continue
        deck = d / "deck.sp"
        key, what = _deck_owner(deck.open().readline().split() if deck.is_file() else [])
        add(key, what, sum(f.stat().st_size for f in d.rglob("*") if f.is_file()))
    return pd.DataFrame([{"cell": c, "kind": k, **v} for (c, k), v in sorted(acc.items())])


def cache_section(out: Path) -> list[str]:
    runs = out / "runs"
    if not runs.is_dir():
        return []
    df = cache_sizes(runs)
    if df.empty:
        return []
    sessions = (sum(f.stat().st_size for f in (runs / "sessions").rglob("*") if f.is_file())
                if (runs / "sessions").is_dir() else 0)
    show = df.assign(**{f"{w} MB": (df[f"{w} bytes"] / 1e6).map(lambda x: f"{x:.2f}") for w in ("point", "run", "verify")})
    show = show.rename(columns={"point files": "points", "run files": "run folders", "verify files": "verify folders"})
    show = show[["cell", "kind", "points", "point MB", "run folders", "run MB", "verify folders", "verify MB"]]
    return ["## The cache", "",
            "Per cell and netlist kind: measured points of the live sessions (each a small JSON under "
            "`runs/points/`, keyed by the base deck's hash and the point: its figures and the search it was "
            "measured for; Method A's `.ic` sweep points carry no search label), the run folders of the "
            "characterization decks that run as a process of their own (pin capacitance, Method A's DC sweeps "
            "and searches, the snapshots) and those of verify's independent decks (each keeps its deck, log and "
            "measures). A rerun reads all of it and runs no ngspice. "
            f"The live sessions' base decks and logs: {sessions / 1e6:.1f} MB.", "", _table(show), ""]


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
            "Runs count every probe of a search; a probe already measured is read from the point cache (or, for "
            "a deck that runs as a process of its own, from its run folder).",
            "", _table(pd.DataFrame(rows)), ""]


def search_section(out: Path) -> list[str]:
    """Setup/hold: transients per constraint value, per kind, cell and table, from the curves' traces."""
    rows, all_runs = [], {}
    for kind, data in _kind_results(out).items():
        for t in data.get("constraint_tables", []):
            curves = t["curves"]
            n_values = len(config.PUSHOUT_SETTINGS) * len(curves)
            per_value = [c["runs"] / len(config.PUSHOUT_SETTINGS) for c in curves]
            all_runs.setdefault(kind, []).extend(per_value)
            phases: dict[str, int] = {}
            for c in curves:
                for _, phase, _ in c["search"]["steps"]:
                    phases[phase] = phases.get(phase, 0) + 1
            rows.append({"kind": kind, "cell": t["cell"], "arc": t["kind"], "D edge": "rise" if t["d_rising"] else "fall",
                         "values": n_values, "runs": sum(c["runs"] for c in curves),
                         "median runs/value": f"{np.median(per_value):.1f}",
                         "mean runs/value": f"{sum(c['runs'] for c in curves) / n_values:.2f}",
                         "references / bracket / refine / walk": " / ".join(
                             str(v) for v in (len(curves), phases.get("bracket", 0), phases.get("refine", 0),
                                              phases.get("walk", 0))),
                         "CPU-s": f"{sum(c['cpu_s'] for c in curves):.0f}"})
    if not rows:
        return []
    overall = ", ".join(f"{k}: median {np.median(v):.1f}, mean {np.mean(v):.2f} over {2 * len(v)} values"
                        for k, v in sorted(all_runs.items()))
    lines = ["## Setup and hold: the searches", "",
             "One curve (clock-to-Q against the offset) per (arc, D edge, D slew, CLK slew) gives both pushout "
             "settings: the undisturbed clock-to-Q once, then root finding on ln(c2q - c2q_0) in a bracket "
             "guessed from the neighbouring grid points and checked first, then the outward walk "
             "(procedures/constraint.py, search.find_crossings). Runs per value: the curve's transients "
             "(its reference included) over its two values.", "",
             f"Transients per constraint value: {overall}.", "", _table(pd.DataFrame(rows)), ""]
    bench = out / "results" / "bench.json"
    if bench.is_file():
        b = json.loads(bench.read_text())
        cols = ("method", "values", "runs", "median runs/value", "mean runs/value", "CPU-s/value", "wall-s/value")
        worst = max(b["agreement"], key=lambda a: abs(a["error_s"]))
        lines += ["### `ensettle bench`: the plain bisection and the curve search side by side", "",
                  "One run, uncached: the curve search over whole tables, then the plain search (bracket-then-bisect "
                  "per pushout setting with four outer checks, the search the curve search replaced) at the 3x3 points "
                  "10/40/160 ps of the same tables. Each phase has the whole pool; the curve phase's wall is its "
                  "longest table's (a table's curves run one after another, each guessed from the last), the "
                  "plain phase's small searches fill every worker.", "",
                  _table(pd.DataFrame([{c: b[m][c] for c in cols} for m in ("curve", "curve_subset", "plain")])), "",
                  "Plain / curve per constraint value: " + ", ".join(f"{k} {v:.2f}x" for k, v in b["ratios"].items())
                  + ".", "",
                  f"Curve against plain at {len(b['agreement'])} common values: worst |difference| "
                  f"{abs(worst['error_s']) * 1e12:.3f} ps; {sum(not a['passed'] for a in b['agreement'])} outside "
                  f"{config.CONSTRAINT_TOL.what}.", ""]
    return lines


def slew_section(out: Path) -> list[str]:
    from .report_slew import clock_slew_section, read_results

    points, fits = [], []
    for kind in config.NETLIST_KINDS:
        path = out / "results" / f"method_c_{kind}.json"
        if path.is_file():
            p, f = read_results(path)
            points += p
            fits += f
    if not points:
        return []
    return clock_slew_section(points, fits, out / "figures")


def write_report(out: Path) -> Path:
    out = Path(out)
    lines = ["# Ensettle report", "",
             f"ASAP7 {config.FLAVOUR} flavour, {config.TT.name}, {config.TT.temp_c:g} C, {config.TT.vdd_v:g} V; "
             "both netlist kinds (pex = the kit's extracted .sp, cdl = plain), never blended. "
             "Setup/hold by clock-to-Q pushout at " + " and ".join(
                 f"{int(v * 100)}% ({k})" for k, v in config.PUSHOUT_SETTINGS.items()) + ".", ""]
    lines += gate_section(out)
    lines += verify_section(out)
    lines += shipped_section(out)
    lines += pin_cap_section(out)
    lines += meta_section(out)
    lines += keeper_section(out)
    lines += agreement_section(out)
    lines += slew_section(out)
    lines += search_section(out)
    lines += cost_section(out)
    lines += runs_section(out)
    lines += session_bench_section(out)
    lines += cache_section(out)
    path = out / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def _has(pattern: str):
    return lambda out: any((out / "results").glob(pattern))


def _kind_results_hold(key: str):
    """Some netlist kind's results file holds a non-empty `key`."""
    def pred(out: Path) -> bool:
        return any(json.loads(p.read_text()).get(key) for k in config.NETLIST_KINDS
                   for p in [out / "results" / f"{k}.json"] if p.is_file())
    return pred


# Each section the report must hold, and when (the results that make it required)
REQUIRED_SECTIONS = (
    ("## What the libraries hold (the gate)", _has("gate.json")),
    ("## Against independent re-simulation", _has("verify_*.csv")),
    ("## Against the kit's shipped tables", _has("shipped_compare.csv")),
    ("## Input pin capacitance", _kind_results_hold("caps")),
    ("## Metastability, Method B (the cell itself)", _kind_results_hold("meta")),
    ("## Metastability, Method A (the keeper)", _kind_results_hold("pair")),
    ("## Where the methods agree", _has("agreement.csv")),
    ("## Setup, metastable window and tau against CLK slew (Method C)", _has("method_c_*.json")),
    ("## Setup and hold: the searches", _kind_results_hold("constraint_tables")),
    ("## ngspice runs and CPU-seconds per arc class", _kind_results_hold("runs")),
    ("## CPU per cell", _kind_results_hold("runs")),
    ("## ngspice sessions against a process per point", _has("session_bench.json")),
    ("## The cache", lambda out: any((out / "runs" / "points").glob("*/*/*.json"))),
)


def check_report(out: Path) -> list[str]:
    """What makes the report unusable: a section missing although its results exist, a table row whose
    cells do not match its header's (a stray pipe: markdown then shows no table), or a number that is
    not one (nan, inf) in any table row. Each is a problem of the main job."""
    out = Path(out)
    path = out / "report.md"
    if not path.is_file():
        return [f"{path}: no report"]
    text = path.read_text()
    headings = [line for line in text.splitlines() if line.startswith("## ")]  # a heading, not a mention
    problems = [f"{path.name}: section {heading!r} missing although its results exist"
                for heading, required in REQUIRED_SECTIONS
                if required(out) and not any(h.startswith(heading) for h in headings)]
    width = None  # the header's cell count of the table being read
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("|"):
            width = None
            continue
        cells = _row_cells(line)
        if width is None:
            width = len(cells)
        elif len(cells) != width:
            problems.append(f"{path.name}:{n}: a table row of {len(cells)} cells under a header of {width}: "
                            f"{line.strip()[:120]}")
        if any(c.lower() in ("nan", "inf", "-inf", "nan%", "nan ps") for c in cells):
            problems.append(f"{path.name}:{n}: a table cell that is not a number: {line.strip()[:120]}")
    return problems

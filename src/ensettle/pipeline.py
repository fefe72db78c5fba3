"""`ensettle characterize`: kit -> ngspice -> Liberty + results + comparison + report, into one folder."""
from __future__ import annotations

import dataclasses
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import config
from . import gate as gate_mod
from .bench import make_context
from .characterize import METHODS, KindResults, build_libraries, characterize
from .checks.compare import clk_to_q_figures, compare_with_shipped
from .gate import GateResult
from .liberty.area import cell_area_um2
from .liberty.model import Library
from .liberty.write import write_library
from .progress import Progress
from .shortfalls import ROOT, read_shortfalls


def _jsonable(obj):
    if dataclasses.is_dataclass(obj) and not isinstance(obj, type):
        out = {f.name: _jsonable(getattr(obj, f.name)) for f in dataclasses.fields(obj) if f.name != "ctx"}
        if hasattr(obj, "summary_row"):  # derived figures (tau, T0, residuals) next to the raw data
            out["summary"] = _jsonable(obj.summary_row())
        if hasattr(obj, "summary_rows"):
            out["summary"] = _jsonable(obj.summary_rows())
        return out
    if isinstance(obj, dict):
        return {str(k): _jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_jsonable(v) for v in obj]
    if isinstance(obj, np.ndarray):
        return obj.tolist()
    if isinstance(obj, (np.floating, np.integer)):
        return obj.item()
    if isinstance(obj, (str, int, float, bool)) or obj is None:
        return obj
    return repr(obj)


def save_results(res: KindResults, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(_jsonable(res), indent=1))
    return path


@dataclass
class MainJob:
    """What `ensettle characterize` made: the gated Liberty files, the candidates they were cut from
    (every entry measured; never written as Liberty), what the gate left out, and every check that
    could not run (the job ends non-zero when there is one)."""

    written: dict[str, Path]  # library key (e.g. "pex_po5") -> the gated Liberty file
    candidates: dict[str, Library]
    gates: dict[str, GateResult]
    summaries: dict[str, dict]
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def _declared_match(key: str, gate: GateResult, table: pd.DataFrame) -> list[str]:
    """The written file's own declarations (verify's "left out" rows) must name exactly the units the
    gate left out: a unit left out but not declared, or declared but not left out, is a problem."""
    rows = table[table["failure"] == "left out"]
    declared = {(c, "cell" if e == "cell" else gate_mod.unit_of(a, e)) for c, a, e in
                zip(rows["cell"], rows["arc"], rows["entry"])}
    wanted = {(lo.cell, lo.unit) for lo in gate.left_out}
    problems = [f"{key}: {c} {u} left out by the gate but not declared in the file" for c, u in sorted(wanted - declared)]
    problems += [f"{key}: {c} {u} declared left out in the file but not by the gate" for c, u in sorted(declared - wanted)]
    return problems


def _cells_by_kind(cells: tuple[str, ...], kinds: tuple[str, ...],
                   cells_by_kind: dict[str, tuple[str, ...]] | None) -> dict[str, tuple[str, ...]]:
    """{netlist kind: the cells characterized on it}: `cells` on every one of `kinds`, or `cells_by_kind`."""
    if cells_by_kind is None:
        return {kind: tuple(cells) for kind in kinds}
    if cells:
        raise ValueError(f"cells {cells} and cells_by_kind {cells_by_kind}: give one or the other")
    return {kind: tuple(kind_cells) for kind, kind_cells in cells_by_kind.items()}


def run_characterize(cells: tuple[str, ...], out_dir: Path, kinds: tuple[str, ...] = config.NETLIST_KINDS,
                     n_workers: int | None = None, use_cache: bool = True, methods: tuple[str, ...] = METHODS,
                     corner: config.Corner = config.TT,
                     slews_s: tuple[float, ...] = config.METHOD_C_CLK_SLEWS_S,
                     progress: Progress | None = None,
                     cells_by_kind: dict[str, tuple[str, ...]] | None = None) -> MainJob:
    """Characterize `cells` on each of `kinds` (the main job), or, given `cells_by_kind` {netlist kind: its
    cells} (CI's sample, config.CI_SAMPLE; `cells` then empty), each kind's own cells on that kind; check
    every entry, and write only what passed.

    Per netlist kind and pushout setting a candidate library holds every entry measured; it is checked
    against its gates (checks.verify: independent decks at points the tables and fits never saw;
    checks.compare: the clock-to-Q median against the kit's tables), gate.decide leaves out what
    missed, and the rest is written, then re-verified from the file itself (its own units, the runs
    from the cache): every entry written must pass, and every unit left out must be declared in it.
    `methods` selects the metastability methods (A the keeper, B the cell, C clock slew); where A and
    B both ran, their agreement with direct runs is measured too; Method C runs at `slews_s`.
    `progress` reports the characterization's pool as it runs (progress.Progress); a task that fails
    ends the job with progress.TaskError."""
    from .checks.verify import verify_library, verify_model

    by_kind = _cells_by_kind(cells, kinds, cells_by_kind)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    res_dir = out_dir / "results"
    t0 = time.time()
    ctxs = [make_context(kind, out_dir / "runs", corner=corner, use_cache=use_cache) for kind in by_kind]
    results = characterize(ctxs, by_kind, n_workers, methods, slews_s, progress)
    areas = {cell: cell_area_um2(ctxs[0].kit, cell) for kind_cells in by_kind.values() for cell in kind_cells}
    candidates: dict[str, Library] = {}
    for ctx in ctxs:
        res = results[ctx.kind]
        save_results(res, res_dir / f"{ctx.kind}.json")
        (res_dir / f"method_c_{ctx.kind}.json").unlink(missing_ok=True)  # a reused folder keeps no earlier run's
        if res.slew:
            from .procedures.clock_slew import fit_points, merge_points
            from .report_slew import write_results

            points = merge_points(res.slew)
            write_results(res_dir / f"method_c_{ctx.kind}.json", points, fit_points(points))
        for po_name, lib in build_libraries(ctx, res, by_kind[ctx.kind], areas).items():
            candidates[f"{ctx.kind}_{po_name}"] = lib
    first_po = next(iter(config.PUSHOUT_SETTINGS))
    shipped = pd.concat([compare_with_shipped(candidates[f"{ctx.kind}_{first_po}"], ctxs[0].kit, corner)
                         for ctx in ctxs], ignore_index=True)
    shipped.to_csv(res_dir / "shipped_compare.csv", index=False)
    figures = clk_to_q_figures(shipped)
    jobs = [(ctx, results[ctx.kind].pair[c], results[ctx.kind].meta[c]) for ctx in ctxs for c in by_kind[ctx.kind]
            if c in results[ctx.kind].pair and c in results[ctx.kind].meta]
    if jobs:
        from .checks.agreement import agreement_table, run_agreement

        rows = run_agreement(jobs, n_workers)
        agreement_table(rows).to_csv(res_dir / "agreement.csv", index=False)
        (res_dir / "agreement.json").write_text(json.dumps(_jsonable(rows), indent=1))
    job = MainJob({}, candidates, {}, {})
    for key, lib in candidates.items():
        pct = 100.0 * config.PUSHOUT_SETTINGS[lib.pushout]
        rep = verify_model(lib, pct, out_dir / "runs", n_workers, source=f"{lib.name} (candidate)")
        rep.table.to_csv(res_dir / f"verify_{key}.csv", index=False)
        gate = gate_mod.decide(key, rep.table, [f for f in figures if f.kind == lib.netlist_kind])
        path = write_library(gate_mod.apply(lib, gate), out_dir / f"{lib.name}.lib")
        written = verify_library(path, out_dir / "runs", n_workers)
        written.table.to_csv(res_dir / f"written_verify_{key}.csv", index=False)
        problems = list(gate.problems)
        if not written.ok:
            problems += [f"{key}: written entry {r['cell']} {r['arc']} {r['entry']} {r['point']} misses "
                         f"({r['failure'] or 'value'}: {r['detail']})".strip()
                         for _, r in written.misses().iterrows() if r["failure"] not in ("recorded", "left out")]
        problems += _declared_match(key, gate, written.table)
        job.written[key], job.gates[key] = path, gate
        job.summaries[key] = gate_mod.summary(key, rep.table, written.table, gate)
        if not math.isfinite(job.summaries[key]["worst_margin_written"]):
            problems.append(f"{key}: the worst margin of the written entries is not a number")
        elif job.summaries[key]["worst_margin_written"] > 1.0:
            problems.append(f"{key}: a written entry misses (worst margin "
                            f"{job.summaries[key]['worst_margin_written']:.3f})")
        job.problems += problems
    (res_dir / "gate.json").write_text(json.dumps(_jsonable({"libraries": job.summaries,
                                                              "problems": job.problems}), indent=1))
    from .cells import FLOPS
    from .sim.pool import workers

    (res_dir / "wall.json").write_text(json.dumps({
        "wall_s": time.time() - t0, "workers": n_workers or workers(),
        "flop_kinds": sum(1 for kind_cells in by_kind.values() for c in kind_cells if c in FLOPS)}))
    from .report import check_report, write_report

    write_report(out_dir)
    job.problems += check_report(out_dir)
    return job


def format_summary(job: MainJob, out_dir: Path | None = None,
                   shortfalls_path: Path = ROOT / "SHORTFALLS.md") -> str:
    """What `ensettle characterize` prints at its end: per library, what was written, its worst margin
    against the limit, and what was left out; the recorded Method B failures (never written); the files
    written (`out_dir`: the folder of the libraries unless given); the SHORTFALLS rows this run stands
    behind and how many rows SHORTFALLS.md holds; the problems and the verdict."""
    limit = 1.0  # a margin is |error| / limit of the entry's own gate: 1.0 is the limit itself
    try:
        rows = read_shortfalls(shortfalls_path) if Path(shortfalls_path).is_file() else None
        unread = "" if rows is not None else f"SHORTFALLS.md: none at {shortfalls_path}"
    except (OSError, ValueError) as exc:
        rows, unread = None, f"SHORTFALLS.md: cannot read {shortfalls_path}: {exc}"

    def listed(row_id: str) -> str:
        if rows is None:
            return ""
        return " (in SHORTFALLS.md)" if row_id in rows else " (NOT in SHORTFALLS.md)"

    lines, stands = [], []
    for key, s in job.summaries.items():
        worst = s["worst_margin_written"]
        lines.append(f"{job.written[key]}: {s['entries_written']} entries written, worst margin "
                     f"{worst:.3f}; {s['entries_left_out']} entries left out in {s['units_left_out']} units")
        lines.append(f"  worst margin {worst:.3f} against limit {limit:.3f}: "
                     f"{'met' if worst <= limit else 'NOT met'}")  # NaN is not met
        lines += [f"  left out {lo['id']}: {lo['reason']}" for lo in s["left_out"]]
        stands += [lo["id"] for lo in s["left_out"]]
    # a Method B edge that gave no tau is recorded, never written (README "What the gate leaves out"):
    # once per netlist kind, whatever the pushout setting
    recorded = {(lib.netlist_kind, c.name): c.meta_note for lib in job.candidates.values() for c in lib.cells
                if c.ff is not None and c.tau_s is None and c.meta_note}
    for (kind, cell), note in sorted(recorded.items()):
        lines.append(f"not written, recorded: {cell} {kind} ensettle_tau_b/ensettle_t0_b: {note}")
        prefix = f"method-b-{cell.split('_')[0]}-{kind}-"
        found = sorted(r for r in rows or () if r.startswith(prefix))
        stands += found if found else [prefix + "*"]
    files = [Path(p) for p in job.written.values()]
    out_dir = Path(out_dir) if out_dir is not None else (files[0].parent if files else None)
    if out_dir is not None:
        files += [p for p in (out_dir / "report.md", out_dir / "figures", out_dir / "results") if p.exists()]
    if files:
        lines.append("files written:")
        lines += [f"  {p}/ ({sum(1 for f in p.iterdir() if f.is_file())} files)" if p.is_dir() else f"  {p}"
                  for p in files]
    if stands:
        lines.append("SHORTFALLS rows this run stands behind:")
        lines += [f"  {r}{listed(r)}" for r in stands]
    lines.append(unread or f"SHORTFALLS.md: {len(rows)} rows stand")
    lines += [f"problem: {p}" for p in job.problems]
    lines.append("ensettle characterize: " + ("every written entry passed its check" if job.ok else
                                              f"{len(job.problems)} checks could not run or missed"))
    return "\n".join(lines)

"""`ensettle characterize`: kit -> ngspice -> Liberty + results + comparison + report, into one folder."""
from __future__ import annotations

import dataclasses
import json
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import config
from .bench import make_context
from .characterize import METHODS, KindResults, build_libraries, characterize
from .checks.compare import compare_file
from .liberty.area import cell_area_um2
from .liberty.write import write_library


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


def run_characterize(cells: tuple[str, ...], out_dir: Path, kinds: tuple[str, ...] = config.NETLIST_KINDS,
                     n_workers: int | None = None, use_cache: bool = True, methods: tuple[str, ...] = METHODS,
                     with_verify: bool = True, corner: config.Corner = config.TT,
                     slews_s: tuple[float, ...] = config.METHOD_C_CLK_SLEWS_S) -> dict[str, Path]:
    """Characterize `cells` on each netlist kind; write the Liberty files, results and report.
    `methods` selects the metastability methods (A the keeper, B the cell, C clock slew); where A and B
    both ran, their agreement with direct runs is measured too (checks/agreement.py); Method C runs at
    the CLK slews `slews_s`."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    ctxs = [make_context(kind, out_dir / "runs", corner=corner, use_cache=use_cache) for kind in kinds]
    results = characterize(ctxs, cells, n_workers, methods, slews_s)
    areas = {cell: cell_area_um2(ctxs[0].kit, cell) for cell in cells}
    written: dict[str, Path] = {}
    for ctx in ctxs:
        res = results[ctx.kind]
        save_results(res, out_dir / "results" / f"{ctx.kind}.json")
        if res.slew:
            from .procedures.clock_slew import fit_points, merge_points
            from .report_slew import write_results

            points = merge_points(res.slew)
            write_results(out_dir / "results" / f"method_c_{ctx.kind}.json", points, fit_points(points))
        for po_name, lib in build_libraries(ctx, res, cells, areas).items():
            written[f"{ctx.kind}_{po_name}"] = write_library(lib, out_dir / f"{lib.name}.lib")
    frames = [compare_file(written[f"{ctx.kind}_{next(iter(config.PUSHOUT_SETTINGS))}"], ctxs[0].kit)
              for ctx in ctxs]
    pd.concat(frames, ignore_index=True).to_csv(out_dir / "results" / "shipped_compare.csv", index=False)
    jobs = [(ctx, results[ctx.kind].pair[c], results[ctx.kind].meta[c]) for ctx in ctxs for c in cells
            if c in results[ctx.kind].pair and c in results[ctx.kind].meta]
    if jobs:
        from .checks.agreement import agreement_table, run_agreement

        rows = run_agreement(jobs, n_workers)
        agreement_table(rows).to_csv(out_dir / "results" / "agreement.csv", index=False)
        (out_dir / "results" / "agreement.json").write_text(json.dumps(_jsonable(rows), indent=1))
    if with_verify:
        from .checks.verify import verify_library

        for key, path in written.items():
            rep = verify_library(path, out_dir / "runs", n_workers)
            rep.table.to_csv(out_dir / "results" / f"verify_{key}.csv", index=False)
    (out_dir / "results" / "wall.json").write_text(json.dumps({"wall_s": time.time() - t0}))
    from .report import write_report

    write_report(out_dir)
    return written

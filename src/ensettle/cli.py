"""`ensettle characterize | verify | report | bench`: each command parses its arguments and calls one function."""
from __future__ import annotations

import argparse
import json
import shutil
import sys
from pathlib import Path

from . import config
from .cells import known_names


class UsageError(Exception):
    """An argument Ensettle cannot use, found before any run starts (before any pool, ngspice run or
    output folder): `main` prints it as one line `ensettle: error: ...` and exits with status 2."""


def _names(arg: str) -> tuple[str, ...]:
    """Comma-separated names, stripped, blanks and repeats dropped, first order kept."""
    return tuple(dict.fromkeys(n.strip() for n in arg.split(",") if n.strip()))


def _known_cells(names: tuple[str, ...], where: str) -> tuple[str, ...]:
    known = ", ".join(known_names())
    if not names:
        raise UsageError(f"{where}: no cell given; known cells: {known}")
    unknown = [n for n in names if n not in known_names()]
    if unknown:
        raise UsageError(f"{where}: unknown cell{'s' if len(unknown) > 1 else ''} "
                         f"{', '.join(map(repr, unknown))}; known cells: {known}")
    return names


def _cells(arg: str | None) -> tuple[str, ...]:
    if arg is None:
        return config.DEFAULT_CELLS
    path = Path(arg)
    if path.is_file():
        lines = [ln.split("#")[0].strip() for ln in path.read_text().splitlines()]
        return _known_cells(tuple(dict.fromkeys(n for n in lines if n)), f"--cells file {arg}")
    if "," not in arg and ("/" in arg or "." in arg):  # no cell name holds either: a file was meant
        raise UsageError(f"--cells: no such file {arg}; give a file with one cell per line or cell names "
                         f"separated by commas; known cells: {', '.join(known_names())}")
    return _known_cells(_names(arg), "--cells")


def _kinds(arg: str) -> tuple[str, ...]:
    names = _names(arg)
    known = ", ".join(config.NETLIST_KINDS)
    if not names:
        raise UsageError(f"--kinds: no netlist kind given; known kinds: {known}")
    unknown = [k for k in names if k not in config.NETLIST_KINDS]
    if unknown:
        raise UsageError(f"--kinds: unknown netlist kind{'s' if len(unknown) > 1 else ''} "
                         f"{', '.join(map(repr, unknown))}; known kinds: {known}")
    return names


def _methods(arg: str) -> tuple[str, ...]:
    from .characterize import METHODS

    names = tuple(m.upper() for m in _names(arg))
    unknown = [m for m in names if m not in METHODS]
    if unknown:
        raise UsageError(f"--methods: unknown method{'s' if len(unknown) > 1 else ''} "
                         f"{', '.join(map(repr, unknown))}; known methods: {', '.join(METHODS)} "
                         f"(separated by commas, '' for none)")
    return names


def _workers(n: int | None) -> int | None:
    if n is not None and n < 1:
        raise UsageError(f"--workers: {n} workers; give at least 1 (or leave it out for one per core)")
    return n


def _out_folder(arg: str, flag: str = "--out") -> Path:
    out = Path(arg)
    if out.exists() and not out.is_dir():
        raise UsageError(f"{flag}: {out} exists and is not a folder")
    return out


def _kit(kinds: tuple[str, ...]) -> None:
    """The kit, the flow's shipped Liberty and ngspice, before any run needs them."""
    from .kit import KitError, find_kit
    from .sim.runner import NGSPICE

    try:
        find_kit().check_files(kinds, config.TT)
    except KitError as exc:
        raise UsageError(str(exc)) from None
    if shutil.which(NGSPICE) is None:
        raise UsageError(f"ngspice not found: no program {NGSPICE!r} on PATH or at that path; install ngspice "
                         f"or set ENSETTLE_NGSPICE to its path")


def _liberty_kind(path: Path) -> str:
    """Read `path` the way `ensettle verify` will and return its netlist kind; UsageError on anything
    that would stop verify before its first run."""
    from .checks.verify import VerifyError, read_pushout_pct
    from .kit import KitError
    from .liberty.read import LibertyReadError, read_library

    written_by = "verify reads Liberty written by `ensettle characterize`"
    if not path.exists():
        raise UsageError(f"verify: no such Liberty file: {path}")
    if not path.is_file():
        raise UsageError(f"verify: {path} is not a file; {written_by}")
    try:
        lib = read_library(path)
    except (LibertyReadError, KitError, OSError, EOFError, ValueError, KeyError, TypeError) as exc:
        reason = str(exc).removeprefix(f"{path.name}: ")
        raise UsageError(f"verify: cannot read {path} as Liberty: {reason}; {written_by}") from None
    try:
        pushout_pct = read_pushout_pct(path)
    except VerifyError as exc:
        raise UsageError(f"verify: {exc}; {written_by}") from None
    if not lib.netlist_kind:
        raise UsageError(f"verify: {path}: no ensettle_netlist_kind: cannot tell which netlist to re-simulate; "
                         f"{written_by}")
    if lib.netlist_kind not in config.NETLIST_KINDS:
        raise UsageError(f"verify: {path}: netlist kind {lib.netlist_kind!r} (ensettle_netlist_kind) is not "
                         f"one of {', '.join(config.NETLIST_KINDS)}: cannot tell which netlist to re-simulate")
    if not 0 < pushout_pct < 100:
        raise UsageError(f"verify: {path}: ensettle_pushout_pct {pushout_pct:g} is not a percentage "
                         f"between 0 and 100")
    if not lib.cells:
        raise UsageError(f"verify: {path} holds no cell; known cells: {', '.join(known_names())}")
    _known_cells(tuple(c.name for c in lib.cells), f"verify: {path}")
    return lib.netlist_kind


def cmd_characterize(ns: argparse.Namespace) -> int:
    cells, kinds, methods = _cells(ns.cells), _kinds(ns.kinds), _methods(ns.methods)
    workers, out = _workers(ns.workers), _out_folder(ns.out)
    _kit(kinds)
    from .pipeline import format_summary, run_characterize
    from .progress import Progress, TaskError

    try:
        job = run_characterize(
            cells=cells,
            out_dir=out,
            kinds=kinds,
            n_workers=workers,
            use_cache=not ns.no_cache,
            methods=methods,
            progress=Progress(sys.stderr, quiet=ns.quiet),
        )
    except TaskError as exc:  # a simulation that failed: its cell, arc, point and log, status 1
        print(f"ensettle: error: {exc}", file=sys.stderr)
        return 1
    print(format_summary(job, out))
    return 0 if job.ok else 1


def cmd_verify(ns: argparse.Namespace) -> int:
    kinds = tuple(dict.fromkeys(_liberty_kind(p) for p in ns.liberty))
    workers, runs = _workers(ns.workers), _out_folder(ns.runs, "--runs")
    _kit(kinds)
    from .checks.verify import main as verify_main

    return verify_main([str(p) for p in ns.liberty], runs_root=runs, n_workers=workers)


def cmd_report(ns: argparse.Namespace) -> int:
    out = _out_folder(ns.out)
    if not (out / "results").is_dir():
        raise UsageError(f"--out: no results in {out} (no {out / 'results'} folder): report rewrites the "
                         f"report of an `ensettle characterize --out {out}` run")
    from .report import check_report, write_report

    write_report(out)
    problems = check_report(out)
    for problem in problems:
        print(f"ensettle: report: {problem}", file=sys.stderr)
    return 1 if problems else 0


BENCHES = ("searches", "sessions")


def _benches(arg: str) -> tuple[str, ...]:
    names = _names(arg)
    unknown = [n for n in names if n not in BENCHES]
    if not names or unknown:
        raise UsageError(f"--what: {'unknown ' + ', '.join(map(repr, unknown)) if unknown else 'nothing given'}; "
                         f"known: {', '.join(BENCHES)}")
    return names


def cmd_bench(ns: argparse.Namespace) -> int:
    cells, kinds, what = _cells(ns.cells), _kinds(ns.kinds), _benches(ns.what)
    workers, out = _workers(ns.workers), _out_folder(ns.out)
    main_out = _out_folder(ns.main, "--main") if ns.main else None
    from .cells import FLOPS

    flops = [c for c in cells if c in FLOPS]
    if not flops:
        raise UsageError(f"--cells: no flip-flop among {', '.join(cells)}: the bench measures setup and hold")
    _kit(kinds)
    (out / "results").mkdir(parents=True, exist_ok=True)
    status = 0
    if "sessions" in what:
        from .bench import make_context
        from .pipeline import _jsonable
        from .session_bench import format_session_bench, run_session_bench

        runs = [run_session_bench(make_context(k, out / "bench-runs"), flops[0], out / "bench-runs" / f"session-{k}")
                for k in kinds]
        (out / "results" / "session_bench.json").write_text(json.dumps(_jsonable(runs), indent=1))
        print(format_session_bench(runs))
        status |= 0 if all(r.worst_c2q_difference_s() <= config.SESSION_C2Q_TOL_S for r in runs) else 1
    if "searches" in what:
        from .search_bench import format_bench, main_job_costs, run_bench

        res = run_bench(cells, kinds, out / "bench-runs", workers)
        (out / "results" / "bench.json").write_text(json.dumps(res.as_dict(), indent=1))
        print(format_bench(res, main_job_costs(main_out) if main_out else None))
        status |= 0 if all(a.passed for a in res.agreement) else 1
    return status


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="ensettle", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("characterize", help="measure the cell list, check every entry and write into --out the "
                                            "Liberty of what passed, and the report; non-zero when a check "
                                            "could not run")
    c.add_argument("--cells", help="a file with one cell per line, or names separated by commas "
                                   f"(default: the first release's list); known cells: {', '.join(known_names())}")
    c.add_argument("--out", default="out", help="output folder (default: out)")
    c.add_argument("--kinds", default=",".join(config.NETLIST_KINDS),
                   help="netlist kinds, separated by commas: pex (extracted .sp), cdl (plain); default both")
    c.add_argument("--workers", type=int, default=None, help="process-pool size (default: nproc)")
    c.add_argument("--no-cache", action="store_true", help="re-run every deck even if its hash was run")
    c.add_argument("--methods", default="A,B,C",
                   help="metastability methods, separated by commas: A (the keeper: .ic on the resolving "
                        "loop), B (the cell through its clock path), C (clock slew sweep); '' for none "
                        "(default A,B,C)")
    c.add_argument("--quiet", action="store_true",
                   help="no progress on stderr (by default: a bar on a terminal, else one line per netlist "
                        "kind, cell and arc class as it completes); the closing summary is still printed")
    c.set_defaults(fn=cmd_characterize)

    v = sub.add_parser("verify", help="re-simulate a written Liberty with independent decks; non-zero on a miss")
    v.add_argument("liberty", nargs="+", type=Path)
    v.add_argument("--runs", default="out/verify-runs", help="run folders for the re-simulation")
    v.add_argument("--workers", type=int, default=None, help="process-pool size (default: nproc)")
    v.set_defaults(fn=cmd_verify)

    b = sub.add_parser("bench", help="side by side, uncached: the plain setup/hold bisection and the curve search "
                                     "(--what searches: --out/results/bench.json; non-zero if they differ by more "
                                     "than CONSTRAINT_TOL anywhere), and a live ngspice session against a process "
                                     "per point (--what sessions: --out/results/session_bench.json; non-zero if "
                                     "clock-to-Q differs by more than SESSION_C2Q_TOL_S)")
    b.add_argument("--what", default=",".join(BENCHES), help="benches, separated by commas (default: both)")
    b.add_argument("--cells", default="DFFHQNx1_ASAP7_75t_R", help="flip-flops, separated by commas, or a file")
    b.add_argument("--kinds", default=",".join(config.NETLIST_KINDS), help="netlist kinds (default both)")
    b.add_argument("--out", default="out", help="output folder (default: out)")
    b.add_argument("--main", default=None, help="a characterize output folder whose runs and CPU-seconds per arc "
                                                "class are printed beside the bench")
    b.add_argument("--workers", type=int, default=None, help="process-pool size (default: nproc)")
    b.set_defaults(fn=cmd_bench)

    r = sub.add_parser("report", help="(re)write report.md and its figures from the results in --out")
    r.add_argument("--out", default="out")
    r.set_defaults(fn=cmd_report)
    return p


def main(argv: list[str] | None = None) -> int:
    """Run one command; an argument it cannot use ends the process with one line on stderr and status 2
    (argparse's own convention) before anything runs or is written."""
    parser = build_parser()
    ns = parser.parse_args(argv)
    try:
        return ns.fn(ns)
    except UsageError as exc:
        parser.exit(2, f"{parser.prog}: error: {' '.join(str(exc).split())}\n")


if __name__ == "__main__":
    sys.exit(main())

"""`ensettle characterize | verify | report`: each command parses its arguments and calls one function."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import config


def _cells(arg: str | None) -> tuple[str, ...]:
    if arg is None:
        return config.DEFAULT_CELLS
    path = Path(arg)
    if path.is_file():
        names = [ln.split("#")[0].strip() for ln in path.read_text().splitlines()]
        return tuple(n for n in names if n)
    return tuple(n.strip() for n in arg.split(",") if n.strip())


def _methods(arg: str) -> tuple[str, ...]:
    from .characterize import METHODS

    names = tuple(m.strip().upper() for m in arg.split(",") if m.strip())
    unknown = [m for m in names if m not in METHODS]
    if unknown:
        raise SystemExit(f"ensettle characterize: unknown methods {unknown}; known {', '.join(METHODS)}")
    return names


def cmd_characterize(ns: argparse.Namespace) -> int:
    from .pipeline import run_characterize

    run_characterize(
        cells=_cells(ns.cells),
        out_dir=Path(ns.out),
        kinds=tuple(ns.kinds.split(",")),
        n_workers=ns.workers,
        use_cache=not ns.no_cache,
        methods=_methods(ns.methods),
        with_verify=not ns.no_verify,
    )
    return 0


def cmd_verify(ns: argparse.Namespace) -> int:
    from .checks.verify import main as verify_main

    return verify_main([str(p) for p in ns.liberty], runs_root=Path(ns.runs), n_workers=ns.workers)


def cmd_report(ns: argparse.Namespace) -> int:
    from .report import write_report

    write_report(Path(ns.out))
    return 0


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="ensettle", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("characterize", help="measure the cell list and write Liberty + report into --out")
    c.add_argument("--cells", help="a file with one cell per line, or names separated by commas "
                                   "(default: the first release's list)")
    c.add_argument("--out", default="out", help="output folder (default: out)")
    c.add_argument("--kinds", default=",".join(config.NETLIST_KINDS),
                   help="netlist kinds: pex (extracted .sp), cdl (plain); default both")
    c.add_argument("--workers", type=int, default=None, help="process-pool size (default: nproc)")
    c.add_argument("--no-cache", action="store_true", help="re-run every deck even if its hash was run")
    c.add_argument("--methods", default="A,B,C",
                   help="metastability methods, separated by commas: A (the keeper: .ic on the resolving "
                        "loop), B (the cell through its clock path), C (clock slew sweep); '' for none "
                        "(default A,B,C)")
    c.add_argument("--no-verify", action="store_true", help="skip the independent re-simulation")
    c.set_defaults(fn=cmd_characterize)

    v = sub.add_parser("verify", help="re-simulate a written Liberty with independent decks; non-zero on a miss")
    v.add_argument("liberty", nargs="+", type=Path)
    v.add_argument("--runs", default="out/verify-runs", help="run folders for the re-simulation")
    v.add_argument("--workers", type=int, default=None)
    v.set_defaults(fn=cmd_verify)

    r = sub.add_parser("report", help="(re)write report.md and its figures from the results in --out")
    r.add_argument("--out", default="out")
    r.set_defaults(fn=cmd_report)
    return p


def main(argv: list[str] | None = None) -> int:
    ns = build_parser().parse_args(argv)
    return ns.fn(ns)


if __name__ == "__main__":
    sys.exit(main())

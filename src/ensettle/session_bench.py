"""A live ngspice session against a process per point, side by side in one run.

The probes of one setup curve (`config.SESSION_BENCH_*`: D falling, D and CLK slew 20 ps, load
`config.CONSTRAINT_LOAD_F`, offsets from the undisturbed one to the failing side) are each run three
ways in turn, uncached, in one process, so the machine's drift falls on all three alike:
  process   a process per point with the whole timeline, the storing pulse in every run (how every
            capture ran before the live sessions);
  snapshot  a process per point from the snapshot (`.ic`, the shifted timeline): what starting from
            the snapshot saves, without a session;
  session   a point of one live ngspice from the snapshot (its start counted once).
CPU-seconds are ngspice's own (a process: the children's rusage; the live one: /proc, its start and
circuit load included); wall is around each call. Clock-to-Q must agree between the three ways.
"""
from __future__ import annotations

import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config
from .bench import Context
from .procedures.flop_capture import (CaptureSpec, capture, capture_process, fail_offset_s, live_base,
                                      ref_offset_s)
from .sim import live

WAYS = ("process", "snapshot", "session")


@dataclass
class SessionBench:
    kind: str
    cell: str
    offsets_s: list[float]
    cpu_s: dict[str, float] = field(default_factory=dict)  # way -> CPU-seconds over all points
    wall_s: dict[str, float] = field(default_factory=dict)
    c2q_s: dict[str, list] = field(default_factory=dict)  # way -> clock-to-Q per offset (None: no capture)

    def ratios(self) -> dict[str, float]:
        """CPU and wall of each process way over the session's."""
        out = {}
        for way in ("process", "snapshot"):
            out[f"cpu_{way}_over_session"] = self.cpu_s[way] / self.cpu_s["session"]
            out[f"wall_{way}_over_session"] = self.wall_s[way] / self.wall_s["session"]
        return out

    def worst_c2q_difference_s(self) -> float:
        """The largest clock-to-Q difference between any way and the session, over the points where
        both captured; inf where one captured and the other did not."""
        worst = 0.0
        for way in ("process", "snapshot"):
            for a, b in zip(self.c2q_s[way], self.c2q_s["session"]):
                if (a is None) != (b is None):
                    return float("inf")
                if a is not None:
                    worst = max(worst, abs(a - b))
        return worst

    def summary_row(self) -> dict:
        return {"points": len(self.offsets_s), **self.ratios(), "worst_c2q_difference_s": self.worst_c2q_difference_s()}


def run_session_bench(ctx: Context, cell: str, scratch: Path) -> SessionBench:
    """The three ways on `cell`'s bench curve, in a scratch run folder (deleted afterwards)."""
    shutil.rmtree(scratch, ignore_errors=True)
    bench_ctx = Context(ctx.kit, ctx.corner, ctx.header, ctx.kind, scratch, use_cache=False)
    sd = sc = config.SESSION_BENCH_SLEW_S
    frac = ctx.slew_fraction
    ref, fail = ref_offset_s(sc, sd, frac), fail_offset_s(sc, sd, frac)
    offsets = [float(x) for x in np.linspace(ref, fail, config.SESSION_BENCH_POINTS)]
    res = SessionBench(ctx.kind, cell, offsets, {w: 0.0 for w in WAYS}, {w: 0.0 for w in WAYS},
                       {w: [] for w in WAYS})
    spec = lambda x: CaptureSpec(cell, sc, sd, config.CONSTRAINT_LOAD_F, captured_high=False,
                                 setup_offset_s=x, tail="search")
    capture_process(bench_ctx, spec(ref), config.TMAX_S, from_snapshot=True)  # the snapshot run, once, not timed
    t = time.perf_counter()
    mine = live.session(bench_ctx.sim, live_base(bench_ctx, cell, False, config.CONSTRAINT_LOAD_F))
    res.wall_s["session"] += time.perf_counter() - t
    res.cpu_s["session"] += live._cpu_s(mine.proc.pid)  # its start and circuit load
    try:
        for x in offsets:
            for way in WAYS:
                t = time.perf_counter()
                if way == "session":
                    cap = capture(bench_ctx, spec(x), config.TMAX_S)
                else:
                    cap = capture_process(bench_ctx, spec(x), config.TMAX_S, from_snapshot=way == "snapshot")
                res.wall_s[way] += time.perf_counter() - t
                res.cpu_s[way] += cap.cpu_s
                res.c2q_s[way].append(cap.c2q_s)
    finally:
        for key in [k for k, s in live._OPEN.items() if s.sim.runs_root == scratch]:
            live._OPEN.pop(key).close()
        shutil.rmtree(scratch, ignore_errors=True)
    return res


def format_session_bench(runs: list[SessionBench]) -> str:
    lines = []
    for r in runs:
        q = r.ratios()
        lines.append(f"{r.kind} {r.cell}: {len(r.offsets_s)} points; CPU-s process {r.cpu_s['process']:.2f}, "
                     f"snapshot {r.cpu_s['snapshot']:.2f}, session {r.cpu_s['session']:.2f} "
                     f"(process/session {q['cpu_process_over_session']:.2f}, snapshot/session "
                     f"{q['cpu_snapshot_over_session']:.2f}); wall process/session {q['wall_process_over_session']:.2f}; "
                     f"worst clock-to-Q difference {r.worst_c2q_difference_s() * 1e12:.2g} ps")
    return "\n".join(lines)

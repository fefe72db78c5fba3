"""One ngspice session per sweep, with each point's result cached by the deck's hash and the point.

A sweep deck is a circuit (the `base` deck: everything but the .control block) and a .control block:
a preamble, then one block per point that runs its analysis and prints the point's figures after a
marker line. The base deck is hashed once (the runner's salt: model, OSDI, .spiceinit, ngspice
version); each point is cached under that hash and the hash of its own rendered block
(`points/<hh>/<base hash>/<block hash>.json`), so whatever the block says (the offset, the max
timestep, the thresholds) is part of the point's identity. Only points not in the cache go into the
session: a sweep run twice costs no ngspice time, and one extended by a few points runs those alone.
The session's own run folder (deck, log) is kept like any other run.

A block carries the text INDEX where its position in the session goes; its figures are the
`name = value` lines from ngspice's `print` (with `numdgt` set, so every value keeps double precision)
between the lines `ENSETTLE_POINT <index>` and `ENSETTLE_END <index>`; ngspice's own echo of a `meas`
result (also `name = value`) comes before the first marker and is never read. A point the session never reached (a sweep that
stopped itself) is recorded as unreached in the cache.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .runner import SimulationError, Simulator

_MARK = re.compile(r"^ENSETTLE_POINT (\d+)\s*\n(.*?)^ENSETTLE_END \1\s*$", re.M | re.S)
_VALUE = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


@dataclass
class SessionTally:
    sessions: int = 0  # ngspice processes started
    points_run: int = 0  # points simulated in them
    points_cached: int = 0  # points read from the point cache
    cpu_s: float = 0.0

    def merge(self, other: "SessionTally") -> None:
        self.sessions += other.sessions
        self.points_run += other.points_run
        self.points_cached += other.points_cached
        self.cpu_s += other.cpu_s


INDEX = "INDEX"  # where a point block's position in the session goes


@dataclass
class PointSweep:
    """Run point blocks of one base deck in sessions: `preamble` opens the .control block, each point
    is a rendered block (with INDEX for its position), `names` are the figures each point prints."""

    sim: Simulator
    base: str
    preamble: str
    names: tuple[str, ...]
    tally: SessionTally = field(default_factory=SessionTally)

    def _cache(self) -> Path:
        h = self.sim.deck_hash(self.base + "\n" + self.preamble, "session-base")
        return self.sim.runs_root / "points" / h[:2] / h

    @staticmethod
    def key(block: str) -> str:
        return hashlib.sha256(block.encode()).hexdigest()[:24]

    def _get(self, key: str) -> dict | None:
        path = self._cache() / f"{key}.json"
        if self.sim.use_cache and path.is_file():
            return json.loads(path.read_text())
        return None

    def _put(self, key: str, values: dict) -> None:
        folder = self._cache()
        folder.mkdir(parents=True, exist_ok=True)
        tmp = folder / f".{key}.{os.getpid()}.tmp"
        tmp.write_text(json.dumps(values))
        os.replace(tmp, folder / f"{key}.json")

    def run(self, blocks: list[str]) -> list[dict | None]:
        """Figures of every point (cached, or run in one new session) in the order given; None for a
        point the session did not reach because the sweep stopped itself."""
        keys = [self.key(b) for b in blocks]
        found = {k: self._get(k) for k in keys}
        todo = [(k, b) for k, b in zip(keys, blocks) if found[k] is None]
        self.tally.points_cached += len(keys) - len(todo)
        if todo:
            body = [b.replace(INDEX, str(i)) for i, (_, b) in enumerate(todo)]
            deck = "\n".join([self.base.rstrip(), self.preamble, *body, ".endc", ".end", ""])
            run_dir, log_text, cpu_s, cached = self.sim.run_log(deck)
            values = parse_points(log_text, len(todo), self.names, run_dir)
            if not cached:
                self.tally.sessions += 1
                self.tally.points_run += sum(1 for v in values if v is not None)
                self.tally.cpu_s += cpu_s
            for (k, _), v in zip(todo, values):
                self._put(k, v if v is not None else {"unreached": 1})
                found[k] = v
        return [None if (v is None or "unreached" in v) else v for v in (found[k] for k in keys)]


def parse_points(log_text: str, n: int, names: tuple[str, ...], run_dir: Path) -> list[dict | None]:
    """Per index 0..n-1 the printed figures, or None for a point the session never reached (a sweep
    that stopped itself); a reached point that lacks a figure is an error."""
    out: list[dict | None] = [None] * n
    for m in _MARK.finditer(log_text):
        idx = int(m.group(1))
        vals = {k.lower(): float(v) for k, v in _VALUE.findall(m.group(2))}
        missing = [k for k in names if k not in vals]
        if missing or not 0 <= idx < n:
            raise SimulationError(f"session point {idx}: no value for {missing}", run_dir)
        out[idx] = {k: vals[k] for k in names}
    return out

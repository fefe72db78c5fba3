"""One ngspice kept alive per base circuit, and a cache of measured points keyed by the base deck's
hash and the point.

A base deck is a whole circuit (sources, loads, an initial-state `.nodeset`, one placeholder `.tran`
that is never run); a point is a short block of ngspice commands that `alter` the base's sources and
loads and runs its own `tran`. The base is loaded once into `ngspice -p` (pipe mode: commands on
stdin, everything ngspice prints on stdout) and serves every point a worker process sends it: a
sequential search sends its probes one after the other, a grid sweeps its points. Each point's
measured figures are cached at `points/<hh>/<base hash>/<point hash>.json` under the run root, as
soon as that point is measured, with the label of the search it was measured for: a rerun runs no
ngspice, a changed base or block misses, and a killed run loses only the points it had not
finished. What ngspice printed for every point is appended to the session's `out.log`; waveforms
are read from a `wrdata` file and deleted once measured, kept only for a point that failed.

Every invariant of a process per point holds per point: a line of the log that says the run
failed (runner.fatal_line) or a time vector that stops before the point's tstop is a
SimulationError naming the session folder, the point and the log. So is a session that does not
answer a batch of commands (loading the base, one point) within config.NGSPICE_HANG_S: it is killed
with everything it started.
"""
from __future__ import annotations

import atexit
import hashlib
import json
import multiprocessing.util
import os
import select
import shutil
import subprocess
import time
from collections import OrderedDict
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from .. import config
from .runner import SimulationError, Simulator, cannot_start, fatal_line, hung, kill, start, wait

MAX_OPEN = 4  # live sessions per worker process (bases of one cell and kind: 2 captured values)
_TICK_S = 1.0 / os.sysconf("SC_CLK_TCK")
_OPEN: "OrderedDict[tuple[int, str], LiveSession]" = OrderedDict()  # (owner pid, base hash) -> session
_CLEANUP_PIDS: set[int] = set()  # processes whose exit closes their sessions
_STARTED = 0  # sessions this process started


@dataclass(frozen=True)
class Point:
    """One point of a live session: its commands (alters and one analysis) and what it measures."""

    block: str  # ngspice commands: `alter ...` lines and one `tran ...`
    tstop_s: float
    vectors: tuple[str, ...]  # e.g. ("v(clk)", "v(qn)"): written by wrdata, time first

    @property
    def key(self) -> str:
        return hashlib.sha256((self.block + "\n" + " ".join(self.vectors)).encode()).hexdigest()[:24]


def _cpu_s(pid: int) -> float:
    """CPU-seconds (user + system) a live process has used so far."""
    with open(f"/proc/{pid}/stat") as fh:
        fields = fh.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) * _TICK_S


class LiveSession:
    """`ngspice -p` holding one base circuit. The base deck is written once per base hash
    (`sessions/<hh>/<base hash>/base.sp`), each session works in a folder of its own below it, whose
    `out.log` holds what ngspice printed while loading, one line per point measured, and, for a point
    that failed, its commands and everything ngspice printed for them (a whole log of every point
    would hold ~1 kB a point)."""

    def __init__(self, sim: Simulator, base: str, digest: str):
        self.sim, self.digest = sim, digest
        global _STARTED
        _STARTED += 1  # a failed session's folder (its log) stays; the next one of this base gets its own
        shared = sim.runs_root / "sessions" / digest[:2] / digest
        shared.mkdir(parents=True, exist_ok=True)
        if not (shared / "base.sp").is_file():
            tmp = shared / f".base.{os.getpid()}.tmp"
            tmp.write_text(base)
            os.replace(tmp, shared / "base.sp")
        self.folder = shared / f"{os.getpid()}.{_STARTED}"
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir()
        (self.folder / ".spiceinit").write_text(sim.spiceinit())
        self.log = open(self.folder / "out.log", "a")
        try:
            self.proc = start(["-p"], self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT)
        except OSError as exc:
            self.log.close()
            raise SimulationError(cannot_start(exc), self.folder) from None
        self._marks = 0
        self._pending = b""  # read from ngspice's stdout, not yet a whole line
        commands = "set numdgt=17\nsource ../base.sp"
        try:
            text = self._send(commands, f"loading the base circuit {shared / 'base.sp'}")
        except SimulationError:
            self.close()
            raise
        self._write(commands + "\n" + text)
        fatal = fatal_line(text)
        if fatal:
            self.close()
            raise SimulationError(f"ngspice could not load the base circuit: {fatal!r}", self.folder)

    def _write(self, text: str) -> None:
        self.log.write(text if text.endswith("\n") else text + "\n")
        self.log.flush()

    def _send(self, commands: str, what: str) -> str:
        """Send commands, return everything ngspice printed for them. No answer (the echoed mark)
        within config.NGSPICE_HANG_S kills the session; `what` names the commands in the error."""
        self._marks += 1
        mark = f"ENSETTLE_DONE_{self._marks}"
        try:
            self.proc.stdin.write(f"{commands}\necho {mark}\n".encode())
            self.proc.stdin.flush()
        except BrokenPipeError:
            self._write(commands)
            raise SimulationError(f"ngspice exited (status {self.proc.poll()}) on {what}", self.folder) from None
        lines = []
        deadline = time.monotonic() + config.NGSPICE_HANG_S
        while True:
            line = self._readline(deadline)
            if not line:  # None: no answer in time; "": ngspice closed its output
                self._write(commands + "\n" + "".join(lines))
                tail = " | ".join(ln.strip() for ln in lines[-6:]) or "nothing printed"
                if line is None:
                    kill(self.proc)
                    raise SimulationError(f"{hung('ngspice -p')} on {what}; log {self.folder / 'out.log'}: "
                                          f"{tail}", self.folder)
                wait(self.proc)  # an ngspice that closed its output but does not end is killed too
                raise SimulationError(f"ngspice exited (status {self.proc.returncode}) on {what}: {tail}",
                                      self.folder)
            if line.strip() == mark:
                return "".join(lines)
            lines.append(line)

    def _readline(self, deadline: float) -> str | None:
        """ngspice's next output line; "" at the end of its output, None if none came by `deadline`
        (time.monotonic)."""
        fd = self.proc.stdout.fileno()
        while b"\n" not in self._pending:
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([fd], [], [], left)[0]:
                return None
            chunk = os.read(fd, 1 << 16)
            if not chunk:
                line, self._pending = self._pending, b""
                return line.decode(errors="replace")
            self._pending += chunk
        line, _, self._pending = self._pending.partition(b"\n")
        return line.decode(errors="replace") + "\n"

    def run(self, point: Point) -> tuple[dict[str, np.ndarray], float]:
        """Run one point: (vectors by name, time first; CPU-seconds it took). A point that fails ends
        the session (the next point of this base starts a new one): no point runs after a failure in
        a circuit that failure may have left changed."""
        try:
            return self._run(point)
        except SimulationError:
            self.close()
            for key in [k for k, v in _OPEN.items() if v is self]:
                del _OPEN[key]
            raise

    def _run(self, point: Point) -> tuple[dict[str, np.ndarray], float]:
        if self.proc.poll() is not None:
            raise SimulationError(f"ngspice exited (status {self.proc.returncode}) before point {point.key}",
                                  self.folder)
        data = self.folder / f"{point.key}.data"
        commands = f"{point.block}\nwrdata {data.name} {' '.join(point.vectors)}\ndestroy all"
        name = f"point {point.key} ({point.block.splitlines()[-1].strip()})"
        before = _cpu_s(self.proc.pid)
        text = self._send(commands, name)
        cpu_s = _cpu_s(self.proc.pid) - before
        where = f"{name}; log {self.folder / 'out.log'}"

        def failed(reason: str) -> SimulationError:
            self._write(f"point {point.key} FAILED: {reason}\n{commands}\n{text}")
            return SimulationError(f"{reason} at {where}", self.folder)
        fatal = fatal_line(text)
        if fatal:
            raise failed(f"ngspice log says {fatal!r}")
        if not data.is_file():
            raise failed("no data written")
        table = np.loadtxt(data, ndmin=2)
        # wrdata writes (time, value) column pairs, one per vector
        if table.shape[1] != 2 * len(point.vectors) or len(table) < 2:
            raise failed(f"wrdata wrote {table.shape} for {len(point.vectors)} vectors")
        t = table[:, 0]
        if t[-1] < point.tstop_s * (1 - 1e-9):
            raise failed(f"run stopped at {t[-1]:.6e} s before tstop {point.tstop_s:.6e} s")
        data.unlink()
        self._write(f"point {point.key} {len(t)} time points {cpu_s:.2f} CPU-s")
        vectors = {"time": t}
        vectors.update({name.lower(): table[:, 2 * i + 1] for i, name in enumerate(point.vectors)})
        return vectors, cpu_s

    def close(self) -> None:
        if self.log.closed:
            return
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write(b"quit\n")
                self.proc.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                kill(self.proc)
        self.log.close()


def session(sim: Simulator, base: str) -> LiveSession:
    """This process's live session for `base` (started on first use; at most MAX_OPEN kept)."""
    digest = sim.deck_hash(base, "live-base")
    key = (os.getpid(), digest)
    # a forked worker inherits its parent's sessions: never write into another process's ngspice
    for stale in [k for k in _OPEN if k[0] != key[0]]:
        del _OPEN[stale]
    if key in _OPEN:
        _OPEN.move_to_end(key)
        return _OPEN[key]
    while len(_OPEN) >= MAX_OPEN:
        _OPEN.popitem(last=False)[1].close()
    if key[0] not in _CLEANUP_PIDS:  # a pool worker ends through multiprocessing's finalizers, not atexit
        _CLEANUP_PIDS.add(key[0])
        atexit.register(close_all)
        multiprocessing.util.Finalize(None, close_all, exitpriority=100)
    _OPEN[key] = LiveSession(sim, base, digest)
    return _OPEN[key]


def close_all() -> None:
    for k in [k for k in _OPEN if k[0] == os.getpid()]:
        _OPEN.pop(k).close()


class PointCache:
    """Measured figures of points, by base hash and point key; written atomically as each is measured."""

    def __init__(self, sim: Simulator, base: str):
        digest = sim.deck_hash(base, "live-base")
        self.sim = sim
        self.folder = sim.runs_root / "points" / digest[:2] / digest

    def get(self, point: Point) -> dict | None:
        path = self.folder / f"{point.key}.json"
        if self.sim.use_cache and path.is_file():
            return json.loads(path.read_text())
        return None

    def put(self, point: Point, values: dict) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        tmp = self.folder / f".{point.key}.{os.getpid()}.tmp"
        tmp.write_text(json.dumps(values))
        os.replace(tmp, self.folder / f"{point.key}.json")



def measured(sim: Simulator, base: str, point: Point, measure: Callable[[dict, float, str], dict],
             search: str = "") -> tuple[dict, bool]:
    """(the point's figures, whether they came from the cache): read from the point cache, or run in
    this process's live session of `base`, measured by `measure(vectors, cpu_s, where)` and cached
    at once with the label of the `search` it belongs to."""
    cache = PointCache(sim, base)
    hit = cache.get(point)
    if hit is not None:
        return hit["figures"], True
    live = session(sim, base)
    vectors, cpu_s = live.run(point)
    figures = measure(vectors, cpu_s, f"{live.folder} point {point.key}")
    cache.put(point, {"figures": figures, "search": search})
    return figures, False

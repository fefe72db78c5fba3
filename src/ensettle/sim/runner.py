"""Run one deck in ngspice, in a run folder named by the deck's hash, and read what it wrote.

The hash covers the rendered deck, the content of every file the run reads (model card, OSDI
library, .spiceinit) and the ngspice version. A run that fails, stops early ("Timestep too small"
with exit 0 and a truncated raw file) or does not reach tstop raises SimulationError: it is never
turned into a default value.
"""
from __future__ import annotations

import functools
import hashlib
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .. import config
from ..kit import Kit

NGSPICE = os.environ.get("ENSETTLE_NGSPICE", "ngspice")

# Lines of an ngspice log that mean the run did not do what the deck asked.
_FATAL = re.compile(
    r"(timestep too small|singular matrix|simulation\(s\) aborted|doAnalyses:|"
    r"^error|fatal|could not find|unknown subckt|no such vector|cannot open)",
    re.I | re.M,
)
_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", re.M)
_MEAS_FAILED = re.compile(r"^(\w+)\s*=?\s*failed", re.M | re.I)


class SimulationError(RuntimeError):
    def __init__(self, reason: str, run_dir: Path):
        super().__init__(f"{reason} (run folder {run_dir})")
        self.reason = reason
        self.run_dir = run_dir


@dataclass
class SimResult:
    run_dir: Path
    vectors: dict[str, np.ndarray]
    measures: dict[str, float]
    failed_measures: tuple[str, ...]
    cpu_s: float
    cached: bool = False
    log_tail: str = field(default="", repr=False)

    @property
    def time(self) -> np.ndarray:
        return self.vectors["time"]

    def v(self, node: str) -> np.ndarray:
        return self.vectors[f"v({node.lower()})"]


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    out = subprocess.run([NGSPICE, "-v"], capture_output=True, text=True, check=False).stdout
    m = re.search(r"ngspice-\S+", out)
    if not m:
        raise RuntimeError(f"cannot read the ngspice version from {NGSPICE!r}")
    return m.group(0)


@functools.lru_cache(maxsize=None)
def _file_digest(path: str, size: int, mtime: float) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as fh:
        for chunk in iter(lambda: fh.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def file_digest(path: Path) -> str:
    st = path.stat()
    return _file_digest(str(path), st.st_size, st.st_mtime)


@dataclass(frozen=True)
class Simulator:
    """ngspice set up for one kit and corner."""

    kit: Kit
    corner: config.Corner
    runs_root: Path
    use_cache: bool = True

    @property
    def model_path(self) -> Path:
        return self.kit.model(self.corner)

    def spiceinit(self) -> str:
        return f"osdi {self.kit.osdi}\nset num_threads=1\n"

    def salt(self) -> str:
        return "\n".join(
            [
                ngspice_version(),
                file_digest(self.model_path),
                file_digest(self.kit.osdi),
                self.spiceinit(),
            ]
        )

    def deck_hash(self, deck: str) -> str:
        return hashlib.sha256((self.salt() + "\n" + deck).encode()).hexdigest()[:24]

    def run(self, deck: str, tstop_s: float | None = None) -> SimResult:
        digest = self.deck_hash(deck)
        run_dir = self.runs_root / digest[:2] / digest
        done = run_dir / "result.npz"
        if self.use_cache and done.is_file():
            return _load(run_dir, cached=True)
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        (run_dir / "deck.sp").write_text(deck)
        (run_dir / ".spiceinit").write_text(self.spiceinit())
        env = dict(os.environ, OMP_NUM_THREADS="1")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(run_dir / "out.log", "w") as log:
            proc = subprocess.run(
                [NGSPICE, "-b", "-r", "out.raw", "deck.sp"],
                cwd=run_dir, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env,
            )
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log_text = (run_dir / "out.log").read_text(errors="replace")
        if proc.returncode != 0:
            raise SimulationError(f"ngspice exit {proc.returncode}: {_last_lines(log_text)}", run_dir)
        fatal = _FATAL.search(log_text)
        if fatal:
            raise SimulationError(f"ngspice log says {fatal.group(0)!r}: {_last_lines(log_text)}", run_dir)
        vectors: dict[str, np.ndarray] = {}
        raw = run_dir / "out.raw"
        if raw.is_file() and raw.stat().st_size > 0:
            rr = RawRead(str(raw), dialect="ngspice", verbose=False)
            for name in rr.get_trace_names():
                vectors[name.lower()] = np.asarray(rr.get_trace(name).get_wave(), dtype=float)
            raw.unlink()
        if tstop_s is not None:
            t = vectors.get("time")
            if t is None or len(t) < 2:
                raise SimulationError("no time vector in the raw file", run_dir)
            if t[-1] < tstop_s * (1 - 1e-9):
                raise SimulationError(f"run stopped at {t[-1]:.6e} s before tstop {tstop_s:.6e} s", run_dir)
        measures = {k: float(v) for k, v in _MEAS.findall(log_text)}
        failed = tuple(sorted(set(_MEAS_FAILED.findall(log_text)) - set(measures)))
        np.savez_compressed(done, cpu_s=cpu_s, **{f"vec:{k}": v for k, v in vectors.items()},
                            **{f"meas:{k}": v for k, v in measures.items()},
                            failed=np.array(failed, dtype=str))
        return SimResult(run_dir, vectors, measures, failed, cpu_s, False, _last_lines(log_text))


def _last_lines(text: str, n: int = 6) -> str:
    lines = [ln for ln in text.splitlines() if ln.strip()]
    return " | ".join(lines[-n:])


def _load(run_dir: Path, cached: bool) -> SimResult:
    with np.load(run_dir / "result.npz") as z:
        vectors = {k[4:]: z[k] for k in z.files if k.startswith("vec:")}
        measures = {k[5:]: float(z[k]) for k in z.files if k.startswith("meas:")}
        failed = tuple(str(x) for x in z["failed"])
        cpu_s = float(z["cpu_s"])
    return SimResult(run_dir, vectors, measures, failed, cpu_s, cached)

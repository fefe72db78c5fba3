"""Run one deck in ngspice and read what it wrote, in a run folder named by the deck's hash.

The hash covers the rendered deck, the content of every file the run reads (model card, OSDI
library, .spiceinit), the ngspice version and the run mode. Each run happens in a folder of its own
(`<hash>.work-<pid>`), which is renamed into place only after every check passed: two workers that
happen to run the same deck never share a folder, and a half-written folder is never read as a cache.

Two modes:
- waveforms (`run`): `ngspice -b -r out.raw`; the raw file is read with spicelib, and the last time
  point must reach tstop (ngspice 45 can stop with "Timestep too small", exit 0 and a truncated raw).
- measures (`run_meas`): `ngspice -b` alone, because ngspice refuses .meas when -r is given. The
  deck's `.meas` results are parsed from the log; a .meas that ngspice reports failed is data for the
  caller (`failed_measures`), while the deck's end measure (a FIND ... AT=tstop) must have a value,
  or the run stopped early.
Any other failure raises SimulationError: a failed run is never turned into a default value.

Every ngspice this package starts goes through `start` and is waited for at most
config.NGSPICE_HANG_S (a guard against a hung process, not a gate): past it the process and every
process it started are killed and the run is a SimulationError naming the limit, the deck and the
log. A killed run's folder stays `<hash>.work-<pid>` (for its log) and is never published.
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import resource
import shutil
import signal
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
_MEAS_VALUE = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+[a-z]+=.*)?\s*$", re.M)
_MEAS_FAILED = re.compile(r"^\s*\.meas\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.I | re.M)
_MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)\b.*$", re.I | re.M)


class SimulationError(RuntimeError):
    def __init__(self, reason: str, run_dir: Path):
        super().__init__(f"{reason} (run folder {run_dir})")
        self.reason = reason
        self.run_dir = run_dir

    def __reduce__(self):  # so a pool worker's error reaches the parent whole
        return (SimulationError, (self.reason, self.run_dir))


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


def parse_measures(log_text: str) -> tuple[dict[str, float], tuple[str, ...]]:
    """(name -> value, names that failed) from an ngspice batch log."""
    values = {k.lower(): float(v) for k, v in _MEAS_VALUE.findall(log_text)}
    failed = {n.lower() for n in _MEAS_FAILED.findall(log_text)} | {n.lower() for n in _MEAS_ERROR.findall(log_text)}
    return values, tuple(sorted(failed - set(values)))


def _drop_recovered(log_text: str) -> str:
    """Drop "Warning: singular matrix" lines that the operating point's continuation then got past: the
    first "... stepping completed" (dynamic or true gmin stepping, or source stepping, ngspice's
    fallbacks in that order) comes before any analysis starts, the run aborts or the log ends. A
    warning, not a failure (Method A's operating points meet it on nodes between two off devices, e.g.
    the clocked input stage's series node; every point's own checks follow). A singular matrix that
    no stepping solved stays fatal."""
    lines = log_text.splitlines()
    keep = []
    for i, line in enumerate(lines):
        if line.lower().startswith("warning: singular matrix"):
            solved = False
            for ln in (x.lower() for x in lines[i + 1:i + 40]):
                if "stepping completed" in ln:
                    solved = True
                    break
                if "doing analysis" in ln or "aborted" in ln or "iteration limit" in ln:
                    break
            if solved:
                continue
        keep.append(line)
    return "\n".join(keep)


def fatal_line(log_text: str) -> str | None:
    """The first line that says the run itself failed (failed measures excluded)."""
    m = _FATAL.search(_drop_recovered(_MEAS_ERROR.sub("", _MEAS_FAILED.sub("", log_text))))
    return m.group(0) if m else None


def start(args: list[str], cwd: Path | None, **streams) -> subprocess.Popen:
    """`ngspice *args` started in `cwd` with one OpenMP thread; OSError if it cannot start
    (`cannot_start` words it). It stays in this process's group, so whatever kills the job kills it."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen([NGSPICE, *args], cwd=cwd, env=env, **streams)


def cannot_start(exc: OSError) -> str:
    """One line for an ngspice that could not be started (not installed, not executable)."""
    why = "not found on PATH or at that path" if isinstance(exc, FileNotFoundError) else exc.strerror
    return f"cannot start ngspice {NGSPICE!r}: {why}; install ngspice or set ENSETTLE_NGSPICE to its path"


def hung(what: str) -> str:
    """The words for `what` (a process, a session) outliving the guard, with the limit."""
    return f"{what} gave no answer within config.NGSPICE_HANG_S = {config.NGSPICE_HANG_S:g} s and was killed"


def _descendants(pid: int) -> list[int]:
    """Every process below `pid` (children, their children, ...), from /proc."""
    children: dict[int, list[int]] = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            ppid = int(stat.read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):  # ended while read
            continue
        children.setdefault(ppid, []).append(int(stat.parent.name))
    found, todo = [], [pid]
    while todo:
        kids = children.get(todo.pop(), [])
        found += kids
        todo += kids
    return found


def kill(proc: subprocess.Popen) -> None:
    """SIGKILL `proc` and every process it started, reap it and close its pipes (not read to their
    end: a process that escaped the kill would hold them open). Stopped first, so it starts no new
    process while its tree is read."""
    try:
        os.kill(proc.pid, signal.SIGSTOP)
    except ProcessLookupError:
        pass
    for pid in [*_descendants(proc.pid), proc.pid]:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    proc.wait()
    for pipe in (proc.stdin, proc.stdout, proc.stderr):
        if pipe is not None:
            try:
                pipe.close()
            except OSError:  # unsent commands to a killed process
                pass


def wait(proc: subprocess.Popen) -> str | None:
    """What `proc` printed to its stdout pipe ("" if none), once it ended; None if it did not end
    within config.NGSPICE_HANG_S, after `kill`. Interrupted (Ctrl-C), it is killed too."""
    try:
        out, _ = proc.communicate(timeout=config.NGSPICE_HANG_S)
    except subprocess.TimeoutExpired:
        kill(proc)
        return None
    except BaseException:
        kill(proc)
        raise
    return out or ""


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        proc = start(["-v"], None, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                     text=True)
    except OSError as exc:
        raise RuntimeError(cannot_start(exc)) from None
    out = wait(proc)
    if out is None:
        raise RuntimeError(hung(f"`{NGSPICE} -v`"))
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


def _last_lines(text: str, n: int = 6) -> str:
    lines = [ln for ln in text.splitlines() if ln.strip()]
    return " | ".join(lines[-n:])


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
        return "\n".join([ngspice_version(), file_digest(self.model_path), file_digest(self.kit.osdi),
                          self.spiceinit()])

    def deck_hash(self, deck: str, mode: str = "raw") -> str:
        return hashlib.sha256((self.salt() + "\n" + mode + "\n" + deck).encode()).hexdigest()[:24]

    def _folder(self, digest: str) -> Path:
        return self.runs_root / digest[:2] / digest

    def _execute(self, deck: str, digest: str, args: list[str]) -> tuple[Path, str, float]:
        """Run ngspice on `deck` in a private work folder; (work folder, log text, CPU-seconds)."""
        work = self._folder(digest).with_name(f"{digest}.work-{os.getpid()}")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        (work / "deck.sp").write_text(deck)
        (work / ".spiceinit").write_text(self.spiceinit())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(work / "out.log", "w") as log:
            try:
                proc = start(["-b", *args, "deck.sp"], work, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL)
            except OSError as exc:
                raise SimulationError(cannot_start(exc), work) from None
            ended = wait(proc) is not None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log_text = (work / "out.log").read_text(errors="replace")
        if not ended:
            raise SimulationError(f"{hung('ngspice -b')} on deck {work / 'deck.sp'}; log {work / 'out.log'}: "
                                  f"{_last_lines(log_text) or 'empty'}", work)
        if proc.returncode != 0:
            raise SimulationError(f"ngspice exit {proc.returncode}: {_last_lines(log_text)}", work)
        fatal = fatal_line(log_text)
        if fatal:
            raise SimulationError(f"ngspice log says {fatal!r}: {_last_lines(log_text)}", work)
        return work, log_text, cpu_s

    def _publish(self, work: Path, digest: str) -> Path:
        final = self._folder(digest)
        try:
            os.rename(work, final)
        except OSError:  # another worker published the same deck first: theirs stands
            shutil.rmtree(work, ignore_errors=True)
        return final

    def run(self, deck: str, tstop_s: float | None = None) -> SimResult:
        """Waveform mode: every saved vector, checked to reach tstop."""
        digest = self.deck_hash(deck, "raw")
        final = self._folder(digest)
        if self.use_cache and (final / "result.npz").is_file():
            return _load(final)
        work, log_text, cpu_s = self._execute(deck, digest, ["-r", "out.raw"])
        vectors = _read_raw(work, tstop_s)
        measures, failed = parse_measures(log_text)
        np.savez_compressed(work / "result.npz", cpu_s=cpu_s, **{f"vec:{k}": v for k, v in vectors.items()},
                            **{f"meas:{k}": v for k, v in measures.items()}, failed=np.array(failed, dtype=str))
        final = self._publish(work, digest)
        return SimResult(final, vectors, measures, failed, cpu_s, False, _last_lines(log_text))

    def run_final(self, deck: str, tstop_s: float) -> tuple[dict[str, float], float, Path]:
        """Waveform mode kept small: every saved vector's last value (the run checked to reach tstop),
        not its waveform. (name -> value, CPU-seconds, run folder)."""
        digest = self.deck_hash(deck, "final")
        final = self._folder(digest)
        if self.use_cache and (final / "final.json").is_file():
            done = json.loads((final / "final.json").read_text())
            return done["values"], done["cpu_s"], final
        work, _, cpu_s = self._execute(deck, digest, ["-r", "out.raw"])
        values = {k: float(v[-1]) for k, v in _read_raw(work, tstop_s).items()}
        (work / "final.json").write_text(json.dumps({"values": values, "cpu_s": cpu_s}))
        return values, cpu_s, self._publish(work, digest)

    def run_log(self, deck: str, mode: str = "session") -> tuple[Path, str, float, bool]:
        """Control mode: `ngspice -b` on a deck whose .control block runs its own analyses and prints
        what the caller parses from the log (sim/session.py). (run folder, log text, CPU-seconds, cached)."""
        digest = self.deck_hash(deck, mode)
        final = self._folder(digest)
        if self.use_cache and (final / "done.json").is_file():
            return (final, (final / "out.log").read_text(errors="replace"),
                    json.loads((final / "done.json").read_text())["cpu_s"], True)
        work, log_text, cpu_s = self._execute(deck, digest, [])
        (work / "done.json").write_text(json.dumps({"cpu_s": cpu_s}))
        return self._publish(work, digest), log_text, cpu_s, False

    def run_meas(self, deck: str, end_measure: str) -> SimResult:
        """Measures mode: the deck's .meas values; `end_measure` (FIND ... AT=tstop) must have one."""
        if not re.search(rf"^\.meas\s+tran\s+{re.escape(end_measure)}\s", deck, re.I | re.M):
            raise ValueError(f"deck has no .meas {end_measure}")
        digest = self.deck_hash(deck, "meas")
        final = self._folder(digest)
        if self.use_cache and (final / "done.json").is_file():
            measures, failed = parse_measures((final / "out.log").read_text(errors="replace"))
            return SimResult(final, {}, measures, failed, json.loads((final / "done.json").read_text())["cpu_s"],
                             cached=True)
        work, log_text, cpu_s = self._execute(deck, digest, [])
        measures, failed = parse_measures(log_text)
        if end_measure.lower() not in measures:
            raise SimulationError(f"run did not reach tstop (.meas {end_measure} has no value)", work)
        (work / "done.json").write_text(json.dumps({"cpu_s": cpu_s}))
        final = self._publish(work, digest)
        return SimResult(final, {}, measures, failed, cpu_s, False, _last_lines(log_text))


def _read_raw(work: Path, tstop_s: float | None) -> dict[str, np.ndarray]:
    """Every vector of the run's raw file (deleted once read), checked to reach tstop when given."""
    vectors: dict[str, np.ndarray] = {}
    raw = work / "out.raw"
    if raw.is_file() and raw.stat().st_size > 0:
        rr = RawRead(str(raw), dialect="ngspice", verbose=False)
        for name in rr.get_trace_names():
            vectors[name.lower()] = np.asarray(rr.get_trace(name).get_wave(), dtype=float)
        raw.unlink()
    if tstop_s is not None:
        t = vectors.get("time")
        if t is None or len(t) < 2:
            raise SimulationError("no time vector in the raw file", work)
        if t[-1] < tstop_s * (1 - 1e-9):
            raise SimulationError(f"run stopped at {t[-1]:.6e} s before tstop {tstop_s:.6e} s", work)
    return vectors


def _load(run_dir: Path) -> SimResult:
    with np.load(run_dir / "result.npz") as z:
        vectors = {k[4:]: z[k] for k in z.files if k.startswith("vec:")}
        measures = {k[5:]: float(z[k]) for k in z.files if k.startswith("meas:")}
        failed = tuple(str(x) for x in z["failed"])
        cpu_s = float(z["cpu_s"])
    return SimResult(run_dir, vectors, measures, failed, cpu_s, True)

"""Run a verify deck in ngspice batch mode so that its .meas statements are evaluated.

sim/runner.py runs `ngspice -b -r out.raw`, and ngspice 45 refuses .meas in that mode ("No .measure
possible in batch mode (-b) with -r rawfile set!"); it also reads a failed measure's "Error: measure"
line as fatal. The verifier needs the measures, so this module runs `ngspice -b deck.sp` without a raw
file, in the runner's run-folder layout (folder named by the hash of deck + kit files + ngspice
version, via Simulator.deck_hash), and returns the runner's SimResult with `measures` filled and
`failed_measures` naming every .meas that ngspice reported failed. A measure that failed is data for
the caller; a run that ngspice itself failed raises SimulationError.

Every verify deck ends with a `FIND ... AT=<tstop>` measure; if that one failed, the run stopped
before tstop, which is a SimulationError, not a failed measure.
"""
from __future__ import annotations

import json
import os
import re
import resource
import shutil
import subprocess

from ..sim.runner import NGSPICE, SimResult, SimulationError, Simulator

MODE_TAG = "ngspice -b (measures, no raw)"

_MEAS_LINE = re.compile(r"^\s*\.meas\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.I | re.M)
_MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)\b.*$", re.I | re.M)
_MEAS_VALUE = re.compile(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+[a-z]+=.*)?\s*$", re.M)
_FATAL = re.compile(
    r"(timestep too small|singular matrix|simulation\(s\) aborted|doAnalyses:|"
    r"^error|fatal|could not find|unknown subckt|no such vector|cannot open)",
    re.I | re.M,
)


def parse_measures(log_text: str) -> tuple[dict[str, float], tuple[str, ...]]:
    """(name -> value, names that failed) from an ngspice batch log."""
    values = {k.lower(): float(v) for k, v in _MEAS_VALUE.findall(log_text)}
    failed = {n.lower() for n in _MEAS_LINE.findall(log_text)} | {n.lower() for n in _MEAS_ERROR.findall(log_text)}
    return values, tuple(sorted(failed - set(values)))


def fatal_line(log_text: str) -> str | None:
    """The first line that says the run itself failed (measure failures excluded)."""
    text = _MEAS_ERROR.sub("", _MEAS_LINE.sub("", log_text))
    m = _FATAL.search(text)
    return m.group(0) if m else None


def run_meas(sim: Simulator, deck: str, end_measure: str) -> SimResult:
    """Run `deck`; `end_measure` is its FIND ... AT=tstop measure (must not fail)."""
    if not re.search(rf"^\.meas\s+tran\s+{re.escape(end_measure)}\s", deck, re.I | re.M):
        raise ValueError(f"deck has no .meas {end_measure}")
    digest = sim.deck_hash(MODE_TAG + "\n" + deck)
    run_dir = sim.runs_root / digest[:2] / digest
    done = run_dir / "done.json"  # written only after a run passed every check; the log is re-read
    if sim.use_cache and done.is_file():
        measures, failed = parse_measures((run_dir / "out.log").read_text(errors="replace"))
        return SimResult(run_dir, {}, measures, failed, json.loads(done.read_text())["cpu_s"], cached=True)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(sim.spiceinit())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "out.log", "w") as log:
        proc = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (run_dir / "out.log").read_text(errors="replace")
    tail = " | ".join([ln for ln in log_text.splitlines() if ln.strip()][-6:])
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exit {proc.returncode}: {tail}", run_dir)
    fatal = fatal_line(log_text)
    if fatal:
        raise SimulationError(f"ngspice log says {fatal!r}: {tail}", run_dir)
    measures, failed = parse_measures(log_text)
    if end_measure.lower() not in measures:
        raise SimulationError(f"run did not reach tstop (.meas {end_measure} has no value)", run_dir)
    done.write_text(json.dumps({"cpu_s": cpu_s}))
    return SimResult(run_dir, {}, measures, failed, cpu_s, cached=False, log_tail=tail)

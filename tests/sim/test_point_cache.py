"""The live sessions and the point cache (sim/live.py, procedures/flop_capture.py).

- A capture as a point of a live session from the snapshot gives the clock-to-Q and transition of the
  same capture run as a process of its own (the whole timeline with its storing pulse, and the
  snapshot's deck whole), within config.SESSION_C2Q_TOL_S, on both CI pairs (rising edge, extracted;
  falling edge, plain): a snapshot or an alter that went wrong moves them by picoseconds.
- A changed base deck or a changed point misses the cache (and runs again to the same value).
- A point that fails (a line of the log that says so) is a SimulationError naming the point and the
  session's log, and ends that session.
- A killed run loses only the points it had not finished: the clock-to-Q points of DFFHQNx1 on the
  extracted netlist are taken out of a copy of the session's cache, `ensettle characterize` is killed
  once some of them are back, and its rerun measures exactly the rest, nothing else, and writes both
  libraries of that kind byte for byte as the session did; one more rerun starts no ngspice at all.
"""
from __future__ import annotations

import dataclasses
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.procedures.flop_capture import (CaptureSpec, capture, capture_process, fail_offset_s, live_base,
                                              ref_offset_s)
from ensettle.sim import live
from ensettle.sim.runner import SimulationError
from limits import check_reaches_stop, check_tmax_halved

DFF = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
PS = 1e-12
POLL_S = 0.1  # the killed run is watched this often,
POLLS = 3000  # at most this many times (a run that never brings a point back fails the test)
KILL_AFTER = 30  # points back before the kill (of 2 x 49)


def _specs(cell: str, frac: float) -> list[CaptureSpec]:
    """Undisturbed, inside the pushout and failing, both captured values, at CLK and D 20 ps."""
    sc = sd = 20 * PS
    ref, fail = ref_offset_s(sc, sd, frac), fail_offset_s(sc, sd, frac)
    return [CaptureSpec(cell, sc, sd, config.CONSTRAINT_LOAD_F, high, x, tail="search")
            for high in (True, False) for x in (ref, 0.3 * ref, fail)]


@pytest.mark.parametrize("kind,cell", [("pex", DFF), ("cdl", DFFL)])
def test_live_point_equals_its_own_process(kind, cell, tmp_path):
    ctx = make_context(kind, tmp_path / "runs", use_cache=False)
    captured = 0
    for spec in _specs(cell, ctx.slew_fraction):
        a = capture(ctx, spec, config.TMAX_S)
        for b in (capture_process(ctx, spec, config.TMAX_S),
                  capture_process(ctx, spec, config.TMAX_S, from_snapshot=True)):
            assert (a.c2q_s is None) == (b.c2q_s is None), (spec, a, b)
            if a.c2q_s is not None:
                assert abs(a.c2q_s - b.c2q_s) <= config.SESSION_C2Q_TOL_S, (spec, a.c2q_s, b.c2q_s)
                assert abs(a.transition_s - b.transition_s) <= config.SESSION_C2Q_TOL_S, (spec, a, b)
        captured += a.c2q_s is not None
    assert captured == 4  # the failing offsets do not capture, the others do
    live.close_all()


def _copy_runs(out: Path, dest: Path) -> Path:
    """The session's run root, hard-linked (every write of the cache replaces a file, never edits one)."""
    dest.mkdir(parents=True)
    subprocess.run(["cp", "-al", str(out / "runs"), str(dest / "runs")], check=True)
    return dest / "runs"


def test_a_changed_base_or_point_misses(pipeline_out, tmp_path):
    out, _ = pipeline_out
    ctx = make_context("pex", _copy_runs(out, tmp_path / "out"))
    frac = ctx.slew_fraction
    # a point of the clock-to-Q table (procedures/clk_to_q.py): in the session's cache
    d_slew = config.CONSTRAINT_SLEW_GRID_S[0]
    sc, load = config.DELAY_SLEW_GRID_S[3], config.DELAY_LOAD_GRID_F[2]
    spec = CaptureSpec(DFF, sc, d_slew, load, True, ref_offset_s(sc, d_slew, frac), tail="table")
    cached = capture(ctx, spec, config.TMAX_S)
    assert cached.cached
    other_point = capture(ctx, spec, config.TMAX_S / 2)
    assert not other_point.cached
    check_tmax_halved(cached.c2q_s, other_point.c2q_s)
    sub = ctx.subckt(DFF)
    changed = ctx.with_override(dataclasses.replace(sub, text=sub.text + "\n* a comment changes the deck"))
    assert live_base(changed, DFF, True, load) != live_base(ctx, DFF, True, load)
    other_base = capture(changed, spec, config.TMAX_S)
    assert not other_base.cached
    assert abs(other_base.c2q_s - cached.c2q_s) <= config.SESSION_C2Q_TOL_S
    assert capture(changed, spec, config.TMAX_S).cached  # and is cached from then on
    live.close_all()


def test_a_failed_point_names_itself_and_its_log(tmp_path):
    ctx = make_context("cdl", tmp_path / "runs", use_cache=False)
    base = live_base(ctx, DFFL, True, config.CONSTRAINT_LOAD_F)
    session = live.session(ctx.sim, base)
    bad = live.Point("alter @vnothing[pwl] = [ 0 0 1e-9 0 ]\ntran 1e-12 1e-10 0 1e-12", 1e-10, ("v(clk)", "v(qn)"))
    with pytest.raises(SimulationError) as err:
        session.run(bad)
    assert bad.key in str(err.value) and str(session.folder / "out.log") in str(err.value)
    assert session.proc.poll() is not None  # the session ended
    again = live.session(ctx.sim, base)
    assert again is not session and again.folder != session.folder and (session.folder / "out.log").is_file()
    vectors, _ = again.run(live.Point("tran 1e-12 1e-10 0 1e-12", 1e-10, ("v(clk)", "v(qn)")))
    check_reaches_stop(vectors["time"][-1], 1e-10)
    live.close_all()


def _points(runs: Path) -> set[str]:
    return {str(p.relative_to(runs)) for p in (runs / "points").glob("*/*/*.json")}


def _run_folders(runs: Path) -> set[str]:
    """Published process-run folders (a killed run's `.work-<pid>` folders are not the cache)."""
    return {str(p.relative_to(runs)) for p in runs.glob("??/*") if ".work-" not in p.name}


def test_a_killed_run_loses_only_its_unfinished_points(pipeline_out, tmp_path):
    out, job = pipeline_out
    copy = tmp_path / "out"
    runs = _copy_runs(out, copy)
    before_points, before_runs = _points(runs), _run_folders(runs)
    lost = {p for p in before_points
            if json.loads((runs / p).read_text()).get("search") == f"{DFF} pex clk_to_q"}
    assert len(lost) == 2 * len(config.DELAY_SLEW_GRID_S) * len(config.DELAY_LOAD_GRID_F)
    for p in lost:
        (runs / p).unlink()
    cells = ",".join(config.CI_SAMPLE["pex"])
    cmd = [sys.executable, "-m", "ensettle.cli", "characterize", "--cells", cells, "--kinds", "pex",
           "--methods", "A,B", "--out", str(copy), "--quiet"]
    proc = subprocess.Popen(cmd, start_new_session=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    for _ in range(POLLS):
        if len(_points(runs) & lost) >= KILL_AFTER or proc.poll() is not None:
            break
        time.sleep(POLL_S)
    os.killpg(proc.pid, signal.SIGKILL)
    proc.wait()
    back = _points(runs) & lost
    assert KILL_AFTER <= len(back) < len(lost), len(back)
    assert _points(runs) == (before_points - lost) | back  # nothing else was measured again
    done = subprocess.run(cmd, capture_output=True, text=True)
    assert done.returncode == (0 if job.ok else 1), done.stderr[-2000:]
    assert _points(runs) == before_points  # the rerun measured exactly the unfinished points
    assert _run_folders(runs) == before_runs  # and ran no deck as a process (all cached)
    for po in config.PUSHOUT_SETTINGS:
        name = f"{job.written[f'pex_{po}'].name}"
        assert (copy / name).read_bytes() == job.written[f"pex_{po}"].read_bytes(), name
    sessions = sorted((runs / "sessions").rglob("*"))
    again = subprocess.run(cmd, capture_output=True, text=True)
    assert again.returncode == done.returncode
    assert sorted((runs / "sessions").rglob("*")) == sessions  # no live session started
    assert _points(runs) == before_points and _run_folders(runs) == before_runs

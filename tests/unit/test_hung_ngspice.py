"""A hung ngspice fails its run, it does not hang the job; a missing ngspice fails with one line.

No real ngspice: a stand-in shell script from tests/fixtures/ is put first on PATH as `ngspice`.
`fake_ngspice_silent` never prints anything; `fake_ngspice_stalls` prints ngspice's banner (and, as
`-p`, answers the first batch of commands, the base circuit's load), then stops answering. Both wait
on a child of their own, so a guard that killed only the process it started would leave one behind.

config.NGSPICE_HANG_S is set to GUARD_S here: a test setting, not the product's figure.
Every process the stand-ins start carries a tag in its environment (TAG_VAR), so "no process left"
is read from /proc, not assumed.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from ensettle import config
from ensettle.kit import Kit
from ensettle.sim import live, runner
from ensettle.sim.pool import pmap
from ensettle.sim.runner import SimulationError, Simulator
from ensettle.sim.session import INDEX, PointSweep

FIXTURES = Path(__file__).resolve().parents[1] / "fixtures"
# Long enough for the stand-in to print its banner and answer a session's load on a loaded machine
# (a shell needs milliseconds), short enough that each hang test costs about a second.
GUARD_S = 1.0
GUARD_TEXT = f"config.NGSPICE_HANG_S = {GUARD_S:g} s"
TAG_VAR = "ENSETTLE_HUNG_NGSPICE_TEST"
POLLS = 200  # polls of /proc while a stand-in starts its child or a killed one exits (10 ms apart)
MEAS_DECK = "* stand-in deck\n.meas tran vend FIND v(q) AT=1e-9\n.end\n"
POINT = live.Point("tran 1e-12 1e-9 0 1e-12", 1e-9, ("v(clk)", "v(qn)"))


def _tagged(tag: str) -> list[int]:
    """Pids of live (not zombie) processes whose environment carries the tag."""
    entry = f"{TAG_VAR}={tag}".encode()
    found = []
    for environ in Path("/proc").glob("[0-9]*/environ"):
        try:
            if entry in environ.read_bytes().split(b"\0"):
                found.append(int(environ.parent.name))
        except OSError:  # ended while read, or not ours
            continue
    return found


def _left(tag: str) -> list[int]:
    """Tagged processes still alive once those already sent SIGKILL had POLLS polls to finish
    exiting (a killed grandchild is reaped by init, not by us, so its exit is not waited for)."""
    for _ in range(POLLS):
        found = _tagged(tag)
        if not found:
            break
        time.sleep(0.01)
    return found


@pytest.fixture
def tag(monkeypatch, tmp_path) -> str:
    """A tag unique to this test, in the environment every ngspice start copies; checked at teardown
    too, so no test leaves a stand-in running."""
    value = f"{os.getpid()}-{tmp_path.name}"
    monkeypatch.setenv(TAG_VAR, value)
    yield value
    assert _left(value) == []


def _on_path(monkeypatch, tmp_path: Path, script: str | None, mode: int = 0o755) -> None:
    """`ngspice` resolves to the named stand-in (None: to nothing) through PATH alone; the guard is
    GUARD_S; this test's live sessions are its own."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    if script is not None:
        shutil.copy(FIXTURES / script, bin_dir / "ngspice")
        (bin_dir / "ngspice").chmod(mode)
    monkeypatch.setattr(runner, "NGSPICE", "ngspice")
    # a stand-in that runs needs `sleep` from the rest of PATH; otherwise PATH is this folder alone, so
    # no installed ngspice is found past a missing or unexecutable one
    runs = script is not None and mode & 0o111
    monkeypatch.setenv("PATH", str(bin_dir) + (os.pathsep + os.environ["PATH"] if runs else ""))
    monkeypatch.setattr(config, "NGSPICE_HANG_S", GUARD_S)
    monkeypatch.setattr(live, "_OPEN", type(live._OPEN)())


@pytest.fixture(autouse=True)
def _clean_version_cache():
    """A stand-in's version never reaches another test's deck hash (nor a real one this test's)."""
    version = runner.ngspice_version  # the cached function itself, whatever a test patches in its place
    version.cache_clear()
    yield
    version.cache_clear()


def _sim(tmp_path: Path, monkeypatch, fixed_version: bool = True) -> Simulator:
    """A Simulator on a stand-in kit (the files the deck hash reads, with no content ngspice needs);
    the version query answered without a process unless `fixed_version` is False."""
    root = tmp_path / "kit" / "asap7"
    for rel in (f"models/ngspice/{config.TT.model_file}", "models/osdi/bsimcmg.osdi"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text("* stand-in\n")
    if fixed_version:
        monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45")
    return Simulator(Kit("asap7", root, tmp_path / "flow"), config.TT, tmp_path / "runs")


def _published(runs: Path) -> list[Path]:
    """Run folders renamed into place (the cache); a killed run's `.work-<pid>` folder is not one."""
    return [p for p in runs.glob("??/*") if ".work-" not in p.name]


# Each process-run mode, called the way its callers call it (a point sweep runs in run_log; its deck
# is its base, the .control block and the points).
RUNS = {
    "run": lambda sim: sim.run(MEAS_DECK, 1e-9),
    "run_final": lambda sim: sim.run_final(MEAS_DECK, 1e-9),
    "run_log": lambda sim: sim.run_log(MEAS_DECK),
    "run_meas": lambda sim: sim.run_meas(MEAS_DECK, "vend"),
    "sweep": lambda sim: PointSweep(sim, MEAS_DECK.removesuffix(".end\n"), ".control", ("x",)).run(
        [f"echo ENSETTLE_POINT {INDEX}\nprint x\necho ENSETTLE_END {INDEX}"]),
}


STALLS_BANNER = "****** | ** ngspice-45 : Circuit level simulation program (test stand-in) | ******"


@pytest.mark.parametrize("mode", sorted(RUNS))
@pytest.mark.parametrize("script, tail", [("fake_ngspice_silent", "empty"), ("fake_ngspice_stalls", STALLS_BANNER)],
                         ids=["silent", "stalls"])
def test_a_hung_process_run_fails_and_publishes_nothing(mode, script, tail, tag, monkeypatch, tmp_path):
    """`ngspice -b` that never ends, in each run mode: after GUARD_S the run is one line naming the
    limit, the deck, the log and the run folder, with the log's last lines (the stand-in's banner,
    or "empty"); the stand-in and its child are gone; the work folder keeps deck and log and was not
    renamed into place and a sweep cached none of its points, so nothing of the run is read back."""
    _on_path(monkeypatch, tmp_path, script)
    sim = _sim(tmp_path, monkeypatch)
    with pytest.raises(SimulationError) as err:
        RUNS[mode](sim)
    work = err.value.run_dir
    assert str(err.value) == (f"ngspice -b gave no answer within {GUARD_TEXT} and was killed on deck "
                              f"{work / 'deck.sp'}; log {work / 'out.log'}: {tail} (run folder {work})")
    assert work.name.endswith(f".work-{os.getpid()}") and (work / "deck.sp").is_file()
    assert _published(sim.runs_root) == [] and not (sim.runs_root / "points").exists()
    assert _left(tag) == []


@pytest.mark.parametrize("script, expect", [("fake_ngspice_silent", None), ("fake_ngspice_stalls", "ngspice-45")])
def test_the_version_query_is_guarded(script, expect, tag, monkeypatch, tmp_path):
    """`ngspice -v` (the deck hash's salt) runs under the same guard: a silent one is an error naming
    the limit, with nothing left running; one that answers and ends gives its version."""
    _on_path(monkeypatch, tmp_path, script)
    if expect is None:
        with pytest.raises(RuntimeError) as err:
            runner.ngspice_version()
        assert str(err.value) == f"`ngspice -v` gave no answer within {GUARD_TEXT} and was killed"
    else:
        assert runner.ngspice_version() == expect
    assert _left(tag) == []


BASE = "* stand-in base\n.end\n"


def _never_measured(vectors, cpu_s, where):
    raise AssertionError("a point that never answered was measured")


SESSION_HANGS = {  # stand-in, what hangs, how a caller meets it, the words naming it, a line the log keeps
    "load": ("fake_ngspice_silent", lambda sim: live.session(sim, BASE),
             lambda folder: f"loading the base circuit {folder.parent / 'base.sp'}", "source ../base.sp"),
    "point": ("fake_ngspice_stalls", lambda sim: live.measured(sim, BASE, POINT, _never_measured, "hang test"),
              lambda folder: f"point {POINT.key} (tran 1e-12 1e-9 0 1e-12)", POINT.block),
}


@pytest.mark.parametrize("step", sorted(SESSION_HANGS))
def test_a_live_session_that_stops_answering_fails(step, tag, monkeypatch, tmp_path):
    """`ngspice -p` that never answers the base circuit's load (silent stand-in), or answers it and
    then never answers a point (stalling stand-in): one line naming the limit, what was asked, the
    session's log and folder; the session is killed with its child and forgotten (the next point of
    this base starts a new one), its log keeps the commands sent, the point cache holds nothing."""
    script, call, what, logged = SESSION_HANGS[step]
    _on_path(monkeypatch, tmp_path, script)
    sim = _sim(tmp_path, monkeypatch)
    with pytest.raises(SimulationError) as err:
        call(sim)
    folder = err.value.run_dir
    assert str(err.value) == (f"ngspice -p gave no answer within {GUARD_TEXT} and was killed on {what(folder)}; "
                              f"log {folder / 'out.log'}: nothing printed (run folder {folder})")
    assert logged in (folder / "out.log").read_text()
    assert live._OPEN == {} and _left(tag) == []
    assert live.PointCache(sim, BASE).get(POINT) is None


_POOL_SIM: list[Simulator] = []  # the pool test's Simulator, inherited by its forked workers


def _hung_run(i: int) -> str:
    """In a worker: the hung run's error, as far as the deck (the same in both workers)."""
    try:
        RUNS["run_meas"](_POOL_SIM[0])
    except SimulationError as exc:
        return f"{type(exc).__name__}: {exc.reason.split(' on deck ')[0]}"
    return "ran"


def test_a_hang_in_a_pool_worker_fails_that_item(tag, monkeypatch, tmp_path):
    """In a pool of two workers (forked, as characterize runs them) each hung run ends in its own
    worker as a SimulationError after GUARD_S, and no stand-in outlives the pool."""
    _on_path(monkeypatch, tmp_path, "fake_ngspice_silent")
    _POOL_SIM[:] = [_sim(tmp_path, monkeypatch)]
    try:
        out = pmap(_hung_run, range(2), 2)
    finally:
        _POOL_SIM.clear()
    assert out == [f"SimulationError: ngspice -b gave no answer within {GUARD_TEXT} and was killed"] * 2
    assert _left(tag) == []


def test_kill_takes_the_children_too(tag, monkeypatch, tmp_path):
    """runner.kill ends the process it started and that process's child (the stand-in's `sleep`),
    which is what the tagged-process check above relies on: while running, the check sees both."""
    _on_path(monkeypatch, tmp_path, "fake_ngspice_silent")
    proc = runner.start(["-b", "deck.sp"], tmp_path, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL)
    for _ in range(POLLS):
        if len(_tagged(tag)) == 2:
            break
        time.sleep(0.01)
    assert sorted(_tagged(tag)) == sorted([proc.pid, *runner._descendants(proc.pid)])
    assert len(_tagged(tag)) == 2
    runner.kill(proc)
    assert proc.returncode == -9 and _left(tag) == []


MISSING = [
    ("version", lambda sim: runner.ngspice_version(), RuntimeError),
    ("process run", lambda sim: sim.run_meas(MEAS_DECK, "vend"), SimulationError),
    ("live session", lambda sim: live.session(sim, BASE), SimulationError),
]


@pytest.mark.parametrize("entry, call, error", MISSING, ids=[m[0] for m in MISSING])
@pytest.mark.parametrize("present, why", [(False, "not found on PATH or at that path"),
                                          (True, "Permission denied")], ids=["missing", "not-executable"])
def test_no_usable_ngspice_is_one_line(entry, call, error, present, why, monkeypatch, tmp_path):
    """No `ngspice` on PATH (or one that is not executable): every way of starting it fails at once
    with one line that names the program and what to do, and publishes no run."""
    _on_path(monkeypatch, tmp_path, "fake_ngspice_silent" if present else None, mode=0o644)
    sim = _sim(tmp_path, monkeypatch, fixed_version=entry != "version")
    with pytest.raises(error) as err:
        call(sim)
    line = f"cannot start ngspice 'ngspice': {why}; install ngspice or set ENSETTLE_NGSPICE to its path"
    if error is SimulationError:
        line += f" (run folder {err.value.run_dir})"
    assert str(err.value) == line
    assert _published(sim.runs_root) == [] and live._OPEN == {}

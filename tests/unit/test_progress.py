"""What a user sees while `ensettle characterize` runs, and at its end. No ngspice: the pool runs small
Python functions, the progress is fed hand-made results, and the summary reads a hand-built MainJob.
"""
from __future__ import annotations

import io
import pickle
from dataclasses import dataclass
from pathlib import Path

import pytest

from ensettle.pipeline import MainJob, format_summary
from ensettle.progress import Progress, TaskError, point_text
from ensettle.sim.pool import pmap
from ensettle.sim.runner import SimulationError


def _square(x: int) -> int:
    return x * x


def _fails_on_three(x: int) -> int:
    if x == 3:
        raise ValueError("three")
    return x


@pytest.mark.parametrize("n_workers", [1, 2])
def test_on_done_once_per_item(n_workers):
    """In-process (one worker) and in a pool of two: on_done sees every index once, with its own
    result, and the results still come back in input order."""
    seen: list[tuple[int, int]] = []
    out = pmap(_square, range(7), n_workers, on_done=lambda i, r: seen.append((i, r)))
    assert out == [x * x for x in range(7)]
    assert sorted(seen) == [(i, i * i) for i in range(7)]


@pytest.mark.parametrize("n_workers", [1, 2])
def test_task_exception_propagates(n_workers):
    """A task's own exception reaches the caller as it was; on_error is told which item raised."""
    failed: list[int] = []
    with pytest.raises(ValueError, match="three"):
        pmap(_fails_on_three, range(6), n_workers, on_error=lambda i, exc: failed.append(i))
    assert failed == [3]


@pytest.mark.parametrize("n_workers", [1, 2])
def test_on_error_may_raise_its_own(n_workers):
    """on_error's exception replaces the task's, chained to it (how characterize raises TaskError)."""
    def name_it(i, exc):
        raise TaskError("pex", "CELL", "clk_to_q", str(i), str(exc), "no run folder named") from exc

    with pytest.raises(TaskError) as info:
        pmap(_fails_on_three, range(6), n_workers, on_error=name_it)
    assert isinstance(info.value.__cause__, ValueError)


@dataclass
class Result:
    runs: int
    cpu_s: float


class Clock:
    def __init__(self):
        self.now_s = 100.0

    def __call__(self) -> float:
        return self.now_s


class Tty(io.StringIO):
    def isatty(self) -> bool:
        return True


LABELS = [("pex", "DFFHQNx1_ASAP7_75t_R", "setup_hold"), ("pex", "DFFHQNx1_ASAP7_75t_R", "setup_hold"),
          ("cdl", "INVx1_ASAP7_75t_R", "pin_capacitance")]


def test_plain_lines_one_per_group():
    """Off a terminal: a start line, one line per (kind, cell, arc class) group when its last task
    finishes (the group's done/total, runs and CPU; the job's elapsed time), and a closing line;
    nothing for a task that does not complete its group."""
    clock, stream = Clock(), io.StringIO()
    p = Progress(stream, clock=clock)
    p.start(LABELS)
    clock.now_s += 2.0
    p.done(0, Result(10, 1.5))
    assert stream.getvalue().splitlines() == ["characterize: 3 tasks in 2 groups (netlist kind, cell, arc class)"]
    clock.now_s += 1.0
    p.done(2, Result(3, 0.25))
    clock.now_s += 4.0
    p.done(1, Result(12, 2.0))
    p.finish()
    assert stream.getvalue().splitlines()[1:] == [
        "[2/3] cdl INVx1_ASAP7_75t_R pin_capacitance: 1/1 tasks, 3 ngspice runs, 0.2 CPU-s; elapsed 3.0 s",
        "[3/3] pex DFFHQNx1_ASAP7_75t_R setup_hold: 2/2 tasks, 22 ngspice runs, 3.5 CPU-s; elapsed 7.0 s",
        "characterize: 3/3 tasks, 25 ngspice runs, 3.8 CPU-s; elapsed 7.0 s",
    ]
    assert "\r" not in stream.getvalue()


def test_plain_pool_lines_every_step_of_a_long_group():
    """A pool of 100 tasks in one group: a pool line at every 5 tasks (5 %), the group's line at the
    end instead of the 20th: a long table's group is not silent until it ends."""
    clock, stream = Clock(), io.StringIO()
    p = Progress(stream, clock=clock)
    p.start([("pex", "DFFHQNx1_ASAP7_75t_R", "setup_hold")] * 100)
    for i in range(100):
        clock.now_s += 1.0
        p.done(i, Result(2, 0.5))
    lines = stream.getvalue().splitlines()[1:]
    assert len(lines) == 20
    assert lines[0] == "[  5/100] 5% of the tasks: 10 ngspice runs, 2.5 CPU-s; elapsed 5.0 s"
    assert lines[18].startswith("[ 95/100] 95% of the tasks: 190 ngspice runs")
    assert lines[19] == ("[100/100] pex DFFHQNx1_ASAP7_75t_R setup_hold: 100/100 tasks, 200 ngspice runs, "
                         "50.0 CPU-s; elapsed 100.0 s")


def test_result_without_counts_is_one_run():
    """A result that does not count its runs is one ngspice run and no CPU."""
    stream = io.StringIO()
    p = Progress(stream, clock=Clock())
    p.start(LABELS[2:])
    p.done(0, object())
    assert "1/1 tasks, 1 ngspice runs, 0.0 CPU-s" in stream.getvalue()


def test_tty_bar():
    """On a terminal: one line redrawn with a carriage return, a bar, the job's done/total and the
    label of the task that finished; the closing line ends it with a newline."""
    stream = Tty()
    p = Progress(stream, clock=Clock())
    p.start(LABELS)
    assert stream.getvalue() == ""
    p.done(0, Result(10, 1.5))
    text = stream.getvalue()
    assert text.startswith("\r[" + "#" * 6 + "." * 14 + "] 1/3 pex DFFHQNx1_ASAP7_75t_R setup_hold 1/2")
    assert "\n" not in text
    p.done(1, Result(1, 0.0))
    p.done(2, Result(1, 0.0))
    p.finish()
    assert stream.getvalue().count("\r") == 4 and stream.getvalue().endswith("\n")


def test_quiet_writes_nothing():
    for stream in (io.StringIO(), Tty()):
        p = Progress(stream, quiet=True, clock=Clock())
        p.start(LABELS)
        for i in range(3):
            p.done(i, Result(1, 1.0))
        p.finish()
        assert stream.getvalue() == ""


@dataclass(frozen=True)
class Spec:
    cell: str
    d_rising: bool
    clk_slew_s: float


def test_task_error_names_kind_cell_arc_point_and_log(tmp_path):
    """A SimulationError's run folder becomes `log: <run_dir>/out.log`; the point leaves the cell out
    (named beside it) and shows SI values to 3 digits; the message is one line; the original is the
    cause; the error survives pickling (a pool worker's would)."""
    run_dir = tmp_path / "ab" / "abcdef.work-1"
    cause = SimulationError("ngspice exit 1: timestep too small\nline two", run_dir)
    args = ("DFFHQNx1_ASAP7_75t_R", "setup", True, (5e-12, 1e-11, 2e-11), 1e-12)
    try:
        raise TaskError.of("pex", "DFFHQNx1_ASAP7_75t_R", "setup_hold", args, cause) from cause
    except TaskError as exc:
        err = exc
    msg = str(err)
    assert "\n" not in msg
    assert msg.startswith("pex DFFHQNx1_ASAP7_75t_R setup_hold failed at point setup, True, (5e-12, 1e-11, 2e-11), "
                          "1e-12: SimulationError: ngspice exit 1: timestep too small line two")
    assert msg.endswith(f"log: {run_dir}/out.log")
    assert err.__cause__ is cause
    assert str(pickle.loads(pickle.dumps(err))) == msg


def test_task_error_without_run_folder():
    err = TaskError.of("cdl", "INVx1_ASAP7_75t_R", "combinational", (Spec("INVx1_ASAP7_75t_R", False, 2e-11),),
                       RuntimeError("no capture"))
    assert "at point Spec(d_rising=False, clk_slew_s=2e-11): RuntimeError: no capture; " in str(err)
    assert str(err).endswith("log: no run folder named")


def test_point_is_short():
    assert len(point_text(("C", tuple(float(i) for i in range(500))), "C")) <= 200


def test_summary_lists_files_gate_and_shortfalls(tmp_path):
    """The closing summary: per library the worst margin against limit 1.000, each unit left out by its
    SHORTFALLS id (and whether SHORTFALLS.md holds it), the files written, and how many rows stand."""
    lib = tmp_path / "ensettle_asap7_R_TT_cdl_po10.lib"
    lib.write_text("library (x) {}\n")
    (tmp_path / "report.md").write_text("# report\n")
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "gate.json").write_text("{}")
    shortfalls = tmp_path / "SHORTFALLS.md"
    shortfalls.write_text("| id | figure | limit | measured | run | reason |\n|---|---|---|---|---|---|\n"
                          "| out-cdl_po10-DFFHQNx1-cell | f | 25 % | 37 % | main job | r |\n"
                          "| cost-x | f | 1 | 2 | main job | r |\n")
    summary = {"entries_written": 10, "worst_margin_written": 0.5, "entries_left_out": 4, "units_left_out": 2,
               "left_out": [{"id": "out-cdl_po10-DFFHQNx1-cell", "reason": "the cell left out: x"},
                            {"id": "out-cdl_po10-DFFLQNx1-cell", "reason": "the cell left out: y"}]}
    job = MainJob({"cdl_po10": lib}, {}, {}, {"cdl_po10": summary})
    lines = format_summary(job, shortfalls_path=shortfalls).splitlines()
    assert lines[0] == f"{lib}: 10 entries written, worst margin 0.500; 4 entries left out in 2 units"
    assert "  worst margin 0.500 against limit 1.000: met" in lines
    assert "  left out out-cdl_po10-DFFHQNx1-cell: the cell left out: x" in lines
    i = lines.index("files written:")
    assert lines[i + 1:i + 4] == [f"  {lib}", f"  {tmp_path / 'report.md'}", f"  {tmp_path / 'results'}/ (1 files)"]
    i = lines.index("SHORTFALLS rows this run stands behind:")
    assert lines[i + 1:i + 3] == ["  out-cdl_po10-DFFHQNx1-cell (in SHORTFALLS.md)",
                                  "  out-cdl_po10-DFFLQNx1-cell (NOT in SHORTFALLS.md)"]
    assert lines[-2:] == ["SHORTFALLS.md: 2 rows stand", "ensettle characterize: every written entry passed its check"]


def test_summary_margin_over_limit_and_no_shortfalls_file(tmp_path):
    summary = {"entries_written": 1, "worst_margin_written": 1.25, "entries_left_out": 0, "units_left_out": 0,
               "left_out": []}
    job = MainJob({"pex_po5": tmp_path / "a.lib"}, {}, {}, {"pex_po5": summary}, ["pex_po5: a written entry misses"])
    text = format_summary(job, tmp_path, shortfalls_path=tmp_path / "none.md")
    assert "  worst margin 1.250 against limit 1.000: NOT met" in text
    assert f"SHORTFALLS.md: none at {tmp_path / 'none.md'}" in text
    assert "SHORTFALLS rows this run stands behind" not in text
    assert text.endswith("ensettle characterize: 1 checks could not run or missed")


class FakeContext:
    kind = "pex"


def _sim_fails(x: float) -> Result:
    if x > 1:
        raise SimulationError("ngspice exit 1: singular matrix", Path("/runs/ab/abcd.work-7"))
    return Result(2, 0.5)


def test_characterize_names_the_failed_task(monkeypatch):
    """characterize feeds its progress with (kind, cell, arc class) per task and turns a task's
    exception into a TaskError naming that task (the tasks here are stand-ins, no ngspice)."""
    from ensettle import characterize as ch

    tasks = [("pin_capacitance", "INVx1_ASAP7_75t_R", (_sim_fails, 0.5)),
             ("clk_to_q", "DFFHQNx1_ASAP7_75t_R", (_sim_fails, 2.0))]
    monkeypatch.setattr(ch, "cell_tasks", lambda ctx, cells, methods, slews_s: tasks)
    stream = io.StringIO()
    with pytest.raises(TaskError) as info:
        ch.characterize([FakeContext()], ("INVx1_ASAP7_75t_R",), 1, progress=Progress(stream, clock=Clock()))
    assert str(info.value) == ("pex DFFHQNx1_ASAP7_75t_R clk_to_q failed at point 2: SimulationError: ngspice exit 1: "
                               "singular matrix (run folder /runs/ab/abcd.work-7); log: /runs/ab/abcd.work-7/out.log")
    assert isinstance(info.value.__cause__, SimulationError)
    assert stream.getvalue().splitlines()[1:] == [
        "[1/2] pex INVx1_ASAP7_75t_R pin_capacitance: 1/1 tasks, 2 ngspice runs, 0.5 CPU-s; elapsed 0.0 s",
        "characterize: 1/2 tasks, 2 ngspice runs, 0.5 CPU-s; elapsed 0.0 s"]


def test_cli_failed_task_and_quiet(tmp_path, monkeypatch, capsys):
    """`ensettle characterize`: a failed task is one `ensettle: error:` line on stderr, status 1;
    --quiet gives the pipeline a quiet Progress, progress is on without it."""
    import sys

    from ensettle.cli import main

    monkeypatch.setattr("ensettle.sim.runner.NGSPICE", sys.executable)  # only looked for, never run here
    err = TaskError("pex", "DFFHQNx1_ASAP7_75t_R", "clk_to_q", "2e-11", "SimulationError: x", "/r/out.log")

    def fails(**kw):
        raise err

    monkeypatch.setattr("ensettle.pipeline.run_characterize", fails)
    assert main(["characterize", "--cells", "INVx1_ASAP7_75t_R", "--out", str(tmp_path / "o")]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"ensettle: error: {err}\n" and captured.out == ""
    given = []
    monkeypatch.setattr("ensettle.pipeline.run_characterize",
                        lambda **kw: given.append(kw["progress"]) or MainJob({}, {}, {}, {}))
    for argv, quiet in ((["--quiet"], True), ([], False)):
        assert main(["characterize", "--cells", "INVx1_ASAP7_75t_R", "--out", str(tmp_path / "o"), *argv]) == 0
        assert given[-1].quiet is quiet

"""What a user sees while the pool runs: progress per (netlist kind, cell, arc class) on stderr, and a
failed task named by its kind, cell, arc class, point and log.

`Progress` is told every task's label before the pool starts and each task's result as it finishes
(sim.pool.pmap's `on_done`, called in the parent). On a terminal it redraws one line with a bar; on
anything else (a CI log, a file) it writes one line per (kind, cell, arc class) group when the group's
last task finishes, a line of the whole pool each time another PLAIN_STEP of its tasks has finished
(a table's group can take most of the job), and one line at the end. A quiet Progress writes nothing.
"""
from __future__ import annotations

import dataclasses
import shutil
import sys
import time
from typing import Any, Callable, Sequence, TextIO

from .bench import Context

Label = tuple[str, str, str]  # (netlist kind, cell, arc class)

BAR_WIDTH = 20  # characters of the terminal bar
PLAIN_STEP = 0.05  # off a terminal, a line of the whole pool each time this fraction more has finished
# (pools of 40 tasks or more; a smaller one has its group lines)
POINT_CHARS = 200  # a failed task's point, at most this long in its one-line message
REASON_CHARS = 240  # the task's own error, at most this long in the message


def task_runs(result: Any) -> int:
    """ngspice runs of one task's result (a result that does not count them is one run)."""
    return getattr(result, "runs", 1)


def task_cpu_s(result: Any) -> float:
    """CPU-seconds of one task's result (0 where it does not say)."""
    return getattr(result, "cpu_s", 0.0)


class Progress:
    """Progress of one pool of labelled tasks, written to `stream` (default sys.stderr)."""

    def __init__(self, stream: TextIO | None = None, quiet: bool = False,
                 clock: Callable[[], float] = time.monotonic, title: str = "characterize"):
        self.stream = sys.stderr if stream is None else stream
        self.quiet = quiet
        self.clock = clock
        self.title = title
        self.tty = bool(getattr(self.stream, "isatty", lambda: False)())
        self.labels: list[Label] = []
        self.group_total: dict[Label, int] = {}
        self.group_done: dict[Label, int] = {}
        self.group_runs: dict[Label, int] = {}
        self.group_cpu_s: dict[Label, float] = {}
        self.done_count = self.runs = 0
        self.cpu_s = 0.0
        self.start_s = 0.0

    @property
    def elapsed_s(self) -> float:
        return self.clock() - self.start_s

    def start(self, labels: Sequence[Label]) -> None:
        """Every task's (netlist kind, cell, arc class), in the order pmap is given the tasks."""
        self.labels = list(labels)
        self.group_total = {}
        for label in self.labels:
            self.group_total[label] = self.group_total.get(label, 0) + 1
        self.group_done = dict.fromkeys(self.group_total, 0)
        self.group_runs = dict.fromkeys(self.group_total, 0)
        self.group_cpu_s = dict.fromkeys(self.group_total, 0.0)
        self.done_count = self.runs = 0
        self.cpu_s = 0.0
        self.start_s = self.clock()
        if not self.tty:
            self._write(f"{self.title}: {len(self.labels)} tasks in {len(self.group_total)} groups "
                        f"(netlist kind, cell, arc class)\n")

    def done(self, index: int, result: Any) -> None:
        """Task `index` (of the labels given to `start`) finished with `result`."""
        label = self.labels[index]
        runs, cpu_s = task_runs(result), task_cpu_s(result)
        self.done_count += 1
        self.runs += runs
        self.cpu_s += cpu_s
        self.group_done[label] += 1
        self.group_runs[label] += runs
        self.group_cpu_s[label] += cpu_s
        if self.tty:
            self._write("\r" + self._fit(self.bar_line(label)) + "\x1b[K")
        elif self.group_done[label] == self.group_total[label]:
            self._write(self.group_line(label) + "\n")
        elif (step := int(PLAIN_STEP * len(self.labels))) >= 2 and self.done_count % step == 0:
            self._write(self.pool_line() + "\n")

    def finish(self) -> None:
        """The closing line (on a terminal it replaces the bar)."""
        if not self.labels:
            return
        line = (f"{self.title}: {self.done_count}/{len(self.labels)} tasks, {self.runs} ngspice runs, "
                f"{self.cpu_s:.1f} CPU-s; elapsed {self.elapsed_s:.1f} s")
        self._write(("\r" + self._fit(line) + "\x1b[K" if self.tty else line) + "\n")

    def pool_line(self) -> str:
        """e.g. `[ 42/826] 5% of the tasks: 1830 ngspice runs, 512.0 CPU-s; elapsed 80.1 s`."""
        total = len(self.labels)
        return (f"[{self.done_count:>{len(str(total))}}/{total}] {100 * self.done_count / total:.0f}% of the tasks: "
                f"{self.runs} ngspice runs, {self.cpu_s:.1f} CPU-s; elapsed {self.elapsed_s:.1f} s")

    def group_line(self, label: Label) -> str:
        """e.g. `[ 17/412] pex DFFHQNx1_ASAP7_75t_R setup_hold: 8/8 tasks, 312 ngspice runs, 95.3 CPU-s;
        elapsed 42.0 s` (the runs and CPU are the group's, the elapsed time the whole job's)."""
        total = len(self.labels)
        kind, cell, klass = label
        return (f"[{self.done_count:>{len(str(total))}}/{total}] {kind} {cell} {klass}: "
                f"{self.group_done[label]}/{self.group_total[label]} tasks, {self.group_runs[label]} ngspice runs, "
                f"{self.group_cpu_s[label]:.1f} CPU-s; elapsed {self.elapsed_s:.1f} s")

    def bar_line(self, label: Label) -> str:
        """e.g. `[#####...............] 103/412 pex DFFHQNx1_ASAP7_75t_R setup_hold 3/8, 4120 ngspice runs,
        elapsed 42 s` (the label is the task that just finished)."""
        total = len(self.labels)
        filled = BAR_WIDTH * self.done_count // max(1, total)
        kind, cell, klass = label
        return (f"[{'#' * filled}{'.' * (BAR_WIDTH - filled)}] {self.done_count}/{total} {kind} {cell} {klass} "
                f"{self.group_done[label]}/{self.group_total[label]}, {self.runs} ngspice runs, "
                f"elapsed {self.elapsed_s:.0f} s")

    def _fit(self, line: str) -> str:
        """One terminal row: a line that wraps cannot be redrawn with a carriage return."""
        return line[:max(20, shutil.get_terminal_size((100, 24)).columns - 1)]

    def _write(self, text: str) -> None:
        if self.quiet:
            return
        self.stream.write(text)
        self.stream.flush()


# -- a failed task ---------------------------------------------------------------------------------
def _short(value: Any) -> str:
    if isinstance(value, bool):
        return str(value)
    if isinstance(value, float):
        return f"{value:.3g}"
    if isinstance(value, (tuple, list)):
        return "(" + ", ".join(_short(v) for v in value) + ")"
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        fields = [f for f in dataclasses.fields(value) if f.name != "cell"]
        return f"{type(value).__name__}(" + ", ".join(f"{f.name}={_short(getattr(value, f.name))}"
                                                      for f in fields) + ")"
    return str(value)


def point_text(args: Any, cell: str = "") -> str:
    """A task's argument as a short point: the context and the cell (named beside it) left out, SI
    values to 3 digits, cut at POINT_CHARS."""
    parts = args if isinstance(args, tuple) else (args,)
    shown = [a for a in parts if not isinstance(a, Context) and not (isinstance(a, str) and a == cell)]
    text = ", ".join(_short(a) for a in shown)
    return text if len(text) <= POINT_CHARS else text[:POINT_CHARS - 3] + "..."


def _run_dir(exc: BaseException | None):
    """The run folder the exception (or one it was raised from) names, e.g. sim.runner.SimulationError."""
    seen = set()
    while exc is not None and id(exc) not in seen:
        seen.add(id(exc))
        if getattr(exc, "run_dir", None) is not None:
            return exc.run_dir
        exc = exc.__cause__ or exc.__context__
    return None


class TaskError(RuntimeError):
    """A task of the pool failed. One line: netlist kind, cell, arc class, point, why, and its log."""

    def __init__(self, kind: str, cell: str, arc_class: str, point: str, reason: str, log: str):
        self.kind, self.cell, self.arc_class = kind, cell, arc_class
        self.point, self.reason, self.log = point, reason, log
        super().__init__(f"{kind} {cell} {arc_class} failed at point {point}: {reason}; log: {log}")

    def __reduce__(self):  # picklable, should one be raised in a worker
        return (TaskError, (self.kind, self.cell, self.arc_class, self.point, self.reason, self.log))

    @classmethod
    def of(cls, kind: str, cell: str, arc_class: str, args: Any, exc: BaseException) -> TaskError:
        """The task (kind, cell, arc class, its argument) that raised `exc`; raise it `from exc`."""
        reason = " ".join(f"{type(exc).__name__}: {exc}".split())
        if len(reason) > REASON_CHARS:
            reason = reason[:REASON_CHARS - 3] + "..."
        run_dir = _run_dir(exc)
        if run_dir is not None:
            log = f"{run_dir}/out.log"
        else:
            roots = [a.runs_root for a in (args if isinstance(args, tuple) else (args,)) if isinstance(a, Context)]
            log = f"no run folder named (run folders under {roots[0]})" if roots else "no run folder named"
        return cls(kind, cell, arc_class, point_text(args, cell), reason, log)

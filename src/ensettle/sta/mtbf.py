"""OpenSTA on the synchronizer: report_dcalc, flop-to-flop slack, t_res and MTBF, and the path deck.

`sta_mtbf` runs `sync_mtbf.tcl` in OpenSTA (`sta -no_init -no_splash -exit`, paths in the
environment, no stdin), fails on a non-zero exit, on any line of sta's output that says warning or
error (as `sta_read_check` does) and on a missing end line, and parses the lines the script prints
for machines ("ensettle_mtbf: ...", SI values).

The script works in two steps and the results follow them:

* `StaPath`, the path, which needs no tau: the report_dcalc and report_checks text, every path point,
  the wire capacitance of each driven net, arrival, slack, t_res and (given `spice`) the deck
  write_path_spice wrote. `path_spice.check_path` runs on it.
* `StaMtbf`, the path and its MTBF: tau and T0 as the script read them from the Liberty text (from
  the group of the cell the launching flop instantiates; OpenSTA keeps no user attributes), ln MTBF
  and MTBF. The tests read tau and T0 again with liberty-parser.

Two ends are the library's own declarations, each a typed error carrying what it names:

* `StaNoTauError`: the launching cell carries no ensettle_tau_b/ensettle_t0_b (its Method B recorded
  a failure, or the gate left the tau out), only ensettle_meta_b_note saying why. Step 1 is complete
  by then: the error carries the whole path (`.path`, with the deck when `spice` was given), so the
  path is checked while no MTBF is made up.
* `StaNoSetupError`: the capturing flop's Liberty has no setup arc on its data pin (the gate left that
  timing group out): STA has no setup check on the path, so no slack and no t_res. It names the
  capturing instance, its cell and the missing arc ("CLK->D setup_rising"), as ensettle_left_out does.

Either is raised only when the script's one error is that declaration and nothing else went wrong
(no other error or warning line); anything else is a StaMtbfError.
"""
from __future__ import annotations

import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import config
from . import STA, _BAD_LINE

SYNC_MTBF_TCL = Path(__file__).with_name("sync_mtbf.tcl")
SYNC_F_DATA_HZ = config.SYNC_F_DATA_HZ  # the stated toggle rate of the asynchronous input
_TAG = "ensettle_mtbf: "


class StaMtbfError(RuntimeError):
    def __init__(self, problems: list[str], output: str):
        super().__init__("OpenSTA synchronizer run failed:\n  " + "\n  ".join(problems))
        self.problems = problems
        self.output = output


class StaNoTauError(StaMtbfError):
    """The launching flop's cell carries no ensettle_tau_b/ensettle_t0_b, only the note saying why.
    `path` is the path step's result, whole: the path is there to check, the MTBF is not."""

    def __init__(self, cell: str, note: str, path: StaPath, problems: list[str], output: str):
        super().__init__([f"{cell} carries no tau: ensettle_meta_b_note \"{note}\""] + problems, output)
        self.cell = cell
        self.note = note
        self.path = path


class StaNoSetupError(StaMtbfError):
    """The capturing flop's cell has no setup arc on its data pin: the path has no slack, no t_res."""

    def __init__(self, instance: str, cell: str, arc: str, problems: list[str], output: str):
        super().__init__([f"{cell} ({instance}, the capturing flop) has no {arc} arc: STA has no setup "
                          f"check on the flop-to-flop path"] + problems, output)
        self.instance = instance
        self.cell = cell
        self.arc = arc


@dataclass(frozen=True)
class PathSpiceFiles:
    """What write_path_spice needs: where to write, the cells' subcircuits, the model card."""

    spice_file: Path
    subckt_file: Path
    model_file: Path


@dataclass(frozen=True)
class PathPoint:
    pin: str
    edge: str  # "rise" or "fall"
    arrival_s: float  # from the launching flop's clock edge
    direction: str  # "input" or "output"


@dataclass(frozen=True)
class StaPath:
    """The flop-to-flop path as STA times it (step 1 of sync_mtbf.tcl): everything but tau."""

    launch: str  # instance names and cell types
    launch_cell: str
    launch_clk_pin: str
    launch_q_pin: str
    launch_d_pin: str
    launch_d_slew_rise_s: float
    launch_d_slew_fall_s: float
    capture: str
    capture_cell: str
    capture_d_pin: str
    launch_edge: str  # the CLK edge that launches ("rise" or "fall"), from the flop's own CLK -> Q arcs
    capture_edge: str  # the CLK edge that captures, from the path end's target clock edge
    clock: str
    period_s: float
    f_clk_hz: float
    f_data_hz: float
    clk_slew_s: float
    time_unit_s: float
    points: tuple[PathPoint, ...]
    wire_f: dict[str, float]  # driver pin of each path net -> its wire capacitance (set_load) in F
    clk_arrival_s: float
    c2q_s: float  # launching flop's clock-to-output arrival, as STA computes it
    arrival_s: float  # arrival at the capturing flop's data pin, from the launching clock edge
    slack_s: float
    t_res_s: float  # slack + c2q
    dcalc: str  # report_dcalc's text
    checks: str  # report_checks' text
    spice_file: Path | None  # the -spice_file given to write_path_spice, None when not asked
    output: str

    @property
    def q_edge(self) -> str:
        return self.points[0].edge

    @property
    def d_edge(self) -> str:
        return self.points[-1].edge


@dataclass(frozen=True)
class StaMtbf(StaPath):
    """The path and its MTBF (step 2), with the launching cell's tau and T0 as the script read them."""

    tau_s: float
    t0_s: float
    ln_mtbf: float  # ln(MTBF / 1 s)
    mtbf_s: float  # inf when exp() would overflow a double


_LISTS = ("point", "wire", "no_tau", "no_setup")  # lines that repeat or that name a stop
_PATH_KEYS = ("launch", "capture", "edges", "launch_data", "clock", "time_unit_s", "clk_arrival_s", "c2q_s",
              "arrival_s", "slack_s", "t_res_s", "path_done")
_MTBF_KEYS = ("tau_s", "t0_s", "ln_mtbf", "mtbf_s", "done")


def _values(output: str) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for line in output.splitlines():
        if line.startswith(_TAG):
            words = line[len(_TAG):].split()
            if words and words[0] not in _LISTS:
                out[words[0]] = words[1:]
    return out


def _tagged(output: str, key: str) -> list[str]:
    """The rest of each "ensettle_mtbf: KEY ..." line, in order."""
    head = f"{_TAG}{key} "
    return [line[len(head):] for line in output.splitlines() if line.startswith(head)]


def _section(output: str, start: str, end: str | None) -> str:
    i = output.find(start)
    if i < 0:
        return ""
    j = output.find(end, i) if end else -1
    return output[i + len(start): j if j >= 0 else None].strip("\n")


def _missing(v: dict[str, list[str]], keys: tuple[str, ...], output: str) -> None:
    missing = [k for k in keys if k not in v]
    if missing:
        raise StaMtbfError([f"sta printed no {k}" for k in missing], output)


def _path_fields(output: str, spice_file: Path | None) -> dict:
    v = _values(output)
    _missing(v, _PATH_KEYS, output)
    if spice_file is not None and "spice" not in v:
        raise StaMtbfError(["sta printed no spice: write_path_spice did not run"], output)

    def pairs(words: list[str]) -> dict[str, str]:
        return dict(zip(words[::2], words[1::2]))

    clock = v["clock"]
    ck = pairs(clock[1:])
    dd = pairs(v["launch_data"][1:])
    edges = pairs(v["edges"])
    points = []
    for rest in _tagged(output, "point"):
        pin, edge, arr, direction = rest.split()
        points.append(PathPoint(pin, edge, float(arr), direction))
    wire_f = {}
    for rest in _tagged(output, "wire"):
        pin, _net, cap = rest.split()
        wire_f[pin] = float(cap)
    if len(points) < 2:
        raise StaMtbfError(["sta printed fewer than two path points"], output)
    one = lambda key: float(v[key][0])  # noqa: E731
    return dict(
        launch=v["launch"][0], launch_cell=v["launch"][1], launch_clk_pin=v["launch"][2],
        launch_q_pin=v["launch"][3], launch_d_pin=v["launch_data"][0],
        launch_d_slew_rise_s=float(dd["slew_rise_s"]), launch_d_slew_fall_s=float(dd["slew_fall_s"]),
        capture=v["capture"][0], capture_cell=v["capture"][1], capture_d_pin=v["capture"][2],
        launch_edge=edges["launch"], capture_edge=edges["capture"],
        clock=clock[0], period_s=float(ck["period_s"]), f_clk_hz=float(ck["f_clk_hz"]),
        f_data_hz=float(ck["f_data_hz"]), clk_slew_s=float(ck["slew_s"]),
        time_unit_s=one("time_unit_s"), points=tuple(points), wire_f=wire_f, clk_arrival_s=one("clk_arrival_s"),
        c2q_s=one("c2q_s"), arrival_s=one("arrival_s"), slack_s=one("slack_s"), t_res_s=one("t_res_s"),
        dcalc=_section(output, "== report_dcalc", "== report_checks"),
        checks=_section(output, "== report_checks", _TAG),
        spice_file=spice_file, output=output,
    )


def parse_path(output: str, spice_file: Path | None) -> StaPath:
    """Step 1's lines: the path, with no tau."""
    return StaPath(**_path_fields(output, spice_file))


def parse_output(output: str, spice_file: Path | None) -> StaMtbf:
    """Both steps' lines: the path and its MTBF."""
    fields = _path_fields(output, spice_file)
    v = _values(output)
    _missing(v, _MTBF_KEYS, output)
    one = lambda key: float(v[key][0])  # noqa: E731
    return StaMtbf(**fields, tau_s=one("tau_s"), t0_s=one("t0_s"), ln_mtbf=one("ln_mtbf"),
                   mtbf_s=math.inf if v["mtbf_s"][0] == "inf" else one("mtbf_s"))


def _only_the_stop(problems: list[str], stop: str) -> bool:
    """True when what went wrong is the script's one error, and it says `stop`: sta's exit, that
    "Error:" line and the missing end line, nothing else."""
    errors = [p for p in problems if p.startswith("sta: ")]
    rest = [p for p in problems if not p.startswith("sta: ")]
    return (len(errors) == 1 and errors[0].startswith("sta: Error:") and stop in errors[0]
            and set(rest) <= {"sta exited with 1", "sta did not reach the end of sync_mtbf.tcl"})


def sta_mtbf(liberty: Path, netlist: Path, sdc: Path, f_data_hz: float, top: str = "sync2",
             spice: PathSpiceFiles | None = None) -> StaMtbf:
    """Run sync_mtbf.tcl on one Liberty file, the mapped netlist and its SDC.

    Raises StaNoTauError (with the path) or StaNoSetupError where the library declares the tau or the
    capturing flop's setup arc absent, StaMtbfError on anything else that goes wrong."""
    if not f_data_hz > 0:
        raise ValueError(f"f_data must be positive, not {f_data_hz}")
    paths = [Path(p).resolve() for p in (liberty, netlist, sdc)]
    if spice is not None:
        paths += [Path(spice.subckt_file).resolve(), Path(spice.model_file).resolve()]
    missing = [p for p in paths if not p.is_file()]
    if missing:
        raise StaMtbfError([f"no such file: {p}" for p in missing], "")
    env = dict(os.environ)
    env.update({
        "ENSETTLE_LIBERTY": str(paths[0]),
        "ENSETTLE_NETLIST": str(paths[1]),
        "ENSETTLE_TOP": top,
        "ENSETTLE_SDC": str(paths[2]),
        "ENSETTLE_F_DATA_HZ": repr(float(f_data_hz)),
        "ENSETTLE_SPICE_FILE": "",
        "ENSETTLE_SUBCKT_FILE": "",
        "ENSETTLE_MODEL_FILE": "",
    })
    spice_file = None
    if spice is not None:
        spice_file = Path(spice.spice_file).resolve()
        spice_file.parent.mkdir(parents=True, exist_ok=True)
        env.update({"ENSETTLE_SPICE_FILE": str(spice_file), "ENSETTLE_SUBCKT_FILE": str(paths[3]),
                    "ENSETTLE_MODEL_FILE": str(paths[4])})
    proc = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(SYNC_MTBF_TCL)],
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=env, check=False)
    output = proc.stdout
    problems = []
    if proc.returncode != 0:
        problems.append(f"sta exited with {proc.returncode}")
    problems += [f"sta: {line.strip()}" for line in output.splitlines()
                 if _BAD_LINE.search(line) and not line.startswith(_TAG)]
    if _TAG + "done" not in output:
        problems.append("sta did not reach the end of sync_mtbf.tcl")
    no_setup = _tagged(output, "no_setup")
    if no_setup and _only_the_stop(problems, "arc in the Liberty file"):
        instance, cell, arc = no_setup[0].split(" ", 2)
        raise StaNoSetupError(instance, cell, arc, problems, output)
    no_tau = _tagged(output, "no_tau")
    if no_tau and _only_the_stop(problems, "carries no ensettle_tau_b/ensettle_t0_b"):
        cell, _, note = no_tau[0].partition(" ")
        raise StaNoTauError(cell, note, parse_path(output, spice_file), problems, output)
    if problems:
        raise StaMtbfError(problems, output)
    return parse_output(output, spice_file)

"""OpenSTA on the synchronizer: report_dcalc, flop-to-flop slack, t_res and MTBF, and the path deck.

`sta_mtbf` runs `sync_mtbf.tcl` in OpenSTA (`sta -no_init -no_splash -exit`, paths in the
environment, no stdin), fails on a non-zero exit, on any line of sta's output that says warning or
error (as `sta_read_check` does) and on a missing end line, and parses the lines the script prints
for machines ("ensettle_mtbf: ...", SI values). The script reads tau and T0 from the Liberty text
itself (OpenSTA keeps no user attributes), from the group of the cell the launching flop instantiates;
the tests read them again with liberty-parser. A launching cell that carries no tau (its Method B
recorded a failure) ends the run with `StaNoTauError`, which names the cell and its
ensettle_meta_b_note.

Given `spice`, the same session also runs write_path_spice on the flop-to-flop path.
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
    """The launching flop's cell carries no ensettle_tau_b/ensettle_t0_b, only the note saying why."""

    def __init__(self, cell: str, note: str, problems: list[str], output: str):
        super().__init__([f"{cell} carries no tau: ensettle_meta_b_note \"{note}\""] + problems, output)
        self.cell = cell
        self.note = note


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
class StaMtbf:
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
    tau_s: float  # read by the script from the Liberty
    t0_s: float
    ln_mtbf: float  # ln(MTBF / 1 s)
    mtbf_s: float  # inf when exp() would overflow a double
    dcalc: str  # report_dcalc's text
    checks: str  # report_checks' text
    spice_file: Path | None
    output: str

    @property
    def q_edge(self) -> str:
        return self.points[0].edge

    @property
    def d_edge(self) -> str:
        return self.points[-1].edge


def _values(output: str) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for line in output.splitlines():
        if line.startswith(_TAG):
            words = line[len(_TAG):].split()
            if words and words[0] not in ("point", "wire", "no_tau"):
                out[words[0]] = words[1:]
    return out


def _section(output: str, start: str, end: str | None) -> str:
    i = output.find(start)
    if i < 0:
        return ""
    j = output.find(end, i) if end else -1
    return output[i + len(start): j if j >= 0 else None].strip("\n")


def parse_output(output: str, spice_file: Path | None) -> StaMtbf:
    v = _values(output)
    missing = [k for k in ("launch", "capture", "edges", "launch_data", "clock", "time_unit_s", "clk_arrival_s",
                           "c2q_s", "arrival_s", "slack_s", "t_res_s", "tau_s", "t0_s", "ln_mtbf",
                           "mtbf_s", "done") if k not in v]
    if missing:
        raise StaMtbfError([f"sta printed no {k}" for k in missing], output)

    def pairs(words: list[str]) -> dict[str, str]:
        return dict(zip(words[::2], words[1::2]))

    clock = v["clock"]
    ck = pairs(clock[1:])
    dd = pairs(v["launch_data"][1:])
    edges = pairs(v["edges"])
    points = []
    for line in output.splitlines():
        if line.startswith(_TAG + "point "):
            _, pin, edge, arr, direction = line[len(_TAG):].split()
            points.append(PathPoint(pin, edge, float(arr), direction))
    wire_f = {}
    for line in output.splitlines():
        if line.startswith(_TAG + "wire "):
            _, pin, _net, cap = line[len(_TAG):].split()
            wire_f[pin] = float(cap)
    if len(points) < 2:
        raise StaMtbfError(["sta printed fewer than two path points"], output)
    one = lambda key: float(v[key][0])  # noqa: E731
    return StaMtbf(
        launch=v["launch"][0], launch_cell=v["launch"][1], launch_clk_pin=v["launch"][2],
        launch_q_pin=v["launch"][3], launch_d_pin=v["launch_data"][0],
        launch_d_slew_rise_s=float(dd["slew_rise_s"]), launch_d_slew_fall_s=float(dd["slew_fall_s"]),
        capture=v["capture"][0], capture_cell=v["capture"][1], capture_d_pin=v["capture"][2],
        launch_edge=edges["launch"], capture_edge=edges["capture"],
        clock=clock[0], period_s=float(ck["period_s"]), f_clk_hz=float(ck["f_clk_hz"]),
        f_data_hz=float(ck["f_data_hz"]), clk_slew_s=float(ck["slew_s"]),
        time_unit_s=one("time_unit_s"), points=tuple(points), wire_f=wire_f, clk_arrival_s=one("clk_arrival_s"),
        c2q_s=one("c2q_s"), arrival_s=one("arrival_s"), slack_s=one("slack_s"), t_res_s=one("t_res_s"),
        tau_s=one("tau_s"), t0_s=one("t0_s"), ln_mtbf=one("ln_mtbf"),
        mtbf_s=math.inf if v["mtbf_s"][0] == "inf" else one("mtbf_s"),
        dcalc=_section(output, "== report_dcalc", "== report_checks"),
        checks=_section(output, "== report_checks", _TAG),
        spice_file=spice_file, output=output,
    )


def sta_mtbf(liberty: Path, netlist: Path, sdc: Path, f_data_hz: float, top: str = "sync2",
             spice: PathSpiceFiles | None = None) -> StaMtbf:
    """Run sync_mtbf.tcl on one Liberty file, the mapped netlist and its SDC."""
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
    no_tau = [line[len(_TAG + "no_tau "):] for line in output.splitlines() if line.startswith(_TAG + "no_tau ")]
    if no_tau:
        cell, _, note = no_tau[0].partition(" ")
        raise StaNoTauError(cell, note, problems, output)
    if problems:
        raise StaMtbfError(problems, output)
    return parse_output(output, spice_file)

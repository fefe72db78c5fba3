"""Yosys: map a small design onto one Ensettle Liberty file alone and prove the result equivalent.

`map_design` runs `map_sync.tcl` in Yosys (`yosys -q -c`, paths in the environment, no stdin): the
flops are mapped by dfflibmap and the inverters it leaves by extract against the Liberty's own cell
functions (ABC refuses a library with one combinational cell class), the structure is asserted with
`select -assert-count`, the netlist is written, and its equivalence with the RTL is proven with the
cells' functional models read from the same Liberty (equiv_make, equiv_simple -seq,
equiv_induct -seq, equiv_status -assert). That proof steps one clock cycle at a time and cannot see
which edge a flop samples on, so the flops clocked on each edge are counted in the RTL and in the
netlist and, once the proof holds, must agree. `prove_equivalent` runs the proof alone on a given netlist.
An expected count of 0 asserts that no instance of that cell is left (a cell the design must not use).
Any non-zero exit, ERROR or Warning line, or a missing end line raises YosysError.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

YOSYS = os.environ.get("ENSETTLE_YOSYS", "yosys")
MAP_TCL = Path(__file__).with_name("map_sync.tcl")
EQUIV_SEQ = 4  # unrolled steps of the sequential proof: more than any register chain it is used on

_BAD_LINE = re.compile(r"\b(warning|error)\b", re.I)
_PROVEN = "ensettle_map: equivalence proven"
_INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*$", re.M)


class YosysError(RuntimeError):
    def __init__(self, problems: list[str], output: str):
        super().__init__("Yosys failed:\n  " + "\n  ".join(problems))
        self.problems = problems
        self.output = output


@dataclass(frozen=True)
class MapResult:
    netlist: Path
    cells: dict[str, int]  # cell type -> instances in the written netlist
    equivalence_proven: bool
    output: str  # what yosys printed


def netlist_cells(netlist: Path) -> dict[str, int]:
    """Instances per cell type in a structural Verilog netlist written by write_verilog."""
    return dict(Counter(m.group(1) for m in _INSTANCE.finditer(Path(netlist).read_text())))


def _run(mode: str, verilog: Path, liberty: Path, top: str, netlist: Path, expect: dict[str, int],
         seq: int) -> str:
    env = dict(os.environ)
    env.update({
        "TMPDIR": tempfile.gettempdir(),
        "ENSETTLE_MODE": mode,
        "ENSETTLE_LIBERTY": str(Path(liberty).resolve()),
        "ENSETTLE_VERILOG": str(Path(verilog).resolve()),
        "ENSETTLE_TOP": top,
        "ENSETTLE_NETLIST": str(Path(netlist).resolve()),
        "ENSETTLE_EXPECT": "\n".join(f"{cell} {count}" for cell, count in expect.items()),
        "ENSETTLE_SEQ": str(seq),
    })
    proc = subprocess.run([YOSYS, "-q", "-c", str(MAP_TCL)], stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env,
                          check=False)
    output = proc.stdout
    problems = []
    if proc.returncode != 0:
        problems.append(f"yosys exited with {proc.returncode}")
    problems += [f"yosys: {line.strip()}" for line in output.splitlines() if _BAD_LINE.search(line)]
    if _PROVEN not in output:
        problems.append("the equivalence proof did not complete")
    if problems:
        raise YosysError(problems, output)
    return output


def map_design(verilog: Path, liberty: Path, top: str, out_netlist: Path, expect: dict[str, int],
               seq: int = EQUIV_SEQ) -> MapResult:
    """Map `top` of `verilog` with `liberty` alone into `out_netlist`, asserting `expect`
    ({cell type: instance count}, at least one entry) and proving equivalence with the RTL."""
    if not expect:
        raise ValueError("map_design needs at least one expected cell count to assert")
    for path in (verilog, liberty):
        if not Path(path).is_file():
            raise YosysError([f"no such file: {path}"], "")
    out_netlist = Path(out_netlist)
    out_netlist.parent.mkdir(parents=True, exist_ok=True)
    output = _run("map", verilog, liberty, top, out_netlist, expect, seq)
    cells = netlist_cells(out_netlist)
    wrong = {c: (n, cells.get(c, 0)) for c, n in expect.items() if cells.get(c, 0) != n}
    if wrong:  # yosys asserted the same counts; the written file must agree
        raise YosysError([f"{c}: expected {n}, the netlist holds {got}" for c, (n, got) in wrong.items()], output)
    return MapResult(netlist=out_netlist, cells=cells, equivalence_proven=True, output=output)


def prove_equivalent(verilog: Path, liberty: Path, top: str, netlist: Path, seq: int = EQUIV_SEQ) -> str:
    """Prove an existing netlist of `top` equivalent to the RTL; returns yosys' output or raises."""
    for path in (verilog, liberty, netlist):
        if not Path(path).is_file():
            raise YosysError([f"no such file: {path}"], "")
    return _run("prove", verilog, liberty, top, netlist, {}, seq)

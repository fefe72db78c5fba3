"""OpenSTA read check: every Liberty (and SPEF/SDF) file Ensettle writes must read with no error
and no warning.

`sta_read_check` runs `read_check.tcl` in OpenSTA (`sta -no_init -no_splash -exit`, paths passed in
the environment, no stdin) and fails on a non-zero exit, on any line of sta's output that says
warning or error, and when sta holds a different number of cells than the file declares. Because
OpenSTA accepts undeclared attributes silently, each Liberty file is also checked with
liberty-parser (`liberty.check`): declared user attributes, known names, table shapes.
"""
from __future__ import annotations

import os
import re
import subprocess
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

from ..kit import LibertyHeader
from ..liberty.check import liberty_problems
from ..liberty.read import read_text

STA = os.environ.get("ENSETTLE_STA", "sta")
READ_CHECK_TCL = Path(__file__).with_name("read_check.tcl")

_BAD_LINE = re.compile(r"\b(warning|error)\b", re.I)
_LIB_LINE = re.compile(r"^ensettle_read_check: library (\S+) cells (\d+)$", re.M)
_DONE = "ensettle_read_check: done"
_LIB_NAME = re.compile(r"^\s*library\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.M)
_CELL = re.compile(r"^\s*cell\s*\(", re.M)


class StaReadError(RuntimeError):
    def __init__(self, problems: list[str], output: str):
        super().__init__("OpenSTA read check failed:\n  " + "\n  ".join(problems))
        self.problems = problems
        self.output = output


@dataclass(frozen=True)
class StaReadReport:
    output: str  # everything sta printed
    libraries: dict[str, int]  # library name -> cells sta holds


def sta_read_check(liberty_paths: Iterable[Path], verilog: Path | None = None, top: str | None = None,
                   spef_paths: Iterable[Path] = (), sdf_paths: Iterable[Path] = (),
                   check_attributes: bool = True,
                   expected_header: LibertyHeader | None = None) -> StaReadReport:
    """Read the files in one OpenSTA session; raise StaReadError listing every problem."""
    liberty_paths = [Path(p).resolve() for p in liberty_paths]
    spef_paths = [Path(p).resolve() for p in spef_paths]
    sdf_paths = [Path(p).resolve() for p in sdf_paths]
    design = [Path(verilog).resolve()] if verilog is not None else []
    if (spef_paths or sdf_paths) and not design:
        raise ValueError("SPEF and SDF files need a netlist (verilog) and its top to be read")
    if design and not top:
        raise ValueError("a netlist needs its top module name")
    problems: list[str] = []
    missing = [p for p in liberty_paths + design + spef_paths + sdf_paths if not p.is_file()]
    if missing:
        raise StaReadError([f"no such file: {p}" for p in missing], "")

    expected_cells: dict[str, int] = {}
    for path in liberty_paths:
        if check_attributes:
            problems += [f"{path.name}: {p}" for p in liberty_problems(path, expected_header)]
        text = read_text(path)
        name = _LIB_NAME.search(text)
        if name is None:
            problems.append(f"{path.name}: no library group")
            continue
        if name.group(1) in expected_cells:
            problems.append(f"{path.name}: library name {name.group(1)} given twice")
        expected_cells[name.group(1)] = len(_CELL.findall(text))

    env = dict(os.environ)
    env.update({
        "ENSETTLE_LIBERTY": "\n".join(map(str, liberty_paths)),
        "ENSETTLE_VERILOG": "\n".join(map(str, design)),
        "ENSETTLE_TOP": top or "",
        "ENSETTLE_SPEF": "\n".join(map(str, spef_paths)),
        "ENSETTLE_SDF": "\n".join(map(str, sdf_paths)),
    })
    proc = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(READ_CHECK_TCL)],
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=env, check=False)
    output = proc.stdout
    if proc.returncode != 0:
        problems.append(f"sta exited with {proc.returncode}")
    problems += [f"sta: {line.strip()}" for line in output.splitlines()
                 if _BAD_LINE.search(line) and not line.startswith("ensettle_read_check: ")]
    if _DONE not in output:
        problems.append("sta did not reach the end of read_check.tcl")
    held = {m.group(1): int(m.group(2)) for m in _LIB_LINE.finditer(output)}
    for name, count in expected_cells.items():
        if held.get(name) != count:
            problems.append(f"library {name}: the file has {count} cells, sta holds {held.get(name)}")
    if problems:
        raise StaReadError(problems, output)
    return StaReadReport(output=output, libraries=held)

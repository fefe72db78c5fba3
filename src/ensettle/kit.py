"""Find the ASAP7 kit, take a cell's subcircuit out of its netlists, and read the shipped header.

Kit and flow locations come from $PDK_ROOT and $FLOW_HOME only. Device lines are converted for
ngspice + the BSIM-CMG OSDI model: names start with N (OSDI devices are N-instances), `w=` and the
extractor's `$X=...` trailers are dropped.
"""
from __future__ import annotations

import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import config


class KitError(RuntimeError):
    """The kit, a file of it, or a cell in it is missing or unknown."""


KNOWN_KITS = ("asap7",)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/asap7
    flow_home: Path  # $FLOW_HOME

    def netlist(self, kind: str, flavour: str = config.FLAVOUR) -> Path:
        suffix = {"pex": "sp", "cdl": "cdl"}.get(kind)
        if suffix is None:
            raise KitError(f"unknown netlist kind {kind!r}: expected 'pex' (extracted .sp) or 'cdl' (plain)")
        return self._must(self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.{suffix}")

    def model(self, corner: config.Corner) -> Path:
        return self._must(self.root / "models" / "ngspice" / corner.model_file)

    @property
    def osdi(self) -> Path:
        return self._must(self.root / "models" / "osdi" / "bsimcmg.osdi")

    def shipped_liberty(self, rel: str) -> Path:
        path = self.flow_home / rel
        if not path.is_file():
            raise KitError(f"shipped Liberty missing: {path} (FLOW_HOME must name the flow folder that "
                           f"holds platforms/{self.name})")
        return path

    def check_files(self, kinds: tuple[str, ...], corner: config.Corner) -> None:
        """Every kit and flow file a run on `kinds` at `corner` reads, looked at before any run starts:
        KitError names the first one missing."""
        for kind in kinds:
            self.netlist(kind)
        self.model(corner)
        _ = self.osdi  # the property checks the file
        self.shipped_liberty(corner.liberty_seq)
        self.shipped_liberty(corner.liberty_inv)

    @staticmethod
    def _must(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


def find_kit(name: str = "asap7", pdk_root: str | None = None, flow_home: str | None = None) -> Kit:
    """Locate kit `name` under $PDK_ROOT (and the flow platform under $FLOW_HOME)."""
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}: Ensettle knows {', '.join(KNOWN_KITS)}")
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    flow_home = flow_home if flow_home is not None else os.environ.get("FLOW_HOME")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds the asap7 kit")
    if not flow_home:
        raise KitError("FLOW_HOME is not set: it must name the flow folder that holds platforms/asap7")
    root = Path(pdk_root) / name
    if not (root / "netlist").is_dir() or not (root / "models").is_dir():
        raise KitError(f"no {name} kit at {root} (expected netlist/ and models/ in it): PDK_ROOT must "
                       f"name the folder that holds the {name} kit")
    return Kit(name=name, root=root, flow_home=Path(flow_home))


@dataclass(frozen=True)
class Subckt:
    """A cell's subcircuit, converted for ngspice, with its port order."""

    cell: str
    kind: str  # "pex" or "cdl"
    ports: tuple[str, ...]
    text: str  # every .subckt ... .ends the cell needs, top cell last

    def instance(self, name: str, nets: dict[str, str]) -> str:
        """An X-line that connects port name -> net name, in this netlist's own port order."""
        missing = [p for p in self.ports if p not in nets]
        if missing:
            raise KitError(f"{self.cell} ({self.kind}): no net given for ports {missing}")
        extra = sorted(set(nets) - set(self.ports))
        if extra:
            raise KitError(f"{self.cell} ({self.kind}): nets given for unknown ports {extra}")
        return f"{name} {' '.join(nets[p] for p in self.ports)} {self.cell}"


_TRAILER = re.compile(r"\s\$\S*")
_WIDTH = re.compile(r"\s[wW]=\S+")


def _join_continuations(lines: list[str]) -> list[str]:
    out: list[str] = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def convert_line(line: str) -> str | None:
    """One netlist line for ngspice: drop comments, trailers and w=; prefix MOS devices with N."""
    stripped = line.strip()
    if not stripped or stripped.startswith("*"):
        return None
    line = _TRAILER.sub("", stripped)
    if line[0] in "Mm":
        line = "N" + _WIDTH.sub("", line)
    return line


def _subckt_blocks(lines: list[str]) -> dict[str, tuple[int, int]]:
    """Name -> (start, end) line index of every .subckt ... .ends block."""
    blocks: dict[str, tuple[int, int]] = {}
    start = name = None
    for i, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt"):
            start, name = i, line.split()[1]
        elif low.startswith(".ends") and start is not None:
            blocks[name] = (start, i)
            start = name = None
    return blocks


@functools.lru_cache(maxsize=4)
def _read_netlist(path: Path) -> tuple[list[str], dict[str, tuple[int, int]]]:
    lines = _join_continuations(path.read_text().splitlines())
    return lines, _subckt_blocks(lines)


def extract_subckt(kit: Kit, kind: str, cell: str) -> Subckt:
    """Take `cell` out of the kit's plain (cdl) or extracted (pex) netlist, with the parasitic
    subcircuits it instantiates, converted for ngspice."""
    path = kit.netlist(kind)
    lines, blocks = _read_netlist(path)
    if cell not in blocks:
        raise KitError(f"cell {cell} not found in {path.name}")
    needed: list[str] = []

    def visit(name: str) -> None:
        s, e = blocks[name]
        for line in lines[s + 1 : e]:
            if line[:1] and line[0] in "xX":
                tokens = _TRAILER.sub("", line).split()
                sub = tokens[-1]
                if sub in blocks and sub not in needed:
                    visit(sub)
        if name not in needed:
            needed.append(name)

    visit(cell)
    out: list[str] = []
    for name in needed:
        s, e = blocks[name]
        for line in lines[s : e + 1]:
            conv = convert_line(line)
            if conv is not None:
                out.append(conv)
        out.append("")
    s, _ = blocks[cell]
    ports = tuple(_TRAILER.sub("", lines[s]).split()[2:])
    return Subckt(cell=cell, kind=kind, ports=ports, text="\n".join(out))


@dataclass(frozen=True)
class LibertyHeader:
    """What every Liberty we write must carry over from the shipped one, in SI where it is a value."""

    source: str  # file name of the shipped library it was read from
    time_unit_s: float
    cap_unit_f: float
    voltage_unit_v: float
    current_unit_a: float
    pulling_resistance_unit_ohm: float
    leakage_power_unit_w: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature_c: float
    nom_voltage_v: float

    @property
    def slew_fraction(self) -> float:
        """Part of a full swing the Liberty slew spans (0.8 for 10-90 %), divided by the derate."""
        span = (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100.0
        return span / self.slew_derate_from_library


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def parse_unit(text: str, base: str) -> float:
    """'1ps' -> 1e-12, '1mA' -> 1e-3, '1kohm' -> 1e3."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)" + re.escape(base) + r"\s*", text, re.I if base == "ohm" else 0)
    if not m:
        raise KitError(f"cannot read unit {text!r} as a multiple of {base}")
    return float(m.group(1)) * _SI[m.group(2)]


def _header_text(path: Path) -> str:
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as fh:
        head: list[str] = []
        for line in fh:
            if re.match(r"\s*cell\s*\(", line):
                break
            head.append(line)
    return "".join(head) + "}\n"


def read_liberty_header(path: Path) -> LibertyHeader:
    return header_from_group(parse_liberty(_header_text(path)), source=path.name)


def header_from_group(lib, source: str) -> LibertyHeader:
    """The header values of an already parsed `library` group (liberty-parser Group)."""

    def num(key: str) -> float:
        value = lib[key]
        if value is None:
            raise KitError(f"{source}: header has no {key}")
        return float(value)

    def unit(key: str, base: str) -> float:
        if lib[key] is None:
            raise KitError(f"{source}: header has no {key}")
        return parse_unit(str(lib[key]).strip('"'), base)

    cap = lib["capacitive_load_unit"]
    if cap is None:
        raise KitError(f"{source}: header has no capacitive_load_unit")
    cap_unit_f = float(cap[0]) * _SI[str(cap[1]).lower()[0]]
    return LibertyHeader(
        source=source,
        time_unit_s=unit("time_unit", "s"),
        cap_unit_f=cap_unit_f,
        voltage_unit_v=unit("voltage_unit", "V"),
        current_unit_a=unit("current_unit", "A"),
        pulling_resistance_unit_ohm=unit("pulling_resistance_unit", "ohm"),
        leakage_power_unit_w=unit("leakage_power_unit", "W"),
        input_threshold_pct_rise=num("input_threshold_pct_rise"),
        input_threshold_pct_fall=num("input_threshold_pct_fall"),
        output_threshold_pct_rise=num("output_threshold_pct_rise"),
        output_threshold_pct_fall=num("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=num("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=num("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=num("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=num("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=num("slew_derate_from_library"),
        nom_process=num("nom_process"),
        nom_temperature_c=num("nom_temperature"),
        nom_voltage_v=num("nom_voltage"),
    )

"""What every procedure needs to build and run a deck: kit, corner, header, netlist kind, simulator.

A Context is small and picklable, so a process-pool task can carry it. Fault injection replaces a
cell's subcircuit through `overrides` (see checks/faults.py); nothing else changes.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import config
from .cells import check_ports, describe, flop
from .decks.render import render
from .kit import Kit, LibertyHeader, Subckt, extract_subckt, find_kit, read_liberty_header
from .sim.runner import SimResult, Simulator
from .stimuli import Waveform

@dataclass(frozen=True)
class Context:
    kit: Kit
    corner: config.Corner
    header: LibertyHeader
    kind: str  # "pex" or "cdl"
    runs_root: Path
    use_cache: bool = True
    overrides: tuple[tuple[str, Subckt], ...] = field(default=())

    @property
    def sim(self) -> Simulator:
        return Simulator(self.kit, self.corner, self.runs_root, self.use_cache)

    @property
    def vdd_v(self) -> float:
        return self.corner.vdd_v

    @property
    def slew_fraction(self) -> float:
        return self.header.slew_fraction

    def level(self, pct: float) -> float:
        return self.vdd_v * pct / 100.0

    def subckt(self, cell: str) -> Subckt:
        for name, sub in self.overrides:
            if name == cell:
                return sub
        return _subckt(self.kit, self.kind, cell)

    def with_override(self, sub: Subckt) -> "Context":
        kept = tuple((n, s) for n, s in self.overrides if n != sub.cell)
        return replace(self, overrides=kept + ((sub.cell, sub),))

    def with_kind(self, kind: str) -> "Context":
        return replace(self, kind=kind, overrides=())

    def run(self, deck: str, tstop_s: float) -> SimResult:
        res = self.sim.run(deck, tstop_s)
        self.note_run(res.cpu_s, res.cached)
        return res

    def note_run(self, cpu_s: float, cached: bool) -> None:
        """Told of every run made through this context (a process, or a point of a live session);
        a counting context (procedures/clock_slew.py) tallies them."""

    # -- decks -------------------------------------------------------------------------------
    def flop_deck(self, cell: str, clk: Waveform, d: Waveform, load_f: float, tstop_s: float,
                  tmax_s: float, title: str, initial: str = "", save: str = "v(clk) v(d) v(qn)") -> str:
        c = flop(cell)
        sub = self.subckt(cell)
        nets = {c.clock: "clk", c.data: "d", c.out: "qn", "VDD": "vdd", "VSS": "vss"}
        return render(
            "flop_tran.sp",
            title=f"{cell} {self.kind} {title}",
            model_file=self.sim.model_path,
            subckt=sub.text,
            temp_c=f"{self.corner.temp_c:g}",
            vdd_v=f"{self.vdd_v:g}",
            clk_pwl=clk.pwl(self.vdd_v, self.slew_fraction),
            d_pwl=d.pwl(self.vdd_v, self.slew_fraction),
            dut=sub.instance("X1", nets),
            load_f=f"{load_f:.6e}",
            initial=initial,
            save=save,
            tstep_s=f"{tmax_s:.6e}",
            tstop_s=f"{tstop_s:.9e}",
            tmax_s=f"{tmax_s:.6e}",
        )

    def comb_deck(self, cell: str, a: Waveform, load_f: float, tstop_s: float, tmax_s: float,
                  title: str) -> str:
        c = describe(cell)
        sub = self.subckt(cell)
        nets = {c.input: "a", c.out: "y", "VDD": "vdd", "VSS": "vss"}
        return render(
            "comb_tran.sp",
            title=f"{cell} {self.kind} {title}",
            model_file=self.sim.model_path,
            subckt=sub.text,
            temp_c=f"{self.corner.temp_c:g}",
            vdd_v=f"{self.vdd_v:g}",
            a_pwl=a.pwl(self.vdd_v, self.slew_fraction),
            dut=sub.instance("X1", nets),
            load_f=f"{load_f:.6e}",
            tstep_s=f"{tmax_s:.6e}",
            tstop_s=f"{tstop_s:.9e}",
            tmax_s=f"{tmax_s:.6e}",
        )


@functools.lru_cache(maxsize=16)
def _subckt(kit: Kit, kind: str, cell: str) -> Subckt:
    """The cell's subcircuit, once its description's pins are checked against the netlist's ports."""
    desc = describe(cell)
    sub = extract_subckt(kit, kind, cell)
    check_ports(desc, sub.ports, f"{kind} netlist")
    return sub


def make_context(kind: str, runs_root: Path, corner: config.Corner = config.TT, kit_name: str = "asap7",
                 use_cache: bool = True) -> Context:
    kit = find_kit(kit_name)
    header = read_liberty_header(kit.shipped_liberty(corner.liberty_seq))
    return Context(kit=kit, corner=corner, header=header, kind=kind, runs_root=Path(runs_root),
                   use_cache=use_cache)

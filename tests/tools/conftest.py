"""A synthetic Liberty for the tool tests that need no ngspice: every cell of CI's sample
(config.CI_SAMPLE: DFFHQNx1 samples on CLK rising, DFFLQNx1 on CLK falling, INVx1) in one library, as
the main job's extracted-netlist library holds them (the session's libraries hold one flop per kind),
with made-up tables, written by the project's own writer. Both flops get the same tables, so any timing difference
between a design on one and on the other comes from the clock edge alone; their tau and T0 differ, so
a figure read from the wrong cell shows.

The library can also declare what a gate would have left out (README "What the gate leaves out"), so
the downstream scripts' answer to each declaration is tested without a session: a whole cell
(ensettle_cells_left_out), a flop's setup timing group (its ensettle_left_out unit "CLK->D
setup_rising" / "setup_falling"), and a flop's tau (meta None: no tau, no T0, the note).
"""
from __future__ import annotations

from collections.abc import Callable

import numpy as np
import pytest

from ensettle import config
from ensettle.cells import flop
from ensettle.liberty.area import cell_area_um2
from ensettle.liberty.model import (CONSTRAINT_VARS, DELAY_VARS, Cell, FlipFlop, Library, Pin,
                                    Table, TimingArc)
from ensettle.liberty.write import library_name

DFFH = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"
# (tau, T0, note) of each synthetic flop: distinct, so reading the other cell's is caught
SYNTH_META = {DFFH: (3.2e-12, 1.5e-14, "synthetic"), DFFL: (4.1e-12, 2.5e-14, "synthetic")}
S, L = (10e-12, 40e-12, 160e-12), config.DELAY_LOAD_GRID_F[1::2]  # a small synthetic 3x3 library
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _delay(base_s: float) -> Table:
    return Table(DELAY_VARS, S, L, base_s + np.add.outer(0.5 * np.array(S), 2e3 * np.array(L)))


def _constraint(base_s: float) -> Table:
    return Table(CONSTRAINT_VARS, S, S, base_s + np.add.outer(0.1 * np.array(S), -0.05 * np.array(S)))


def synthetic_flop(kit, name: str, rising: bool, tau_s: float | None, t0_s: float | None,
                   note: str | None) -> Cell:
    edge = "rising" if rising else "falling"
    return Cell(name, cell_area_um2(kit, name), [
        Pin("QN", "output", function="IQN", max_capacitance_f=L[-1], timings=[
            TimingArc("CLK", f"{edge}_edge", "non_unate", {n: _delay((20 + i) * 1e-12) for i, n in enumerate(DELAYS)})]),
        Pin("CLK", "input", capacitance_f=0.47e-15, clock=True),
        Pin("D", "input", capacitance_f=0.55e-15, timings=[
            TimingArc("CLK", f"setup_{edge}", None, {"rise_constraint": _constraint(10e-12), "fall_constraint": _constraint(12e-12)}),
            TimingArc("CLK", f"hold_{edge}", None, {"rise_constraint": _constraint(-5e-12), "fall_constraint": _constraint(-6e-12)})]),
    ], ff=FlipFlop("IQN", "IQNN", "CLK" if rising else "!CLK", "!D"), tau_s=tau_s, t0_s=t0_s, meta_note=note,
        tau_a_s=3.4e-12, meta_a_note="synthetic, sign up")


def synthetic_inverter(kit) -> Cell:
    return Cell(INV, cell_area_um2(kit, INV), [
        Pin("A", "input", capacitance_f=0.6e-15),
        Pin("Y", "output", function="!A", timings=[
            TimingArc("A", "combinational", "negative_unate", {n: _delay((8 + i) * 1e-12) for i, n in enumerate(DELAYS)})]),
    ])


def setup_unit(name: str) -> str:
    """The gate's unit for a catalog flop's setup timing group, e.g. "CLK->D setup_rising"."""
    f = flop(name)
    return f"{f.clock}->{f.data} {f.setup_timing_type}"


def without_setup(cell: Cell, reason: str) -> Cell:
    """The flop with its setup timing group taken out and named in ensettle_left_out, as gate.apply does."""
    unit = setup_unit(cell.name)
    for pin in cell.pins:
        pin.timings = [a for a in pin.timings if f"{a.related_pin}->{pin.name} {a.timing_type}" != unit]
    cell.left_out[unit] = reason
    return cell


@pytest.fixture(scope="session")
def synthetic_library(kit, header) -> Callable[..., Library]:
    """make(kind, pushout, meta=SYNTH_META, order=(DFFH, DFFL, INV), cells_out={}, setup_out={}) ->
    Library; `meta` maps each flop to (tau, T0, note), None for a value the cell does not carry;
    `cells_out` {cell: reason} leaves whole cells out (ensettle_cells_left_out), `setup_out`
    {flop: reason} a flop's setup timing group (its ensettle_left_out)."""

    def make(kind: str, pushout: str, meta: dict | None = None, order: tuple[str, ...] = (DFFH, DFFL, INV),
             cells_out: dict[str, str] | None = None, setup_out: dict[str, str] | None = None) -> Library:
        meta = SYNTH_META if meta is None else meta
        cells = {DFFH: synthetic_flop(kit, DFFH, True, *meta[DFFH]),
                 DFFL: synthetic_flop(kit, DFFL, False, *meta[DFFL]),
                 INV: synthetic_inverter(kit)}
        for name, reason in (setup_out or {}).items():
            without_setup(cells[name], reason)
        cells_out = dict(cells_out or {})
        return Library(library_name(kind, pushout), header, kind, pushout, "TT",
                       [cells[c] for c in order if c not in cells_out], comment="synthetic",
                       cells_left_out=cells_out)

    return make

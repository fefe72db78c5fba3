"""The flop-to-flop path that OpenSTA's write_path_spice exports, made runnable and run in ngspice.

What write_path_spice (OpenSTA 3.1, -simulator ngspice) writes, and what this module changes:

* It includes the model card and a copy of the cells' subcircuits by file name; the copy is inlined
  here, so the deck is one text (the run folder is named by its hash) and nothing is read by path
  except the model card, whose content the runner's hash covers.
* Its `.tran` has no max timestep and there is no `.temp`, no OSDI line, no `.options`: the deck
  gets `.tran` with config.TMAX_S as step and max step, `.temp` from the corner and `.options klu`;
  the runner (sim/runner.py) writes the `.spiceinit` with the OSDI library and one thread.
* Its clock is a PWL of its own, and the launching flop's data pin is tied to a constant, so the
  flop never switches after its unknown initial state. Both are replaced by a stimulus built with
  stimuli.py from STA's own slews: CLK rises once to store the opposite of the value the path
  launches (init edge), D moves to the launched value half a period later, well before the next
  rising edge (the launching edge), and QN then makes the path's edge.
* It leaves the capturing flop out (its data pin is a bare node), so the last stage would drive no
  load; the capturing flop is added with its clock on the clock net.
* `.print` becomes `.save` of the path's nodes.

Every change must match exactly once in the exported text, and each instance line's node order is
checked against the kit subcircuit's port order (pex and cdl differ: pex lists VSS VDD first).

Everything here takes a `StaPath`, the path step of sync_mtbf.tcl, which needs no tau: a flop
without tau (`StaNoTauError.path`) has its path checked like any other.

The arrival at the capturing flop's data pin is measured from the launching flop's CLK pin crossing
its input threshold to the data pin crossing its threshold (50 % - 50 %), and compared with STA's
arrival under config.PATH_TOL (10 %, ngspice the reference).

`write_lib_subckts` writes the subcircuit file write_path_spice reads. OpenSTA 3.1 takes the name
of a subcircuit that a cell calls from the line *after* the X line (findCellSubckts), so the
extracted cells' parasitic subcircuits would be missed; every X line is therefore followed by a
comment that repeats the called name (`* calls NAME`), which is harmless to any reader.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import config
from ..bench import Context
from ..cells import flop
from ..kit import Kit, Subckt, extract_subckt
from ..measure import crossing
from ..sim.runner import SimResult
from ..stimuli import Ramp, Waveform
from .mtbf import StaPath

MARGIN_S = 10e-12  # the least gap between ramps that must not interact
D_SETTLE_S = 50e-12  # D has settled this long before the launching edge (setup here is < 30 ps)
FIRST_EDGE_S = 10e-12  # the init edge's ramp starts this long after t = 0


class PathSpiceError(RuntimeError):
    pass


# -- the subcircuit file write_path_spice reads ------------------------------------------------------
def lib_subckt_text(subckts: list[Subckt]) -> str:
    lines: list[str] = []
    for sub in subckts:
        for line in sub.text.splitlines():
            lines.append(line)
            if line[:1] in ("x", "X"):
                lines.append(f"* calls {line.split()[-1]}")
        lines.append("")
    return "\n".join(lines)


def write_lib_subckts(kit: Kit, kind: str, cells: list[str] | tuple[str, ...], path: Path) -> Path:
    """The cells' subcircuits from one netlist kind (never blended), as write_path_spice reads them."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lib_subckt_text([extract_subckt(kit, kind, c) for c in cells]))
    return path


def exported_files(spice_file: Path) -> tuple[Path, Path]:
    """write_path_spice -spice_file X writes X_1.sp and X_1.subckt for the one path."""
    spice_file = Path(spice_file)
    decks = sorted(spice_file.parent.glob(spice_file.name + "_*.sp"))
    if len(decks) != 1:
        raise PathSpiceError(f"expected one deck {spice_file.name}_*.sp, found {[d.name for d in decks]}")
    sub = decks[0].with_suffix(".subckt")
    if not sub.is_file():
        raise PathSpiceError(f"no {sub.name} next to {decks[0].name}")
    return decks[0], sub


# -- the exported text, changed ----------------------------------------------------------------------
def _replace_one(text: str, pattern: str, repl, what: str, flags: int = re.M) -> str:
    matches = list(re.finditer(pattern, text, flags))
    if len(matches) != 1:
        raise PathSpiceError(f"{what}: expected one match in the exported deck, found {len(matches)}")
    m = matches[0]
    new = repl(m) if callable(repl) else repl
    return text[: m.start()] + new + text[m.end():]


def check_port_order(deck: str, subckts: dict[str, Subckt]) -> list[str]:
    """Each X line's nodes (pin path names inst/PIN) against the kit subcircuit's port order."""
    checked = []
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or words[-1] not in subckts:
            continue
        sub = subckts[words[-1]]
        inst = words[0][1:]
        nodes = words[1:-1]
        expected = [f"{inst}/{p}" for p in sub.ports]
        if nodes != expected:
            raise PathSpiceError(f"{words[0]} ({sub.cell}, {sub.kind}): nodes {nodes}, the subcircuit's "
                                 f"port order asks for {expected}")
        checked.append(words[0])
    return checked


@dataclass(frozen=True)
class PathDeck:
    text: str
    tstop_s: float
    t_launch_s: float  # CLK's 50 % time of the launching edge at the source
    clk_node: str
    launch_clk_node: str
    q_node: str
    d_node: str  # the capturing flop's data pin
    q_rising: bool
    d_rising: bool
    point_nodes: tuple[str, ...]
    checked_instances: tuple[str, ...]


def stimulus(ctx: Context, sta: StaPath) -> tuple[Waveform, Waveform, float, float]:
    """(clk, d, t_launch_s, tstop_s).

    CLK: a pulse of half a period (the init edge stores the opposite of the launched value), then
    the launching edge, high for half a period, and the run ends before the capturing edge's ramp
    starts; for a falling-edge flop (STA's launch edge is a fall) the same timeline at the other
    level. D moves to the launched value once CLK's falling ramp has ended, and has settled
    D_SETTLE_S before the launching edge's ramp starts (no ramp shares a breakpoint with another).
    """
    frac = ctx.slew_fraction
    launch = flop(sta.launch_cell)
    if launch.clock_rising != (sta.launch_edge == "rise"):
        raise PathSpiceError(f"{sta.launch_cell} samples on CLK {launch.sampling_edge}, STA launched the "
                             f"path on CLK {sta.launch_edge}")
    q_rising = sta.q_edge == "rise"
    d_launched_high = q_rising != launch.out_inverted
    d_slew = sta.launch_d_slew_rise_s if d_launched_high else sta.launch_d_slew_fall_s
    full_c, full_d = sta.clk_slew_s / frac, d_slew / frac
    period = sta.period_s
    if period / 2 - full_c < MARGIN_S:
        raise PathSpiceError(f"period {period:.4e} s leaves CLK high for less than its ramp plus "
                             f"{MARGIN_S:.1e} s")
    t_init = FIRST_EDGE_S + full_c / 2
    t_d = t_init + period / 2 + full_c / 2 + MARGIN_S + full_d / 2
    t_launch = max(t_init + period, t_d + full_d / 2 + D_SETTLE_S + full_c / 2)
    clk = Waveform(initial_high=False, ramps=(
        Ramp(t_init, sta.clk_slew_s, True),
        Ramp(t_init + period / 2, sta.clk_slew_s, False),
        Ramp(t_launch, sta.clk_slew_s, True),
        Ramp(t_launch + period / 2, sta.clk_slew_s, False),
    ))
    if not launch.clock_rising:  # the same timeline at the other level: its launching edge falls
        clk = clk.inverted()
    d = Waveform(initial_high=not d_launched_high, ramps=(Ramp(t_d, d_slew, d_launched_high),))
    tstop = t_launch + period - full_c / 2
    return clk, d, t_launch, tstop


def _check_exported(ctx: Context, exported: str, subckts: dict[str, Subckt]) -> list[str]:
    """Port orders, supplies and the model card of the exported deck against the kit and corner."""
    checked = check_port_order(exported, subckts)
    for m in re.finditer(r"^v\S*\s+(\S+)/VDD\s+0\s+(\S+)\s*$", exported, re.M):
        if abs(float(m.group(2)) - ctx.vdd_v) > 1e-9:
            raise PathSpiceError(f"{m.group(1)}'s supply is {m.group(2)} V, the corner's {ctx.vdd_v} V")
    models = re.findall(r'^\.include\s+"([^"\n]*)"\s*$', exported, re.M)
    if str(ctx.sim.model_path) not in models:
        raise PathSpiceError(f"the exported deck includes {models}, not the corner's model card "
                             f"{ctx.sim.model_path}")
    return checked


def _add_wire_caps(text: str, sta: StaPath) -> str:
    """A capacitor on each path net for the wire capacitance STA added (set_load on nets)."""
    wires = []
    for pin, cap_f in sta.wire_f.items():
        if cap_f <= 0:
            continue
        # the stage that drives this net must say it has no parasitics, or the wire is counted twice
        plain = rf"^\* Net \S+\n\* Net has no parasitics\.\nR\d+\s+{re.escape(pin)}\s"
        if len(re.findall(plain, text, re.M)) != 1:
            raise PathSpiceError(f"the exported deck does not show the net of {pin} without parasitics: "
                                 f"its wire capacitance would be counted twice or lost")
        wires.append(f"C{len(wires) + 1}_wire {pin} 0 {cap_f:.6e}")
    if not wires:
        return text
    return _replace_one(text, r"^\*+\n\* Stage instances\n",
                        lambda m: "* Wire capacitance STA adds to the path's nets (set_load on nets)\n"
                        + "\n".join(wires) + "\n\n" + m.group(0), "the stage instances header")


def _add_capture_flop(text: str, ctx: Context, sta: StaPath, sub: Subckt, clk_node: str) -> str:
    cap = sta.capture
    if re.search(rf"^x{re.escape(cap)}\s", text, re.M):
        raise PathSpiceError(f"the exported deck already holds the capturing flop {cap}")
    capture = flop(sta.capture_cell)
    nets = {p: f"{cap}/{p}" for p in sub.ports}
    nets[capture.clock] = clk_node
    nets[capture.data] = sta.capture_d_pin
    load = "\n".join([
        "* The capturing flop, the path's load at its data pin (write_path_spice leaves it out).",
        sub.instance(f"x{cap}", nets),
        f"v{cap}_vdd {cap}/VDD 0 {ctx.vdd_v:g}",
        f"v{cap}_vss {cap}/VSS 0 0",
        "",
    ])
    return _replace_one(text, r"^\.end\s*\Z", load + ".end\n", "the final .end", re.M)


def runnable_deck(ctx: Context, sta: StaPath, exported: str, subckt_text: str,
                  tmax_s: float = config.TMAX_S) -> PathDeck:
    """The exported deck made runnable (see the module's description)."""
    vdd, frac = ctx.vdd_v, ctx.slew_fraction
    subckts = {c: ctx.subckt(c) for c in {sta.launch_cell, sta.capture_cell} | set(_cells_in(exported))}
    checked = _check_exported(ctx, exported, subckts)
    clk, d, t_launch, tstop = stimulus(ctx, sta)
    text = _replace_one(exported, r'^\.include\s+"[^"\n]*\.subckt"\s*$', lambda m: subckt_text.rstrip("\n"),
                        "the subcircuit include")
    text = _replace_one(text, r"^\.tran\s+.*$",
                        f".tran {tmax_s:.6e} {tstop:.9e} 0 {tmax_s:.6e}\n.temp {ctx.corner.temp_c:g}\n"
                        ".options klu", "the .tran line")
    clock = re.search(r"^(v\S*)\s+(\S+)\s+0\s+pwl\(\s*\n(?:\+[^\n]*\n)*?\+\)\s*$", text, re.M)
    if clock is None:
        raise PathSpiceError("no PWL clock source in the exported deck")
    clk_node = clock.group(2)
    text = _replace_one(text, re.escape(clock.group(0)),
                        f"{clock.group(1)} {clk_node} 0 PWL({clk.pwl(vdd, frac)})", "the clock source")
    text = _replace_one(text, rf"^(v\S*)\s+{re.escape(sta.launch_d_pin)}\s+0\s+\S+\s*$",
                        lambda m: f"{m.group(1)} {sta.launch_d_pin} 0 PWL({d.pwl(vdd, frac)})",
                        f"the constant on {sta.launch_d_pin}")
    point_nodes = tuple(dict.fromkeys(p.pin for p in sta.points))
    text = _replace_one(text, r"^\.print\s+tran\b.*$",
                        ".save " + " ".join(f"v({n})" for n in (clk_node, sta.launch_clk_pin, *point_nodes)),
                        "the .print line")
    text = _add_wire_caps(text, sta)
    text = _add_capture_flop(text, ctx, sta, subckts[sta.capture_cell], clk_node)
    return PathDeck(text=text, tstop_s=tstop, t_launch_s=t_launch, clk_node=clk_node,
                    launch_clk_node=sta.launch_clk_pin, q_node=sta.launch_q_pin,
                    d_node=sta.capture_d_pin, q_rising=sta.q_edge == "rise",
                    d_rising=sta.d_edge == "rise", point_nodes=point_nodes,
                    checked_instances=tuple(checked))


def _cells_in(deck: str) -> list[str]:
    return [line.split()[-1] for line in deck.splitlines()
            if line[:1] in ("x", "X") and not line.split()[-1].startswith("stage")]


# -- run and measure ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class PathSim:
    t_clk_s: float  # launching CLK pin at its threshold
    c2q_s: float  # to the launching flop's output at its threshold
    arrival_s: float  # to the capturing flop's data pin at its threshold
    point_arrivals_s: dict[str, float]
    cpu_s: float
    run_dir: str


def _level(ctx: Context, rising: bool, output: bool) -> float:
    h = ctx.header
    if output:
        return ctx.level(h.output_threshold_pct_rise if rising else h.output_threshold_pct_fall)
    return ctx.level(h.input_threshold_pct_rise if rising else h.input_threshold_pct_fall)


def measure(ctx: Context, sta: StaPath, deck: PathDeck, res: SimResult) -> PathSim:
    vdd = ctx.vdd_v
    t = res.time
    before = deck.t_launch_s - sta.clk_slew_s / ctx.slew_fraction / 2
    clk_rising = sta.launch_edge == "rise"  # a falling-edge flop launches on CLK's fall
    t_clk = crossing(t, res.v(deck.launch_clk_node), _level(ctx, clk_rising, False), clk_rising, before)
    if t_clk is None:
        raise PathSpiceError(f"the launching CLK never crossed its threshold ({res.run_dir})")
    # the flop must have switched: its output and the data pin at one rail before the edge, the other at the end
    i_before = int(np.searchsorted(t, before))
    for node, rising in ((deck.q_node, deck.q_rising), (deck.d_node, deck.d_rising)):
        v = res.v(node)
        start_ok = v[i_before] <= 0.1 * vdd if rising else v[i_before] >= 0.9 * vdd
        end_ok = v[-1] >= 0.9 * vdd if rising else v[-1] <= 0.1 * vdd
        if not (start_ok and end_ok):
            raise PathSpiceError(f"{node} did not switch {'up' if rising else 'down'} at the launching "
                                 f"edge: {v[i_before]:.3f} V before, {v[-1]:.3f} V at the end ({res.run_dir})")
    arrivals: dict[str, float] = {}
    for p in sta.points:
        rising = p.edge == "rise"
        tc = crossing(t, res.v(p.pin), _level(ctx, rising, p.direction == "output"), rising, t_clk)
        if tc is None:
            raise PathSpiceError(f"{p.pin} never crossed its threshold after the launching edge ({res.run_dir})")
        arrivals[p.pin] = tc - t_clk
    return PathSim(t_clk_s=t_clk, c2q_s=arrivals[sta.launch_q_pin], arrival_s=arrivals[sta.capture_d_pin],
                   point_arrivals_s=arrivals, cpu_s=res.cpu_s, run_dir=str(res.run_dir))


def simulate_path(ctx: Context, sta: StaPath, deck: PathDeck) -> PathSim:
    res = ctx.run(deck.text, deck.tstop_s)
    return measure(ctx, sta, deck, res)


# -- the gate -------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class PathCheck:
    sta_arrival_s: float
    sim_arrival_s: float
    error_rel: float  # (sta - sim) / sim
    margin: float  # PATH_TOL margin (1.0 = on the limit)

    @property
    def passed(self) -> bool:
        return self.margin <= 1.0


def path_gate(sta_arrival_s: float, sim_arrival_s: float, tol: config.Tolerance = config.PATH_TOL) -> PathCheck:
    """STA's arrival against ngspice's (the reference) under the whole-path tolerance."""
    if not sim_arrival_s > 0:
        raise PathSpiceError(f"the simulated arrival {sim_arrival_s} s is not positive")
    return PathCheck(sta_arrival_s, sim_arrival_s, (sta_arrival_s - sim_arrival_s) / sim_arrival_s,
                     tol.margin(sta_arrival_s, sim_arrival_s))


def check_path(ctx: Context, sta: StaPath, tmax_s: float = config.TMAX_S) -> tuple[PathCheck, PathSim, PathDeck]:
    """Make the deck write_path_spice wrote (sta.spice_file) runnable, run it, and gate the arrival."""
    if sta.spice_file is None:
        raise PathSpiceError("the STA run wrote no path deck (pass spice= to sta_mtbf)")
    deck_path, sub_path = exported_files(sta.spice_file)
    deck = runnable_deck(ctx, sta, deck_path.read_text(), sub_path.read_text(), tmax_s)
    sim = simulate_path(ctx, sta, deck)
    return path_gate(sta.arrival_s, sim.arrival_s), sim, deck

"""Planted faults: each must be caught by a value outside its tolerance, not by a simulator error.

Netlist and search faults live here (Liberty faults may be added beside them):
* `double_length(sub, device)`: one device's length doubled (the fin length, l=/L=), e.g. in the
  master latch's feedback inverter, which must move Method B's tau out of config.TAU_TOL.
* `switching_tmax(evaluate, after_probes, tmax_after_s)`: an evaluator that, after `after_probes`
  probes, runs with another max timestep while still reporting the one the search asked for. The
  ordering check and the floor gate (procedures/meta_cell.check_floor) must reject the search.
* `tau_in_ns(tau_s)`: tau written in ns while the header says ps, as a reader gets it back.
"""
from __future__ import annotations

import re
from dataclasses import replace

from ..cells import FLOPS
from ..kit import Subckt
from ..search import Evaluator

# The master latch's feedback inverter of each flop, per netlist kind (cells/catalog.py), device
# names after kit.py's conversion.
MASTER_FEEDBACK_INVERTER = {c.name: c.feedback_inverter for c in FLOPS.values()}

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_LENGTH = re.compile(r"(?<=\s)([lL])=(\S+)")
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class FaultError(ValueError):
    pass


def _spice_number(text: str) -> float:
    m = _NUMBER.match(text)
    if not m:
        raise FaultError(f"cannot read {text!r} as a SPICE number")
    value, suffix = float(m.group(1)), m.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix and suffix[0] in _SUFFIX:
        return value * _SUFFIX[suffix[0]]
    if suffix:
        raise FaultError(f"unknown SPICE scale suffix in {text!r}")
    return value


def double_length(sub: Subckt, device: str) -> Subckt:
    """The subcircuit with `device`'s length doubled; exactly one device line must match."""
    lines = sub.text.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].upper() == device.upper()]
    if len(hits) != 1:
        raise FaultError(f"{sub.cell} ({sub.kind}): {len(hits)} device lines named {device}")
    i = hits[0]
    found = _LENGTH.findall(lines[i])
    if len(found) != 1:
        raise FaultError(f"{device}: expected one l= parameter, found {len(found)}")
    key, text = found[0]
    doubled = 2 * _spice_number(text)
    lines[i] = _LENGTH.sub(f"{key}={doubled:.6g}", lines[i])
    return replace(sub, text="\n".join(lines))


def switching_tmax(evaluate: Evaluator, after_probes: int, tmax_after_s: float) -> Evaluator:
    """After `after_probes` probes, run with tmax_after_s but report the tmax the search asked for."""
    count = [0]

    def faulted(x_s: float, tmax_s: float):
        count[0] += 1
        if count[0] <= after_probes:
            return evaluate(x_s, tmax_s)
        value, passed, _ = evaluate(x_s, tmax_after_s)
        return value, passed, tmax_s  # the lie

    return faulted


def tau_in_ns(tau_s: float) -> float:
    """What a reader gets when a writer prints tau in ns under a ps time unit: tau / 1000."""
    return tau_s / 1000.0


def switching_tmax_pair(bench, after_points: int, tmax_after_s: float):
    """Method A's bench (procedures.meta_pair.PairBench) whose sweep, from the `after_points`-th point
    of each sign on, runs its transients with tmax_after_s while every point still reports the max
    timestep the sweep asked for. Method A's ordering check and floor gate must reject the sweep."""
    import copy

    faulted = copy.copy(bench)
    count = {True: 0, False: 0}
    honest = bench.point_block

    def point_block(vic_v: float, up: bool, tmax_s: float, label: str) -> str:
        block = honest(vic_v, up, tmax_s, label)
        count[up] += 1
        if count[up] > after_points:
            asked = f"tran {tmax_s:.6e} {bench.spec.tstop_s:.6e} 0 {tmax_s:.6e}"
            if asked not in block:
                raise FaultError("the point block has no tran line to switch")
            block = block.replace(asked, f"tran {tmax_after_s:.6e} {bench.spec.tstop_s:.6e} 0 {tmax_after_s:.6e}")
        return block  # its `let tmax = ...` still says tmax_s: the lie

    faulted.point_block = point_block
    return faulted

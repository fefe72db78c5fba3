"""The cells Ensettle knows, each described once (catalog.py), by kind (one module per kind:
edge_flop.py, comb.py). Procedures, checks, faults and the downstream scripts read these descriptions;
no other module keeps a per-cell table.

    describe(name)    the description, or UnknownCellError listing the known cells
    flop(name)        the same, for a cell that must be a flop
    check_ports(desc, ports)   the description's pins against the netlist subcircuit's ports
"""
from __future__ import annotations

from .catalog import CATALOG, DFFHQNx1, DFFHQNx2, DFFLQNx1, INVx1
from .comb import CombCell
from .edge_flop import EdgeFlop, FFGroup, LoopNodes

Cell = EdgeFlop | CombCell
SUPPLY_PORTS = ("VDD", "VSS")


class UnknownCellError(KeyError):
    def __str__(self) -> str:  # KeyError would quote the message
        return str(self.args[0])


class CellDescriptionError(ValueError):
    pass


def _index(catalog) -> dict[str, Cell]:
    out: dict[str, Cell] = {}
    for c in catalog:
        if c.name in out:
            raise CellDescriptionError(f"{c.name} is described twice")
        out[c.name] = c
    return out


KNOWN: dict[str, Cell] = _index(CATALOG)
FLOPS: dict[str, EdgeFlop] = {n: c for n, c in KNOWN.items() if isinstance(c, EdgeFlop)}
COMBS: dict[str, CombCell] = {n: c for n, c in KNOWN.items() if isinstance(c, CombCell)}


def known_names() -> tuple[str, ...]:
    return tuple(KNOWN)


def describe(name: str) -> Cell:
    try:
        return KNOWN[name]
    except KeyError:
        raise UnknownCellError(f"unknown cell {name!r}: known cells are {', '.join(KNOWN)}") from None


def flop(name: str) -> EdgeFlop:
    c = describe(name)
    if not isinstance(c, EdgeFlop):
        raise UnknownCellError(f"{name} is a {c.kind} cell, not a flop: flops are {', '.join(FLOPS)}")
    return c


def is_flop(name: str) -> bool:
    return name in FLOPS


def check_ports(desc: Cell, ports: tuple[str, ...], where: str = "") -> None:
    """The description's signal pins plus VDD/VSS must be exactly the subcircuit's ports."""
    described = set(desc.pin_directions()) | set(SUPPLY_PORTS)
    netlist = set(ports)
    if described != netlist:
        missing = sorted(described - netlist)
        extra = sorted(netlist - described)
        raise CellDescriptionError(
            f"{desc.name}{' (' + where + ')' if where else ''}: the description's pins do not match the "
            f"netlist's ports: described but not in the netlist {missing}, in the netlist but not "
            f"described {extra}")


__all__ = ["CATALOG", "DFFHQNx1", "DFFHQNx2", "DFFLQNx1", "INVx1", "COMBS", "Cell", "CellDescriptionError", "CombCell", "EdgeFlop", "FFGroup", "FLOPS",
           "KNOWN", "LoopNodes", "UnknownCellError", "check_ports", "describe", "flop", "is_flop", "known_names"]

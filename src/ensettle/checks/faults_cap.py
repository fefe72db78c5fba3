"""Planted pin-capacitance faults (beside faults_liberty.py, in its style): each takes a `Library` (SI
values) and returns a changed deep copy, for proving that `verify` catches it by a value outside CAP_TOL.

  - swap_pin_capacitance: one pin's rise_capacitance and fall_capacitance exchanged (`capacitance`,
    the larger of the two, is unchanged);
  - scale_pin_capacitance: one of a pin's rise_capacitance, fall_capacitance or capacitance multiplied;
  - scale_max_capacitance: an output pin's max_capacitance multiplied (x2: a load twice the largest
    the delay tables were characterized at allowed), or with `factor` None removed.
`rise_fall_difference` says where a swap is visible: |rise - fall| against CAP_TOL's limit at each.
"""
from __future__ import annotations

import copy

import pandas as pd

from .. import config
from ..liberty.model import Library, Pin
from .faults_liberty import FaultError

ENTRY_FIELDS = {"rise_capacitance": "rise_capacitance_f", "fall_capacitance": "fall_capacitance_f",
                "capacitance": "capacitance_f"}


def find_pin(lib: Library, cell: str, pin: str) -> Pin:
    for c in lib.cells:
        if c.name == cell:
            for p in c.pins:
                if p.name == pin:
                    return p
    raise FaultError(f"no pin {cell}/{pin}")


def swap_pin_capacitance(lib: Library, cell: str, pin: str) -> Library:
    out = copy.deepcopy(lib)
    p = find_pin(out, cell, pin)
    if p.rise_capacitance_f is None or p.fall_capacitance_f is None:
        raise FaultError(f"{cell}/{pin} lacks rise_capacitance or fall_capacitance")
    p.rise_capacitance_f, p.fall_capacitance_f = p.fall_capacitance_f, p.rise_capacitance_f
    return out


def scale_pin_capacitance(lib: Library, cell: str, pin: str, entry: str, factor: float) -> Library:
    """`entry` (rise_capacitance, fall_capacitance or capacitance) of one pin times `factor`."""
    if entry not in ENTRY_FIELDS:
        raise FaultError(f"{entry!r} is not one of {', '.join(ENTRY_FIELDS)}")
    out = copy.deepcopy(lib)
    p = find_pin(out, cell, pin)
    value = getattr(p, ENTRY_FIELDS[entry])
    if value is None:
        raise FaultError(f"{cell}/{pin} has no {entry}")
    setattr(p, ENTRY_FIELDS[entry], value * factor)
    return out


def scale_max_capacitance(lib: Library, cell: str, pin: str, factor: float | None) -> Library:
    """An output pin's max_capacitance times `factor`; `factor` None removes the attribute."""
    out = copy.deepcopy(lib)
    p = find_pin(out, cell, pin)
    if p.max_capacitance_f is None:
        raise FaultError(f"{cell}/{pin} has no max_capacitance")
    p.max_capacitance_f = None if factor is None else p.max_capacitance_f * factor
    return out


COLUMNS = ("cell", "pin", "rise_f", "fall_f", "difference", "rel", "rise_beyond", "fall_beyond")


def rise_fall_difference(lib: Library, tol=config.CAP_TOL) -> pd.DataFrame:
    """Per input pin with both entries: rise, fall, |rise - fall| (and relative to the larger) and
    whether it exceeds tol's limit at the rise value (a swap then misses on the rise_capacitance row)
    and at the fall value (on the fall_capacitance row)."""
    rows = []
    for c in lib.cells:
        for p in c.pins:
            if p.rise_capacitance_f is None or p.fall_capacitance_f is None:
                continue
            r, f = p.rise_capacitance_f, p.fall_capacitance_f
            d = abs(r - f)
            rows.append(dict(zip(COLUMNS, (c.name, p.name, r, f, d, d / max(r, f), d > tol.limit(r),
                                           d > tol.limit(f)))))
    return pd.DataFrame(rows, columns=list(COLUMNS))

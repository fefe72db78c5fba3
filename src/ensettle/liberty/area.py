"""Cell area from the kit's LEF.

Convention: a cell's Liberty `area` is the width times the height of its `MACRO ... SIZE w BY h`
in the flow's 1x LEF (`$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_<flavour>_1x_*.lef`,
`DATABASE MICRONS`), in um^2, with no scale factor. The shipped ASAP7 Liberty follows the same
convention (DFFHQNx1: 1.08 x 0.27 = 0.2916; INVx1: 0.162 x 0.27 = 0.04374, both equal to the
shipped `area`); the 4x-scaled LEF of older ASAP7 releases is not used. Areas are never copied
from a shipped Liberty.
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

from .. import config
from ..kit import Kit, KitError

LEF_DIR = "platforms/asap7/lef"  # relative to $FLOW_HOME

_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", re.M)


def lef_path(kit: Kit, flavour: str = config.FLAVOUR) -> Path:
    """The flow's 1x LEF of the standard cells of `flavour` (R, L, SL, SRAM)."""
    found = sorted((kit.flow_home / LEF_DIR).glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
    if len(found) != 1:
        raise KitError(f"expected one 1x LEF for flavour {flavour} in {kit.flow_home / LEF_DIR}, "
                       f"found {len(found)}")
    return found[0]


@functools.lru_cache(maxsize=4)
def _macro_sizes(path: Path) -> dict[str, tuple[float, float]]:
    """Macro name -> (width_um, height_um) of every MACRO in a LEF file."""
    sizes: dict[str, tuple[float, float]] = {}
    for m in _MACRO.finditer(path.read_text()):
        size = _SIZE.search(m.group(2))
        if size is None:
            raise KitError(f"{path.name}: MACRO {m.group(1)} has no SIZE")
        sizes[m.group(1)] = (float(size.group(1)), float(size.group(2)))
    return sizes


def cell_area_um2(kit: Kit, cell: str, flavour: str = config.FLAVOUR) -> float:
    """Width x height of `cell` in the 1x LEF, in um^2 (see the module docstring)."""
    path = lef_path(kit, flavour)
    sizes = _macro_sizes(path)
    if cell not in sizes:
        raise KitError(f"cell {cell} has no MACRO in {path.name}")
    width_um, height_um = sizes[cell]
    return width_um * height_um

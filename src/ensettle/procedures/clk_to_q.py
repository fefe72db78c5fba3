"""Clock-to-Q and output transition of a flip-flop on a CLK-slew x load grid.

cell_fall: the measured edge captures D = 1 so QN falls; cell_rise: it captures D = 0 so QN rises.
D settles `ref_offset_s` before the edge (undisturbed capture), with the smallest grid slew.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import config
from ..bench import Context
from ..cells import flop
from .flop_capture import Capture, CaptureSpec, capture, ref_offset_s


@dataclass(frozen=True)
class C2QPoint:
    cell: str
    out_rising: bool
    clk_slew_s: float
    load_f: float
    c2q_s: float
    transition_s: float
    cpu_s: float


def c2q_task(args: tuple[Context, str, float, float, bool, float]) -> C2QPoint:
    ctx, cell, clk_slew_s, load_f, out_rising, tmax_s = args
    inverted = flop(cell).out_inverted
    captured_high = out_rising != inverted
    d_slew = config.CONSTRAINT_SLEW_GRID_S[0]
    spec = CaptureSpec(cell, clk_slew_s, d_slew, load_f, captured_high,
                       ref_offset_s(clk_slew_s, d_slew, ctx.slew_fraction), tail="table")
    cap: Capture = capture(ctx, spec, tmax_s, f"{cell} {ctx.kind} clk_to_q")
    if cap.c2q_s is None or cap.transition_s is None:
        raise RuntimeError(f"{cell} {ctx.kind}: QN did not switch on an undisturbed capture "
                           f"(clk slew {clk_slew_s:.3e}, load {load_f:.3e}); run {cap.run_dir}")
    return C2QPoint(cell, out_rising, clk_slew_s, load_f, cap.c2q_s, cap.transition_s, cap.cpu_s)


def c2q_tasks(ctx: Context, cell: str, slews_s=config.DELAY_SLEW_GRID_S, loads_f=None,
              tmax_s: float = config.TMAX_S) -> list[tuple]:
    """Both output edges on the slew grid x the cell's own load index (cells: load_grid_f)."""
    loads_f = flop(cell).load_grid_f if loads_f is None else loads_f
    return [(ctx, cell, s, c, rising, tmax_s) for rising in (True, False) for s in slews_s for c in loads_f]

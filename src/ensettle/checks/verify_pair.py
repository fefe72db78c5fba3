"""Check Method A's tau by direct transient runs in a deck of its own.

The deck (`decks/verify_pair.sp`) is one transient per run with the offset written as a literal `.ic`
on the loop node; it runs in the runner's measures mode and reads the settling time from `.meas`
results. Nothing here goes through meta_pair_ic.sp, the session runner or search.py. It finds Vmeta
for itself, by bisection between the two outcomes from a bracket of its own, before it measures at
offsets from it; what it shares with Method A is the cell description (cells.py: the loop node, the
held pin levels) and the definition of the settling time (release to the loop node crossing the far
slew threshold of the rail it resolves to).

* `verify_pair_heldout`: settling times at held-out offsets (geometric midpoints between the fit's
  offsets, never seen by the fit); tau from their slope on ln|dV| against the fitted tau, TAU_TOL.
* `verify_tau_a`: the same at fixed offsets TAU_A_CHECK_EXPONENTS, for a tau read from a Liberty file
  (`ensettle verify`): nothing of Method A's results is used, only the Liberty's tau and its sign.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import config
from ..bench import Context
from ..cells import flop
from ..decks.render import render
from .verify_meta import heldout_runs, positive_figures, slope_tau

OUT_NET = "qn"
BRACKET_FRACTION = (0.3, 0.7)  # the Vmeta bisection starts from these fractions of VDD
WIDTH_FACTOR = 20  # Vmeta is bracketed to 1/20 of the smallest offset measured from it
MAX_COUNT = 80
# |dV| = 10**e for `verify_tau_a`: e halfway between two points of Method A's quarter-decade sweep
# (config.META_A_*), 0.125 decade from it, the farthest a point can be (interp.OFF_GRID_MIN_DECADES;
# tests/unit/test_heldout_off_grid.py). 1.5 decades, half-decade steps at the ends and quarter-decade
# in the middle, centred in the range every fit of Method A used (main job, both netlist kinds, every
# flop and sign): each fit's highest offset is 5.6e-6 V, the last sweep point under the small-signal
# end 2 % VDD / gain = 6.2e-6 V, and none's lowest is above 1e-7 V (plain DFFHQNx1, sign down). The
# old set (-4.9 ... -6.5) had -6.5 on the sweep, -5.3 and -5.7 0.05 decade from it, and -4.9 above
# every fit.
TAU_A_CHECK_EXPONENTS = (-5.375, -5.875, -6.125, -6.375, -6.875)


class VerifyPairError(RuntimeError):
    pass


@dataclass(frozen=True)
class PairShot:
    vic_v: float
    settle_s: float | None  # None: the loop node did not reach the far threshold of the rail it ended at
    went_up: bool | None  # which rail the loop node ended at; None: neither


class PairCheckBench:
    def __init__(self, ctx: Context, cell: str, tmax_s: float = config.TMAX_META_S,
                 tstop_s: float = config.META_A_TSTOP_S, load_f: float = config.META_LOAD_F):
        self.ctx, self.cell = ctx, flop(cell)
        self.tmax_s, self.tstop_s, self.load_f = tmax_s, tstop_s, load_f
        self.node = self.cell.loop[ctx.kind].perturb
        h = ctx.header
        self.hi_v = ctx.level(h.slew_upper_threshold_pct_rise)
        self.lo_v = ctx.level(h.slew_lower_threshold_pct_fall)
        self.runs = 0
        self.cached = 0
        self.cpu_s = 0.0  # of the runs made now (a cached run costs none)

    def deck(self, vic_v: float) -> str:
        ctx, c = self.ctx, self.cell
        sub = ctx.subckt(c.name)
        nets = {c.clock: "clk", c.data: "d", c.out: OUT_NET, "VDD": "vdd", "VSS": "vss"}
        held = "\n".join(f"VH{p} {nets[p]} 0 {f * ctx.vdd_v:g}" for p, f in c.hold_levels)
        return render("verify_pair.sp", title=f"{c.name} {ctx.kind} vic={vic_v!r}",
                      model_file=ctx.sim.model_path, subckt=sub.text, temp_c=f"{ctx.corner.temp_c:g}",
                      vdd_v=f"{ctx.vdd_v:g}", held=held, dut=sub.instance("X1", nets), out_net=OUT_NET,
                      load_f=f"{self.load_f:.6e}", ic_node=f"x1.{self.node.lower()}", vic_v=f"{vic_v:.17g}",
                      tstep_s=f"{self.tmax_s:.6e}", tstop_s=f"{self.tstop_s:.6e}", tmax_s=f"{self.tmax_s:.6e}",
                      hi_v=f"{self.hi_v:.6g}", lo_v=f"{self.lo_v:.6g}", t_first_s=f"{self.tmax_s / 100:.6e}",
                      t_end_s=f"{self.tstop_s * (1 - 1e-6):.9e}")

    def shot(self, vic_v: float) -> PairShot:
        res = self.ctx.sim.run_meas(self.deck(vic_v), "node_end")
        self.runs += 1
        self.cached += int(res.cached)
        self.cpu_s += 0.0 if res.cached else res.cpu_s
        m = res.measures
        end = m["node_end"]
        went_up = True if end >= self.hi_v else False if end <= self.lo_v else None
        t = m.get("t_up") if went_up else m.get("t_down") if went_up is False else None
        return PairShot(vic_v, t, went_up)


def find_vmeta(bench: PairCheckBench, width_v: float) -> tuple[float, int]:
    """Bisect the .ic value between the loop node resolving up and down, from BRACKET_FRACTION of VDD,
    until the bracket is at most width_v wide. (Vmeta, runs)."""
    lo, hi = (f * bench.ctx.vdd_v for f in BRACKET_FRACTION)
    for v, want in ((hi, True), (lo, False)):
        s = bench.shot(v)
        if s.went_up is not want:
            raise VerifyPairError(f"the output does not resolve {'up' if want else 'down'} from .ic {v:.4f} V")
    for _ in range(MAX_COUNT):
        if hi - lo <= width_v:
            return 0.5 * (hi + lo), bench.runs
        mid = 0.5 * (hi + lo)
        if bench.shot(mid).went_up is True:
            hi = mid
        else:
            lo = mid
    raise VerifyPairError(f"Vmeta bracket still {hi - lo:.2e} V after {MAX_COUNT} runs")


@dataclass
class PairTauCheck:
    cell: str
    kind: str
    sign: str  # "up" / "down"
    tau_s: float  # under test
    tau_direct_s: float  # slope of the held-out runs
    vmeta_v: float  # this check's own
    dv_v: tuple[float, ...]
    settle_s: tuple[float, ...]
    runs: int
    cpu_s: float  # of the runs made now (a cached run costs none)
    cached: int = 0  # of `runs`, found in the run cache

    @property
    def margin(self) -> float:
        return config.TAU_TOL.margin(self.tau_s, self.tau_direct_s)

    @property
    def passed(self) -> bool:
        return config.TAU_TOL.passes(self.tau_s, self.tau_direct_s)


def _check(ctx: Context, cell: str, up: bool, tau_s: float, dvs: list[float]) -> PairTauCheck:
    where = f"{cell} {ctx.kind} sign {'up' if up else 'down'}"
    positive_figures(where, VerifyPairError, tau_s=tau_s)
    heldout_runs(dvs, dvs, where, VerifyPairError)  # too few offsets: refused before any run
    bench = PairCheckBench(ctx, cell)
    vm, _ = find_vmeta(bench, min(dvs) / WIDTH_FACTOR)
    shots = [bench.shot(vm + d if up else vm - d) for d in dvs]
    bad = [s.vic_v for s in shots if s.settle_s is None or s.went_up is not up]
    if bad:
        raise VerifyPairError(f"{cell} {ctx.kind}: no settling the expected way at .ic {bad}")
    _, t = heldout_runs(dvs, [s.settle_s for s in shots], where, VerifyPairError)
    tau_direct = slope_tau(dvs, t)
    return PairTauCheck(cell, ctx.kind, "up" if up else "down", tau_s, tau_direct, vm, tuple(dvs),
                        tuple(float(v) for v in t), bench.runs, bench.cpu_s, bench.cached)


def heldout_offsets_v(fit_dv_v) -> list[float]:
    """Geometric midpoints between consecutive offsets of the fit: points the fit never saw."""
    d = sorted(fit_dv_v, reverse=True)
    return [math.sqrt(a * b) for a, b in zip(d, d[1:])]


def verify_pair_heldout(ctx: Context, result, sign: str, tau_s: float | None = None) -> PairTauCheck:
    """Method A's fit of one sign (procedures.meta_pair.PairResult) against direct runs at held-out
    offsets; `tau_s` replaces the fitted tau under test (a planted fault)."""
    sf = result.signs[sign]
    return _check(ctx, result.cell, sign == "up", sf.tau_s if tau_s is None else tau_s,
                  heldout_offsets_v(sf.fit.d_s))


def verify_tau_a(ctx: Context, cell: str, up: bool, tau_s: float) -> PairTauCheck:
    """A Liberty's tau_A (of the sign its note names) against direct runs at TAU_A_CHECK_EXPONENTS."""
    return _check(ctx, cell, up, tau_s, [10.0 ** e for e in TAU_A_CHECK_EXPONENTS])

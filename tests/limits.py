"""The limits the simulated tests hold of their own, one named check each.

config.py holds the product's gates (what decides what a library holds); these are the tests' own
bounds on what a session measured: plausible ranges, fit residuals, run budgets, the agreement of two
searches or two timelines, how far a planted fault misses, a SHORTFALLS row against this session, and
the downstream check's reading of STA's figures. Each bound is a named constant beside its measured
reason (main job or CI session, ngspice 45, TT) and each check raises AssertionError with one line that
names the limit and the value. None, NaN, infinity, a string or an empty series is a failure, never a pass.
tests/unit/test_test_limits.py tries each check just past and just inside its limit on each side, one
item among passing ones, and max/min/median inputs in both orders.

SI inside: times in seconds, capacitances in farads, voltages in volts; picoseconds only in messages.
Relative comparisons here never use pytest.approx: with `rel` alone it still allows an absolute 1e-12,
which is 1 ps or 1 pF, more than most quantities it would compare.
"""
from __future__ import annotations

import math
from typing import NoReturn

import numpy as np

from ensettle import config
from ensettle.procedures.flop_capture import TAIL_S

PS = 1e-12


# == input handling: a missing or garbled value fails, by name ==========================================

def _fail(where: str, text: str) -> NoReturn:
    raise AssertionError(f"{where}: {text}" if where else text)


def _number(value, what: str, where: str) -> float:
    """value as a finite float; anything else fails naming `what`."""
    if value is None or isinstance(value, (bool, str, bytes)):
        _fail(where, f"{what} is {value!r}, not a number")
    try:
        x = float(value)
    except (TypeError, ValueError):
        _fail(where, f"{what} is a {type(value).__name__}, not a number")
    if not math.isfinite(x):
        _fail(where, f"{what} is {x}, not a finite number")
    return x


def _series(values, what: str, where: str) -> np.ndarray:
    """values as a non-empty float array with every element finite; anything else fails naming `what`."""
    if values is None or isinstance(values, (bool, str, bytes)):
        _fail(where, f"{what} is {values!r}, not a series of numbers")
    try:
        a = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        _fail(where, f"{what} is not a series of numbers")
    if a.size == 0:
        _fail(where, f"{what} is empty")
    bad = np.argwhere(~np.isfinite(a))
    if len(bad):
        i = tuple(int(k) for k in bad[0])
        _fail(where, f"{what}{list(i)} is {a[i]}, not a finite number")
    return np.atleast_1d(a)


def _ps(x: float) -> str:
    return f"{x / PS:.6g} ps"


def _first(mask: np.ndarray) -> tuple[int, ...]:
    return tuple(int(k) for k in np.argwhere(mask)[0])


# == tau (Methods A, B and C) ===========================================================================

# Physically plausible tau per netlist kind. Measured: plain 4.91..5.18 ps (Method B 4.95 / 4.99 ps,
# Method A 5.14 / 5.18 ps, Method C 4.91..4.98 ps: the "few ps" of an ASAP7 latch), extracted
# 13.00..13.84 ps (B 13.02 / 13.18, A 13.77 / 13.84, C 13.00..13.20: the master latch's nodes carry the
# layout's wire capacitance). Each range holds its own kind with room on both sides and leaves out the
# other kind's values and its own doubled or halved.
TAU_RANGE_S = {"cdl": (3e-12, 8e-12), "pex": (8e-12, 20e-12)}
# A tau read back from a written Liberty is in ps, not ns or fs: 1 ps < tau < 50 ps holds every tau
# measured (4.91..13.84 ps) with room, and a value printed under a unit 1000x off (~5e-15 or ~5e-9 s)
# is far outside.
TAU_PS_RANGE_S = (1e-12, 50e-12)


def check_tau_plausible(kind: str, taus_s, where: str = "") -> None:
    """Every tau (one value or a series) strictly inside TAU_RANGE_S of its netlist kind."""
    if kind not in TAU_RANGE_S:
        _fail(where, f"no tau range for netlist kind {kind!r} (known: {', '.join(TAU_RANGE_S)})")
    lo, hi = TAU_RANGE_S[kind]
    t = _series(taus_s, "tau", where)
    out = (t <= lo) | (t >= hi)
    if out.any():
        i = _first(out)
        _fail(where, f"tau {_ps(t[i])} (item {list(i)}) outside the {kind} range ({_ps(lo)}, {_ps(hi)})")


def check_tau_in_ps(tau_s, where: str = "") -> None:
    """1 ps < tau < 50 ps (TAU_PS_RANGE_S), both ends strict: a tau written under the wrong unit."""
    lo, hi = TAU_PS_RANGE_S
    t = _number(tau_s, "tau", where)
    if not lo < t < hi:
        _fail(where, f"tau {t:.4e} s outside ({lo:.0e}, {hi:.0e}) s: not in ps")


# The tau fits' residuals as a fraction of tau. Measured: Method B rms <= 1.4 %, max <= 3.0 % (CI
# session, both kinds and D edges); Method A rms <= 2.3 %, max <= 5.3 % (extracted netlist, sign down;
# the other three signs rms <= 1.3 %, max <= 2.8 %). The bounds are about twice Method B's worst: a fit
# through a kink (a timestep change, a wrong floor) leaves residuals of tens of percent.
FIT_RMS_MAX_TAU = 0.03
FIT_MAX_ABS_TAU = 0.06


def check_fit_residuals(rms_s, max_abs_s, tau_s, where: str = "") -> None:
    """rms <= FIT_RMS_MAX_TAU * tau and max |residual| <= FIT_MAX_ABS_TAU * tau, each inclusive."""
    rms = _number(rms_s, "fit rms", where)
    worst = _number(max_abs_s, "fit max |residual|", where)
    tau = _number(tau_s, "fit tau", where)
    if tau <= 0:
        _fail(where, f"fit tau {tau:.4e} s is not positive")
    if rms > FIT_RMS_MAX_TAU * tau:
        _fail(where, f"fit rms {_ps(rms)} = {100 * rms / tau:.3f} % of tau, above {100 * FIT_RMS_MAX_TAU:g} %")
    if worst > FIT_MAX_ABS_TAU * tau:
        _fail(where, f"fit max |residual| {_ps(worst)} = {100 * worst / tau:.3f} % of tau, "
                     f"above {100 * FIT_MAX_ABS_TAU:g} %")


# Run budgets. Method B, one D edge (coarse and fine search, walk, fit): measured 54..69 runs.
RUNS_PER_EDGE_MAX = 100
# Method C, one (D edge, CLK slew) point (Method B, two setup searches, the dt_meta bisection):
# measured 87..125 runs.
RUNS_PER_POINT_MAX = 150


def check_run_budget(runs, budget: int, where: str = "") -> None:
    """0 < runs <= budget: a search that ran nothing is no measurement, one past budget lost its way."""
    n = _number(runs, "runs", where)
    b = _number(budget, "run budget", where)
    if not 0 < n <= b:
        _fail(where, f"{n:g} runs outside (0, {b:g}]")


# Transients per constraint value, the median over every table of a kind: the curve search's figure
# (18.8 with the plain bisection). Measured 5.0 on both kinds (CI session): the figure is met exactly.
RUNS_PER_VALUE_MEDIAN_MAX = 5.0


def check_median_runs_per_value(per_value, where: str = "") -> None:
    """median(per_value) <= RUNS_PER_VALUE_MEDIAN_MAX (inclusive): a median, not the worst value."""
    v = _series(per_value, "transients per value", where)
    m = float(np.median(v))
    if m > RUNS_PER_VALUE_MEDIAN_MAX:
        _fail(where, f"median {m:g} transients per value over {v.size} values, above {RUNS_PER_VALUE_MEDIAN_MAX:g}")


# == Method B's window and held-out checks ==============================================================

# On the miss side QN sags toward its threshold and recovers: its extreme stays within the rails, give or
# take 5 % of VDD (a node's numerical overshoot; measured 0.039..0.960 VDD, never outside the rails).
RAIL_OVERSHOOT_FRAC = 0.05


def check_miss_side(extremes_v, vdd_v, threshold_v, qn_high: bool, where: str = "") -> None:
    """Every miss-side extreme stays on QN's own side of the threshold (above it where QN is high, below
    where low), strictly, and strictly inside -5 % .. 105 % of VDD."""
    v = _series(extremes_v, "miss-side extreme", where)
    vdd = _number(vdd_v, "VDD", where)
    th = _number(threshold_v, "threshold", where)
    if not isinstance(qn_high, (bool, np.bool_)):
        _fail(where, f"qn_high is {qn_high!r}, not True or False")
    crossed = (v <= th) if qn_high else (v >= th)
    if crossed.any():
        i = _first(crossed)
        side = "above" if qn_high else "below"
        _fail(where, f"miss-side extreme {v[i]:.6g} V (item {list(i)}) not {side} the threshold {th:.6g} V")
    lo, hi = -RAIL_OVERSHOOT_FRAC * vdd, (1 + RAIL_OVERSHOOT_FRAC) * vdd
    out = (v <= lo) | (v >= hi)
    if out.any():
        i = _first(out)
        _fail(where, f"miss-side extreme {v[i]:.6g} V (item {list(i)}) outside ({lo:.6g}, {hi:.6g}) V")


# The miss side's own tau against the capture side's held-out tau: the window assumes they are equal.
# Measured 0.88..0.91 (both kinds and D edges); 0.5..1.5 leaves out a factor of 2 either way.
MISS_TAU_RATIO_RANGE = (0.5, 1.5)


def check_miss_tau(miss_tau_s, tau_heldout_s, where: str = "") -> None:
    """0.5 < miss tau / held-out tau < 1.5, both ends strict; a missing miss tau fails."""
    miss = _number(miss_tau_s, "miss-side tau", where)
    ref = _number(tau_heldout_s, "held-out tau", where)
    if ref <= 0:
        _fail(where, f"held-out tau {ref:.4e} s is not positive")
    lo, hi = MISS_TAU_RATIO_RANGE
    if not lo < miss / ref < hi:
        _fail(where, f"miss-side tau / held-out tau {miss / ref:.4f} outside ({lo:g}, {hi:g})")


# A tau planted 1000x small (ns printed under a ps header) misses its held-out check by 0.999 tau against
# a limit of 0.05 tau: margin ~20 (measured 19.98 on Methods A and B, both kinds). 10 is half of that:
# the fault must be caught by far, not on the limit. A pin capacitance read 1000x small (fF under a
# 0.001 ff header) misses CAP_TOL's 5 % the same way: 0.999 / 0.05 (measured 19.9 on DFFLQNx1's pins).
UNIT_FAULT_MARGIN_MIN = 10.0


def check_unit_fault_margin(margin, where: str = "") -> None:
    """A unit fault's margin strictly above UNIT_FAULT_MARGIN_MIN."""
    m = _number(margin, "margin", where)
    if not m > UNIT_FAULT_MARGIN_MIN:
        _fail(where, f"unit fault margin {m:.4g}, not above {UNIT_FAULT_MARGIN_MIN:g}")


# The window's width at a resolution time against T0 exp(-t/tau): measured 0.98 (extracted) and 0.99
# (plain); 0.5..2 leaves out a factor of 2 either way (the window counted on one side of dt_meta only).
WINDOW_RATIO_RANGE = (0.5, 2.0)


def check_window_ratio(ratio, where: str = "") -> None:
    """0.5 < measured window / predicted window < 2, both ends strict."""
    r = _number(ratio, "window ratio", where)
    lo, hi = WINDOW_RATIO_RANGE
    if not lo < r < hi:
        _fail(where, f"window ratio {r:.4f} outside ({lo:g}, {hi:g})")


# A search whose max timestep switches midway and still ends by ordering ends far out: clean floors are
# 1.2e-21..3.7e-20 s (CI session); a floor within 100x of the clean one is no sign of the switch. (In the
# CI session both planted switches on DFFLQNx1 plain end by resolution, not ordering: the gate rejects
# them before this bound is needed.)
TMAX_FAULT_FLOOR_FACTOR = 100.0


def check_floor_blown_up(faulted_floor_s, clean_floor_s, where: str = "") -> None:
    """faulted floor strictly above TMAX_FAULT_FLOOR_FACTOR x the clean floor."""
    f = _number(faulted_floor_s, "faulted floor", where)
    c = _number(clean_floor_s, "clean floor", where)
    if not f > TMAX_FAULT_FLOOR_FACTOR * c:
        _fail(where, f"faulted floor {f:.3e} s not above {TMAX_FAULT_FLOOR_FACTOR:g} x the clean {c:.3e} s")


# == Method A ===========================================================================================

# The keeper's metastable voltage as a fraction of VDD: measured 0.4965 on both kinds (0.34752 V of
# 0.7 V); 30 % .. 70 % holds a balanced latch and leaves out a loop stuck near a rail.
VMETA_FRAC_RANGE = (0.3, 0.7)
# The loop's small-signal gain at Vmeta: measured 2276 (extracted) and 2287 (plain). Above 100 it
# regenerates; a loop opened at the wrong node has a gain near or below 1.
LOOP_GAIN_MIN = 100.0


def check_vmeta_inside(vmeta_v, vdd_v, where: str = "") -> None:
    """0.3 VDD < Vmeta < 0.7 VDD, both ends strict."""
    v = _number(vmeta_v, "Vmeta", where)
    vdd = _number(vdd_v, "VDD", where)
    lo, hi = (f * vdd for f in VMETA_FRAC_RANGE)
    if not lo < v < hi:
        _fail(where, f"Vmeta {v:.6g} V outside ({lo:.6g}, {hi:.6g}) V")


def check_loop_gain(gain, where: str = "") -> None:
    """The loop's gain at Vmeta strictly above LOOP_GAIN_MIN."""
    g = _number(gain, "loop gain", where)
    if not g > LOOP_GAIN_MIN:
        _fail(where, f"loop gain {g:.4g}, not above {LOOP_GAIN_MIN:g}")


# A SHORTFALLS row's time against this session's: the planted timestep switch moves Method A's settling
# by -1.77 ps (sign down) and -1.49 ps (sign up); the row holds the larger move, printed to 0.01 ps.
# 0.1 ps leaves room for another machine's float noise and still tells the two signs (0.28 ps apart) apart.
LISTED_TIME_TOL_S = 0.1 * PS


def check_listed_shift(shifts_s, listed_s, where: str = "") -> None:
    """The most negative shift (the larger move down) is below zero and within LISTED_TIME_TOL_S of the
    listed value, inclusive."""
    s = _series(shifts_s, "shift", where)
    listed = _number(listed_s, "listed shift", where)
    worst = float(np.min(s))
    if not worst < 0:
        _fail(where, f"largest move down {_ps(worst)} is not below zero")
    if abs(worst - listed) > LISTED_TIME_TOL_S:
        _fail(where, f"largest move down {_ps(worst)} is {_ps(abs(worst - listed))} from the listed "
                     f"{_ps(listed)}, more than {_ps(LISTED_TIME_TOL_S)}")


# == setup/hold tables and searches =====================================================================

# A stricter pushout asks for more setup and hold: po5 >= po10, less the searches' resolution (each
# value is a bracket's passing end, SEARCH_RESOLUTION_S wide). Measured po5 - po10 in Method C:
# +1.75 .. +4.94 ps.
PO5_BELOW_PO10_SLACK_S = config.SEARCH_RESOLUTION_S
# Values read back from a written Liberty are printed with six significant digits: two of them at up to
# ~1 ns round by at most 1e-15 s between them.
LIBERTY_ROUNDING_S = 1e-15


def check_po5_not_below_po10(po5_s, po10_s, rounding_s: float = 0.0, where: str = "") -> None:
    """Elementwise po5 >= po10 - PO5_BELOW_PO10_SLACK_S - rounding_s, inclusive, on tables of one shape."""
    a5 = _series(po5_s, "po5", where)
    a10 = _series(po10_s, "po10", where)
    r = _number(rounding_s, "rounding", where)
    if a5.shape != a10.shape:
        _fail(where, f"po5 shape {a5.shape} differs from po10 shape {a10.shape}")
    below = a5 < a10 - PO5_BELOW_PO10_SLACK_S - r
    if below.any():
        i = _first(below)
        _fail(where, f"po5 {_ps(a5[i])} below po10 {_ps(a10[i])} at {list(i)} by more than "
                     f"{_ps(PO5_BELOW_PO10_SLACK_S + r)}")


def check_table_grows(values, axes: tuple[int, ...], where: str = "") -> None:
    """Every value > 0 and each step along each of `axes` > 0 (strict): a delay or transition table grows
    with load (axis 1) and input slew (axis 0)."""
    v = _series(values, "table", where)
    if v.ndim != 2:
        _fail(where, f"table has {v.ndim} dimensions, not 2")
    if (v <= 0).any():
        i = _first(v <= 0)
        _fail(where, f"table value {v[i]:.4e} at {list(i)} is not positive")
    for axis in axes:
        flat = np.diff(v, axis=axis) <= 0
        if flat.any():
            i = _first(flat)
            _fail(where, f"table does not grow along axis {axis} after {list(i)}")


# The extracted netlist's wiring slows the same cell: INVx1's pex / cdl delay ratio at every point of
# its tables, measured 1.005..1.24 with median 1.035 (main job and CI session). Every point must be slower (> 1), and
# the median by more than 2 % (a swapped netlist kind gives a median below 1).
PEX_OVER_CDL_MIN = 1.0
PEX_OVER_CDL_MEDIAN_MIN = 1.02


def check_parasitics_slow(ratios, where: str = "") -> None:
    """Every pex / cdl ratio strictly above PEX_OVER_CDL_MIN and their median strictly above
    PEX_OVER_CDL_MEDIAN_MIN."""
    r = _series(ratios, "pex / cdl ratio", where)
    low = r <= PEX_OVER_CDL_MIN
    if low.any():
        i = _first(low)
        _fail(where, f"pex / cdl ratio {r[i]:.6g} at {list(i)}, not above {PEX_OVER_CDL_MIN:g}")
    m = float(np.median(r))
    if not m > PEX_OVER_CDL_MEDIAN_MIN:
        _fail(where, f"median pex / cdl ratio {m:.6g}, not above {PEX_OVER_CDL_MEDIAN_MIN:g}")


def check_falls_each_step(values, min_fall, where: str = "") -> None:
    """Each next value strictly below the previous one less min_fall (>= 2 values)."""
    v = _series(values, "series", where)
    m = _number(min_fall, "minimum fall", where)
    if v.ndim != 1 or v.size < 2:
        _fail(where, f"need a series of at least 2 values, got shape {v.shape}")
    short = ~(v[1:] < v[:-1] - m)
    if short.any():
        i = _first(short)[0]
        _fail(where, f"step {i}: {v[i]:.6g} to {v[i + 1]:.6g} falls by {v[i] - v[i + 1]:.6g}, not more than {m:.6g}")


# Setup falls at each step up in CLK slew by more than twice the searches' resolution (measured
# 0.90..3.14 ps per step): two resolutions are more than two brackets' rounding can make.
SETUP_FALL_MIN_S = 2 * config.SEARCH_RESOLUTION_S

# Setup against CLK slew, departing from the seed paper's proportional model. Measured setup(po10)
# slope -0.12 .. -0.30 ps/ps (a fall of at least 0.75 ps over 5..20 ps, 7 resolutions at -0.05);
# intercept 1.5 .. 8.8 times the value at 20 ps (a proportional model's is 0); a line's rms
# 0.008 .. 0.139 ps (a line holds over 5..20 ps: 0.5 ps is 5 resolutions).
SETUP_SLOPE_MAX = -0.05
INTERCEPT_FRAC_MIN = 1.0
LINE_RMS_MAX_S = 0.5 * PS
# width(20 ps) / width(5 ps): measured 0.45 .. 0.93; proportional predicts 4, half of that is 2.
WIDTH_RATIO_MAX = 2.0


def check_departs_from_proportional(slope, intercept_s, intercept_frac, line_rms_s, where: str = "") -> None:
    """slope < SETUP_SLOPE_MAX, intercept > 0, intercept / value at the largest slew > INTERCEPT_FRAC_MIN,
    the line's rms < LINE_RMS_MAX_S; every comparison strict."""
    b = _number(slope, "slope", where)
    c = _number(intercept_s, "intercept", where)
    frac = _number(intercept_frac, "intercept fraction", where)
    rms = _number(line_rms_s, "line rms", where)
    if not b < SETUP_SLOPE_MAX:
        _fail(where, f"slope {b:.4g} ps/ps, not below {SETUP_SLOPE_MAX:g}")
    if not c > 0:
        _fail(where, f"intercept {_ps(c)}, not above 0")
    if not frac > INTERCEPT_FRAC_MIN:
        _fail(where, f"intercept {frac:.4g} x the value at the largest slew, not above {INTERCEPT_FRAC_MIN:g}")
    if not rms < LINE_RMS_MAX_S:
        _fail(where, f"line rms {_ps(rms)}, not below {_ps(LINE_RMS_MAX_S)}")


def check_width_ratio(widths_s, where: str = "") -> None:
    """The last width (largest CLK slew) over the first (smallest) strictly below WIDTH_RATIO_MAX; the
    first must be positive."""
    w = _series(widths_s, "width", where)
    if w.ndim != 1 or w.size < 2:
        _fail(where, f"need at least 2 widths, got shape {w.shape}")
    if not w[0] > 0:
        _fail(where, f"width at the smallest slew {_ps(w[0])} is not positive")
    if not w[-1] / w[0] < WIDTH_RATIO_MAX:
        _fail(where, f"width ratio {w[-1] / w[0]:.4g} (last / first), not below {WIDTH_RATIO_MAX:g}")


# The curve search against the plain bisection at the same point: both resolve to 0.1 ps and write a
# bracket's passing end, so they differ by little more than that (measured by `ensettle bench` over
# the 3x3 points of DFFHQNx1's four tables, both kinds: 0.09 ps; CI session at PLAIN_POINTS: 0.068 ps
# extracted, 0.039 ps plain).
CURVE_VS_PLAIN_MAX_S = 0.2 * PS


def check_curve_vs_plain(diffs_s, where: str = "") -> None:
    """max |table - plain| over every point and pushout <= CURVE_VS_PLAIN_MAX_S (inclusive)."""
    d = np.abs(_series(diffs_s, "table - plain", where))
    worst = float(np.max(d))
    if worst > CURVE_VS_PLAIN_MAX_S:
        _fail(where, f"curve vs plain {_ps(worst)} at item {int(np.argmax(d))}, above {_ps(CURVE_VS_PLAIN_MAX_S)}")


# A curve's shortened tail is no longer than the plain search's own (flop_capture.TAIL_S["search"]).
LONG_TAIL_S = TAIL_S["search"]


def check_tail(tail_s, where: str = "") -> None:
    """A curve's tail <= LONG_TAIL_S (inclusive): shorter transients are never longer."""
    t = _number(tail_s, "tail", where)
    if t > LONG_TAIL_S:
        _fail(where, f"tail {_ps(t)}, longer than the long timeline's {_ps(LONG_TAIL_S)}")


# Clock-to-Q of the same probe with the CLK edge elsewhere in time (the short timeline against the long
# one): measured 3e-5 ps (a 223 ps shift). 0.01 ps is a tenth of the searches' resolution.
SHORT_C2Q_TOL_S = 0.01 * PS
# Every crossing interpolated in a bracket moves by at most this between the short and long timelines:
# half the searches' resolution (the bound of the shorter-transient change; CI session: 0.011 ps
# extracted, 2e-5 ps plain). At least MIN_CROSSINGS crossings are compared (3 curves x 2 targets, less a
# failing end that does not capture: measured 6 extracted, 4 plain).
CROSSING_MOVE_MAX_S = 0.05 * PS
MIN_CROSSINGS = 4


def check_passing_end(long_c2q_s, target_s, where: str = "") -> None:
    """The bracket's passing end, re-run on the long timeline, captures at or below target +
    SHORT_C2Q_TOL_S; a probe that does not capture (None) fails."""
    if long_c2q_s is None:
        _fail(where, "the passing end does not capture on the long timeline")
    c = _number(long_c2q_s, "long clock-to-Q", where)
    t = _number(target_s, "target", where)
    if c > t + SHORT_C2Q_TOL_S:
        _fail(where, f"long clock-to-Q {_ps(c)} above target {_ps(t)} + {_ps(SHORT_C2Q_TOL_S)}")


def check_same_c2q(short_s, long_s, where: str = "") -> None:
    """|short - long| <= SHORT_C2Q_TOL_S (inclusive), either sign."""
    a = _number(short_s, "short clock-to-Q", where)
    b = _number(long_s, "long clock-to-Q", where)
    if abs(a - b) > SHORT_C2Q_TOL_S:
        _fail(where, f"short {_ps(a)} vs long {_ps(b)}: {_ps(abs(a - b))} apart, more than {_ps(SHORT_C2Q_TOL_S)}")


def check_failing_end(short_s, long_s, slope, where: str = "") -> None:
    """A bracket's failing end: its clock-to-Q change, or the offset that change makes along the
    bracket's slope (|dc2q| / |dx|, > 0), whichever is smaller, <= SHORT_C2Q_TOL_S (inclusive). A failing
    end on a cliff may change its clock-to-Q a lot for a negligible offset."""
    a = _number(short_s, "short clock-to-Q", where)
    b = _number(long_s, "long clock-to-Q", where)
    k = _number(slope, "bracket slope", where)
    if not k > 0:
        _fail(where, f"bracket slope {k:.4g} is not positive: its two ends have the same clock-to-Q")
    change = abs(a - b)
    smaller = min(change, change / k)
    if smaller > SHORT_C2Q_TOL_S:
        _fail(where, f"failing end moved {_ps(change)} of clock-to-Q, {_ps(change / k)} of offset; "
                     f"the smaller is more than {_ps(SHORT_C2Q_TOL_S)}")


def check_crossings_moved(moved_s, where: str = "") -> None:
    """At least MIN_CROSSINGS crossings compared and the largest move <= CROSSING_MOVE_MAX_S (inclusive)."""
    m = _series(moved_s, "crossing move", where)
    if m.size < MIN_CROSSINGS:
        _fail(where, f"{m.size} crossings compared, fewer than {MIN_CROSSINGS}")
    worst = float(np.max(np.abs(m)))
    if worst > CROSSING_MOVE_MAX_S:
        _fail(where, f"a crossing moved {_ps(worst)} (item {int(np.argmax(np.abs(m)))}), "
                     f"more than {_ps(CROSSING_MOVE_MAX_S)}")


# == the point cache ====================================================================================

# The same capture point at half the max timestep: clock-to-Q moves by less than 0.05 ps (half the
# searches' resolution; measured 5.6e-4 ps, DFFHQNx1 extracted; a cache that returned another point's
# value would move it by picoseconds).
TMAX_HALVED_C2Q_MAX_S = 0.05 * PS
# A transient's last time point reaches its stop time up to float rounding of the time axis.
STOP_TIME_REL = 1e-9


def check_tmax_halved(c2q_s, c2q_half_tmax_s, where: str = "") -> None:
    """|c2q - c2q at half tmax| < TMAX_HALVED_C2Q_MAX_S, strict, either sign."""
    a = _number(c2q_s, "clock-to-Q", where)
    b = _number(c2q_half_tmax_s, "clock-to-Q at half tmax", where)
    if not abs(a - b) < TMAX_HALVED_C2Q_MAX_S:
        _fail(where, f"clock-to-Q {_ps(a)} vs {_ps(b)} at half tmax: {_ps(abs(a - b))} apart, "
                     f"not below {_ps(TMAX_HALVED_C2Q_MAX_S)}")


def check_reaches_stop(t_end_s, t_stop_s, where: str = "") -> None:
    """The last time point >= stop time x (1 - STOP_TIME_REL), inclusive."""
    end = _number(t_end_s, "last time point", where)
    stop = _number(t_stop_s, "stop time", where)
    if end < stop * (1 - STOP_TIME_REL):
        _fail(where, f"transient ends at {end:.9e} s, before its stop time {stop:.9e} s")


# == agreement and listed figures =======================================================================

# A gate's margin is |error| / limit (config.Tolerance.margin): 1.0 is exactly on the limit and passes.
MARGIN_MAX = 1.0
# A SHORTFALLS row's percentage against this session's: within 1 point of a percent (the rows print two
# decimals of a percent; the same decks give the same value).
LISTED_FRACTION_TOL = 0.01


def check_margins(margins, labels=None, where: str = "") -> None:
    """Every margin <= MARGIN_MAX (inclusive); the first one past names its label."""
    m = _series(margins, "margin", where)
    past = m > MARGIN_MAX
    if past.any():
        i = _first(past)[0]
        label = f" ({labels[i]})" if labels is not None else ""
        _fail(where, f"margin {m[i]:.4g} at item {i}{label}, above {MARGIN_MAX:g}")


def check_listed_fraction(listed, measured_pct, where: str = "") -> None:
    """| |listed fraction| - |measured percent| / 100 | <= LISTED_FRACTION_TOL (inclusive)."""
    a = abs(_number(listed, "listed value", where))
    b = abs(_number(measured_pct, "measured percent", where)) / 100
    if abs(a - b) > LISTED_FRACTION_TOL:
        _fail(where, f"listed {100 * a:.2f} % vs measured {100 * b:.2f} %, more than "
                     f"{100 * LISTED_FRACTION_TOL:g} point apart")


# Relative agreement, with no absolute floor (see the module docstring on pytest.approx):
# - a pin's capacitance against the kit's own (extracted netlist): measured within 1.05 % (CI session);
#   5 % is the delay figure's, which CAP_TOL borrows too;
PIN_CAP_KIT_REL = 0.05
# - a number read back from a written Liberty against the value written: six significant digits round
#   by at most 5e-6 of the value;
READ_BACK_REL = 1e-5
# - a value against the formula the product computes it by (T0 = 2 exp(t_a / tau)), or a figure the
#   kit fixes (a load index): float noise only;
FORMULA_REL = 1e-6
# - a margin recomputed from a results file's ps columns against the margin written beside them.
MARGIN_RECOMPUTE_REL = 1e-6


def check_rel_close(value, expected, rel: float, what: str, where: str = "") -> None:
    """|value - expected| <= rel x |expected| (inclusive), either sign; expected must not be zero."""
    v = _number(value, what, where)
    e = _number(expected, f"expected {what}", where)
    r = _number(rel, "relative tolerance", where)
    if e == 0:
        _fail(where, f"expected {what} is zero: no relative tolerance")
    if abs(v - e) > r * abs(e):
        _fail(where, f"{what} {v:.7g} vs expected {e:.7g}: {abs(v - e) / abs(e):.3g} relative, more than {r:g}")


# == pin capacitance's held states ======================================================================

# A flop's D sees the master latch through its input transmission gate only while the master is
# transparent: that state's charge is measured 1.24..1.26 x the other state's, on each edge and kind;
# 1.1 is far beyond numerical noise (CLK's two states differ by < 0.1 %).
TRANSPARENT_CAP_RATIO_MIN = 1.1


def check_transparent_state_wins(rise_f, fall_f, other_rise_f, other_fall_f, where: str = "") -> None:
    """The transparent state's rise and fall capacitance each strictly above TRANSPARENT_CAP_RATIO_MIN x
    the other state's of the same edge."""
    pairs = (("rise", rise_f, other_rise_f), ("fall", fall_f, other_fall_f))
    for edge, ours, other in pairs:
        a = _number(ours, f"{edge} capacitance", where)
        b = _number(other, f"other state's {edge} capacitance", where)
        if not a > TRANSPARENT_CAP_RATIO_MIN * b:
            _fail(where, f"{edge}: transparent state {a:.4e} F not above {TRANSPARENT_CAP_RATIO_MIN:g} x "
                         f"the other state's {b:.4e} F")


# == planted faults caught by a value ===================================================================

# A planted fault is caught where a row that passed clean misses now by a value: its error beyond `times`
# x its own limit (margin above `times`), strictly. For a plain miss `times` is MARGIN_MAX: the gate's
# own limit, from the other side. At least MIN_CAUGHT_ROWS rows must be caught: a fault that moved no row
# was not caught.
MIN_CAUGHT_ROWS = 1
# ps values under a header that says 1ns: every time value reads 1000x large, so each time row misses by
# about 999 x its value against a limit of max(5 %, 2 ps) (2 ps for a constraint, max(5 %, 0.2 ps) for a
# tau). Measured (CI session, every time row but T0's, tests/sim/test_verify.py and
# test_faults_new_cells_session.py): smallest margin 496 (cdl po10: DFFLQNx1's rise_constraint at D 57 /
# CLK 113 ps, 980 ps read against -11.2 ps direct), 613 (cdl po5), 1168 (pex po10), 1887 (pex po5), 1.17e4
# (DFFHQNx2's arc). 100 limits is a fifth of the smallest and above what a factor of 2 makes (a 300 ps
# delay doubled misses by 20 limits).
UNIT_NS_FAULT_TIMES = 100.0
# The setup and hold arcs written with the other CLK edge: verify re-finds each constraint at the edge the
# arc names, where the flop does not sample; it samples HIGH_S (120 ps) later, so every constraint moves
# by about that. Measured (CI session, the 12 rows of each kind, D 7.1..226 ps, CLK 7.1..113 ps): |error|
# 132.6..196.5 ps on pex against CONSTRAINT_TOL's 2 ps, smallest margin 66.3 (pex) and 69.1 (cdl); 50
# limits (100 ps) is most of HIGH_S and holds each with room.
WRONG_EDGE_CONSTRAINT_TIMES = 50.0
# The clock-to-Q arc written with the other CLK edge: QN answers at the return edge, HIGH_S (120 ps) after
# the edge verify drives, while the table holds the prompt answer: Liberty - simulated below -100 ps at
# every point and corner. Measured (CI session, every point and the corner): -305.4 .. -140.6 ps
# (DFFLQNx1 cdl), -288.3 .. -140.9 ps (DFFHQNx2 pex): HIGH_S and the return edge's own clock-to-Q. 100 ps
# is less than HIGH_S alone: the answer must come after most of the high time.
WRONG_EDGE_LATE_S = 100 * PS
# ps values under a header that says 1fs: the lookup extrapolates from a 0.005-0.32 ps index and values
# shrink alike, so a lookup may land near the direct run by chance (measured: DFFHQNx1's hold
# fall_constraint at 7.1 / 28 ps, pex, 0.6 ps from its direct run): at least 90 % of the timed rows miss.
# Measured (CI session): every timed row misses, 311 of 311 in each library, 163 of 163 of DFFLQNx1's; a
# lucky row like the one above would leave 310 of 311 (99.7 %).
MISSED_FRACTION_MIN = 0.9


def check_caught(n_caught, where: str = "") -> None:
    """At least MIN_CAUGHT_ROWS rows caught (inclusive)."""
    n = _number(n_caught, "rows caught", where)
    if n < MIN_CAUGHT_ROWS:
        _fail(where, f"{n:g} rows caught, fewer than {MIN_CAUGHT_ROWS}: the fault was not caught")


def check_missed_by(errors, limits, times, sign: int = 0, labels=None, where: str = "") -> None:
    """Every row's error strictly beyond `times` x its own limit: |error| > times x limit (sign 0), error >
    times x limit (sign +1: the value written is the larger one) or error < -times x limit (sign -1).
    Errors and limits are series of one shape, every limit positive; an empty series fails."""
    e = _series(errors, "error", where)
    lim = _series(limits, "limit", where)
    k = _number(times, "times", where)
    if sign not in (-1, 0, 1) or isinstance(sign, bool):
        _fail(where, f"sign is {sign!r}, not -1, 0 or +1")
    if e.shape != lim.shape:
        _fail(where, f"{e.size} errors against {lim.size} limits")
    if (lim <= 0).any():
        i = _first(lim <= 0)
        _fail(where, f"limit {lim[i]:.4e} at item {list(i)} is not positive")
    beyond = {0: np.abs(e), 1: e, -1: -e}[sign]
    short = ~(beyond > k * lim)
    if short.any():
        i = _first(short)
        label = f" ({labels[i[0]]})" if labels is not None else ""
        side = {0: "|error|", 1: "error", -1: "-error"}[sign]
        _fail(where, f"{side} {beyond[i]:.4e} at item {list(i)}{label} is {beyond[i] / lim[i]:.7g} x its limit "
                     f"{lim[i]:.4e}, not above {k:g} x")


def check_answers_late(errors_s, labels=None, where: str = "") -> None:
    """Every error (Liberty - simulated) strictly below -WRONG_EDGE_LATE_S."""
    e = _series(errors_s, "error", where)
    early = ~(e < -WRONG_EDGE_LATE_S)
    if early.any():
        i = _first(early)
        label = f" ({labels[i[0]]})" if labels is not None else ""
        _fail(where, f"error {_ps(e[i])} at item {list(i)}{label}, not below -{_ps(WRONG_EDGE_LATE_S)}")


def check_missed_fraction(missed, where: str = "") -> None:
    """The fraction of True among the rows' missed flags >= MISSED_FRACTION_MIN (inclusive); a flag that is
    not True or False fails."""
    m = _series(missed, "missed flag", where)
    odd = (m != 0) & (m != 1)
    if odd.any():
        i = _first(odd)
        _fail(where, f"missed flag {m[i]:g} at item {list(i)}, not True or False")
    frac = float(np.mean(m))
    if frac < MISSED_FRACTION_MIN:
        _fail(where, f"{int(m.sum())} of {m.size} rows missed ({100 * frac:.2f} %), "
                     f"fewer than {100 * MISSED_FRACTION_MIN:g} %")


# == SHORTFALLS rows against this session ===============================================================

# A listed unit's measured column against this session's value, each as a magnitude:
# - a clock-to-Q median against the kit's tables: 2 points of a fraction. The row prints one decimal of a
#   percent (0.05 point); measured: DFFLQNx1 cdl, listed 38.7 %, this session 38.688 % (0.012 point).
#   2 points is under a tenth of the gate's own 25 % and tells a different median apart;
LISTED_MEDIAN_TOL = 0.02
# - a time (an entry's error, a refinement's predicted error): 0.5 ps. The rows print 0.01 ps; measured:
#   refine-pex_po5-DFFHQNx1 listed 8.42 ps, this session 8.42 ps. 0.5 ps is a quarter of CONSTRAINT_TOL
#   and half the refinement's own REFINE_TOL_S (1 ps).
LISTED_ERROR_TOL_S = 0.5 * PS


def check_listed_near(listed, measured, tol, what: str, where: str = "") -> None:
    """| listed - |measured| | <= tol (inclusive): the row's measured column (a magnitude) against this
    session's value (either sign)."""
    a = _number(listed, f"listed {what}", where)
    b = abs(_number(measured, f"measured {what}", where))
    t = _number(tol, "tolerance", where)
    if abs(a - b) > t:
        _fail(where, f"listed {what} {a:.6g} vs measured {b:.6g}: {abs(a - b):.7g} apart, more than {t:g}")


# == STA's figures (the downstream check) ===============================================================

# sync_mtbf.tcl prints every figure with %.12e (13 significant digits: 5e-13 relative). A figure it read
# from a decimal text (the SDC's period, a Liberty float) or computed in double from others it printed
# (f_clk = 1 / period, t_res = slack + clock-to-Q) agrees with the same reading or sum here to that
# rounding (the SDC's 210 ps period is exact in OpenSTA's float too): 1e-9 is far above it and far below
# any figure's tolerance.
STA_PRINT_REL = 1e-9
# A time OpenSTA holds in single precision (its delays and slews are floats: 2^-24 = 6e-8 relative), e.g.
# the SDC's 20 ps clock transition as STA reports it (measured 19.99999992 ps, 4e-9 off): FORMULA_REL
# (1e-6) holds it. On a falling-edge path each time is a float arrival past half a period (105 ps) less the
# clock's arrival: the difference keeps the float's absolute rounding there (2^-24 x 170 ps = 1e-17 s), so
# the negedge design's times are compared with the posedge one's within FORMULA_REL or NEGEDGE_ABS_S, the
# larger. Measured (synthetic library, tests/tools/test_sync_negedge_synthetic.py): 4e-18 s (clock-to-Q,
# t_res), 1.1e-17 s (arrival), 0 (slack, slew); 1e-16 s (1e-4 ps) is nine times the largest and a
# thousandth of the searches' resolution.
NEGEDGE_ABS_S = 1e-16
# The launching CLK edge's arrival: 0 on a rising edge, half the period on a falling one (an ideal clock,
# the SDC's waveform). Measured exact (0 s off) on both edges with the SDC's 210 ps; 1e-18 s holds a
# last-bit rounding of a double (2e-26 s at 105 ps) and is a millionth of a picosecond. (The synthetic
# falling-edge test holds the same arrival to FORMULA_REL of it, as it did before it moved here.)
CLK_ARRIVAL_ABS_S = 1e-18
# ln(MTBF) recomputed here from the Liberty's tau and T0 against the script's: an absolute 1e-6, what
# FORMULA_REL (1e-6 relative) of the MTBF itself makes of its log.
LN_MTBF_ABS = FORMULA_REL


def check_close(value, expected, rel, abs_tol, what: str, where: str = "") -> None:
    """|value - expected| <= max(rel x |expected|, abs_tol) (inclusive), either sign; expected may be zero
    where abs_tol > 0."""
    v = _number(value, what, where)
    e = _number(expected, f"expected {what}", where)
    r = _number(rel, "relative tolerance", where)
    a = _number(abs_tol, "absolute tolerance", where)
    tol = max(r * abs(e), a)
    if abs(v - e) > tol:
        _fail(where, f"{what} {v:.9g} vs expected {e:.9g}: {abs(v - e):.7g} apart, more than {tol:.6g}")


def check_told_apart(values, others, rel, what: str, where: str = "") -> None:
    """At least one pair differs by more than rel x |other| (strict): two cells' figures a wrong reading
    could not hide behind."""
    a = _series(values, what, where)
    b = _series(others, f"other {what}", where)
    r = _number(rel, "relative tolerance", where)
    if a.shape != b.shape:
        _fail(where, f"{a.size} {what} against {b.size} others")
    if not (np.abs(a - b) > r * np.abs(b)).any():
        _fail(where, f"every {what} within {r:g} of the other's: the two cannot be told apart")


def check_increasing(values, names, where: str = "") -> None:
    """values strictly increasing, in the order named (e.g. 0 < clock-to-Q < arrival < period)."""
    v = _series(values, "value", where)
    if v.ndim != 1 or v.size < 2 or len(names) != v.size:
        _fail(where, f"need 2 or more values with one name each, got {v.size} values and {len(names)} names")
    flat = ~(v[1:] > v[:-1])
    if flat.any():
        i = _first(flat)[0]
        _fail(where, f"{names[i]} {v[i]:.6g} is not below {names[i + 1]} {v[i + 1]:.6g}")

"""Method B's fit: clock-to-Q against ln|dt - dt_meta|, and the MTBF relation it feeds.

Convention (the README quotes this paragraph)
---------------------------------------------
    MTBF = exp(t_res / tau) / (T0 * f_clk * f_data)

* `t_res` is counted from the CLK edge (CLK crossing its input threshold) to the time by which QN
  must have crossed its output threshold (the thresholds of the shipped Liberty header). It therefore
  includes the flop's ordinary clock-to-Q.
* On the capture side of the metastable point dt_meta (D early enough that the flop stores it),
  clock-to-Q follows
      c2q(dt) = t_a - tau * ln(|dt - dt_meta| / 1 s)
  so an offset |dt - dt_meta| = exp((t_a - t_res) / tau) is the one whose clock-to-Q equals t_res.
* The window of offsets whose output is not resolved by t_res counts both sides of dt_meta:
      w(t_res) = 2 * exp((t_a - t_res) / tau) = T0 * exp(-t_res / tau),  T0 = 2 * exp(t_a / tau).
  Assumption: the miss side (D too late, the old value kept) contributes as much as the measured
  capture side. It is not measured by the fit; `checks/verify_meta.py` reports how the miss side
  behaves (its own decision-time slope). Per transition of D, MTBF = 1 / (w * f_clk * f_data).

Fit range (chosen in `select_log_regime`)
-----------------------------------------
The points come from a walk on a fixed geometric grid of |dt - dt_meta| toward dt_meta, each point a
capture whose clock-to-Q grew over the one before (the walk stops at the first that does not). The
fit keeps a contiguous run of them:
* upper end: the first point whose clock-to-Q exceeds the undisturbed value by at least
  `excess_tau` times tau0 (tau0 = median of the walk's local slopes), so that the latch's
  regeneration, not the data edge's ramp, sets the delay (the log-linear regime);
* lower end: the walk goes on while each step's local slope stays within `slope_tol` of tau0; the
  first step outside it marks where the simulator's numerical noise starts (measured at a 0.25 ps
  max timestep: near |dt - dt_meta| = 1e-18 s on the plain netlist and 1e-17..1e-18 s on the
  extracted one, far above the bisection's own floor of 1e-22..1e-20 s, because the bisection's
  ordering check only compares the few probes it happens to make), and it and everything nearer
  dt_meta are left out.
All values are SI; internally the least-squares problem is solved in picoseconds for conditioning.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import lmfit
import numpy as np

_PS = 1e12  # scaling used inside the least-squares problem only


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class LogFit:
    """c2q = t_a - tau * ln(d / 1 s) fitted to points (d_s, c2q_s) with d = |dt - dt_meta|."""

    tau_s: float
    t_a_s: float
    tau_stderr_s: float | None
    d_s: tuple[float, ...]
    c2q_s: tuple[float, ...]
    residual_s: tuple[float, ...]  # measured - fitted

    @property
    def t0_s(self) -> float:
        return t0_from_intercept(self.t_a_s, self.tau_s)

    @property
    def rms_s(self) -> float:
        r = np.asarray(self.residual_s)
        return float(np.sqrt(np.mean(r * r)))

    @property
    def max_abs_s(self) -> float:
        return float(np.max(np.abs(self.residual_s)))

    @property
    def n_points(self) -> int:
        return len(self.d_s)

    def c2q_at(self, d_s: float | np.ndarray) -> float | np.ndarray:
        return c2q_model(d_s, self.tau_s, self.t_a_s)

    def d_at(self, c2q_s: float) -> float:
        """The offset from dt_meta at which the fitted clock-to-Q equals c2q_s."""
        return math.exp((self.t_a_s - c2q_s) / self.tau_s)


def c2q_model(d_s, tau_s: float, t_a_s: float):
    return t_a_s - tau_s * np.log(d_s)


def fit_log(d_s, c2q_s, min_points: int = 3) -> LogFit:
    """Least-squares fit (lmfit) of c2q = t_a - tau * ln(d) over the given points, d > 0."""
    d = np.asarray(d_s, dtype=float)
    c = np.asarray(c2q_s, dtype=float)
    if d.shape != c.shape or d.ndim != 1:
        raise FitError("d and c2q must be 1-D arrays of the same length")
    if len(d) < min_points:
        raise FitError(f"{len(d)} points, the fit needs at least {min_points}")
    bad = np.nonzero(~((d > 0) & np.isfinite(d) & np.isfinite(c)))[0]
    if len(bad):
        k = int(bad[0])
        raise FitError(f"point {k} (offset {float(d[k])!r}, clock-to-Q {float(c[k])!r}): every offset "
                       "must be positive and every clock-to-Q finite")
    x = np.log(d)
    x_mid = float(np.mean(x))
    u = x - x_mid  # centred, so the two parameters are uncorrelated

    def centred(u, c_mid, tau):
        return c_mid - tau * u

    model = lmfit.Model(centred)
    slope0 = -np.polyfit(u, c * _PS, 1)[0] if len(u) > 1 else 1.0
    params = model.make_params(c_mid=float(np.mean(c * _PS)), tau=float(slope0))
    res = model.fit(c * _PS, params, u=u)
    if not res.success:
        raise FitError(f"lmfit did not converge: {res.message}")
    tau = res.params["tau"].value / _PS
    c_mid = res.params["c_mid"].value / _PS
    stderr = res.params["tau"].stderr
    t_a = c_mid + tau * x_mid
    resid = c - c2q_model(d, tau, t_a)
    return LogFit(
        tau_s=float(tau),
        t_a_s=float(t_a),
        tau_stderr_s=None if stderr is None else float(stderr) / _PS,
        d_s=tuple(float(v) for v in d),
        c2q_s=tuple(float(v) for v in c),
        residual_s=tuple(float(v) for v in resid),
    )


@dataclass(frozen=True)
class Selection:
    first: int  # index of the first point kept (walk order: largest d first)
    last: int  # index of the last point kept
    tau0_s: float  # median local slope of the whole walk
    lower_stop: str  # "slope" (a step left slope_tol) or "end" (the walk ran out)

    @property
    def indices(self) -> range:
        return range(self.first, self.last + 1)


def local_slopes(d_s, c2q_s) -> np.ndarray:
    """-d(c2q)/d(ln d) between consecutive points."""
    d = np.asarray(d_s, dtype=float)
    c = np.asarray(c2q_s, dtype=float)
    return -np.diff(c) / np.diff(np.log(d))


def select_log_regime(d_s, c2q_s, c2q_ref_s: float, excess_tau: float, slope_tol: float,
                      min_points: int) -> Selection:
    """Pick the log-linear run of a walk (d strictly decreasing, c2q strictly increasing)."""
    d = np.asarray(d_s, dtype=float)
    c = np.asarray(c2q_s, dtype=float)
    if d.shape != c.shape or d.ndim != 1:
        raise FitError(f"the walk has {d.size} offsets and {c.size} clock-to-Q values")
    if len(d) < min_points:
        raise FitError(f"the walk has {len(d)} points, the fit needs at least {min_points}")
    bad = np.nonzero(~((d > 0) & np.isfinite(d) & np.isfinite(c)))[0]
    if len(bad):  # NaN compares false: it would pass the ordering test below and poison tau0
        k = int(bad[0])
        raise FitError(f"walk point {k} (offset {float(d[k])!r}, clock-to-Q {float(c[k])!r}): every "
                       "offset must be positive and every clock-to-Q finite")
    if np.any(np.diff(d) >= 0) or np.any(np.diff(c) <= 0):
        raise FitError("walk points must move toward dt_meta with clock-to-Q growing")
    s = local_slopes(d, c)
    tau0 = float(np.median(s))
    above = np.nonzero(c >= c2q_ref_s + excess_tau * tau0)[0]
    if len(above) == 0:
        raise FitError(f"no point exceeds the undisturbed clock-to-Q by {excess_tau} tau "
                       f"(tau0 = {tau0:.4e} s)")
    first = int(above[0])
    last, stop = first, "end"
    for k in range(first, len(d) - 1):
        if abs(s[k] - tau0) > slope_tol * tau0:
            stop = "slope"
            break
        last = k + 1
    if last - first + 1 < min_points:
        raise FitError(f"the log-linear run holds {last - first + 1} points "
                       f"(indices {first}..{last}), the fit needs at least {min_points}")
    return Selection(first=first, last=last, tau0_s=tau0, lower_stop=stop)


# -- the MTBF relation ----------------------------------------------------------------------------
def t0_from_intercept(t_a_s: float, tau_s: float) -> float:
    """T0 = 2 exp(t_a / tau): both sides of dt_meta counted."""
    return 2.0 * math.exp(t_a_s / tau_s)


def intercept_from_t0(t0_s: float, tau_s: float) -> float:
    return tau_s * math.log(t0_s / 2.0)


def window_s(t_res_s: float, tau_s: float, t0_s: float) -> float:
    """Width of the offset window whose output is unresolved at t_res: T0 exp(-t_res / tau)."""
    return t0_s * math.exp(-t_res_s / tau_s)


def mtbf_s(t_res_s: float, tau_s: float, t0_s: float, f_clk_hz: float, f_data_hz: float) -> float:
    """MTBF = exp(t_res / tau) / (T0 f_clk f_data), in seconds."""
    return math.exp(ln_mtbf(t_res_s, tau_s, t0_s, f_clk_hz, f_data_hz))


def ln_mtbf(t_res_s: float, tau_s: float, t0_s: float, f_clk_hz: float, f_data_hz: float) -> float:
    """ln(MTBF / 1 s): use it where exp(t_res / tau) would overflow a double."""
    if tau_s <= 0 or t0_s <= 0 or f_clk_hz <= 0 or f_data_hz <= 0:
        raise ValueError("tau, T0 and both frequencies must be positive")
    return t_res_s / tau_s - math.log(t0_s * f_clk_hz * f_data_hz)

"""Threshold crossings on sampled waveforms (linear interpolation between time points)."""
from __future__ import annotations

import math

import numpy as np


class WaveformError(ValueError):
    """A waveform no crossing can be read from: a crossing on it would be a number without meaning."""


def _checked(t: np.ndarray, v: np.ndarray, level: float, after_s: float) -> tuple[np.ndarray, np.ndarray]:
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise WaveformError(f"waveform of {t.shape} times and {v.shape} values: two or more of each, as many")
    for name, a in (("time", t), ("value", v)):
        bad = np.nonzero(~np.isfinite(a))[0]
        if len(bad):
            raise WaveformError(f"waveform {name} {a[bad[0]]} at sample {bad[0]}: not finite")
    back = np.nonzero(np.diff(t) < 0)[0]
    if len(back):
        raise WaveformError(f"waveform time goes back at sample {back[0] + 1} ({t[back[0]]:.6e} -> "
                            f"{t[back[0] + 1]:.6e} s)")
    if not (math.isfinite(level) and math.isfinite(after_s)):
        raise WaveformError(f"crossing of level {level} after {after_s} s: not finite")
    return t, v


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after_s: float = 0.0) -> float | None:
    """First time >= after_s at which v crosses `level` going up (rising) or down; None if never.

    The search starts in the sample interval holding after_s (a crossing there, after after_s, counts);
    a waveform with a value or time that is not finite, or time going back, raises WaveformError."""
    t, v = _checked(t, v, level, after_s)
    i0 = max(int(np.searchsorted(t, after_s, side="left")) - 1, 0)  # the interval holding after_s
    if i0 >= len(t) - 1:
        return None
    tt, vv = t[i0:], v[i0:] - level
    if rising:
        idx = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0]
    else:
        idx = np.nonzero((vv[:-1] > 0) & (vv[1:] <= 0))[0]
    for k in idx:  # only the first interval's crossing can lie before after_s
        t0, t1, v0, v1 = tt[k], tt[k + 1], vv[k], vv[k + 1]
        tc = float(t0 + (t1 - t0) * (-v0) / (v1 - v0))
        if tc >= after_s:
            return tc
    return None


def transition_time(t: np.ndarray, v: np.ndarray, lo: float, hi: float, rising: bool, after_s: float = 0.0) -> float | None:
    """Time between the lower and upper threshold crossings of the first edge after after_s."""
    if rising:
        t_lo = crossing(t, v, lo, True, after_s)
        t_hi = crossing(t, v, hi, True, t_lo) if t_lo is not None else None
        return None if t_hi is None else t_hi - t_lo
    t_hi = crossing(t, v, hi, False, after_s)
    t_lo = crossing(t, v, lo, False, t_hi) if t_hi is not None else None
    return None if t_lo is None else t_lo - t_hi

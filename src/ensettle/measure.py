"""Threshold crossings on sampled waveforms (linear interpolation between time points)."""
from __future__ import annotations

import numpy as np


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after_s: float = 0.0) -> float | None:
    """First time >= after_s at which v crosses `level` going up (rising) or down; None if never."""
    i0 = int(np.searchsorted(t, after_s))
    if i0 >= len(t) - 1:
        return None
    tt, vv = t[i0:], v[i0:] - level
    if rising:
        idx = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0]
    else:
        idx = np.nonzero((vv[:-1] > 0) & (vv[1:] <= 0))[0]
    if len(idx) == 0:
        return None
    k = idx[0]
    t0, t1, v0, v1 = tt[k], tt[k + 1], vv[k], vv[k + 1]
    return float(t0 + (t1 - t0) * (-v0) / (v1 - v0))


def transition_time(t: np.ndarray, v: np.ndarray, lo: float, hi: float, rising: bool, after_s: float = 0.0) -> float | None:
    """Time between the lower and upper threshold crossings of the first edge after after_s."""
    if rising:
        t_lo = crossing(t, v, lo, True, after_s)
        t_hi = crossing(t, v, hi, True, t_lo) if t_lo is not None else None
        return None if t_hi is None else t_hi - t_lo
    t_hi = crossing(t, v, hi, False, after_s)
    t_lo = crossing(t, v, lo, False, t_hi) if t_hi is not None else None
    return None if t_lo is None else t_lo - t_hi

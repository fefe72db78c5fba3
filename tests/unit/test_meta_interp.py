"""Known answers for the metastability interpolations (no ngspice).

* Method A's DC Vmeta (procedures/meta_pair.py `_unstable_crossing`): the input at which the opened
  loop's Vout - Vin turns from negative to positive, by linear interpolation between the DC sweep's two
  samples around it. The transfer curves here are straight through Vmeta near it, so the interpolation
  is exact and the known answer is Vmeta itself, placed off the sample grid (a fraction of a step past
  a sample), in the first, a middle and the last interval; taking the left sample instead would be
  wrong by that fraction of a step (0.23-0.61 uV on the fine sweep, limit of agreement
  META_A_VMETA_AGREE_V = 1 uV). A falling transfer (an inverting loop: Vout - Vin turns from positive to
  negative) has no unstable crossing and is refused, as are two unstable crossings.
* The T0 window's ln|dt - dt_meta| in verify_meta (`window_ln`): bisection in ln d, then linear
  interpolation in ln d inside the last bracket. On a curve linear in ln d (the log regime) the answer
  is exact and off the bisection's points; at either end of the range the last bracket touches the end.
  The left end of the last bracket would be off by up to WINDOW_LN_RESOLUTION, interpolation in d
  instead of ln d by ~3e-6.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from ensettle import config
from ensettle.checks.verify_meta import WINDOW_LN_RESOLUTION, VerifyMetaError, window_ln
from ensettle.procedures.meta_pair import PairError, _unstable_crossing

# -- Method A's DC Vmeta --------------------------------------------------------------------------
STEP = config.META_A_DC_FINE_V
FINE = 0.3475 + STEP * np.arange(-2000, 2001)  # the fine sweep: +/- 2 coarse steps around the coarse answer
COARSE = np.round(np.arange(0.0, config.TT.vdd_v + 1e-9, config.META_A_DC_COARSE_V), 12)  # over the rails


def rising(v_in, vmeta, gain):
    """A non-inverting opened loop, straight through (vmeta, vmeta) with slope `gain` (> 1), clipped
    at the rails (the clip leaves a stable crossing near each rail)."""
    return np.clip(vmeta + gain * (v_in - vmeta), 0.0005, config.TT.vdd_v - 0.0005)


@pytest.mark.parametrize("gain", [3.0, 2270.0], ids=["gain3", "gain2270"])  # weak; the plain netlist's
@pytest.mark.parametrize("k, frac", [(0, 0.23), (1234, 0.37), (-2, 0.61)], ids=["first", "middle", "last"])
def test_vmeta_is_interpolated_between_the_fine_samples(gain, k, frac):
    """Vmeta a fraction of a step past sample k: given back to 1e-14 V (the samples' own rounding),
    not the sample (frac * 1 uV away)."""
    vm = FINE[k] + frac * STEP
    got = _unstable_crossing(FINE, rising(FINE, vm, gain))
    assert got == pytest.approx(vm, abs=1e-14)
    assert abs(got - FINE[k]) == pytest.approx(frac * STEP, rel=1e-6, abs=0)


def test_vmeta_on_a_sample_is_that_sample_and_counted_once():
    """Vout - Vin exactly 0 at sample 1500: one crossing (the sample's), not two (the intervals on
    either side of it)."""
    fy = FINE + 2269.0 * (FINE - FINE[1500])
    assert _unstable_crossing(FINE, fy) == FINE[1500]


@pytest.mark.parametrize("frac", [0.23, 0.61], ids=["frac0.23", "frac0.61"])
def test_vmeta_over_the_rails_is_the_middle_crossing(frac):
    """The coarse sweep over the rails crosses Vout = Vin three times (stable near 0, unstable at Vmeta,
    stable near VDD): the unstable one, interpolated, is the answer."""
    vm = COARSE[347] + frac * config.META_A_DC_COARSE_V
    fy = rising(COARSE, vm, 3.0)
    d = fy - COARSE
    assert int(np.sum(d[:-1] * d[1:] < 0)) == 3
    assert _unstable_crossing(COARSE, fy) == pytest.approx(vm, abs=1e-14)


@pytest.mark.parametrize("fy, count", [
    (0.3475 - 3.0 * (FINE - 0.3475), 0),  # falling transfer: an inverting loop, a stable crossing only
    (FINE + 1e-4 * np.sin((FINE - 0.3475 + 0.25e-3) * np.pi / 1e-3), 2),  # rising through 0 twice
    (FINE + 0.01, 0),  # no crossing at all
], ids=["falling", "two", "none"])
def test_a_transfer_without_exactly_one_unstable_crossing_is_refused(fy, count):
    with pytest.raises(PairError, match=rf"^the transfer curve has {count} unstable crossings of Vout = Vin, "
                                        r"expected 1$"):
        _unstable_crossing(FINE, fy)


# -- the T0 window in ln|dt - dt_meta| -----------------------------------------------------------
TAU = 4.98e-12
T_A = -103e-12
LO_LN, HI_LN = math.log(1.3e-17), math.log(1.3e-16)  # a fit's lowest offset and its anchor / e


def c2q(ln_d: float) -> float:
    return T_A - TAU * ln_d


@pytest.mark.parametrize("ln_w", [LO_LN + 0.3137 * (HI_LN - LO_LN), HI_LN - 0.3 * WINDOW_LN_RESOLUTION,
                                  LO_LN + 0.4 * WINDOW_LN_RESOLUTION],
                         ids=["off-grid", "last-interval-anchor-end", "first-interval-lowest-end"])
def test_the_window_is_interpolated_in_ln_d_inside_the_last_bracket(ln_w):
    """The offset where clock-to-Q equals t_res comes back to 1e-12 in ln d; every probe lies strictly
    inside the range and there are as many as halvings to WINDOW_LN_RESOLUTION; the answer is not a
    probe (off the bisection's grid)."""
    probes = []

    def at(x):
        probes.append(x)
        return c2q(x)

    got = window_ln(at, LO_LN, HI_LN, c2q(LO_LN), c2q(HI_LN), c2q(ln_w))
    assert got == pytest.approx(ln_w, abs=1e-12)
    assert len(probes) == math.ceil(math.log2((HI_LN - LO_LN) / WINDOW_LN_RESOLUTION))
    assert all(LO_LN < x < HI_LN for x in probes)
    assert min(abs(got - x) for x in [LO_LN, HI_LN, *probes]) > 1e-4


@pytest.mark.parametrize("bad", [None, math.nan, math.inf], ids=["no-capture", "nan", "inf"])
def test_a_lost_or_garbled_probe_in_the_window_search_raises(bad):
    """The first probe (the middle of the range) gives no capture, NaN or infinity: a VerifyMetaError
    naming the value and the offset, never an answer."""
    mid = 0.5 * (LO_LN + HI_LN)
    with pytest.raises(VerifyMetaError, match=rf"^clock-to-Q {bad!r} at {math.exp(mid):.3e} s from dt_meta "
                                              r"on the capture side$"):
        window_ln(lambda x: bad, LO_LN, HI_LN, c2q(LO_LN), c2q(HI_LN), c2q(LO_LN + 1.0))

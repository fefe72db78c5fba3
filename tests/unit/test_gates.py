"""Every gate, a case just past its limit on each side and for each kind (relative, absolute) that
must fail, and one just inside that must pass."""
import math

import pytest

from ensettle import config
from ensettle.checks.compare import ShippedFigure

EPS = 1e-3  # "just": a thousandth of the limit


def _cases(tol, reference):
    lim = tol.limit(reference)
    return [(reference + lim * (1 + EPS), False), (reference - lim * (1 + EPS), False),
            (reference + lim * (1 - EPS), True), (reference - lim * (1 - EPS), True)]


# (tolerance, a reference where the relative part governs, one where the absolute part governs)
GATES = [
    (config.DELAY_TOL, 100e-12, 10e-12),  # 5 % of 100 ps = 5 ps > 2 ps; 5 % of 10 ps < 2 ps
    (config.TAU_TOL, 10e-12, 1e-12),  # 5 % of 10 ps = 0.5 ps > 0.2 ps; 5 % of 1 ps < 0.2 ps
    (config.CONSTRAINT_TOL, None, 10e-12),  # absolute only
    (config.PATH_TOL, 200e-12, None),  # relative only
    (config.CAP_TOL, 0.5e-15, None),  # relative only
]


@pytest.mark.parametrize("tol,rel_ref,abs_ref", GATES, ids=[g[0].what for g in GATES])
def test_gate_edges(tol, rel_ref, abs_ref):
    for ref, kind in ((rel_ref, "rel"), (abs_ref, "abs")):
        if ref is None:
            continue
        lim = tol.limit(ref)
        if kind == "rel":
            assert lim == pytest.approx(tol.rel * ref) and tol.rel * ref >= tol.abs
        else:
            assert lim == tol.abs and tol.rel * ref <= tol.abs
        for measured, ok in _cases(tol, ref):
            assert tol.passes(measured, ref) is ok, (tol.what, kind, measured, ref)
            assert (tol.margin(measured, ref) <= 1.0) is ok


def test_tolerance_is_not_loosened_by_a_negative_reference():
    tol = config.DELAY_TOL
    assert tol.limit(-100e-12) == tol.limit(100e-12)
    assert tol.passes(-100e-12 + 4.99e-12, -100e-12)
    assert not tol.passes(-100e-12 + 5.01e-12, -100e-12)


@pytest.mark.parametrize("kind", ["pex", "cdl"])
def test_shipped_median_gate_edges(kind):
    lim = config.SHIPPED_MEDIAN_REL[kind]
    for median, ok in ((lim * (1 + EPS), False), (lim * (1 - EPS), True), (lim, True)):
        assert ShippedFigure(kind, "DFFHQNx1_ASAP7_75t_R", 18, median, median, lim).passes is ok


def test_t0_window_gate_edges():
    """ensettle_t0_b: the window predicted from the Liberty's tau and T0 against the direct runs."""
    from ensettle.checks.verify_meta import TauCheck

    def check(ln_err):
        return TauCheck("c", "cdl", True, 5e-12, 2.6e-10, 5e-12, 2.6e-10, ln_err, (1e-16,), (60e-12,), 1, 0.0)

    lim = config.WINDOW_LN_TOL
    assert lim == pytest.approx(math.log(1.25))
    assert check(lim * (1 + EPS)).window_margin > 1.0
    assert check(lim * (1 - EPS)).window_margin <= 1.0
    # a factor of 2 on T0 is a window error of ln 2, well past the gate on either side
    assert check(abs(math.log(2.0))).window_margin > 3 and check(abs(math.log(0.5))).window_margin > 3

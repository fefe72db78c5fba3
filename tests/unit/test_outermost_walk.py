"""The outermost-crossing walks on constructed pushout curves (no ngspice): verify's constraint
re-finder (checks/resim_constraint.outermost_root, brentq then a walk in OUTER_STEP_S steps) and the
characterizer's (search.find_crossings with procedures/constraint's walk settings).

A setup/hold constraint is the offset farthest from the clock at which clock-to-Q has grown by the
pushout. Clock-to-Q is not monotonic in the offset: a shoulder below the target can carry a hump that
crosses it (measured 20-30 ps wide at slow CLK slews, procedures/constraint.py), so a curve may cross
the target three or five times and a root finder may land on any crossing. Each curve below is
piecewise linear in the offset x (ps) with clock-to-Q C0 = 50 ps plus a pushout (ps): no capture at
or below 3 ps, 20 ps at 3 ps falling to a shoulder L at 7 ps, then humps: from L at a to the peak P
at a + 4, flat to a + 8, back to L at a + 12; L again 4 ps after the last hump and 0 at 12 ps after
it. So every crossing of a target T is a hand-worked number:
  the steep one       x = 3 + 4 (20 - T) / (20 - L)
  a hump's outer one  x = a + 8 + 4 (P - T) / (P - L)
"Inner" is the steep crossing, "outer" the last hump's outer side. Each case states both, far apart,
and asserts the outer one: a walk that kept the inner (or the first found) crossing fails.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from ensettle import config
from ensettle.checks.resim_constraint import (OUTER_MAX_STEPS, OUTER_ROUNDS, OUTER_STEP_S, SETTLED_FRACTION, WIDEN_MAX_STEPS,
                                              XTOL_S, ConstraintSearchError, outermost_root)
from ensettle.procedures.constraint import MAX_ITER, ORDERING_FROM, WALK_FIRST_STEP_S, WALK_MAX_STEP_S, WALK_STEPS
from ensettle.search import Guess, SearchError, _Curve, find_crossings

PS = 1e-12
C0 = 50 * PS
X_META_PS = 3.0
PO = config.PUSHOUT_SETTINGS  # po10: 10 %, po5: 5 %: targets of 5 and 2.5 ps pushout on C0
RESIM_PUSHOUT = PO["po10"]
RESIM_PASS_X = 100 * PS  # verify's undisturbed end: tens of ps (D's and CLK's half ramps + 40 ps)
FAIL_X = -30 * PS
REF_X = 150 * PS  # the characterizer's undisturbed offset
RES = config.SEARCH_RESOLUTION_S
BRENTQ_TOL = 2 * XTOL_S  # brentq's bracket tolerance: the root is within 0.1 ps


def knots(shoulder, humps):
    kx, kp = [X_META_PS, 7.0], [20.0, shoulder]
    end = 7.0
    for a, peak in humps:
        kx += [a, a + 4, a + 8, a + 12]
        kp += [shoulder, peak, peak, shoulder]
        end = a + 12
    return kx + [end + 4, end + 12, 1000.0], kp + [shoulder, 0.0, 0.0]


def c2q(x_s, curve, nan_ps=None):
    """Clock-to-Q at offset x_s (None: no capture); NaN inside the window nan_ps (a failed measure)."""
    if nan_ps is not None and nan_ps[0] * PS < x_s < nan_ps[1] * PS:
        return math.nan
    if x_s <= X_META_PS * PS:
        return None
    return C0 + float(np.interp(x_s / PS, *curve)) * PS


RESIM_TARGET = (1 + RESIM_PUSHOUT) * C0


def criterion(curve, nan_ps=None):
    """find_constraint's f: clock-to-Q - target, +target without capture."""
    def f(x_s):
        v = c2q(x_s, curve, nan_ps)
        return RESIM_TARGET if v is None else v - RESIM_TARGET
    return f


def resim(curve, pass_x=RESIM_PASS_X, nan_ps=None):
    """outermost_root as find_constraint calls it."""
    settled = (1 + RESIM_PUSHOUT * SETTLED_FRACTION) * C0 - RESIM_TARGET
    return outermost_root(criterion(curve, nan_ps), pass_x, FAIL_X, settled, "setup d_rising=True")


def characterize(curve, guesses=None, nan_ps=None, ref_value=C0):
    """find_crossings as procedures/constraint.curve_task calls it, on the constructed curve."""
    return find_crossings(
        lambda x, tmax: (c2q(x, curve, nan_ps), tmax), REF_X, ref_value, {n: (1 + p) * C0 for n, p in PO.items()},
        FAIL_X, 1e-12, RES, MAX_ITER, guesses=guesses,
        ordering_above_s={n: (1 + ORDERING_FROM * p) * C0 for n, p in PO.items()},
        settled_s={n: ORDERING_FROM * p * C0 for n, p in PO.items()},
        walk_first_step_s=WALK_FIRST_STEP_S, walk_max_step_s=WALK_MAX_STEP_S, walk_steps=WALK_STEPS)


def assert_held(crossing, known_ps):
    """The crossing's bracket holds the known root and is one resolution wide."""
    assert crossing.fail_x_s < known_ps * PS <= crossing.pass_x_s, (crossing.fail_x_s, crossing.pass_x_s)
    assert crossing.width_s <= RES and crossing.stop_reason == "resolution"


# Shoulder 3.5 ps: below the 10 % target (5 ps), above half of it (2.5 ps), so both walks go on over
# it. (name, humps, inner ps, outer ps, brentq rounds in the re-finder: 1 = it landed on the outer
# crossing first, 2 = on the inner one and the walk found the outer)
SHOULDER = 3.5
CURVES = [
    # one crossing: 3 + 4 * 15 / 16.5 = 6.6364 ps
    pytest.param([], 6.6364, 6.6364, 1, id="one-crossing"),
    # a hump from 15 ps: outer 23 + 4 * 3.5 / 5 = 25.8 ps (and 18.2 ps on its inner side)
    pytest.param([(15, 8.5)], 6.6364, 25.8, 1, id="hump-near"),
    # the same hump from 38 ps: outer 46 + 2.8 = 48.8 ps
    pytest.param([(38, 8.5)], 6.6364, 48.8, 2, id="hump-far"),
    # humps from 20 and 50 ps: five crossings, outer 58 + 2.8 = 60.8 ps
    pytest.param([(20, 8.5), (50, 8.5)], 6.6364, 60.8, 2, id="two-humps"),
]


@pytest.mark.parametrize("humps, inner, outer, rounds", CURVES)
def test_resim_returns_the_outermost_crossing_and_its_trace(humps, inner, outer, rounds):
    """Verify's re-finder: the root within brentq's tolerance of the outer crossing, found in the
    stated order (rounds), every probe in the trace once, the walk's probes OUTER_STEP_S apart from
    the first root outward, and the last root's neighbourhood in the trace (passing outside it)."""
    found = resim(knots(SHOULDER, humps))
    assert abs(found.root_s - outer * PS) <= BRENTQ_TOL
    if humps:
        assert abs(found.root_s - inner * PS) > 15 * PS  # the inner crossing would fail this case
    assert found.rounds == rounds
    xs = [x for x, _ in found.trace]
    assert len(xs) == len(set(xs)) and xs[:2] == [RESIM_PASS_X, FAIL_X]
    stepped = [x for x in xs if x > found.root_s and any(math.isclose(x - found.root_s, k * OUTER_STEP_S, abs_tol=1e-18)
                                                         for k in (1, 2))]
    assert len(stepped) == 2  # the walk's first two steps outside the returned root are in the trace
    assert all(v < 0 for x, v in found.trace if x > found.root_s)  # nothing outside it fails


@pytest.mark.parametrize("guess", ["none", "inner", "outer"])
@pytest.mark.parametrize("humps, inner, outer, rounds", CURVES)
def test_characterizer_returns_the_outermost_crossing_from_any_guess(humps, inner, outer, rounds, guess):
    """The characterizer's po10 crossing on the same curves, with no guess (bracket from the known
    failing offset), a guess at the inner crossing (the walk must find the outer one) and one at the
    outer crossing (found first: nothing may move it inward); the trace holds a failing probe at
    the outer crossing's failing end and every probe passes outside it. From the inner guess, the
    steps show the inner crossing probed before the hump (found by po10's walk, or by po5's probes:
    po5's 2.5 ps target lies below this shoulder, so its crossing is at the shoulder's end)."""
    guesses = {"none": None, "inner": {"po10": Guess(inner * PS, 1 * PS)},
               "outer": {"po10": Guess(outer * PS, 1 * PS)}}[guess]
    r = characterize(knots(SHOULDER, humps), guesses)
    po10 = r.crossings["po10"]
    # CURVES gives the steep crossing rounded to 1e-4 ps: the bracket is checked on its exact value
    assert_held(po10, outer if humps else 3 + 60 / 16.5)
    probes = {p.x_s: p.passed for p in po10.probes}
    assert probes[po10.fail_x_s] is False and probes[po10.pass_x_s] is True
    assert all(ok for x, ok in probes.items() if x > po10.fail_x_s)
    assert len(probes) == len(po10.probes)  # no offset probed twice
    if humps and guess == "inner":  # the inner crossing was probed before any failing offset of the hump
        xs = [x for _, _, x in r.steps]
        near_inner = next(k for k, x in enumerate(xs) if abs(x - inner * PS) < 1 * PS)
        hump = next(k for k, x in enumerate(xs) if x > (inner + 5) * PS and not probes[x])
        assert near_inner < hump


# Shoulder 1.8 ps: below po5's target (2.5 ps) and above its half (1.25 ps), below po10's half (2.5 ps):
# po10's own walk stops on it; po5's goes on, and a hump above 5 ps moves po10's crossing too.
@pytest.mark.parametrize("guess", ["none", "inner", "outer"])
@pytest.mark.parametrize("peak, po10, po5", [
    # hump from 38 ps up to 8.5 ps: po10 46 + 4 * 3.5 / 6.7 = 48.0896, po5 46 + 4 * 6 / 6.7 = 49.5821
    pytest.param(8.5, 46 + 14 / 6.7, 46 + 24 / 6.7, id="hump-above-both"),
    # up to 4 ps only: po10 keeps its one crossing 3 + 4 * 15 / 18.2 = 6.2967; po5 46 + 4 * 1.5 / 2.2 = 48.7273
    pytest.param(4.0, 3 + 60 / 18.2, 46 + 6 / 2.2, id="hump-between"),
])
def test_each_target_gets_its_own_outermost_crossing(peak, po10, po5, guess):
    """Found by either target's probes, in either order: po10's outer crossing on the high hump is
    seen only by po5's walk (po10's own walk stops on the shoulder), and po10 must still be refined
    to one resolution there; on the low hump po10 stays at its only crossing. po5's crossing is never
    nearer the clock than po10's (the smaller pushout is reached farther out)."""
    inner = {"po10": 3 + 60 / 18.2, "po5": 3 + 70 / 18.2}
    known = {"po10": po10, "po5": po5}
    at = {"none": None, "inner": inner, "outer": known}[guess]
    guesses = None if at is None else {n: Guess(x * PS, 1 * PS) for n, x in at.items()}
    r = characterize(knots(1.8, [(38, peak)]), guesses)
    for name, x in known.items():
        assert_held(r.crossings[name], x)
    assert r.crossings["po5"].pass_x_s > r.crossings["po10"].pass_x_s


# -- the walk's limits: just inside and just past ---------------------------------------------------
JUST = 1e-6  # relative distance of the shoulder from a settle limit


@pytest.mark.parametrize("side", ["inside", "past"])
def test_resim_walk_goes_on_while_clock_to_q_is_above_half_the_pushout(side):
    """SETTLED_FRACTION = 0.5: the walk goes on while the pushout is at least half the target's
    (2.5 ps here) and stops below it. A shoulder just above carries the walk to the hump from 38 ps
    (outer 46 + 4 * 3.5 / (8.5 - L) = 48.333 ps); just below, the steep crossing 3 + 60 / (20 - L) =
    6.4286 ps is the answer (a hump beyond settled clock-to-Q is not searched)."""
    assert SETTLED_FRACTION == 0.5
    settle_ps = SETTLED_FRACTION * RESIM_PUSHOUT * C0 / PS
    shoulder = settle_ps * (1 + JUST if side == "inside" else 1 - JUST)
    known = 46 + 14 / (8.5 - shoulder) if side == "inside" else 3 + 60 / (20 - shoulder)
    assert abs(resim(knots(shoulder, [(38, 8.5)])).root_s - known * PS) <= BRENTQ_TOL


@pytest.mark.parametrize("side", ["inside", "past"])
def test_characterizer_walk_goes_on_while_clock_to_q_is_above_half_the_pushout(side):
    """ORDERING_FROM = 0.5 of po5's 2.5 ps: 1.25 ps. Just above, po5's walk reaches the hump (po5 at
    46 + 24 / (8.5 - L) = 49.3103 ps, po10 through po5's probes at 46 + 14 / (8.5 - L) = 47.931 ps);
    just below it stops (po5 3 + 70 / (20 - L) = 6.7333 ps, po10 3 + 60 / (20 - L) = 6.2 ps)."""
    assert ORDERING_FROM == 0.5
    settle_ps = ORDERING_FROM * PO["po5"] * C0 / PS
    shoulder = settle_ps * (1 + JUST if side == "inside" else 1 - JUST)
    r = characterize(knots(shoulder, [(38, 8.5)]))
    for name, target in (("po10", 5.0), ("po5", 2.5)):
        known = (46 + 4 * (8.5 - target) / (8.5 - shoulder) if side == "inside"
                 else 3 + 4 * (20 - target) / (20 - shoulder))
        assert_held(r.crossings[name], known)


@pytest.mark.parametrize("first, gap, n, outcome", [
    # five humps 20 ps apart from 20 ps: brentq lands on the second hump's outer side, the walk finds
    # the other three in turn: OUTER_ROUNDS (4) brentq runs, outer 100 + 8 + 2.8 = 110.8 ps
    (20, 20, 5, 110.8),
    # four humps 14 ps apart from 30 ps: brentq lands on the steep crossing: five runs needed
    (30, 14, 4, None),
], ids=["exactly-OUTER_ROUNDS", "one-more"])
def test_resim_rounds_limit(first, gap, n, outcome):
    """OUTER_ROUNDS brentq runs are allowed: a curve needing exactly that many is answered, one
    needing one more is refused (never the last root found)."""
    humps = [(first + gap * k, 8.5) for k in range(n)]
    pass_x = (first + gap * n + 40) * PS
    if outcome is None:
        with pytest.raises(ConstraintSearchError, match=f"after {OUTER_ROUNDS} rounds"):
            resim(knots(SHOULDER, humps), pass_x)
    else:
        found = resim(knots(SHOULDER, humps), pass_x)
        assert found.rounds == OUTER_ROUNDS and abs(found.root_s - outcome * PS) <= BRENTQ_TOL


def test_resim_walk_that_never_settles_is_refused():
    """A shoulder (3.5 ps, above half the pushout) out to 400 ps: after OUTER_MAX_STEPS steps (180 ps)
    the walk stops with an error, not with the root it started from."""
    curve = ([X_META_PS, 7.0, 400.0, 410.0, 1000.0], [20.0, SHOULDER, SHOULDER, 0.0, 0.0])
    with pytest.raises(ConstraintSearchError, match=f"did not settle within {OUTER_MAX_STEPS} steps"):
        resim(curve, 500 * PS)


# -- garbled input ---------------------------------------------------------------------------------
@pytest.mark.parametrize("nan_ps, message", [
    ((12.0, 13.0), "criterion at 1.2"),  # a walk point past the steep root (6.64 + 2 x 3 ps)
    ((99.0, 101.0), "criterion at 1.0000e-10"),  # the undisturbed end itself
])
def test_resim_refuses_a_failed_measure(nan_ps, message):
    with pytest.raises(ConstraintSearchError, match=message + ".* is nan"):
        resim(knots(SHOULDER, []), nan_ps=nan_ps)


@pytest.mark.parametrize("pass_x, fail_x, moved", [
    (5 * PS, FAIL_X, "pass"),  # on the steep part: past the target
    (RESIM_PASS_X, 6.7 * PS, "fail"),  # on the shoulder: meets it
])
def test_resim_moves_an_end_that_does_not_bracket_outward(pass_x, fail_x, moved):
    """An end on the wrong side of the criterion moves outward by the bracket's width (an arc written with
    the wrong CLK edge: the flop answers HIGH_S later); the root found is the curve's own."""
    clean = outermost_root(criterion(knots(SHOULDER, [])), RESIM_PASS_X, FAIL_X, -2.5 * PS, "hold")
    found = outermost_root(criterion(knots(SHOULDER, [])), pass_x, fail_x, -2.5 * PS, "hold")
    assert found.root_s == pytest.approx(clean.root_s, abs=2 * BRENTQ_TOL)
    first = [x for x, _ in found.trace[:2]]
    assert first == ([pass_x, pass_x + (pass_x - fail_x)] if moved == "pass" else [pass_x, fail_x])


def _step(at_s: float):
    """f = -1 (undisturbed) above at_s, +1 (failing) below: a criterion whose crossing is at_s."""
    return lambda x: -1.0 if x > at_s else 1.0


@pytest.mark.parametrize("end", ["pass", "fail"])
@pytest.mark.parametrize("widths, outcome", [(14.9, "found"), (15.1, "refused")], ids=["just-inside", "just-past"])
def test_resim_moves_an_end_at_most_widen_max_steps_times(end, widths, outcome):
    """The bracket [0, 10 ps] with its crossing `widths` bracket widths beyond one end: the end moves by 1, 2,
    4, 8 widths (WIDEN_MAX_STEPS = 4 steps, 15 widths in all): 14.9 widths is reached, 15.1 is not and the
    search fails naming the end and the count."""
    assert WIDEN_MAX_STEPS == 4
    w = 10 * PS
    at = w + widths * w if end == "pass" else -widths * w
    f = _step(at)
    if outcome == "refused":
        with pytest.raises(ConstraintSearchError, match=f"after {WIDEN_MAX_STEPS} steps outward"):
            outermost_root(f, w, 0.0, -0.5, "setup")
        return
    found = outermost_root(f, w, 0.0, -0.5, "setup")
    assert abs(found.root_s - at) <= 2 * BRENTQ_TOL


@pytest.mark.parametrize("nan_ps", [(20.0, 30.0), (50.0, 62.0)], ids=["between-crossings", "outside-them"])
def test_characterizer_refuses_a_failed_measure(nan_ps):
    """A NaN clock-to-Q used to count as 'no capture': outside the crossings it moved both to 62 ps
    (the hump's are at 48.09 and 49.58 ps). It is an error naming the probe."""
    with pytest.raises(SearchError, match="measured nan: not a value"):
        characterize(knots(1.8, [(38, 8.5)]), nan_ps=nan_ps)


def test_characterizer_refuses_a_nan_reference():
    with pytest.raises(SearchError, match="not above the reference value nan"):
        characterize(knots(1.8, []), ref_value=math.nan)


# -- the bracket: largest failing offset, smallest passing one above it, in either order of discovery
@pytest.mark.parametrize("order", [(5, 10, 20, 30, 40), (40, 30, 20, 10, 5), (20, 40, 5, 30, 10)],
                         ids=["inward", "outward", "mixed"])
def test_bracket_is_the_outermost_whatever_order_the_samples_came_in(order):
    """Samples (ps: clock-to-Q ps) 5: none, 10: 50.5, 20: 58, 30: 51, 40: 50.2 with target 55 ps:
    failing 5 and 20, so the bracket is (20, 30); taking the first failing sample, or the smallest,
    gives (5, 10)."""
    values = {5: None, 10: 50.5, 20: 58.0, 30: 51.0, 40: 50.2}
    curve = _Curve(lambda x, t: (None, t), 1e-12, REF_X, C0)
    for x in order:
        curve.values[x * PS] = None if values[x] is None else values[x] * PS
    assert curve.bracket(55 * PS) == (20 * PS, 30 * PS)

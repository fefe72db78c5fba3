"""search.find_crossings on synthetic pushout curves: both crossings of one curve from shared probes,
the bracket checked before the search, the outermost crossing, one max timestep, counts not seconds.

The curve is clock-to-Q against the data-to-clock offset: undisturbed (C0) far from the clock, growing
like exp(-(x - X_META) / S) toward the metastable offset X_META, no capture at or below it."""
import math

import pytest
from scipy.optimize import brentq

from ensettle.search import Guess, SearchError, find_crossings

TMAX = 1e-12
RES = 0.1e-12
C0 = 50e-12
X_META = 3e-12
S = 2e-12
TARGETS = {"po10": 1.10 * C0, "po5": 1.05 * C0}
SETTLED = {"po10": 0.05 * C0, "po5": 0.025 * C0}
REF_X = 150e-12
FAIL_X = -30e-12


def pushout(bump=None):
    calls = []

    def evaluate(x, tmax):
        calls.append(x)
        if x <= X_META:
            return None, tmax
        d = x - X_META
        v = C0 + 10e-12 * math.exp(-d / S) + 0.05e-12 * (1e-12 / d) ** 0.5  # not exactly exponential
        return v + (bump(x) if bump else 0.0), tmax
    return evaluate, calls


def true_crossing(target, lo=X_META + 1e-18, hi=REF_X, bump=None):
    ev, _ = pushout(bump)
    return brentq(lambda x: ev(x, TMAX)[0] - target, lo, hi, xtol=1e-20)


def run(ev, guesses=None, **kw):
    return find_crossings(ev, REF_X, C0, TARGETS, FAIL_X, TMAX, RES, 40, guesses=guesses, settled_s=SETTLED, **kw)


@pytest.mark.parametrize("guess_error_s", [None, 0.2e-12, 1e-12, 4e-12])
def test_both_crossings_resolve_to_the_resolution_and_hold_the_true_one(guess_error_s):
    ev, calls = pushout()
    truth = {n: true_crossing(t) for n, t in TARGETS.items()}
    guesses = None if guess_error_s is None else {
        n: Guess(truth[n] + guess_error_s, max(0.3e-12, guess_error_s / 2)) for n in TARGETS}
    r = run(ev, guesses)
    for n in TARGETS:
        c = r.crossings[n]
        assert c.stop_reason == "resolution"
        assert c.width_s <= RES
        assert c.fail_x_s < truth[n] <= c.pass_x_s  # the written value passes, the root is inside
        assert all(p.tmax_s == TMAX for p in c.probes)
    assert len(calls) == len(set(calls)) == len(r.probes)  # a probe is never run twice
    # the search's cost, in probes besides the reference: a guess within its half width keeps it to
    # 4 per value
    if guess_error_s is not None and guess_error_s <= 0.2e-12:
        assert len(calls) <= 8


def test_without_a_guess_the_bracket_is_the_known_failing_offset_and_the_reference():
    ev, calls = pushout()
    r = run(ev)
    assert calls[0] == FAIL_X and r.steps[0] == ("po10", "bracket", FAIL_X)
    assert len(calls) <= 14


def test_bracket_is_checked_before_the_search():
    ev, _ = pushout()
    with pytest.raises(SearchError, match="failing end"):
        find_crossings(ev, REF_X, C0, TARGETS, 40e-12, TMAX, RES, 40, settled_s=SETTLED)  # passes
    with pytest.raises(SearchError, match="not above the reference"):
        find_crossings(ev, REF_X, C0, {"po0": C0}, FAIL_X, TMAX, RES, 40)


def test_a_wrong_guess_is_widened_until_it_brackets():
    ev, _ = pushout()
    truth = true_crossing(TARGETS["po10"])
    for x in (truth + 20e-12, truth - 20e-12):  # both ends of the guess pass / both fail
        r = run(ev, {"po10": Guess(x, 0.3e-12)})
        assert r.crossings["po10"].fail_x_s < truth <= r.crossings["po10"].pass_x_s
        assert "bracket" in {phase for _, phase, _ in r.steps}


def test_the_walk_finds_an_outer_crossing_the_root_finding_missed():
    """A shoulder just below the 5 % line (+4.4 %) from the steep part out to 26 ps, with a hump at
    20 ps that crosses it (+6.4 %, over 5.4 ps: wider than the walk's largest step, 4 ps): the
    outermost crossing of po5 is the hump's outer side, which the root finding (guessed at the steep
    crossing) does not see and the outward walk, which goes on while clock-to-Q is more than half the
    pushout above its reference, finds. po10 stays steep."""
    def bump(x):
        plateau = 2.2e-12 if x < 26e-12 else 2.2e-12 * math.exp(-((x - 26e-12) / 1.5e-12) ** 2)
        return plateau + 1.0e-12 * math.exp(-((x - 20e-12) / 2.5e-12) ** 2)
    ev, _ = pushout(bump)
    steep = true_crossing(TARGETS["po5"], hi=13e-12, bump=bump)
    r = run(ev, {"po10": Guess(true_crossing(TARGETS["po10"], bump=bump), 0.3e-12), "po5": Guess(steep, 0.3e-12)})
    po5 = r.crossings["po5"]
    outer = true_crossing(TARGETS["po5"], lo=20e-12, hi=REF_X, bump=bump)
    assert po5.fail_x_s < outer <= po5.pass_x_s and po5.width_s <= RES
    assert po5.pass_x_s > steep + 5e-12
    assert abs(r.crossings["po10"].pass_x_s - true_crossing(TARGETS["po10"], bump=bump)) <= RES
    assert any(phase == "walk" for _, phase, _ in r.steps)


def test_a_probe_run_with_another_max_timestep_is_refused():
    ev, calls = pushout()

    def switching(x, tmax):
        v, used = ev(x, tmax)
        return v, used if len(calls) < 4 else 2 * used
    with pytest.raises(SearchError, match="max timestep"):
        run(switching)


def test_refinement_is_limited_by_a_count():
    ev, calls = pushout()
    r = find_crossings(ev, REF_X, C0, TARGETS, FAIL_X, TMAX, 1e-30, 3, settled_s=SETTLED)
    assert {c.stop_reason for c in r.crossings.values()} == {"iterations"}


def test_ordering_violations_are_recorded_per_target():
    """A passing value that does not grow toward the crossing (above half the pushout) is kept in the
    trace of that target: on a pushout curve it is circuit behaviour, not a floor."""
    def evaluate(x, tmax):  # +6..+8 % over the last 2 ps before the capture fails, falling toward it
        if x <= X_META:
            return None, tmax
        if x <= X_META + 2e-12:
            return C0 * (1.06 + 0.01 * (x - X_META) / 1e-12), tmax
        return C0 * (1.0 + 0.08 * math.exp(-(x - X_META - 2e-12) / S)), tmax
    r = find_crossings(evaluate, REF_X, C0, {"po10": 1.10 * C0}, FAIL_X, TMAX, RES, 40,
                       settled_s={"po10": 0.05 * C0}, ordering_above_s={"po10": 1.05 * C0})
    po10 = r.crossings["po10"]
    assert po10.stop_reason == "resolution" and po10.fail_x_s < X_META <= po10.pass_x_s
    assert po10.ordering_violations and all(X_META < x <= X_META + 2e-12 for x, _ in po10.ordering_violations)


# -- the table's order and guesses (procedures/constraint.py) --------------------------------------
def test_snake_visits_every_point_once_each_next_to_the_last():
    from ensettle.procedures.constraint import snake

    order = snake(7, 7)
    assert len(order) == len(set(order)) == 49 and order[0] == (0, 0)
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def test_guesses_follow_the_row_above_or_a_line():
    """On a plane v = 2 i + 3 j every rule but "copy" is exact; the first row is a line through the two
    points before, a row's first point a line through the two above it."""
    from ensettle.procedures.constraint import predict, snake

    plane = lambda i, j: 2.0 * i + 3.0 * j  # noqa: E731
    done, prev, rules = {}, None, []
    for i, j in snake(4, 4):
        p = predict(done, i, j, prev)
        if p is not None:
            x, rule = p
            rules.append(rule)
            if rule != "copy":
                assert x == pytest.approx(plane(i, j))
        done[(i, j)] = plane(i, j)
        prev = (i, j)
    assert rules[0] == "copy"  # (0, 1): only (0, 0) is known
    assert rules.count("copy") == 2 and set(rules) == {"copy", "line", "shift"}

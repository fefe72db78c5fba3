"""Bracket-then-bisect with trace, one max timestep, and the ordering check (synthetic evaluators)."""
import math

import pytest

from ensettle.search import SearchError, bisect_boundary

TMAX = 1e-12


def meta_like(boundary=3e-12, tau=2e-12, floor=1e-17):
    """Passes (captures) above `boundary`; clock-to-Q grows like -tau*ln(distance) down to `floor`,
    where it stops ordering (numerical noise)."""
    def evaluate(x, tmax):
        d = x - boundary
        if d <= 0:
            return None, False, tmax
        d = max(d, floor)
        value = 30e-12 - tau * math.log(d / 1e-12) + (1e-15 if d == floor and x * 1e30 % 2 < 1 else 0.0)
        if d <= floor * 4:  # below the floor the "simulator" returns a value that does not grow
            value = 30e-12 - tau * math.log(floor * 4 / 1e-12) - 1e-15
        return value, True, tmax
    return evaluate


def test_search_resolves_and_returns_its_trace():
    ev = lambda x, tmax: (10e-12 + max(0.0, 1e-12 / max(x - 5e-12, 1e-15)), x > 5e-12, tmax)  # noqa: E731
    r = bisect_boundary(ev, 100e-12, -50e-12, TMAX, 0.1e-12, max_iter=40)
    assert r.stop_reason == "resolution"
    assert r.width_s <= 0.1e-12
    assert r.pass_x_s > 5e-12 >= r.fail_x_s
    assert abs(r.boundary_s - 5e-12) < 0.1e-12
    assert len(r.probes) == 2 + math.ceil(math.log2(150 / 0.1))
    assert all(p.tmax_s == TMAX for p in r.probes)
    assert r.tmax_s == TMAX


def test_bracket_is_checked_first():
    ev = lambda x, tmax: (1e-12, x > 0, tmax)  # noqa: E731
    with pytest.raises(SearchError, match="passing end"):
        bisect_boundary(ev, -1e-12, -2e-12, TMAX, 1e-15, 10)
    with pytest.raises(SearchError, match="failing end"):
        bisect_boundary(ev, 2e-12, 1e-12, TMAX, 1e-15, 10)


def test_iteration_limit_is_a_count():
    ev = lambda x, tmax: (1e-12, x > 0, tmax)  # noqa: E731
    r = bisect_boundary(ev, 1e-9, -1e-9, TMAX, 1e-20, max_iter=5, check_ordering=False)
    assert r.stop_reason == "iterations" and len(r.probes) == 2 + 5


def test_ordering_check_stops_at_the_floor_and_records_it():
    r = bisect_boundary(meta_like(), 50e-12, -50e-12, TMAX, 1e-25, max_iter=200)
    assert r.stop_reason == "ordering"
    assert r.floor_s is not None and 1e-18 < r.floor_s < 1e-15
    assert r.ordering_violations


def test_a_probe_run_with_another_max_timestep_is_refused():
    calls = []

    def ev(x, tmax):
        calls.append(x)
        return 1e-12, x > 0, tmax if len(calls) < 4 else tmax * 2
    with pytest.raises(SearchError, match="max timestep"):
        bisect_boundary(ev, 1e-9, -1e-9, TMAX, 1e-15, 40)


def test_ordering_applies_only_above_the_undisturbed_level():
    # flat noisy region far from the boundary must not stop the search
    def ev(x, tmax):
        if x <= 0:
            return None, False, tmax
        noise = 1e-16 * (1 if int(x * 1e14) % 2 else -1)
        return 10e-12 + noise + (1e-12 / (x * 1e12) if x < 1e-12 else 0.0), True, tmax
    r = bisect_boundary(ev, 100e-12, -1e-12, TMAX, 0.1e-12, 40, ordering_above_s=10.1e-12)
    assert r.stop_reason == "resolution"

"""Method B's fit, the MTBF relation, the tau gate and the floor gate, on synthetic data (no ngspice)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from ensettle import config
from ensettle.checks.faults import double_length, switching_tmax, tau_in_ns
from ensettle.fit import (FitError, fit_log, intercept_from_t0, ln_mtbf, mtbf_s, select_log_regime,
                          t0_from_intercept, window_s)
from ensettle.kit import Subckt
from ensettle.procedures.meta_cell import check_floor
from ensettle.search import Probe, SearchResult

TAU = 4.98e-12
T_A = -115.0e-12


def synthetic(d, tau=TAU, t_a=T_A, noise_s=0.0, seed=1):
    rng = np.random.default_rng(seed)
    return t_a - tau * np.log(d) + noise_s * rng.standard_normal(len(d))


def test_fit_recovers_tau_and_t0_exactly_on_clean_data():
    d = 10 ** np.linspace(-15.5, -18.5, 13)
    fit = fit_log(d, synthetic(d))
    assert fit.tau_s == pytest.approx(TAU, rel=1e-9)
    assert fit.t_a_s == pytest.approx(T_A, rel=1e-9)
    assert fit.t0_s == pytest.approx(2 * math.exp(T_A / TAU), rel=1e-8)
    assert fit.max_abs_s < 1e-20
    assert fit.n_points == 13


def test_fit_recovers_tau_through_noise_and_reports_residuals():
    d = 10 ** np.linspace(-15.5, -18.5, 13)
    fit = fit_log(d, synthetic(d, noise_s=0.05e-12))
    assert abs(fit.tau_s - TAU) < 0.02e-12
    assert 0.01e-12 < fit.rms_s < 0.1e-12
    assert fit.max_abs_s >= fit.rms_s
    assert np.allclose(np.asarray(fit.c2q_s) - fit.c2q_at(np.asarray(fit.d_s)), fit.residual_s)


def test_fit_refuses_bad_input():
    with pytest.raises(FitError):
        fit_log([1e-16, 1e-17], [60e-12, 70e-12])
    with pytest.raises(FitError):
        fit_log([1e-16, -1e-17, 1e-18], [60e-12, 70e-12, 80e-12])
    with pytest.raises(FitError):
        fit_log([1e-16, 1e-17, 1e-18], [60e-12, float("nan"), 80e-12])


def test_mtbf_formula_and_window_convention():
    tau, t0, f_clk, f_data = 5e-12, 3e-10, 1e9, 1e8
    t_res = 300e-12
    assert mtbf_s(t_res, tau, t0, f_clk, f_data) == pytest.approx(math.exp(t_res / tau) / (t0 * f_clk * f_data))
    # MTBF = 1 / (window * f_clk * f_data)
    assert window_s(t_res, tau, t0) * f_clk * f_data * mtbf_s(t_res, tau, t0, f_clk, f_data) == pytest.approx(1.0)
    assert ln_mtbf(t_res, tau, t0, f_clk, f_data) == pytest.approx(math.log(mtbf_s(t_res, tau, t0, f_clk, f_data)))
    # doubling t_res by one tau multiplies MTBF by e
    assert mtbf_s(t_res + tau, tau, t0, f_clk, f_data) / mtbf_s(t_res, tau, t0, f_clk, f_data) == pytest.approx(math.e)
    with pytest.raises(ValueError):
        mtbf_s(t_res, -tau, t0, f_clk, f_data)


def test_window_counts_both_sides_of_the_fitted_capture_side():
    d = 10 ** np.linspace(-15.5, -18.5, 13)
    fit = fit_log(d, synthetic(d))
    t_res = 80e-12
    half = fit.d_at(t_res)  # capture-side offset whose clock-to-Q is t_res
    assert fit.c2q_at(half) == pytest.approx(t_res)
    assert window_s(t_res, fit.tau_s, fit.t0_s) == pytest.approx(2 * half, rel=1e-9)
    assert intercept_from_t0(t0_from_intercept(T_A, TAU), TAU) == pytest.approx(T_A)


def test_selection_keeps_the_log_linear_run_only():
    # a walk: pre-log region (slope rising toward tau), log-linear run, then a noisy tail
    d = 1e-14 * 10 ** (-np.arange(24) / 4)
    c = synthetic(d)
    c_ref = 32.5e-12
    pre = d > 1e-15
    c[pre] -= 5e-12 * np.log(d[pre] / 1e-15) ** 2 / 10  # bends away from the line far from dt_meta
    c = np.maximum.accumulate(c + 1e-15 * np.arange(len(c)))
    tail = 20  # the step into index 20 is 40 % too steep: numerical noise
    c[tail:] += 0.4 * TAU * math.log(10 ** 0.25)
    sel = select_log_regime(d, c, c_ref, config.META_FIT_EXCESS_TAU, config.META_FIT_SLOPE_TOL,
                            config.META_FIT_MIN_POINTS)
    assert sel.last == tail - 1 and sel.lower_stop == "slope"
    assert c[sel.first] >= c_ref + config.META_FIT_EXCESS_TAU * sel.tau0_s
    assert c[sel.first - 1] < c_ref + config.META_FIT_EXCESS_TAU * sel.tau0_s
    with pytest.raises(FitError):
        select_log_regime(d[:4], c[:4], c_ref, config.META_FIT_EXCESS_TAU, config.META_FIT_SLOPE_TOL,
                          config.META_FIT_MIN_POINTS)


# -- the tau gate: just past and just inside the limit, each side, relative and absolute ---------
EPS = 1e-6


@pytest.mark.parametrize("sign", [+1, -1])
def test_tau_gate_relative_limit(sign):
    ref = 5e-12  # 5 % of 5 ps = 0.25 ps > 0.2 ps: the relative limit governs
    assert config.TAU_TOL.limit(ref) == pytest.approx(0.05 * ref)
    assert not config.TAU_TOL.passes(ref * (1 + sign * 0.05 * (1 + EPS)), ref)
    assert config.TAU_TOL.passes(ref * (1 + sign * 0.05 * (1 - EPS)), ref)


@pytest.mark.parametrize("sign", [+1, -1])
def test_tau_gate_absolute_limit(sign):
    ref = 2e-12  # 5 % of 2 ps = 0.1 ps < 0.2 ps: the absolute limit governs
    assert config.TAU_TOL.limit(ref) == pytest.approx(0.2e-12)
    assert not config.TAU_TOL.passes(ref + sign * 0.2e-12 * (1 + EPS), ref)
    assert config.TAU_TOL.passes(ref + sign * 0.2e-12 * (1 - EPS), ref)


def test_tau_written_in_ns_fails_the_tau_gate():
    for tau in (4.98e-12, 13.1e-12):
        assert not config.TAU_TOL.passes(tau_in_ns(tau), tau)


# -- the floor gate -----------------------------------------------------------------------------------
def _search(stop_reason: str, floor_s: float | None) -> SearchResult:
    probes = [Probe(1e-12, 40e-12, True, config.TMAX_META_S), Probe(0.0, None, False, config.TMAX_META_S)]
    return SearchResult(boundary_s=5e-13, pass_x_s=1e-12, fail_x_s=0.0, probes=probes,
                        tmax_s=config.TMAX_META_S, stop_reason=stop_reason, floor_s=floor_s)


def test_floor_gate_limit_each_side():
    lim = config.META_FLOOR_MAX_S
    assert check_floor(_search("ordering", lim * (1 - EPS))).passed
    assert not check_floor(_search("ordering", lim * (1 + EPS))).passed
    assert check_floor(_search("ordering", 1e-21)).passed


@pytest.mark.parametrize("reason", ["resolution", "iterations"])
def test_floor_gate_requires_the_ordering_check_to_end_the_search(reason):
    assert not check_floor(_search(reason, None)).passed


# -- the fault helpers themselves -------------------------------------------------------------------
def test_double_length_changes_one_device_only():
    text = ".SUBCKT X A B VDD VSS\nNMM8 pd3 MS VSS VSS nmos_rvt l=20n nfin=1\nNMM11 pd2 MS VDD VDD pmos_rvt l=20n nfin=1\n.ENDS"
    sub = Subckt(cell="X", kind="cdl", ports=("A", "B", "VDD", "VSS"), text=text)
    out = double_length(sub, "NMM8").text.splitlines()
    assert out[1] == "NMM8 pd3 MS VSS VSS nmos_rvt l=4e-08 nfin=1"
    assert out[2] == text.splitlines()[2]
    pex = Subckt(cell="X", kind="pex", ports=(), text="NM7 a b c VSS nmos_rvt L=2e-08 nfin=1")
    assert double_length(pex, "NM7").text == "NM7 a b c VSS nmos_rvt L=4e-08 nfin=1"


def test_switching_tmax_lies_about_the_timestep_it_used():
    used = []

    def evaluate(x, tmax):
        used.append(tmax)
        return 1.0, True, tmax

    faulted = switching_tmax(evaluate, after_probes=2, tmax_after_s=1e-12)
    reported = [faulted(0.0, 0.25e-12)[2] for _ in range(4)]
    assert used == [0.25e-12, 0.25e-12, 1e-12, 1e-12]
    assert reported == [0.25e-12] * 4

"""`ensettle bench`'s figures from synthetic results: ratios per constraint value, and the agreement
gate (CONSTRAINT_TOL, 2 ps) just inside and just past its limit on each side."""
import json

import pytest

from ensettle import config
from ensettle.search_bench import Agreement, BenchResult, MethodFigures, format_bench

PS = 1e-12


def _agree(curve_ps: float, plain_ps: float) -> Agreement:
    return Agreement("pex", "DFFHQNx1_ASAP7_75t_R", "setup", True, 10 * PS, 40 * PS, "po10", curve_ps * PS,
                     plain_ps * PS)


def _result(agreement) -> BenchResult:
    curve = MethodFigures("curve", 392, 1960, 700.0, 120.0, [4.5] * 150 + [6.0] * 46)
    subset = MethodFigures("curve, at plain's points", 72, 340, 120.0, 20.6, [4.5] * 36)
    plain = MethodFigures("plain", 72, 1352, 440.0, 80.0, [19.0] * 72)
    return BenchResult(curve, subset, plain, agreement)


def test_ratios_are_per_constraint_value():
    r = _result([_agree(5.0, 5.05)]).ratios()
    assert r["median runs per value"] == pytest.approx(19.0 / 4.5)
    assert r["mean runs per value"] == pytest.approx((1352 / 72) / (1960 / 392))
    assert r["CPU per value"] == pytest.approx((440 / 72) / (700 / 392))
    assert r["wall per value"] == pytest.approx((80 / 72) / (120 / 392))


@pytest.mark.parametrize("plain_ps,passed", [(5.0 + 1.999, True), (5.0 + 2.001, False),
                                             (5.0 - 1.999, True), (5.0 - 2.001, False)])
def test_agreement_gate_on_each_side(plain_ps, passed):
    a = _agree(5.0, plain_ps)
    assert a.passed is passed
    assert config.CONSTRAINT_TOL.abs == 2 * PS


def test_report_and_json_say_what_was_measured():
    res = _result([_agree(5.0, 5.05), _agree(-3.0, 0.5)])
    text = format_bench(res, [{"kind": "pex", "arc class": "setup_hold", "ngspice runs": 1960, "CPU-seconds": 700}])
    assert "1 outside" in text and "3.500 ps" in text and "setup_hold" in text
    d = json.loads(json.dumps(res.as_dict()))
    assert d["plain"]["median runs/value"] == 19.0 and d["curve"]["values"] == 392
    assert [a["passed"] for a in d["agreement"]] == [True, False]

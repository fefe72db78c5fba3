"""Where the methods agree (checks/agreement.py), read from the session's pipeline: tau_A and tau_B
each against direct runs in decks of their own, and against each other, all held to TAU_TOL."""
from __future__ import annotations

import pandas as pd
import pytest

from ensettle import config
from ensettle.checks.agreement import PAIRS, agreement_id
from ensettle.shortfalls import read_shortfalls
from limits import MARGIN_MAX, MARGIN_RECOMPUTE_REL, check_listed_fraction, check_margins, check_rel_close

# Each method against its own held-out direct runs, and B against the clock-path reference
# `ensettle verify` uses: these are the brief's proof figures and must hold.
MUST_HOLD = ("a_vs_a_direct", "b_vs_b_heldout", "b_vs_direct")
# Across methods: a miss is a figure not met, listed in SHORTFALLS.md with today's value.
ACROSS = ("a_vs_b", "a_vs_direct")


@pytest.fixture(scope="module")
def agreement(pipeline_out) -> pd.DataFrame:
    out, _ = pipeline_out
    return pd.read_csv(out / "results" / "agreement.csv")


def test_every_cell_kind_and_edge_is_compared(pipeline_out, agreement):
    """Every flop of the session on each netlist kind it runs on (config.CI_SAMPLE), both D edges, except
    an edge Method B gave no tau for (a recorded failure, listed in SHORTFALLS.md and checked in
    test_characterize)."""
    import json

    from ensettle.cells import FLOPS

    out, _ = pipeline_out
    want = set()
    for k in config.NETLIST_KINDS:
        meta = json.loads((out / "results" / f"{k}.json").read_text())["meta"]
        for cell, m in meta.items():
            want |= {(cell, k, e) for e, v in m["edges"].items() if "failed" not in v["summary"]}
    assert {(c, k) for c, k, _ in want} == {(c, k) for k, cells in config.CI_SAMPLE.items() for c in cells
                                          if c in FLOPS}
    got = set(zip(agreement["cell"], agreement["kind"], agreement["d_edge"]))
    assert got == want
    assert {p[0] for p in PAIRS} == set(MUST_HOLD) | set(ACROSS)


@pytest.mark.parametrize("pair", MUST_HOLD)
def test_each_method_agrees_with_direct_runs_at_held_out_points(agreement, pair):
    """tau_A against `.ic` runs at held-out dV (verify_pair.sp), tau_B against clock-path runs at
    held-out dt (verify_meta.sp) and at the fixed offsets `ensettle verify` uses: within TAU_TOL."""
    labels = [f"{r['cell']} {r['kind']} D {r['d_edge']}: {r[f'{pair}_pct']:+.2f} %" for _, r in agreement.iterrows()]
    check_margins(agreement[f"{pair}_margin"].tolist(), labels, where=pair)


@pytest.mark.parametrize("pair", ACROSS)
def test_method_a_against_method_b_is_met_or_listed(agreement, pair):
    """A miss across methods must be in SHORTFALLS.md with the value measured now (within 1 point of
    a percent); a listed figure that is met now fails too (its row must go)."""
    listed = read_shortfalls()
    for _, r in agreement.iterrows():
        sid = agreement_id(r["cell"], r["kind"], r["d_edge"], pair)
        if r[f"{pair}_margin"] <= MARGIN_MAX:
            assert sid not in listed, f"{sid} is met ({r[f'{pair}_pct']:+.2f} %): remove its SHORTFALLS row"
        else:
            assert sid in listed, f"{sid}: {r[f'{pair}_pct']:+.2f} % (margin {r[f'{pair}_margin']:.2f}) is not listed"
            check_listed_fraction(listed[sid].measured_value(), r[f"{pair}_pct"], where=sid)


@pytest.mark.parametrize("method,reference", [("tau_a", "tau_a_direct"), ("tau_b", "tau_b_heldout"),
                                              ("tau_b", "tau_direct")])
def test_the_tau_gate_fails_just_past_its_limit_on_each_side(agreement, method, reference):
    """The gate these figures pass through, at today's direct values: a tau 1 % of the limit past it,
    above or below, fails; 1 % inside passes."""
    for _, r in agreement.iterrows():
        ref = r[f"{reference}_ps"] * 1e-12
        lim = config.TAU_TOL.limit(ref)
        for sign in (1, -1):
            assert not config.TAU_TOL.passes(ref + sign * 1.01 * lim, ref)
            assert config.TAU_TOL.passes(ref + sign * 0.99 * lim, ref)
        tau = r[f"{method}_ps"] * 1e-12
        check_rel_close(config.TAU_TOL.margin(tau, ref), r[f"{method[4:]}_vs_{reference[4:]}_margin"],
                        MARGIN_RECOMPUTE_REL, "margin", where=f"{r['cell']} {r['kind']} D {r['d_edge']}")

"""The figures in code against the brief's own words (../shared/brief/brief.md)."""
from pathlib import Path

import pytest

from ensettle import config
from ensettle.kit import find_kit

BRIEF = Path(__file__).resolve().parents[3] / "shared" / "brief" / "brief.md"


def test_tolerances_are_the_briefs():
    assert (config.DELAY_TOL.rel, config.DELAY_TOL.abs) == (0.05, 2e-12)
    assert (config.CONSTRAINT_TOL.rel, config.CONSTRAINT_TOL.abs) == (0.0, 2e-12)
    assert (config.TAU_TOL.rel, config.TAU_TOL.abs) == (0.05, 0.2e-12)
    assert config.PATH_TOL.rel == 0.10
    assert config.SHIPPED_MEDIAN_REL == {"pex": 0.10, "cdl": 0.25}
    assert config.PUSHOUT_SETTINGS == {"po10": 0.10, "po5": 0.05}
    assert config.SEARCH_RESOLUTION_S <= 0.1e-12


def test_brief_text_still_says_these_figures():
    """If the brief's copy is beside the repo (CI puts it at ../shared), its numbers are ours."""
    if not BRIEF.is_file():
        pytest.fail(f"the brief is not at {BRIEF}: CI lays shared/ beside the repo")
    text = BRIEF.read_text()
    for phrase in ("within 5% or 0.2 ps", "within 2 ps absolute", "median error at most 25% (plain netlists)",
                   "median error at most 10% (extracted netlists) or 25% (plain)",
                   "at most 5% or 2 ps, whichever is larger", "10% over whole timed paths",
                   "Run 5% and 10% as two named settings", "7nm_TT.pm", "TT, 25 C"):
        assert phrase in text, phrase


def test_corner_model_pair():
    assert config.TT.name == "TT"
    assert config.TT.model_file == "7nm_TT.pm"
    assert (config.TT.temp_c, config.TT.vdd_v) == (25.0, 0.7)
    assert find_kit().model(config.TT).name == "7nm_TT.pm"
    assert "SEQ_RVT_TT" in config.TT.liberty_seq and "INVBUF_RVT_TT" in config.TT.liberty_inv


def test_grids_are_kit_index_values():
    kit_slews_ps = (5, 10, 20, 40, 80, 160, 320)
    kit_loads_ff = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
    assert tuple(round(s * 1e12, 6) for s in config.DELAY_SLEW_GRID_S) == kit_slews_ps
    assert tuple(round(c * 1e15, 6) for c in config.DELAY_LOAD_GRID_F) == kit_loads_ff
    assert tuple(round(s * 1e12, 6) for s in config.CONSTRAINT_SLEW_GRID_S) == kit_slews_ps  # the kit's 7x7


def _sdc(kind: str) -> list[list[str]]:
    path = Path(__file__).resolve().parents[1] / "cases" / f"sync2_{kind}.sdc"
    return [ln.split() for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_synchronizer_sdc_matches_the_stated_values(kind):
    """SDC values are in the Liberty's units (ps, fF) and equal what config and the README state."""
    lines = _sdc(kind)
    by_cmd = {}
    for tokens in lines:
        by_cmd.setdefault(tokens[0], []).append(tokens)
    assert set(by_cmd) == {"create_clock", "set_clock_transition", "set_input_transition", "set_false_path",
                           "set_load"}
    clock = by_cmd["create_clock"][0]
    assert float(clock[clock.index("-period") + 1]) * 1e-12 == pytest.approx(config.SYNC_PERIOD_S[kind])
    assert float(by_cmd["set_clock_transition"][0][1]) * 1e-12 == pytest.approx(config.META_CLK_SLEW_S)
    assert float(by_cmd["set_input_transition"][0][1]) * 1e-12 == pytest.approx(config.META_D_SLEW_S)
    assert by_cmd["set_false_path"][0][1:] == ["-from", "[get_ports", "d_async]"]
    loads = {" ".join(t[2:]): float(t[1]) * 1e-15 for t in by_cmd["set_load"]}
    assert loads["[get_ports q]"] == pytest.approx(config.META_LOAD_F)
    assert loads["[get_nets *]"] == pytest.approx(config.SYNC_WIRE_LOAD_F)
    readme = (Path(__file__).resolve().parents[2] / "README.md").read_text()
    row = next(ln for ln in readme.splitlines() if ln.startswith("| `create_clock -period`"))
    assert row.split("|")[2:4] == [f" {config.SYNC_PERIOD_S['pex'] * 1e12:g} ", f" {config.SYNC_PERIOD_S['cdl'] * 1e12:g} "]


def test_method_a_and_c_settings_are_the_issues():
    """The settings asked of Methods A and C: Method C at CLK slews 5..320 ps (D slew 20 ps, QN load 1.44 fF), CI at three or more of
    them; Method A with CLK held at its post-edge level (VDD) and the same timestep and load as
    Method B, sweeping |dV| = 10**-k from k = 2."""
    from ensettle.cells import DFFHQNx1

    assert tuple(round(s * 1e12, 6) for s in config.METHOD_C_CLK_SLEWS_S) == (5, 10, 20, 40, 80, 160, 320)
    assert len(config.METHOD_C_TEST_SLEWS_S) >= 3 and set(config.METHOD_C_TEST_SLEWS_S) <= set(config.METHOD_C_CLK_SLEWS_S)
    assert config.META_CLK_SLEW_S in config.METHOD_C_TEST_SLEWS_S  # Method B's own slew: shared runs
    assert (config.META_D_SLEW_S, config.META_LOAD_F) == (20e-12, 1.44e-15)
    assert dict(DFFHQNx1.hold_levels)["CLK"] == 1.0
    assert config.META_A_K_START == 2.0 and config.TMAX_META_S == 0.25e-12

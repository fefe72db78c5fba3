"""Session fixtures: the pipeline runs ngspice afresh once per session on CI's sample of (netlist kind,
cell) pairs, config.CI_SAMPLE (pex: DFFHQNx1 and INVx1; cdl: DFFLQNx1 and INVx1; README "CI sample"),
both pushout settings, Methods A, B and C (C on DFFHQNx1, pex, at config.METHOD_C_TEST_SLEWS_S), and every
test reads what it wrote. Each netlist kind's libraries hold that kind's own cells. Committed samples are
never used.

ENSETTLE_TEST_OUT names the output folder (default: out/test-session in the repo, gitignored); run
folders are cached there by deck hash, so a second local session reuses runs; CI starts empty.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from ensettle import config

# pytest.approx keeps an absolute tolerance of 1e-12 beside any `rel` given alone: on SI values (seconds,
# farads) that is 1 ps or 1 pF, wider than every figure this project checks, so `approx(tau, rel=1e-3)` would
# pass a tau 20 % off. Every approx here is relative unless the test names its own `abs`.
type(pytest.approx(1.0)).DEFAULT_ABSOLUTE_TOLERANCE = 0.0
if 1.5e-12 == pytest.approx(1e-12, rel=1e-3):
    raise RuntimeError("tests/conftest.py: pytest.approx still holds an absolute tolerance of its own")

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def session_out() -> Path:
    return Path(os.environ.get("ENSETTLE_TEST_OUT", ROOT / "out" / "test-session"))


@pytest.fixture(scope="session")
def pipeline_out():
    """(output folder, pipeline.MainJob): the gated libraries it wrote, the candidates they were cut
    from, what the gate left out and every check that could not run; each netlist kind characterized
    its own cells of config.CI_SAMPLE."""
    from ensettle.pipeline import run_characterize

    out = session_out()
    job = run_characterize(cells=(), out_dir=out, cells_by_kind=config.CI_SAMPLE,
                           slews_s=config.METHOD_C_TEST_SLEWS_S)
    return out, job


def _by_kind_po(items: dict) -> dict:
    out = {tuple(key.split("_", 1)): v for key, v in items.items()}
    assert set(out) == {(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS}
    return out


@pytest.fixture(scope="session")
def characterized_libs(pipeline_out) -> dict[tuple[str, str], Path]:
    """{(netlist kind, pushout name): Liberty path} of the four libraries this session WROTE: only
    what passed its gates (the product), each of its kind's own cells (config.CI_SAMPLE)."""
    return _by_kind_po(pipeline_out[1].written)


@pytest.fixture(scope="session")
def candidate_libs(pipeline_out, tmp_path_factory) -> dict[tuple[str, str], Path]:
    """{(netlist kind, pushout name): Liberty path} of the session's CANDIDATE libraries: every entry
    measured, before the gate. They exist only for tests (planted faults need every entry type of
    every cell, including those the gate leaves out) and are written into pytest's temporary folder,
    never into the output folder."""
    from ensettle.liberty.write import write_library

    folder = tmp_path_factory.mktemp("candidates")
    return _by_kind_po({key: write_library(lib, folder / f"{lib.name}.candidate.lib")
                        for key, lib in pipeline_out[1].candidates.items()})


@pytest.fixture(scope="session")
def kit():
    from ensettle.kit import find_kit

    return find_kit()


@pytest.fixture(scope="session")
def header(kit):
    """The shipped SEQ RVT TT header: what every written Liberty carries over."""
    from ensettle.kit import read_liberty_header

    return read_liberty_header(kit.shipped_liberty(config.TT.liberty_seq))


@pytest.fixture(scope="session")
def runs_root() -> Path:
    return session_out() / "runs"

"""Session fixtures: the pipeline runs ngspice afresh once per session (both netlist kinds, both
pushout settings, Methods A, B and C, C at config.METHOD_C_TEST_SLEWS_S) and every test reads what it
wrote. Committed samples are never used.

ENSETTLE_TEST_OUT names the output folder (default: out/test-session in the repo, gitignored); run
folders are cached there by deck hash, so a second local session reuses runs; CI starts empty.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from ensettle import config

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"


def session_out() -> Path:
    return Path(os.environ.get("ENSETTLE_TEST_OUT", ROOT / "out" / "test-session"))


@pytest.fixture(scope="session")
def pipeline_out() -> tuple[Path, dict[str, Path]]:
    from ensettle.pipeline import run_characterize

    out = session_out()
    written = run_characterize(cells=config.CI_SAMPLE_CELLS, out_dir=out, kinds=config.NETLIST_KINDS,
                               slews_s=config.METHOD_C_TEST_SLEWS_S)
    return out, written


@pytest.fixture(scope="session")
def characterized_libs(pipeline_out) -> dict[tuple[str, str], Path]:
    """{(netlist kind, pushout name): Liberty path} for the four libraries of this session."""
    _, written = pipeline_out
    libs = {}
    for key, path in written.items():
        kind, po = key.split("_", 1)
        libs[(kind, po)] = path
    assert set(libs) == {(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS}
    return libs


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

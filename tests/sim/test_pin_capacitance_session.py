"""The characterizer's rise/fall pin capacitance, as the session's pipeline wrote it: every input pin
in the results JSON with every held state of the other inputs, and the report section.

The held-state check is physical, not a copied figure: a flop's D sees the master latch through its
input transmission gate only while the master is transparent (CLK low for a rising-edge flop, high for
a falling-edge one); measured, that state gives about 25 % more charge than the other, far beyond any
numerical noise, so it must be the state that wins on both edges.
"""
from __future__ import annotations

import json

import pytest

from ensettle import config
from ensettle.cells import FLOPS, describe
from limits import check_transparent_state_wins


@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_results_json_holds_every_pin_and_held_state(pipeline_out, kind):
    """Every input pin of every cell the kind runs (config.CI_SAMPLE), and no other cell's."""
    out, _ = pipeline_out
    caps = json.loads((out / "results" / f"{kind}.json").read_text())["caps"]
    by_pin = {(c["cell"], c["pin"]): c for c in caps}
    assert {c for c, _ in by_pin} == set(config.CI_SAMPLE[kind])
    for cell in config.CI_SAMPLE[kind]:
        desc = describe(cell)
        for pin in desc.inputs:
            c = by_pin[(cell, pin)]
            assert len(c["states"]) == 2 ** (len(desc.inputs) - 1) == c["runs"]
            assert c["rise_f"] == max(s["rise_f"] for s in c["states"])
            assert c["fall_f"] == max(s["fall_f"] for s in c["states"])
            assert c["rise_held"] in {s["held"] for s in c["states"]}
            if cell in FLOPS and pin == desc.data:
                transparent = f"{desc.clock}={'VSS' if desc.clock_rising else 'VDD'}"
                assert c["rise_held"] == c["fall_held"] == transparent, c
                other = next(s for s in c["states"] if s["held"] != transparent)
                check_transparent_state_wins(c["rise_f"], c["fall_f"], other["rise_f"], other["fall_f"],
                                             where=f"{kind} {cell} {pin}")


def test_the_report_has_the_pin_capacitance_section(pipeline_out):
    out, _ = pipeline_out
    text = (out / "report.md").read_text()
    assert "## Input pin capacitance" in text
    for kind, cells in config.CI_SAMPLE.items():
        for cell in cells:
            for pin in describe(cell).inputs:
                assert f"| {kind} | {cell} | {pin} |" in text

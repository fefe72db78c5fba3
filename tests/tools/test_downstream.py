"""Downstream check (README "Downstream check") on the Liberty files this
session's pipeline wrote. A written library holds only what passed its checks (the gate); what it
leaves out it names itself: whole cells in ensettle_cells_left_out, a flop's setup timing group or its
tau in the cell's ensettle_left_out, a recorded Method B failure as a cell without tau whose
ensettle_meta_b_note says "no tau written". Each left-out unit stands in SHORTFALLS.md
(`out-<kind>_<po>-<cell stem>-<unit>`, gate.shortfall_id; `method-b-<stem>-<kind>-<edge>`).

Two designs, tests/cases/sync2.v (posedge, DFFHQNx1) and tests/cases/sync2n.v (negedge, DFFLQNx1),
each on each of the four libraries. Each library holds its netlist kind's own cells of CI's sample
(config.CI_SAMPLE: DFFHQNx1 and INVx1 on pex, DFFLQNx1 and INVx1 on cdl). Nothing is skipped: each
(design, library) has one outcome, read from the library itself and the sample (`outcome`), and each
test asserts what that outcome must give:

* NOT_RUN, CI does not characterize the design's flop on the library's netlist kind (sync2 on cdl,
  sync2n on pex): the flop is neither written nor named in the library, and Yosys refuses the mapping.
  With no flop in the library (cdl) dfflibmap has nothing to map onto; with the other edge's flop
  (sync2n on pex) Yosys maps the design onto DFFHQNx1 behind a clock inverter (three INVx1), which is
  equivalent (the flop count per edge counts a flop behind a clock inverter for the other edge and
  agrees with the RTL), and what refuses it is the asserted count of the design's own flop: both
  asserted. No downstream figure is measured; a SHORTFALLS row about that flop and kind names the main
  job alone (README "CI sample").
* FLOP_OUT, the design's flop is left out of the library (the plain-netlist libraries this session:
  every flop's clock-to-Q misses the kit's shipped tables, the plain netlist has no wiring parasitics):
  Yosys refuses the mapping (no flop left: dfflibmap has nothing to map onto; another flop left: it
  maps onto that one and the asserted count of the design's flop fails), and SHORTFALLS.md holds the
  flop's `out-...-cell` row and `downstream-<top>-<kind>` (the whole-path check cannot run on that
  kind). Neither row may stand once the flop is back in the library.
* SETUP_OUT, the flop's setup timing group is left out: STA has no setup check on the path, so no
  slack and no t_res; sync_mtbf.tcl names the missing arc (StaNoSetupError) and SHORTFALLS.md holds
  its `out-...-setup_rising` / `-setup_falling` row.
* NO_TAU, the flop carries no tau (Method B recorded a failure, or the gate left the tau out): the
  path step is whole (report_dcalc, slack, t_res, write_path_spice) and ngspice checks its arrival;
  the MTBF step ends with StaNoTauError whose note is the library's ensettle_meta_b_note, and
  SHORTFALLS.md holds the `method-b-...` or `out-...-ensettle_tau_b` row. No window check can run
  (no tau): asserted so.
* MTBF: the path, its arrival checked by ngspice, the MTBF from the flop's own tau and T0, and the
  metastability window at STA's t_res measured by direct runs.

Where the flop maps, each mapping asserts its flop twice, the two QN inverters as INVx1, the other
edge's flop absent, nothing unmapped, and is proven equivalent to its RTL (the proof counts flops per
clock edge first: its unrolled steps cannot see the edge). OpenSTA prints report_dcalc for the first
flop and the flop-to-flop slack and turns it into t_res and MTBF (sync_mtbf.tcl), with the launching
flop's own ensettle_tau_b/ensettle_t0_b; on sync2n the launching and capturing edges are CLK falls.
write_path_spice exports the path, the project makes it runnable and ngspice confirms STA's arrival
within config.PATH_TOL, for both pushout settings (the same deck: the second is the first's cached
run); the MTBF window at STA's t_res is measured by direct runs (checks/verify_meta.check_window) and
gated with config.TAU_TOL. The SDC of each design and kind (tests/cases/<top>_<kind>.sdc) puts t_res
inside the offsets Method B fitted for its flop.

ngspice work: one path run per design and netlist kind that maps (CI: sync2 on pex), and the window
checks (their dt_meta bisection is shared by both pushout settings of a kind through the run cache;
Method B's own runs come from the pipeline's cache).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import flop as catalog_flop
from ensettle.gate import CELL, TAU_B, shortfall_id
from ensettle.kit import find_kit
from ensettle.liberty.model import Cell, Library
from ensettle.liberty.read import read_library
from ensettle.shortfalls import read_shortfalls
from ensettle.sim.pool import pmap, workers
from ensettle.sta.mtbf import (SYNC_F_DATA_HZ, PathSpiceFiles, StaMtbf, StaMtbfError, StaNoSetupError,
                               StaNoTauError, StaPath, sta_mtbf)
from ensettle.sta.path_spice import (PathSpiceError, check_path, check_port_order, exported_files,
                                     lib_subckt_text, path_gate, write_lib_subckts)
from ensettle.yosys import MapResult, YosysError, map_design, netlist_cells, prove_equivalent
from limits import (CLK_ARRIVAL_ABS_S, FORMULA_REL, LN_MTBF_ABS, READ_BACK_REL, STA_PRINT_REL, check_close,
                    check_increasing, check_rel_close, check_told_apart)

CASES = Path(__file__).resolve().parents[1] / "cases"
DFFH = "DFFHQNx1_ASAP7_75t_R"
DFFL = "DFFLQNx1_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"

# the outcomes a (design, library) can have, read from the library and CI's sample (module docstring)
NOT_RUN, FLOP_OUT, SETUP_OUT, NO_TAU, MTBF = ("flop not characterized on the kind in CI", "flop left out",
                                             "setup arc left out", "no tau", "mtbf")
NO_FLOP = (NOT_RUN, FLOP_OUT)  # no netlist: Yosys refuses the mapping, nothing downstream runs
MAIN_JOB_RUN, CI_RUN = "bash run.sh characterize", "bash run.sh test"


@dataclass(frozen=True)
class Design:
    top: str
    flop: str  # the cell both flops map onto
    other: str  # the other edge's flop, never used by this design (where a Liberty holds both)
    edge: str  # the CLK edge both flops sample on

    @property
    def rtl(self) -> Path:
        return CASES / f"{self.top}.v"

    def sdc(self, kind: str) -> Path:
        return CASES / f"{self.top}_{kind}.sdc"

    @property
    def expect(self) -> dict[str, int]:
        return {self.flop: 2, INV: 2, self.other: 0}

    @property
    def setup_unit(self) -> str:
        """The gate's unit (and sync_mtbf.tcl's name) of the flop's setup timing group."""
        f = catalog_flop(self.flop)
        return f"{f.clock}->{f.data} {f.setup_timing_type}"

    @property
    def stem(self) -> str:
        return self.flop.split("_")[0]


DESIGNS = {"sync2": Design("sync2", DFFH, DFFL, "rise"), "sync2n": Design("sync2n", DFFL, DFFH, "fall")}
KEYS = [(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS]
IDS = [f"{k}-{p}" for k, p in KEYS]
RUNS = [(top, k, p) for top in DESIGNS for k, p in KEYS]  # design x library
RUN_IDS = [f"{top}-{k}-{p}" for top, k, p in RUNS]


def cells_of(lib_path: Path) -> dict[str, Cell]:
    """The cells of a written Liberty file by name, as liberty-parser reads them."""
    return {c.name: c for c in read_library(lib_path).cells}


@pytest.fixture(scope="module")
def libs(characterized_libs) -> dict[tuple[str, str], Library]:
    return {key: read_library(path) for key, path in characterized_libs.items()}


@pytest.fixture(scope="module")
def shortfalls():
    return read_shortfalls()


def outcome(lib: Library, d: Design) -> str:
    """What the library declares for the design's flop (module docstring). A flop CI characterizes on
    the library's kind (config.CI_SAMPLE) that is neither written nor named as left out is an error,
    not an outcome; one it does not characterize there must be neither."""
    cells = {c.name: c for c in lib.cells}
    if d.flop not in config.CI_SAMPLE[lib.netlist_kind]:
        assert d.flop not in cells and d.flop not in lib.cells_left_out, (lib.name, d.flop)
        return NOT_RUN
    if d.flop in lib.cells_left_out:
        assert d.flop not in cells, f"{lib.name}: {d.flop} both written and left out"
        return FLOP_OUT
    assert d.flop in cells, f"{lib.name}: {d.flop} neither written nor named in ensettle_cells_left_out"
    cell = cells[d.flop]
    if d.setup_unit in cell.left_out:
        return SETUP_OUT
    if cell.tau_s is None:
        return NO_TAU
    return MTBF


def assert_listed(run, libs, shortfalls) -> str:
    """The run's outcome, with its SHORTFALLS.md rows asserted; returns the outcome."""
    top, kind, po = run
    d, lib = DESIGNS[top], libs[(kind, po)]
    o = outcome(lib, d)
    key = f"{kind}_{po}"
    if o == NOT_RUN:
        rows = [r for r in shortfalls if r.startswith(f"out-{key}-{d.stem}-")
                or r.startswith(f"method-b-{d.stem}-{kind}-") or r == f"downstream-{top}-{kind}"]
        for row in rows:
            run = shortfalls[row].run
            assert MAIN_JOB_RUN in run and CI_RUN not in run, f"{row}: CI does not run {d.flop} on {kind}: {run}"
    elif o == FLOP_OUT:
        assert lib.cells_left_out[d.flop].strip(), lib.cells_left_out
        for row in (shortfall_id(key, d.flop, CELL), f"downstream-{top}-{kind}"):
            assert row in shortfalls, f"{d.flop} is left out of {lib.name}: SHORTFALLS.md needs row {row}"
    elif o == SETUP_OUT:
        row = shortfall_id(key, d.flop, d.setup_unit)
        assert row in shortfalls, f"{d.setup_unit} of {d.flop} is left out of {lib.name}: SHORTFALLS.md needs {row}"
    elif o == NO_TAU:
        cell = {c.name: c for c in lib.cells}[d.flop]
        assert cell.t0_s is None and cell.meta_note and "no tau written" in cell.meta_note, cell.meta_note
        if TAU_B in cell.left_out:  # the gate left the tau out
            row = shortfall_id(key, d.flop, TAU_B)
            assert row in shortfalls, f"{d.flop}'s tau is left out of {lib.name}: SHORTFALLS.md needs {row}"
        else:  # Method B recorded a failure
            prefix = f"method-b-{d.stem}-{kind}-"
            assert any(k.startswith(prefix) for k in shortfalls), (prefix, cell.meta_note)
    return o


# -- the libraries and their rows -------------------------------------------------------------------
@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_session_library_holds_or_names_each_cell(libs, key):
    """Every cell the session characterizes on the library's netlist kind (config.CI_SAMPLE) is written
    or named, with its reason, in ensettle_cells_left_out (never both, never neither), and no other
    cell is either; the inverter every mapping needs is written; each written flop is clocked on its
    catalog edge."""
    lib = libs[key]
    sample = config.CI_SAMPLE[key[0]]
    cells = {c.name: c for c in lib.cells}
    assert set(lib.cells_left_out) <= set(sample), lib.cells_left_out
    for name in sample:
        assert (name in cells) != (name in lib.cells_left_out), (name, list(cells), lib.cells_left_out)
    assert list(cells) == [c for c in sample if c in cells]
    assert INV in cells and cells[INV].ff is None, f"{lib.name} holds no {INV}: no design can map"
    for name in (DFFH, DFFL):
        if name in cells:
            assert cells[name].ff.clocked_on == catalog_flop(name).clocked_on


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_shortfall_rows_follow_the_library(libs, shortfalls, run):
    """The rows this test file relies on stand exactly while the library declares what they name: a
    flop back in the library, a setup arc or tau written again, must take its row with it."""
    top, kind, po = run
    d, lib = DESIGNS[top], libs[(kind, po)]
    if assert_listed(run, libs, shortfalls) == NOT_RUN:  # the main job's rows, if any: asserted there
        return
    key = f"{kind}_{po}"
    cells = {c.name: c for c in lib.cells}
    cell = cells.get(d.flop)
    assert (shortfall_id(key, d.flop, CELL) in shortfalls) == (d.flop in lib.cells_left_out)
    out_on_kind = any(d.flop in libs[(kind, p)].cells_left_out for p in config.PUSHOUT_SETTINGS)
    assert (f"downstream-{top}-{kind}" in shortfalls) == out_on_kind, (top, kind, out_on_kind)
    declared = cell.left_out if cell is not None else {}
    for unit in (d.setup_unit, TAU_B):
        assert (shortfall_id(key, d.flop, unit) in shortfalls) == (unit in declared), (unit, declared)
    method_b = [k for k in shortfalls if k.startswith(f"method-b-{d.stem}-{kind}-")]
    if cell is not None:
        recorded = cell.tau_s is None and TAU_B not in cell.left_out
        assert bool(method_b) == recorded, (method_b, cell.tau_s, cell.meta_note)


# -- Yosys ----------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def mapped(characterized_libs, tmp_path_factory) -> dict[tuple[str, str, str], MapResult | YosysError]:
    """Each design on each library: the MapResult, or the YosysError that refused it (asserted
    against the library's declaration in the tests)."""
    out = tmp_path_factory.mktemp("mapped")
    results = {}
    for top, kind, po in RUNS:
        d = DESIGNS[top]
        try:
            results[(top, kind, po)] = map_design(d.rtl, characterized_libs[(kind, po)], top,
                                                  out / f"{top}_{kind}_{po}.v", d.expect)
        except YosysError as err:
            results[(top, kind, po)] = err
    return results


def refusal(lib: Library, d: Design) -> str:
    """What map_design says when the design's flop is not in the library."""
    if not any(c.ff is not None for c in lib.cells):
        return "cannot be legalized: D flip-flops are not supported"  # dfflibmap has no flop at all
    return f"selection contains 0 elements instead of the asserted 2: t:{d.flop}"  # another flop stood in


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_yosys_maps_each_synchronizer_onto_its_edges_flop(mapped, libs, shortfalls, characterized_libs, tmp_path,
                                                          run):
    top, kind, po = run
    d = DESIGNS[top]
    res = mapped[run]
    if assert_listed(run, libs, shortfalls) in NO_FLOP:
        assert isinstance(res, YosysError), f"{libs[(kind, po)].name} holds no {d.flop}, yet it mapped"
        assert any(refusal(libs[(kind, po)], d) in p for p in res.problems), res.problems
        if d.other in {c.name for c in libs[(kind, po)].cells}:
            # what the refusal stopped: the design on the other edge's flop behind a clock inverter, an
            # equivalent netlist whose flops the per-edge count reads as the design's edge
            sub = map_design(d.rtl, characterized_libs[(kind, po)], top, tmp_path / f"{top}_other.v",
                             {d.other: 2, INV: 3, d.flop: 0})
            counted = "P 2 N 0" if d.edge == "rise" else "P 0 N 2"
            assert sub.equivalence_proven and f"ensettle_map: flops by clock edge {counted}" in sub.output
        return
    assert isinstance(res, MapResult), res
    assert res.equivalence_proven
    assert "ensettle_map: equivalence proven" in res.output
    # two flops of the design's edge; the QN -> Q inverters that dfflibmap asked for; no other flop
    assert res.cells == {d.flop: 2, INV: 2} and d.other not in res.cells
    assert netlist_cells(res.netlist) == res.cells and set(res.cells) <= {c.name for c in libs[(kind, po)].cells}
    counted = "P 2 N 0" if d.edge == "rise" else "P 0 N 2"
    assert f"ensettle_map: flops by clock edge {counted}" in res.output
    assert not re.search(r"\\\$|\$_", res.netlist.read_text())  # no internal cell left


def first_mapped(mapped, libs, shortfalls, d: Design) -> tuple[str, str] | None:
    """The first library (KEYS order) the design mapped on. None only where every library declares why
    its flop is not there (asserted with their rows: assert_listed): CI does not characterize it on that
    kind, or the gate left it out (sync2n: DFFLQNx1 runs on cdl alone, where it is left out)."""
    keys = [k for k in KEYS if isinstance(mapped[(d.top, *k)], MapResult)]
    if not keys:
        outcomes = {k: assert_listed((d.top, *k), libs, shortfalls) for k in KEYS}
        print(f"{d.top}: no session library holds {d.flop}: {outcomes}")
        assert set(outcomes.values()) <= set(NO_FLOP), outcomes
        return None
    return keys[0]


@pytest.mark.parametrize("top", DESIGNS)
def test_equivalence_proof_rejects_a_wrong_netlist(mapped, libs, shortfalls, characterized_libs, tmp_path, top):
    """One cycle too early (q after the first flop) and the other edge's flop, each refused. The other
    edge's flop is refused by the flop count per edge where the library holds it, and for want of its
    model where it does not (CI's libraries hold one flop per kind: config.CI_SAMPLE); the flop count's
    refusal runs on a library holding both in tests/tools/test_sync_negedge_synthetic.py. A design no
    session library maps (first_mapped says why) has no netlist here: sync2n's proof runs there too."""
    d = DESIGNS[top]
    key = first_mapped(mapped, libs, shortfalls, d)
    if key is None:
        return
    lib, good = characterized_libs[key], mapped[(top, *key)].netlist
    text = good.read_text()
    one_stage = tmp_path / "one_stage.v"
    one_stage.write_text(text.replace("assign q = s2;", "assign q = s1;"))
    other_edge = tmp_path / "other_edge.v"
    other_edge.write_text(text.replace(d.flop, d.other))
    assert one_stage.read_text() != text and other_edge.read_text() != text
    prove_equivalent(d.rtl, lib, top, good)  # the written netlist proves
    with pytest.raises(YosysError) as err:
        prove_equivalent(d.rtl, lib, top, one_stage)
    assert any("unproven $equiv" in p for p in err.value.problems)
    with pytest.raises(YosysError) as err:
        prove_equivalent(d.rtl, lib, top, other_edge)
    if d.other in {c.name for c in libs[key].cells}:
        assert any("flops by clock edge (P rising, N falling)" in p for p in err.value.problems), err.value.problems
    else:  # Yosys has no functional model of a cell the Liberty does not hold
        assert any(f"({d.other})" in p for p in err.value.problems), err.value.problems


@pytest.mark.parametrize("top", DESIGNS)
def test_flop_count_assertion_fails_on_a_wrong_count(mapped, libs, shortfalls, characterized_libs, tmp_path, top):
    """A count of 3, and of 0, of the design's own flop is refused. A design no session library maps
    (first_mapped says why) is refused already (test_yosys_...); sync2n's zero count runs on the
    synthetic library (tests/tools/test_sync_negedge_synthetic.py)."""
    d = DESIGNS[top]
    key = first_mapped(mapped, libs, shortfalls, d)
    if key is None:
        return
    lib = characterized_libs[key]
    with pytest.raises(YosysError) as err:
        map_design(d.rtl, lib, top, tmp_path / "three.v", {d.flop: 3})
    assert any("instead of the asserted 3" in p for p in err.value.problems)
    with pytest.raises(YosysError) as err:  # the design's own flop asserted absent
        map_design(d.rtl, lib, top, tmp_path / "none.v", {d.flop: 0})
    assert any(f"2 elements instead of the asserted 0: t:{d.flop}" in p for p in err.value.problems)


# -- OpenSTA --------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def sta_results(characterized_libs, mapped, tmp_path_factory) -> dict[tuple[str, str, str], StaMtbf | StaMtbfError]:
    """Each mapped design on its library, with write_path_spice: the StaMtbf, or the error the run
    ended with (StaNoTauError carries the whole path). A refused mapping has no STA run."""
    out = tmp_path_factory.mktemp("sta")
    kit = find_kit()
    results = {}
    for top, kind, po in RUNS:
        if not isinstance(mapped[(top, kind, po)], MapResult):
            continue
        lib = characterized_libs[(kind, po)]
        subckts = write_lib_subckts(kit, kind, list(cells_of(lib)), out / f"cells_{kind}_{po}.sp")
        spice = PathSpiceFiles(out / f"{top}_{kind}_{po}" / "path.sp", subckts, kit.model(config.TT))
        try:
            results[(top, kind, po)] = sta_mtbf(lib, mapped[(top, kind, po)].netlist, DESIGNS[top].sdc(kind),
                                                SYNC_F_DATA_HZ, top, spice)
        except StaMtbfError as err:  # asserted against the library's declaration in each test
            results[(top, kind, po)] = err
    return results


def path_of(sta_results, libs, shortfalls, run) -> StaPath | None:
    """The run's path as STA timed it, tau or not; None only where the library declares the flop or
    its setup arc left out (asserted here, with the rows)."""
    o = assert_listed(run, libs, shortfalls)
    s = sta_results.get(run)
    if o in NO_FLOP:
        assert s is None
        return None
    if o == SETUP_OUT:
        assert isinstance(s, StaNoSetupError), s
        return None
    if o == NO_TAU:
        assert isinstance(s, StaNoTauError), s
        return s.path
    assert isinstance(s, StaMtbf), s
    return s


def sdc_period_s(top: str, kind: str) -> float:
    m = re.search(r"create_clock\s+-name\s+clk\s+-period\s+([0-9.]+)\s", DESIGNS[top].sdc(kind).read_text())
    assert m, "no create_clock in the SDC"
    return float(m.group(1)) * 1e-12  # the SDC is in the Liberty's units: ps


def assert_path(s: StaPath, lib: Library, top: str, kind: str) -> None:
    """The path step, the same whether the MTBF step follows or not."""
    d = DESIGNS[top]
    arrow = "^" if d.edge == "rise" else "v"
    # report_dcalc of the first flop's clock-to-output arc, from this library, on the design's edge
    assert f"Library: {lib.name}" in s.dcalc and f"Cell: {d.flop}" in s.dcalc
    assert "Arc type: Reg Clk to Q" in s.dcalc
    assert f"CLK {arrow} -> QN ^" in s.dcalc and f"CLK {arrow} -> QN v" in s.dcalc
    assert "slack (MET)" in s.checks
    edge_word = {"rise": "rising", "fall": "falling"}[d.edge]
    assert f"Startpoint: {s.launch} ({edge_word} edge-triggered flip-flop clocked by clk)" in s.checks
    # the flop-to-flop path: first flop -> inverter -> second flop, launched and captured on the edge
    assert (s.launch_cell, s.capture_cell) == (d.flop, d.flop) and s.launch != s.capture
    assert (s.launch_edge, s.capture_edge) == (d.edge, d.edge)
    assert [p.pin.split("/")[1] for p in s.points] == ["QN", "A", "Y", "D"]
    assert s.points[-1].arrival_s == s.arrival_s and s.points[0].arrival_s == s.c2q_s
    # f_clk is the SDC's, f_data the stated one; a falling edge arrives half a period in
    check_rel_close(s.period_s, sdc_period_s(top, kind), STA_PRINT_REL, "period")
    check_rel_close(s.f_clk_hz, 1 / s.period_s, STA_PRINT_REL, "f_clk")
    assert s.f_data_hz == SYNC_F_DATA_HZ
    check_rel_close(s.clk_slew_s, 20e-12, FORMULA_REL, "CLK slew")  # the SDC's set_clock_transition, in floats
    check_close(s.clk_arrival_s, 0.0 if d.edge == "rise" else s.period_s / 2, 0.0, CLK_ARRIVAL_ABS_S, "CLK arrival")
    # t_res = slack + clock-to-Q; both positive and the arrival inside the period
    check_increasing([0.0, s.c2q_s, s.arrival_s, s.period_s], ["0", "clock-to-Q", "arrival", "period"])
    check_increasing([0.0, s.slack_s], ["0", "slack"])
    check_rel_close(s.t_res_s, s.slack_s + s.c2q_s, STA_PRINT_REL, "t_res")
    # the path deck was written in the path step, before any tau was read
    assert s.spice_file is not None and all(p.is_file() for p in exported_files(s.spice_file))
    assert "ensettle_mtbf: path_done" in s.output


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_sta_dcalc_slack_t_res_and_mtbf(sta_results, libs, shortfalls, run):
    top, kind, po = run
    d = DESIGNS[top]
    lib = libs[(kind, po)]
    cells = {c.name: c for c in lib.cells}
    o = assert_listed(run, libs, shortfalls)
    s = sta_results.get(run)
    if o in NO_FLOP:  # no netlist to time: the mapping was refused (test_yosys_...)
        assert s is None
        return
    if o == SETUP_OUT:  # no setup check on the path: the script names the missing arc and stops
        assert isinstance(s, StaNoSetupError), s
        assert (s.cell, s.arc) == (d.flop, d.setup_unit) and s.instance.startswith("_")
        assert any(f"has no {d.setup_unit} arc in the Liberty file: STA has no setup check" in p
                   for p in s.problems), s.problems
        assert "ensettle_mtbf: t_res_s" not in s.output and "ensettle_mtbf: mtbf_s" not in s.output
        return
    cell = cells[d.flop]
    if o == NO_TAU:  # the path is whole; the MTBF step ends with the library's own note
        assert isinstance(s, StaNoTauError), s
        assert (s.cell, s.note) == (d.flop, cell.meta_note)
        assert s.problems[0] == f'{d.flop} carries no tau: ensettle_meta_b_note "{cell.meta_note}"'
        assert "ensettle_mtbf: mtbf_s" not in s.output and "ensettle_mtbf: tau_s" not in s.output
        assert_path(s.path, lib, top, kind)
        return
    assert isinstance(s, StaMtbf), s
    assert_path(s, lib, top, kind)
    # tau and T0: the script's own reading of the Liberty text equals liberty-parser's for this
    # design's flop, not the other flop in the same file
    check_rel_close(s.tau_s, cell.tau_s, STA_PRINT_REL, "tau")
    check_rel_close(s.t0_s, cell.t0_s, STA_PRINT_REL, "T0")
    other = cells.get(d.other)
    if other is not None and other.tau_s is not None:  # the two flops' figures differ: a wrong reading shows
        check_told_apart([other.tau_s, other.t0_s], [cell.tau_s, cell.t0_s], STA_PRINT_REL, "tau and T0")
    # MTBF recomputed here from read_library's tau and T0 equals the Tcl's
    mtbf = math.exp(s.t_res_s / cell.tau_s) / (cell.t0_s * s.f_clk_hz * s.f_data_hz)
    check_rel_close(s.mtbf_s, mtbf, FORMULA_REL, "MTBF")
    check_close(s.ln_mtbf, math.log(mtbf), 0.0, LN_MTBF_ABS, "ln MTBF")


def test_sta_run_fails_without_a_declared_tau(characterized_libs, libs, mapped, tmp_path):
    """A tau value whose define() is missing is refused (never read as an undeclared attribute), on
    the first run of the session whose flop carries a tau."""
    runs = [r for r in RUNS if isinstance(mapped[r], MapResult) and outcome(libs[r[1:]], DESIGNS[r[0]]) == MTBF]
    assert runs, "no session library gives a mapped flop with tau: nothing to plant the fault in"
    top, kind, po = runs[0]
    bad = tmp_path / "no_tau.lib"
    bad.write_text(characterized_libs[(kind, po)].read_text().replace("define (ensettle_tau_b, cell, float);", ""))
    with pytest.raises(StaMtbfError) as err:
        sta_mtbf(bad, mapped[runs[0]].netlist, DESIGNS[top].sdc(kind), SYNC_F_DATA_HZ, top)
    assert not isinstance(err.value, StaNoTauError)
    assert any("does not declare ensettle_tau_b" in p for p in err.value.problems)


@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_both_pushout_settings_give_the_same_arrival(sta_results, libs, shortfalls, top, kind):
    """Same clock-to-Q and inverter tables in both settings, different setup tables: the arrival is
    the same and the slack is not. Where a setting has no path, path_of asserts why."""
    a, b = (path_of(sta_results, libs, shortfalls, (top, kind, po)) for po in config.PUSHOUT_SETTINGS)
    if a is None or b is None:
        return  # the declared absence is asserted in path_of, with its SHORTFALLS rows
    assert a.arrival_s == b.arrival_s and a.c2q_s == b.c2q_s
    assert a.slack_s != b.slack_s


# -- write_path_spice and ngspice ---------------------------------------------------------------------
@pytest.mark.parametrize("top", DESIGNS)
@pytest.mark.parametrize("kind", config.NETLIST_KINDS)
def test_exported_deck_maps_each_kinds_port_order(sta_results, libs, shortfalls, tmp_path, top, kind):
    s = path_of(sta_results, libs, shortfalls, (top, kind, "po10"))
    if s is None:
        return  # no path: the declared absence is asserted in path_of, with its SHORTFALLS rows
    deck, _ = exported_files(s.spice_file)
    text = deck.read_text()
    ctx = make_context(kind, tmp_path)
    subs = {c: ctx.subckt(c) for c in (s.launch_cell, INV)}
    checked = check_port_order(text, subs)
    assert f"x{s.launch}" in checked and len(checked) == 2
    assert re.search(rf"^x{re.escape(s.launch)}\s.*\s{DESIGNS[top].flop}\s*$", text, re.M)
    # a node order other than the subcircuit's is refused
    line = next(ln for ln in text.splitlines() if ln.startswith(f"x{s.launch} "))
    words = line.split()
    words[1], words[2] = words[2], words[1]
    with pytest.raises(PathSpiceError):
        check_port_order(text.replace(line, " ".join(words)), subs)


def test_lib_subckt_file_repeats_each_called_name(tmp_path):
    ctx = make_context("pex", tmp_path)
    text = lib_subckt_text([ctx.subckt(INV)])
    lines = text.splitlines()
    calls = [i for i, ln in enumerate(lines) if ln[:1] in "xX" and ln]
    assert calls and all(lines[i + 1] == f"* calls {lines[i].split()[-1]}" for i in calls)


@pytest.fixture(scope="module")
def path_checks(sta_results, runs_root):
    """ngspice on every path STA timed, tau or not (a StaNoTauError carries its path)."""
    checks = {}
    for run, s in sta_results.items():
        path = s.path if isinstance(s, StaNoTauError) else s if isinstance(s, StaMtbf) else None
        if path is not None:
            checks[run] = check_path(make_context(run[1], runs_root), path)
    return checks


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_ngspice_confirms_the_path_arrival(path_checks, sta_results, libs, shortfalls, run):
    top = run[0]
    s = path_of(sta_results, libs, shortfalls, run)
    if s is None:  # no path: the declared absence is asserted in path_of, with its SHORTFALLS rows
        assert run not in path_checks
        return
    check, sim, deck = path_checks[run]
    assert check.sta_arrival_s == s.arrival_s and check.sim_arrival_s == sim.arrival_s
    assert check.passed, (f"{run}: STA {s.arrival_s * 1e12:.3f} ps, ngspice {sim.arrival_s * 1e12:.3f} ps, "
                          f"error {100 * check.error_rel:.2f} %")
    # the deck is the one write_path_spice wrote, made runnable: OSDI via the runner, .temp, stimulus
    assert f".temp {config.TT.temp_c:g}" in deck.text and ".options klu" in deck.text
    assert f"x{s.capture} " in deck.text and f"{s.launch_d_pin} 0 PWL(" in deck.text
    check_increasing([0.0, sim.c2q_s, sim.arrival_s], ["0", "ngspice clock-to-Q", "ngspice arrival"], where=str(run))
    # the launching CLK edge ngspice measured from is STA's: the source PWL starts low for a rising
    # launch, high for a falling one (the same timeline at the other level)
    clk_pwl = re.search(rf"^v\S*\s+{re.escape(deck.clk_node)}\s+0\s+PWL\(\s*(\S+)\s+(\S+)", deck.text, re.M)
    assert clk_pwl and float(clk_pwl.group(1)) == 0.0
    assert (float(clk_pwl.group(2)) > 0) == (DESIGNS[top].edge == "fall"), clk_pwl.group(0)


def test_path_gate_just_past_and_just_inside():
    sim = 100e-12
    eps = 1e-3
    lim = config.PATH_TOL.rel
    assert not path_gate(sim * (1 + lim * (1 + eps)), sim).passed
    assert not path_gate(sim * (1 - lim * (1 + eps)), sim).passed
    assert path_gate(sim * (1 + lim * (1 - eps)), sim).passed
    assert path_gate(sim * (1 - lim * (1 - eps)), sim).passed
    with pytest.raises(PathSpiceError):
        path_gate(100e-12, 0.0)


# -- the MTBF window at STA's t_res ----------------------------------------------------------------------
def _windows_of(args):
    """The pushout settings of one design and kind whose flop carries tau, in turn: the second reuses
    the first's dt_meta runs. The edge checked is the fitted one whose tau the Liberty carries
    (Method B's worse edge)."""
    from ensettle.checks.verify_meta import check_window
    from ensettle.procedures.meta_cell import EdgeFailure, run_meta

    top, kind, runs_root, stas = args
    ctx = make_context(kind, runs_root)
    meta = run_meta(ctx, DESIGNS[top].flop, n_workers=1)  # the pipeline's runs, from the cache
    fitted = [e for e in meta.edges.values() if not isinstance(e, EdgeFailure)]
    out = {}
    for po, s in stas.items():
        edge = min(fitted, key=lambda e: abs(e.tau_s - s.tau_s))
        out[po] = (edge, check_window(ctx, s.launch_cell, edge, s.t_res_s, tau_s=s.tau_s, t0_s=s.t0_s))
    return (top, kind), out


@pytest.fixture(scope="module")
def windows(sta_results, runs_root):
    """The window check on every run that has an MTBF (a tau and a t_res)."""
    tasks = []
    for top in DESIGNS:
        for kind in config.NETLIST_KINDS:
            stas = {po: sta_results.get((top, kind, po)) for po in config.PUSHOUT_SETTINGS}
            stas = {po: s for po, s in stas.items() if isinstance(s, StaMtbf)}
            if stas:
                tasks.append((top, kind, runs_root, stas))
    done = dict(pmap(_windows_of, tasks, min(2, workers())))
    return {(top, kind, po): w for (top, kind), by_po in done.items() for po, w in by_po.items()}


@pytest.mark.parametrize("run", RUNS, ids=RUN_IDS)
def test_window_at_sta_t_res(sta_results, windows, libs, shortfalls, run):
    """Where the flop carries tau and the path has a t_res, the window is measured; where it does not,
    the declared reason is asserted (no tau: the StaNoTauError with the library's note; no setup arc
    or no flop: no t_res) and no window check ran."""
    o = assert_listed(run, libs, shortfalls)
    s = sta_results.get(run)
    if o != MTBF:
        assert run not in windows
        path_of(sta_results, libs, shortfalls, run)  # the outcome's own error, asserted
        if o == NO_TAU:
            cell = {c.name: c for c in libs[run[1:]].cells}[DESIGNS[run[0]].flop]
            assert s.note == cell.meta_note and "no tau written" in s.note
        return
    edge, w = windows[run]
    assert edge.cell == s.launch_cell == DESIGNS[run[0]].flop
    # the Liberty's tau and T0 (six digits) against the fit's own
    check_rel_close(s.tau_s, edge.tau_s, READ_BACK_REL, "tau", where=str(run))
    check_rel_close(s.t0_s, edge.t0_s, READ_BACK_REL, "T0", where=str(run))
    assert w.t_res_s == s.t_res_s and w.tau_s == s.tau_s
    assert w.passed, (f"{run}: window at t_res {s.t_res_s * 1e12:.2f} ps measured {w.half_window_measured_s:.3e} s, "
                      f"predicted {w.half_window_predicted_s:.3e} s; tau-equivalent "
                      f"{w.tau_equivalent_s * 1e12:.3f} ps vs tau {w.tau_s * 1e12:.3f} ps "
                      f"(margin {w.margin:.2f})")

"""Planted faults on the two new flops, each caught by `ensettle verify` (or Method B) by a value outside
its tolerance on the faulted arc (a row with failure == "" and |error| > limit), never by a simulator
error, and nothing else moved.

DFFLQNx1 (samples on CLK falling: falling_edge, setup_falling, hold_falling) is in the session on the
plain netlist (config.CI_SAMPLE): its faults are planted on that kind's two CANDIDATE libraries (every
entry measured, before the gate leaves out what missed: tests/conftest.py) and verified with the
same decks, so the runs come from the run cache, except the wrong edge's and the capacitive_load_unit's
(72 new runs each: the decks drive the other edge, or loads read 1000x small), and Method B's on the
faulted netlist (one D edge; the clean tau is the pipeline's own runs, cached). On the extracted netlist
CI runs DFFHQNx1 instead, whose faults tests/sim/test_verify.py plants (README "CI sample").

DFFHQNx2 (rising edge, doubled output stage) is not in the session. Its reference is the committed
sample samples/ensettle_asap7_R_TT_pex_po10.lib (ENSETTLE_X2_REFERENCE names another file) cut down
to DFFHQNx2's clock-to-Q arc (faults_liberty.only_arc) and verified fresh on the extracted netlist (the
plain netlist's DFFHQNx2 is left out of the cdl samples: its clock-to-Q misses the kit's tables):
the clean cut-down library must first pass on every row of that arc, so the sample is not trusted
blindly; the faults planted on it reuse those runs, except the wrong edge's. Its Method B reference is
one D edge measured fresh. A reference file without DFFHQNx2 fails these tests (nothing is skipped).
A clock-to-Q table's fault may also move its max_capacitance corner rows (the arc's own, under "<arc> at
max_capacitance": checks/resim_maxcap.py, one direct run per QN edge at 320 ps and the pin's
max_capacitance), so those are allowed to change with it, and a wrong edge or unit must catch them too.
Each test prints the runs and CPU-seconds it cost (measured fresh on the development machine, plain
netlist: reference 76 runs 26 CPU-s, wrong edge 72 runs 43 CPU-s, Method B clean and faulted 131 runs
95 CPU-s; the swap and the unit faults are cache hits).
"""
from __future__ import annotations

import os
from pathlib import Path

import pandas as pd
import pytest

from ensettle import config
from ensettle.bench import make_context
from ensettle.cells import flop
from ensettle.checks import faults_liberty as faults
from ensettle.checks.faults import double_length
from ensettle.checks.verify import SLEWS_S, VerifyReport, format_report, midpoints, verify_library
from ensettle.liberty.read import read_library, read_text
from ensettle.liberty.write import write_library
from ensettle.procedures.meta_cell import EdgeResult, MetaSpec, measure_edge, run_meta
from ensettle.sim.pool import pmap

from limits import (MARGIN_MAX, UNIT_FAULT_MARGIN_MIN, UNIT_NS_FAULT_TIMES, check_answers_late, check_missed_by,
                    check_missed_fraction)
from verify_faults import ROW_KEY, assert_caught_only_on, at_max_cap, misses_text

ROOT = Path(__file__).resolve().parents[2]
DFFL, DFFH2 = "DFFLQNx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"
# the libraries of the netlist kinds CI characterizes DFFLQNx1 on (config.CI_SAMPLE: the plain netlist)
KEYS = [(k, p) for k in config.NETLIST_KINDS if DFFL in config.CI_SAMPLE[k] for p in config.PUSHOUT_SETTINGS]
IDS = ["_".join(k) for k in KEYS]
PO10_KEYS = [key for key in KEYS if key[1] == "po10"]
DELAY_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMED = DELAY_ENTRIES + ("rise_constraint", "fall_constraint", "ensettle_tau_b", "ensettle_t0_b", "ensettle_tau_a")
# The planted length fault: the master feedback inverter's pmos (cells/catalog.py: NMM11 in both new
# cells' plain netlists), as on DFFHQNx1 (tests/sim/test_meta_cell.py).
PLANTED_DEVICE = "NMM11"
# DFFHQNx2's Method B reference: one D edge, measured fresh (D rise: the larger tau on the development
# machine, 5.24 ps against 5.07 ps for D fall; any edge serves, clean and faulted use the same spec).
X2_META_EDGE_RISING = True
WORKERS = 2


def _arc(cell: str, timing_type: str | None = None) -> str:
    d = flop(cell)
    return f"{d.clock}->{d.out} {timing_type or d.delay_timing_type}"


def _cost(what: str, rep: VerifyReport) -> None:
    print(f"cost {what}: {rep.runs} runs ({rep.cached_runs} cached), {rep.cpu_s:.1f} CPU-s")


def _print_catch(new: pd.DataFrame, what: str) -> None:
    worst = new.loc[new.groupby(["cell", "arc", "entry"])["margin_fault"].idxmax()]
    for _, r in worst.iterrows():
        print(f"caught {what}: {r['cell']} {r['arc']} {r['entry']} at {r['point']}: Liberty "
              f"{r['liberty_fault'] * 1e12:.3f} ps, simulated {r['simulated_fault'] * 1e12:.3f} ps, error "
              f"{r['error_fault'] * 1e12:+.3f} ps, limit {r['limit_fault'] * 1e12:.3f} ps "
              f"({int((new['entry'] == r['entry']).sum())} points)")


def _delay_points(lib, cell: str) -> list[dict[str, float]]:
    """verify's clock-to-Q points: its slews x the midpoints of the arc's own load index (a cell's drive
    strength sets that index: the kit's x2 index reaches 92.16 fF)."""
    d = flop(cell)
    table = faults.find_arc(lib, cell, d.out, d.delay_timing_type).tables["cell_rise"]
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    return [{"input_net_transition": s, "total_output_net_capacitance": c} for s in SLEWS_S
            for c in midpoints(table.index_2)]


def _swap_pairs_beyond(lib, cell: str) -> dict[str, pd.DataFrame]:
    """edge_difference for the clock-to-Q arc's two pairs (delays, transitions) at the verify points."""
    d = flop(cell)
    return {name: faults.edge_difference(lib, cell, d.out, d.delay_timing_type, faults.SWAP_PAIRS[name],
                                         _delay_points(lib, cell), config.DELAY_TOL)
            for name in ("cell", "transition")}


# == DFFLQNx1: faults on the session's libraries ====================================================
@pytest.fixture(scope="module")
def reports(candidate_libs, runs_root) -> dict[tuple[str, str], VerifyReport]:
    return {key: verify_library(candidate_libs[key], runs_root) for key in KEYS}


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_dfflqn_clean_library_passes_its_clock_to_q_arc(candidate_libs, reports, key):
    """The reference the clock-to-Q faults are judged against: DFFLQNx1's arcs are written at the
    falling edge, and every clock-to-Q row passed by a value (test_verify holds the whole library,
    with its listed shortfalls)."""
    lib = read_library(candidate_libs[key])
    cell = next(c for c in lib.cells if c.name == DFFL)
    assert cell.ff.clocked_on == "!CLK"
    types = {a.timing_type for p in cell.pins for a in p.timings}
    assert types == {"falling_edge", "setup_falling", "hold_falling"}
    t = reports[key].table
    rows = t[(t["cell"] == DFFL) & (t["arc"] == _arc(DFFL))]
    assert len(rows) == 4 * len(_delay_points(lib, DFFL)) + 1  # 4 tables x 36 points and the sense
    assert rows["passed"].all() and (rows["failure"] == "").all(), misses_text(reports[key])
    print(rows.groupby("entry")["margin"].max())


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_dfflqn_clk_to_q_rise_fall_swap_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    """cell_rise <-> cell_fall and rise_ <-> fall_transition on CLK->QN falling_edge. First where the
    swap is visible: the printed table differences at the verify points against DELAY_TOL."""
    lib = read_library(candidate_libs[key])
    diffs = _swap_pairs_beyond(lib, DFFL)
    for name, diff in diffs.items():
        print(name, "\n", diff.to_string())
    beyond = {name for name, diff in diffs.items() if diff["beyond_tolerance"].any()}
    assert beyond, "rise and fall never differ by more than DELAY_TOL at the verify points"
    rep = verify_library(write_library(faults.swap_clk_to_q(lib, DFFL), tmp_path / "swap.lib"), runs_root)
    _cost(f"DFFLQNx1 swap {key}", rep)
    arc = _arc(DFFL)
    required = {(DFFL, arc, e) for name in beyond for e in faults.SWAP_PAIRS[name]}
    allowed = {(DFFL, a, e) for a in (arc, at_max_cap(arc)) for e in DELAY_ENTRIES}
    new = assert_caught_only_on(rep, reports[key], allowed, required)
    _print_catch(new, f"swap {key}")


@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_dfflqn_rising_edge_written_for_falling_edge_is_caught(candidate_libs, reports, runs_root, tmp_path,
                                                               key):
    """CLK->QN written rising_edge where falling_edge belongs (tables untouched). verify drives the edge
    the arc names; the cell answers at the return edge, HIGH_S later (checks/resim_flop.py): cell_rise
    and cell_fall miss by more than 100 ps against a limit of a few ps. The transitions and the sense
    may pass (QN's output stage is the same whichever edge moved it). Verify also reports the
    falling_edge arc as absent: a structural miss beside the values.
    The verify deck runs TAIL_S past its return edge, so the late answer reaches its rail at every load
    (before that change the extracted netlist's late QN rise ended at 0.625 V at 32.6 fF)."""
    lib = read_library(candidate_libs[key])
    rep = verify_library(write_library(faults.wrong_edge(lib, DFFL), tmp_path / "edge.lib"), runs_root)
    _cost(f"DFFLQNx1 wrong edge {key}", rep)
    arc = _arc(DFFL)
    points = _delay_points(lib, DFFL)
    absent = {(DFFL, "falling_edge", e) for e in DELAY_ENTRIES + ("timing_sense",)}
    allowed = {(DFFL, a, e) for a in (arc, at_max_cap(arc)) for e in DELAY_ENTRIES} | {(DFFL, arc, "timing_sense")}
    late = {(DFFL, a, e) for a in (arc, at_max_cap(arc)) for e in ("cell_rise", "cell_fall")}
    new = assert_caught_only_on(rep, reports[key], allowed, late, renamed=(DFFL, _arc(DFFL, "rising_edge"), arc),
                                 absent=absent)
    _print_catch(new, f"wrong edge {key}")
    _assert_late(new, points, f"DFFLQNx1 wrong edge {key}")


def _assert_late(new: pd.DataFrame, points: list, what: str) -> None:
    """Every point of cell_rise and cell_fall and their max_capacitance corner caught by a value, each
    Liberty - simulated below -WRONG_EDGE_LATE_S: the simulated clock-to-Q is the late one."""
    delays = new[new["entry"].isin(["cell_rise", "cell_fall"])]
    assert len(delays) == 2 * len(points) + 2  # every point of both tables and the corner, by a value
    print(f"{what}: Liberty - simulated {delays['error_fault'].min() * 1e12:.1f} .. "
          f"{delays['error_fault'].max() * 1e12:.1f} ps")
    check_answers_late(delays["error_fault"], labels=list(zip(delays["arc"], delays["entry"], delays["point"])),
                       where=what)


def _against_clean(rep: VerifyReport, clean: VerifyReport, cell: str) -> pd.DataFrame:
    """The cell's rows of both reports side by side (suffixes _clean, _fault)."""
    both = clean.table.merge(rep.table, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(clean.table) == len(rep.table)
    return both[both["cell"] == cell]


@pytest.mark.parametrize("factor", [1000.0, 1e-3], ids=["ps_values_ns_header", "ps_values_fs_header"])
@pytest.mark.parametrize("key", KEYS, ids=IDS)
def test_dfflqn_time_unit_off_by_1000_is_caught_on_its_rows(candidate_libs, reports, runs_root, tmp_path, key,
                                                            factor):
    """ns: every time row of DFFLQNx1 (clock-to-Q, setup, hold, tau) that passed in the clean library
    misses by a value, by more than 100 times its limit. fs: the lookup extrapolates linearly from a
    0.005-0.32 ps index, and values and index shrink alike, so a lookup can land near the direct run by
    chance (measured, pex, once the hold table's index gained CLK 240 ps: hold_falling rise_constraint at
    D 7.1 / CLK 28 ps, 18.25 ps against 17.78 ps direct): every timed entry misses at one of its points
    at least and nine in ten of its timed rows miss, each by a value (as tests/sim/test_verify.py asks of
    each whole library). Capacitance and sense rows are unchanged either way."""
    path = tmp_path / "unit.lib"
    path.write_text(faults.wrong_time_unit(read_text(candidate_libs[key]), factor))
    rep = verify_library(path, runs_root)
    _cost(f"DFFLQNx1 time unit x{factor} {key}", rep)
    t = _against_clean(rep, reports[key], DFFL)
    timed = t["entry"].isin(TIMED)
    hit = t[timed & t["passed_clean"]]
    assert set(hit["entry"]) >= set(DELAY_ENTRIES) | {"rise_constraint", "fall_constraint"}
    assert (hit["failure_fault"] == "").all(), misses_text(rep)
    lucky = hit[hit["passed_fault"]]
    for _, r in lucky.iterrows():
        print(f"not caught by chance, time unit x{factor} {key}: {r['arc']} {r['entry']} at {r['point']}: Liberty "
              f"{r['liberty_fault'] * 1e12:.4g} ps, simulated {r['simulated_fault'] * 1e12:.4g} ps")
    if factor > 1:
        assert lucky.empty, misses_text(rep)
    else:
        assert (~hit["passed_fault"]).groupby([hit["arc"], hit["entry"]]).any().all(), misses_text(rep)
        print(f"time unit x{factor} {key}: {(~hit['passed_fault']).sum()} of {len(hit)} DFFLQNx1 timed rows missed")
        check_missed_fraction(~hit["passed_fault"], where=f"time unit x{factor} {key}")
    in_time = hit[(hit["entry"] != "ensettle_t0_b") & ~hit["passed_fault"]]  # T0's row: a log of a window
    print(f"time unit x{factor} {key}: smallest margin {in_time['margin_fault'].min():.4g} of {len(in_time)}")
    check_missed_by(in_time["error_fault"], in_time["limit_fault"], UNIT_NS_FAULT_TIMES if factor > 1 else MARGIN_MAX,
                    labels=list(zip(in_time["arc"], in_time["entry"], in_time["point"])))
    rest = t[~timed]
    assert (rest["passed_clean"] == rest["passed_fault"]).all(), misses_text(rep)
    worst = in_time.loc[in_time.groupby("entry")["margin_fault"].idxmin()]
    for _, r in worst.iterrows():
        print(f"caught time unit x{factor} {key}: {r['entry']} at {r['point']} (smallest margin): Liberty "
              f"{r['liberty_fault'] * 1e12:.4g} ps, simulated {r['simulated_fault'] * 1e12:.4g} ps, limit "
              f"{r['limit_fault'] * 1e12:.4g} ps")


@pytest.mark.parametrize("key", PO10_KEYS, ids=["_".join(k) for k in PO10_KEYS])
def test_dfflqn_cap_unit_off_by_1000_is_caught_on_its_rows(candidate_libs, reports, runs_root, tmp_path, key):
    """fF values under a header that says 0.001 ff (what a reader gets from pF numbers under an fF
    header): DFFLQNx1's pin capacitances read 1000x small and miss by more than 10 times their limit.
    Its clock-to-Q load index reads 1000x small too, so verify (loads: the midpoints of the file's own
    index) re-simulates at 1-33 aF, an unloaded QN, while the lookup at the same index position gives
    the loaded delay: cell_rise and cell_fall miss by a value at the larger loads (72 new runs per
    netlist kind: the fault is planted on the library cut down to DFFLQNx1, so the other cells' arcs
    are not re-simulated at aF). The constraint and tau rows hold no capacitance and are unchanged.
    The other direction (header 1pf) is not used: verify then drives 1-33 pF, QN does not reach its
    rail inside the deck's tail and those rows end as measure failures, not values."""
    one = write_library(faults.only_cell(read_library(candidate_libs[key]), DFFL), tmp_path / "dffl.lib")
    path = tmp_path / "cap_unit.lib"
    path.write_text(faults.wrong_cap_unit(read_text(one), 1e-3))
    rep = verify_library(path, runs_root)
    _cost(f"DFFLQNx1 cap unit x0.001 {key}", rep)
    t = rep.table[rep.table["cell"] == DFFL]
    clean = reports[key].table
    clean = clean[clean["cell"] == DFFL]
    caps = t[t["arc"].str.startswith("pin ")]
    assert len(caps) == 3 * len(flop(DFFL).inputs)
    assert (~caps["passed"]).all() and (caps["failure"] == "").all(), misses_text(rep)
    check_missed_by(caps["error"], caps["limit"], UNIT_FAULT_MARGIN_MIN, labels=list(zip(caps["arc"], caps["entry"])))
    delay = t[t["arc"] == _arc(DFFL)]
    assert (delay["failure"] == "").all(), misses_text(rep)
    missed = delay[~delay["passed"] & delay["entry"].isin(DELAY_ENTRIES)]
    assert {"cell_rise", "cell_fall"} <= set(missed["entry"])
    check_missed_by(missed["error"], missed["limit"], MARGIN_MAX, labels=list(zip(missed["entry"], missed["point"])))
    for _, r in missed.nlargest(2, "margin").iterrows():
        print(f"caught cap unit {key}: {r['entry']} at {r['point']}: Liberty {r['liberty'] * 1e12:.3f} ps, "
              f"simulated {r['simulated'] * 1e12:.3f} ps, limit {r['limit'] * 1e12:.3f} ps "
              f"({len(missed)} of {len(delay) - 1} delay rows)")
    for _, r in caps.iterrows():
        print(f"caught cap unit {key}: {r['arc']} {r['entry']}: Liberty {r['liberty'] * 1e15:.5f} fF, simulated "
              f"{r['simulated'] * 1e15:.4f} fF, limit {r['limit'] * 1e15:.4f} fF")
    # the corner: max_capacitance and the load index read 1000x small alike (the bound holds), and the
    # run at 46 aF is an unloaded QN against the loaded lookup at the index's end
    corner = t[t["arc"] == at_max_cap(_arc(DFFL))].set_index("entry")
    assert corner.loc["max_capacitance", "passed"], misses_text(rep)
    late = corner.loc[["cell_rise", "cell_fall"]]
    assert (~late["passed"]).all() and (late["failure"] == "").all()
    check_missed_by(late["error"], late["limit"], MARGIN_MAX, sign=1, labels=list(late.index))
    rest = t[~t["arc"].str.startswith("pin ") & ~t["arc"].isin([_arc(DFFL), at_max_cap(_arc(DFFL))])]
    both = clean.merge(rest, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    assert len(both) == len(rest)
    assert (both["passed_clean"] == both["passed_fault"]).all(), misses_text(rep)


# == DFFHQNx2: a fresh cut-down reference ===========================================================
def _x2_reference() -> Path:
    return Path(os.environ.get("ENSETTLE_X2_REFERENCE", ROOT / "samples" / "ensettle_asap7_R_TT_pex_po10.lib"))


@pytest.fixture(scope="module")
def x2_lib(tmp_path_factory) -> Path:
    """DFFHQNx2's clock-to-Q arc alone, from the reference file (extracted netlist)."""
    src = _x2_reference()
    lib = read_library(src)
    if DFFH2 not in {c.name for c in lib.cells}:
        pytest.fail(f"{src} holds no {DFFH2}: regenerate the samples or set ENSETTLE_X2_REFERENCE")
    # the extracted netlist's: the plain netlist's DFFHQNx2 misses the kit's clock-to-Q tables and is
    # left out of the cdl samples (SHORTFALLS out-cdl_*-DFFHQNx2-cell)
    assert lib.netlist_kind == "pex", lib.netlist_kind
    d = flop(DFFH2)
    return write_library(faults.only_arc(lib, DFFH2, d.out, d.delay_timing_type),
                         tmp_path_factory.mktemp("x2") / "x2_clk_to_q.lib")


@pytest.fixture(scope="module")
def x2_clean(x2_lib, runs_root) -> VerifyReport:
    rep = verify_library(x2_lib, runs_root)
    _cost("DFFHQNx2 clean reference", rep)
    return rep


def test_dffhqnx2_reference_passes_verify_on_its_arc(x2_lib, x2_clean):
    """Every row of the arc (4 tables x 36 points, and the sense) passes by a value in a fresh
    re-simulation; the rows verify adds for what the cut left out say "absent" and are not values."""
    t = x2_clean.table
    print(format_report(x2_clean))
    rows = t[t["arc"] == _arc(DFFH2)]
    assert len(rows) == 4 * len(_delay_points(read_library(x2_lib), DFFH2)) + 1
    assert rows["passed"].all() and (rows["failure"] == "").all(), misses_text(x2_clean)
    assert not rows["extrapolated"].any()
    corner = t[t["arc"] == at_max_cap(_arc(DFFH2))]  # max_capacitance: the cut keeps the output pin
    assert len(corner) == 5 and corner["passed"].all() and (corner["failure"] == "").all(), misses_text(x2_clean)
    others = t[~t["arc"].isin([_arc(DFFH2), at_max_cap(_arc(DFFH2))]) & (t["cell"] == DFFH2)]
    assert others["detail"].str.endswith("absent from the library").all() and not others["passed"].any()


def test_dffhqnx2_clk_to_q_rise_fall_swap_is_caught(x2_lib, x2_clean, runs_root, tmp_path):
    lib = read_library(x2_lib)
    diffs = _swap_pairs_beyond(lib, DFFH2)
    for name, diff in diffs.items():
        print(name, "\n", diff.to_string())
    beyond = {name for name, diff in diffs.items() if diff["beyond_tolerance"].any()}
    assert beyond, "rise and fall never differ by more than DELAY_TOL at the verify points"
    rep = verify_library(write_library(faults.swap_clk_to_q(lib, DFFH2), tmp_path / "swap.lib"), runs_root)
    _cost("DFFHQNx2 swap", rep)
    arc = _arc(DFFH2)
    required = {(DFFH2, arc, e) for name in beyond for e in faults.SWAP_PAIRS[name]}
    allowed = {(DFFH2, a, e) for a in (arc, at_max_cap(arc)) for e in DELAY_ENTRIES}
    new = assert_caught_only_on(rep, x2_clean, allowed, required)
    _print_catch(new, "swap DFFHQNx2")


def test_dffhqnx2_falling_edge_written_for_rising_edge_is_caught(x2_lib, x2_clean, runs_root, tmp_path):
    """The reverse of DFFLQNx1's: CLK->QN written falling_edge on a rising-edge flop; verify drives CLK
    falling as the measured edge and QN answers at the rising return edge, HIGH_S later."""
    lib = read_library(x2_lib)
    rep = verify_library(write_library(faults.wrong_edge(lib, DFFH2), tmp_path / "edge.lib"), runs_root)
    _cost("DFFHQNx2 wrong edge", rep)
    arc = _arc(DFFH2)
    absent = {(DFFH2, "rising_edge", e) for e in DELAY_ENTRIES + ("timing_sense",)}
    points = _delay_points(lib, DFFH2)
    allowed = {(DFFH2, a, e) for a in (arc, at_max_cap(arc)) for e in DELAY_ENTRIES} | {(DFFH2, arc, "timing_sense")}
    late = {(DFFH2, a, e) for a in (arc, at_max_cap(arc)) for e in ("cell_rise", "cell_fall")}
    new = assert_caught_only_on(rep, x2_clean, allowed, late, renamed=(DFFH2, _arc(DFFH2, "falling_edge"), arc),
                                 absent=absent)
    _print_catch(new, "wrong edge DFFHQNx2")
    _assert_late(new, points, "DFFHQNx2 wrong edge")


@pytest.mark.parametrize("factor", [1000.0, 1e-3], ids=["ps_values_ns_header", "ps_values_fs_header"])
def test_dffhqnx2_time_unit_off_by_1000_is_caught(x2_lib, x2_clean, runs_root, tmp_path, factor):
    path = tmp_path / "unit.lib"
    path.write_text(faults.wrong_time_unit(read_text(x2_lib), factor))
    rep = verify_library(path, runs_root)
    _cost(f"DFFHQNx2 time unit x{factor}", rep)
    t = rep.table
    rows = t[t["arc"].isin([_arc(DFFH2), at_max_cap(_arc(DFFH2))])]  # the arc's points and its corner
    timed = rows["entry"].isin(DELAY_ENTRIES)
    assert timed.sum() == 4 * len(_delay_points(read_library(x2_lib), DFFH2)) + 4
    assert (~rows.loc[timed, "passed"]).all() and (rows.loc[timed, "failure"] == "").all(), misses_text(rep)
    hit = rows[timed]
    print(f"DFFHQNx2 time unit x{factor}: smallest margin {hit['margin'].min():.4g} of {len(hit)}")
    check_missed_by(hit["error"], hit["limit"], UNIT_NS_FAULT_TIMES if factor > 1 else MARGIN_MAX,
                    labels=list(zip(hit["arc"], hit["entry"], hit["point"])))
    assert rows.loc[~timed, "passed"].all()  # the sense and max_capacitance against the load index
    both = x2_clean.table.merge(t, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
    rest = both[~both["arc"].isin([_arc(DFFH2), at_max_cap(_arc(DFFH2))])]
    assert (rest["passed_clean"] == rest["passed_fault"]).all()


# == the doubled fin length in the master feedback inverter: Method B's tau ============================
@pytest.fixture(scope="module")
def cdl_ctx(runs_root):
    return make_context("cdl", runs_root)


def _edge(args) -> EdgeResult:
    ctx, spec = args
    return measure_edge(ctx, spec)


def _tau_moves(clean: EdgeResult, faulted: EdgeResult, cell: str) -> None:
    print(f"{cell} cdl D {clean.edge}: clean tau {clean.tau_s * 1e12:.3f} ps ({clean.runs} runs, "
          f"{clean.cpu_s:.1f} CPU-s), {PLANTED_DEVICE} length doubled {faulted.tau_s * 1e12:.3f} ps "
          f"({faulted.runs} runs, {faulted.cpu_s:.1f} CPU-s); limit {config.TAU_TOL.limit(clean.tau_s) * 1e12:.3f} ps")
    assert faulted.floor_check.passed and clean.floor_check.passed  # measured values, not simulator errors
    assert faulted.spec == clean.spec
    assert not config.TAU_TOL.passes(faulted.tau_s, clean.tau_s), \
        f"tau {faulted.tau_s:.4e} s vs clean {clean.tau_s:.4e} s"


def test_dfflqn_doubled_length_in_master_feedback_inverter_moves_tau(cdl_ctx):
    """Clean: Method B on both D edges of DFFLQNx1, the session pipeline's own runs (run cache); the
    worse edge is re-measured with the feedback inverter's pmos twice as long."""
    assert PLANTED_DEVICE in flop(DFFL).feedback_inverter["cdl"]
    clean = run_meta(cdl_ctx, DFFL, n_workers=WORKERS).worse
    faulted = measure_edge(cdl_ctx.with_override(double_length(cdl_ctx.subckt(DFFL), PLANTED_DEVICE)), clean.spec)
    _tau_moves(clean, faulted, DFFL)


def test_dffhqnx2_doubled_length_in_master_feedback_inverter_moves_tau(cdl_ctx):
    """DFFHQNx2 is not in the session: its clean tau and the faulted one are measured here, one D edge
    each, the same spec, side by side."""
    assert PLANTED_DEVICE in flop(DFFH2).feedback_inverter["cdl"]
    spec = MetaSpec(cell=DFFH2, d_rising=X2_META_EDGE_RISING)
    faulted_ctx = cdl_ctx.with_override(double_length(cdl_ctx.subckt(DFFH2), PLANTED_DEVICE))
    clean, faulted = pmap(_edge, [(cdl_ctx, spec), (faulted_ctx, spec)], WORKERS)
    _tau_moves(clean, faulted, DFFH2)

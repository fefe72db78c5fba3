"""`ensettle verify` on the session's four characterized libraries, and on planted Liberty faults.

The verifier re-simulates with its own decks (decks/verify_*.sp) at points the tables never saw.
A clean library must pass every check; each planted fault must be caught by a value outside its
tolerance on the faulted arc and entry (failure == "": a value, not a simulator error), and nothing
else may miss. The faulted files are verified with the same decks, so their runs come from the
run-folder cache: the faults cost no new ngspice work.

Each library holds its netlist kind's own cells (config.CI_SAMPLE): the flop faults are planted on the
kind's flop under its own edge's names, DFFHQNx1 (rising_edge, setup_rising, hold_rising) on the
extracted netlist, DFFLQNx1 (falling_edge, setup_falling, hold_falling) on the plain one; the
inverter's on INVx1 on both. The table faults (swaps, setup for hold, a factor of two) were checked on
DFFLQNx1's plain-netlist rows of the main job's verify tables before the sample moved them there: each
lands outside its tolerance on the faulted entry, at one of its points at least.

A delay table's fault may also move that table's row at the max_capacitance corner (its own arc, "<arc>
at max_capacitance": checks/resim_maxcap.py), so those rows are allowed to change with it. A planted
fault that cannot be caught by a value stands in SHORTFALLS.md under its id with the measured figure;
its test then holds that figure, and otherwise asks for the catch (verify_faults.listed_or_caught).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from ensettle import config
from ensettle.cells import FLOPS
from ensettle.checks import faults_liberty as faults
from ensettle.checks.verify import (CONSTRAINT_POINTS_S, LOADS_F, SLEWS_S, VerifyReport, format_report, main,
                                    verify_library)
from ensettle.liberty.read import read_library, read_text
from ensettle.liberty.write import write_library

from limits import UNIT_NS_FAULT_TIMES, check_margins, check_missed_by, check_missed_fraction
from verify_faults import (ROW_KEY, assert_caught_only_on, at_max_cap, keeper_arc, listed_or_caught, meta_arc,
                           misses_text)

INV = "INVx1_ASAP7_75t_R"
KEYS = [(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS]
# the edge flop CI characterizes on each netlist kind (config.CI_SAMPLE)
FLOP = {k: next(c for c in cells if c in FLOPS) for k, cells in config.CI_SAMPLE.items()}
INV_ARC = "A->Y combinational"
DELAY_POINTS = [{"input_net_transition": s, "total_output_net_capacitance": c} for s in SLEWS_S for c in LOADS_F]
CONSTRAINT_POINTS = [{"constrained_pin_transition": d, "related_pin_transition": c} for d, c in CONSTRAINT_POINTS_S]


def c2q_arc(cell: str) -> str:
    """verify's name of the flop's clock-to-output arc, e.g. "CLK->QN rising_edge"."""
    d = FLOPS[cell]
    return f"{d.clock}->{d.out} {d.delay_timing_type}"


def constraint_arc(cell: str, kind: str) -> tuple[str, str]:
    """(timing_type, verify's arc name) of the flop's setup or hold group, e.g. ("setup_falling",
    "CLK->D setup_falling")."""
    d = FLOPS[cell]
    ttype = d.setup_timing_type if kind == "setup" else d.hold_timing_type
    return ttype, f"{d.clock}->{d.data} {ttype}"


@pytest.fixture(scope="module")
def reports(candidate_libs, runs_root) -> dict[tuple[str, str], VerifyReport]:
    """The clean reference of every planted fault: the session's CANDIDATE libraries (every entry
    measured, before the gate), so a fault on an entry the gate leaves out is still caught or not."""
    return {key: verify_library(candidate_libs[key], runs_root) for key in KEYS}


@pytest.fixture(scope="module")
def written_reports(characterized_libs, runs_root) -> dict[tuple[str, str], VerifyReport]:
    return {key: verify_library(characterized_libs[key], runs_root) for key in KEYS}


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_every_entry_written_passes_and_every_absence_is_declared(pipeline_out, characterized_libs,
                                                                   written_reports, key):
    """The WRITTEN library, re-simulated from the file: every entry it holds passes its gate by a value
    (margin <= 1, no failure), and every entry it does not hold is declared by the file itself (the
    gate's ensettle_left_out / ensettle_cells_left_out, or a recorded Method B failure), unit by unit
    exactly what the gate left out; the rows each present cell must have are all there."""
    _, job = pipeline_out
    rep = written_reports[key]
    print(format_report(rep))
    t = rep.table
    assert rep.ok and len(t) > 0
    valued = t[~t["failure"].isin(["recorded", "left out"])]
    assert valued["passed"].all() and (valued["failure"] == "").all(), misses_text(rep)
    numeric = valued[valued["entry"] != "timing_sense"].dropna(subset=["liberty", "simulated"])
    check_margins(numeric["margin"], labels=list(zip(numeric["cell"], numeric["arc"], numeric["entry"])))
    assert not numeric["extrapolated"].any()
    assert numeric["margin"].max() == pytest.approx(job.summaries["_".join(key)]["worst_margin_written"])
    gate = job.gates["_".join(key)]
    declared = t[t["failure"] == "left out"]
    from ensettle.gate import unit_of

    units = {(c, "cell" if e == "cell" else unit_of(a, e)) for c, a, e in
             zip(declared["cell"], declared["arc"], declared["entry"])}
    assert units == {(lo.cell, lo.unit) for lo in gate.left_out}
    assert rep.pushout_pct == pytest.approx(100 * config.PUSHOUT_SETTINGS[key[1]])
    lib = read_library(characterized_libs[key])
    present = {c.name for c in lib.cells}
    assert present | set(lib.cells_left_out) == set(config.CI_SAMPLE[key[0]])
    counts = valued.groupby(["cell", "arc", "entry"]).size().to_dict()
    if INV in present:
        for entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert counts[(INV, INV_ARC, entry)] == len(DELAY_POINTS)
        assert counts[(INV, INV_ARC, "timing_sense")] == 1 and counts[(INV, "pin A", "capacitance")] == 1
    for cell in (c for c in config.CI_SAMPLE[key[0]] if c in FLOPS and c in present):  # its own edge's names
        desc = FLOPS[cell]
        c2q = f"{desc.clock}->{desc.out} {desc.delay_timing_type}"
        for entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert counts[(cell, c2q, entry)] == len(DELAY_POINTS)
        left = next(c for c in lib.cells if c.name == cell).left_out
        for ttype in (desc.setup_timing_type, desc.hold_timing_type):
            arc = f"{desc.clock}->{desc.data} {ttype}"
            for entry in ("rise_constraint", "fall_constraint"):
                assert counts.get((cell, arc, entry), 0) == (0 if arc in left else len(CONSTRAINT_POINTS))
        for pin in desc.inputs:
            assert counts[(cell, f"pin {pin}", "capacitance")] == 1


def test_verify_command_exit_codes(characterized_libs, candidate_libs, reports, runs_root, tmp_path):
    # 0 on a written library (every entry passes or is declared absent), 1 on a candidate that holds a
    # miss (if this session's has one) and on a planted fault
    assert main([str(characterized_libs[KEYS[0]]), "--runs-root", str(runs_root)]) == 0
    assert main([str(candidate_libs[KEYS[0]]), "--runs-root", str(runs_root)]) == (0 if reports[KEYS[0]].ok else 1)
    bad = write_library(faults.flip_sense(read_library(candidate_libs[KEYS[0]])), tmp_path / "flipped.lib")
    assert main([str(bad), "--runs-root", str(runs_root), "--csv", str(tmp_path)]) == 1
    assert (tmp_path / "flipped.verify.csv").is_file()


# -- planted faults ------------------------------------------------------------------------------
def _verify_model_fault(lib, runs_root: Path, tmp_path: Path, name: str) -> VerifyReport:
    return verify_library(write_library(lib, tmp_path / f"{name}.lib"), runs_root)


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_clk_to_q_rise_fall_swap_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    d, arc = FLOPS[dff], c2q_arc(dff)
    # where the swap is visible: QN's rise and fall transitions differ by more than DELAY_TOL
    diff = faults.edge_difference(lib, dff, d.out, d.delay_timing_type, ("rise_transition", "fall_transition"),
                                  DELAY_POINTS, config.DELAY_TOL)
    print(diff.to_string())
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_clk_to_q(lib, dff), runs_root, tmp_path, "swap_c2q")
    print(misses_text(rep))
    entries = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert_caught_only_on(rep, reports[key], {(dff, a, e) for a in (arc, at_max_cap(arc)) for e in entries},
                           {(dff, arc, "rise_transition"), (dff, arc, "fall_transition")})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_clk_to_q_delay_swap_alone_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    """cell_rise <-> cell_fall only: on the 7x7 grid the verify points reach 32.6 fF, where QN's rise
    and fall delays differ by more than DELAY_TOL."""
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    d, arc = FLOPS[dff], c2q_arc(dff)
    diff = faults.edge_difference(lib, dff, d.out, d.delay_timing_type, ("cell_rise", "cell_fall"), DELAY_POINTS,
                                  config.DELAY_TOL)
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_edges(lib, dff, d.out, d.delay_timing_type, ("cell_rise", "cell_fall")),
                              runs_root, tmp_path, "swap_cell")
    delays = ("cell_rise", "cell_fall")
    assert_caught_only_on(rep, reports[key], {(dff, a, e) for a in (arc, at_max_cap(arc)) for e in delays},
                           {(dff, arc, e) for e in delays})


@pytest.mark.parametrize("pair", ["cell", "transition"])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_inverter_rise_fall_swap_is_caught(candidate_libs, reports, runs_root, tmp_path, key, pair):
    """cell_rise <-> cell_fall, or rise_transition <-> fall_transition, of INVx1's A->Y arc: Y's rise and
    fall differ by more than DELAY_TOL at the verify points (the transitions at all 36: Y's pmos is the
    weaker), so both swapped tables miss by a value, on that arc alone (and its max_capacitance corner)."""
    lib = read_library(candidate_libs[key])
    tables = faults.SWAP_PAIRS[pair]
    diff = faults.edge_difference(lib, INV, "Y", "combinational", tables, DELAY_POINTS, config.DELAY_TOL)
    print(diff.to_string())
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_edges(lib, INV, "Y", "combinational", tables), runs_root, tmp_path,
                              f"swap_inv_{pair}")
    print(misses_text(rep))
    assert_caught_only_on(rep, reports[key], {(INV, a, e) for a in (INV_ARC, at_max_cap(INV_ARC)) for e in tables},
                           {(INV, INV_ARC, e) for e in tables})


@pytest.mark.parametrize("constraint", ["setup", "hold"])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_constraint_rise_fall_swap_is_caught(candidate_libs, reports, runs_root, tmp_path, key, constraint):
    """Both D edges' tables of the kind's flop exchanged. Main job, before the sample changed: every
    table caught at 2 or 3 of its 3 points (DFFLQNx1 plain netlist: margins 1.05-10.3)."""
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    timing_type, arc = constraint_arc(dff, constraint)
    pin = FLOPS[dff].data
    pair = ("rise_constraint", "fall_constraint")
    diff = faults.edge_difference(lib, dff, pin, timing_type, pair, CONSTRAINT_POINTS, config.CONSTRAINT_TOL)
    print(diff.to_string())
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_edges(lib, dff, pin, timing_type, pair), runs_root, tmp_path, "swap_con")
    print(misses_text(rep))
    assert_caught_only_on(rep, reports[key], {(dff, arc, e) for e in pair}, {(dff, arc, e) for e in pair})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_setup_for_hold_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    dff = FLOP[key[0]]
    (_, setup), (_, hold) = constraint_arc(dff, "setup"), constraint_arc(dff, "hold")
    rep = _verify_model_fault(faults.setup_for_hold(read_library(candidate_libs[key]), dff), runs_root, tmp_path,
                              "min_for_max")
    print(misses_text(rep))
    allowed = {(dff, a, e) for a in (setup, hold) for e in ("rise_constraint", "fall_constraint")}
    assert_caught_only_on(rep, reports[key], allowed, {(dff, setup, "rise_constraint"),
                                                       (dff, hold, "fall_constraint")})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_inverter_sense_flip_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    rep = _verify_model_fault(faults.flip_sense(read_library(candidate_libs[key])), runs_root, tmp_path, "sense")
    print(misses_text(rep))
    assert_caught_only_on(rep, reports[key], {(INV, INV_ARC, "timing_sense")}, {(INV, INV_ARC, "timing_sense")})
    row = rep.table[(rep.table["cell"] == INV) & (rep.table["entry"] == "timing_sense")].iloc[0]
    assert not row["passed"] and row["detail"] == "declared positive_unate, simulated negative_unate"


@pytest.mark.parametrize("factor", [1000.0, 1e-3], ids=["ps_values_ns_header", "ps_values_fs_header"])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_time_unit_off_by_1000_is_caught(candidate_libs, runs_root, tmp_path, key, factor):
    """Values written in ps under a header that says 1ns (or 1fs): every time entry misses by more than
    100 times its limit for ns; for fs every lookup extrapolates from a 0.005-0.32 ps index and lands
    tens of ps off, except by chance (measured: DFFHQNx1's hold fall_constraint at 7.1/28 ps, pex,
    lands 0.6 ps from the direct run), so there every timed entry of every arc misses at one of its
    points at least and nine in ten timed rows miss; capacitance, sense and corner rows still pass."""
    path = tmp_path / "unit.lib"
    path.write_text(faults.wrong_time_unit(read_text(candidate_libs[key]), factor))
    rep = verify_library(path, runs_root)
    print(misses_text(rep))
    t = rep.table
    recorded = t["failure"] == "recorded"  # a value the library says it has not got (no Method B fit)
    assert not t.loc[recorded, "passed"].any()
    t = t[~recorded]
    timed = t["entry"].isin(["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                             "fall_constraint", "ensettle_tau_b", "ensettle_t0_b", "ensettle_tau_a"])
    assert t.loc[~timed, "passed"].all(), misses_text(rep)
    assert (t.loc[timed, "failure"] == "").all()
    in_time = timed & (t["entry"] != "ensettle_t0_b")  # T0's row holds a log of a window, not a time
    if factor > 1:
        assert (~t.loc[timed, "passed"]).all(), format_report(rep)
        rows = t[in_time]
        print(f"time unit x{factor} {key}: smallest margin {rows['margin'].min():.4g} of {len(rows)} time rows")
        check_missed_by(rows["error"], rows["limit"], UNIT_NS_FAULT_TIMES,
                        labels=list(zip(rows["cell"], rows["arc"], rows["entry"], rows["point"])))
    else:
        missed = (~t[timed]["passed"]).groupby([t[timed]["cell"], t[timed]["arc"], t[timed]["entry"]]).any()
        assert missed.all(), format_report(rep)
        print(f"time unit x{factor} {key}: {(~t.loc[timed, 'passed']).sum()} of {timed.sum()} timed rows missed")
        check_missed_fraction(~t.loc[timed, "passed"], where=f"time unit x{factor} {key}")


def entry_types(dff: str) -> list[tuple[str, str, str, str, str]]:
    """(cell, pin, timing_type, verify's arc name, entry) of every table entry type: the flop's clock-to-Q
    and constraint tables under its own edge's names, and the inverter's delay tables."""
    d = FLOPS[dff]
    delays = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return ([(dff, d.out, d.delay_timing_type, c2q_arc(dff), e) for e in delays]
            + [(INV, "Y", "combinational", INV_ARC, e) for e in delays]
            + [(dff, d.data, *constraint_arc(dff, k), e) for k in ("setup", "hold")
               for e in ("rise_constraint", "fall_constraint")])


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_a_factor_of_two_is_caught_on_every_entry_type(candidate_libs, reports, runs_root, tmp_path, key,
                                                       factor):
    """Every table entry type of the kind's flop and of INVx1, and every input pin's capacitance, on both
    pushout settings (the po5 tables are their own measurements: DFFHQNx1's hold_rising fall_constraint
    is 2.26 ps at the 226 / 7.1 ps point at po5, so halving it moves it by less than CONSTRAINT_TOL there
    and the catch is at another point). Main job, before the sample changed: each constraint entry of
    DFFLQNx1 (plain netlist) caught at 1-3 of its 3 points, as DFFHQNx1's (extracted). A delay table's
    max_capacitance corner row may move with it."""
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    for cell, pin, timing_type, arc, entry in entry_types(dff):
        rep = _verify_model_fault(faults.scale_table(lib, cell, pin, timing_type, entry, factor), runs_root,
                                  tmp_path, f"x{factor}_{entry}")
        assert_caught_only_on(rep, reports[key], {(cell, arc, entry), (cell, at_max_cap(arc), entry)},
                               {(cell, arc, entry)})
    for cell, pin in ((dff, FLOPS[dff].clock), (dff, FLOPS[dff].data), (INV, "A")):
        rep = _verify_model_fault(faults.scale_capacitance(lib, cell, pin, factor), runs_root, tmp_path,
                                  f"x{factor}_{pin}")
        assert_caught_only_on(rep, reports[key], {(cell, f"pin {pin}", "capacitance")},
                               {(cell, f"pin {pin}", "capacitance")})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_tau_written_in_ns_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    """ensettle_tau_b printed in ns under a header that says ps: read back 1000x small."""
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    arc = meta_arc(lib, dff)
    rep = _verify_model_fault(faults.scale_meta(lib, dff, tau_factor=1e-3), runs_root, tmp_path, "tau_ns")
    assert_caught_only_on(rep, reports[key], {(dff, arc, "ensettle_tau_b"), (dff, arc, "ensettle_t0_b")},
                           {(dff, arc, "ensettle_tau_b")})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_on_tau_or_t0_is_caught(candidate_libs, reports, runs_root, tmp_path, key, factor):
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    arc = meta_arc(lib, dff)
    rep = _verify_model_fault(faults.scale_meta(lib, dff, t0_factor=factor), runs_root, tmp_path, f"t0x{factor}")
    assert_caught_only_on(rep, reports[key], {(dff, arc, "ensettle_t0_b")}, {(dff, arc, "ensettle_t0_b")})
    rep = _verify_model_fault(faults.scale_meta(lib, dff, tau_factor=factor), runs_root, tmp_path, f"taux{factor}")
    assert_caught_only_on(rep, reports[key], {(dff, arc, "ensettle_tau_b"), (dff, arc, "ensettle_t0_b")},
                           {(dff, arc, "ensettle_tau_b")})


@pytest.mark.parametrize("factor", [1e-3, 2.0, 0.5], ids=["ns", "x2", "x0.5"])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_tau_a_written_wrong_is_caught(candidate_libs, reports, runs_root, tmp_path, key, factor):
    """ensettle_tau_a in ns under a ps header (read back 1000x small), doubled or halved: caught on the
    keeper row alone, by the slope of the direct .ic runs."""
    lib = read_library(candidate_libs[key])
    dff = FLOP[key[0]]
    arc = keeper_arc(lib, dff)
    rep = _verify_model_fault(faults.scale_meta(lib, dff, tau_a_factor=factor), runs_root, tmp_path,
                              f"tau_a_{factor}")
    assert_caught_only_on(rep, reports[key], {(dff, arc, "ensettle_tau_a")}, {(dff, arc, "ensettle_tau_a")})


# -- pin capacitance: rise, fall and their maximum -------------------------------------------------
CAP_ENTRIES = ("rise_capacitance", "fall_capacitance", "capacitance")


def _cap_row(rep: VerifyReport, cell: str, pin: str, entry: str):
    t = rep.table
    rows = t[(t["cell"] == cell) & (t["arc"] == f"pin {pin}") & (t["entry"] == entry)]
    assert len(rows) == 1, (cell, pin, entry, len(rows))
    return rows.iloc[0]


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_every_input_pin_carries_rise_and_fall_capacitance_and_verify_passes_them(candidate_libs, reports,
                                                                                   key):
    """Every input pin of every characterized cell: rise_capacitance and fall_capacitance written,
    capacitance their maximum, the held state named where the cell has another input; one verify row
    per entry, passed by a value (CAP_TOL against verify's own maximum over its own held-state runs)."""
    from ensettle.cells import describe

    lib = read_library(candidate_libs[key])
    rep = reports[key]
    for cell in lib.cells:
        desc = describe(cell.name)
        pins = {p.name: p for p in cell.pins}
        for name in desc.inputs:
            p = pins[name]
            assert p.rise_capacitance_f is not None and p.fall_capacitance_f is not None, (cell.name, name)
            assert p.capacitance_f == max(p.rise_capacitance_f, p.fall_capacitance_f), (cell.name, name)
            if len(desc.inputs) > 1:
                others = [o for o in desc.inputs if o != name]
                assert p.cap_held is not None
                for edge, held in zip(("rise", "fall"), p.cap_held.split(", ")):
                    assert held.split(" ", 1)[0] == edge
                    assert sorted(h.split("=")[0] for h in held.split(" ")[1:]) == sorted(others), p.cap_held
            else:
                assert p.cap_held is None
            for entry in CAP_ENTRIES:
                row = _cap_row(rep, cell.name, name, entry)
                print(f"{key} {cell.name} {name} {entry}: lib {row['liberty'] * 1e15:.4f} fF sim "
                      f"{row['simulated'] * 1e15:.4f} fF margin {row['margin']:.3f} | {row['detail']}")
                assert row["passed"] and row["failure"] == "", row.to_dict()
                check_margins([row["margin"]], where=f"{key} {cell.name} {name} {entry}")


def _cap_swap_caught(rep: VerifyReport, lib, cell: str, pin: str) -> set[tuple[str, str, str]]:
    """The rows a rise/fall swap must move past CAP_TOL, from the clean report's simulated values:
    the swapped file says rise = fall and fall = rise."""
    from ensettle.checks.verify import gate

    p = next(q for c in lib.cells if c.name == cell for q in c.pins if q.name == pin)
    swapped = {"rise_capacitance": p.fall_capacitance_f, "fall_capacitance": p.rise_capacitance_f}
    return {(cell, f"pin {pin}", e) for e, v in swapped.items()
            if not gate(e, v, _cap_row(rep, cell, pin, e)["simulated"])}


@pytest.mark.parametrize("key", [KEYS[0], KEYS[2]], ids=["pex_po10", "cdl_po10"])
def test_pin_capacitance_rise_fall_swap(candidate_libs, reports, runs_root, tmp_path, key):
    """rise_capacitance <-> fall_capacitance on each input pin, re-simulated (the pin capacitances are the
    same in both pushout settings' files). Where they differ by more than CAP_TOL the swap must miss on
    that entry by a value and nowhere else; where they do not it lies inside the gate, must not miss at
    all, and stands in SHORTFALLS.md as fault-cap-swap-<kind> with the largest error a swapped entry
    shows against its direct run (measured: D's swapped rise_capacitance 3.34 % from its direct run on
    DFFHQNx1 pex, 2.63 % on DFFLQNx1 cdl, against CAP_TOL's 5 %; CLK's and A's <= 0.07 %). The
    differences are printed."""
    from ensettle.checks import faults_cap

    lib = read_library(candidate_libs[key])
    diff = faults_cap.rise_fall_difference(lib)
    print(diff.to_string())
    assert len(diff) == sum(len(c.pins) - 1 for c in lib.cells)  # every input pin (each cell has one output)
    clean = reports[key]
    uncaught = []
    for _, d in diff.iterrows():
        rep = _verify_model_fault(faults_cap.swap_pin_capacitance(lib, d["cell"], d["pin"]), runs_root, tmp_path,
                                  f"capswap_{d['pin']}")
        required = _cap_swap_caught(clean, lib, d["cell"], d["pin"])
        allowed = {(d["cell"], f"pin {d['pin']}", e) for e in ("rise_capacitance", "fall_capacitance")}
        if required:
            assert_caught_only_on(rep, clean, allowed, required)
            continue
        both = clean.table.merge(rep.table, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
        assert (both["passed_clean"] == both["passed_fault"]).all(), misses_text(rep)
        for entry in ("rise_capacitance", "fall_capacitance"):
            r = _cap_row(rep, d["cell"], d["pin"], entry)
            uncaught.append(abs(r["error"]) / r["simulated"])
            print(f"not caught: {d['cell']} {d['pin']} {entry}: swapped {r['liberty'] * 1e15:.4f} fF against "
                  f"{r['simulated'] * 1e15:.4f} fF simulated, {100 * uncaught[-1]:.2f} % (limit "
                  f"{100 * config.CAP_TOL.rel:g} %)")
    listed_or_caught(f"fault-cap-swap-{key[0]}", not uncaught, max(uncaught, default=0.0), 5e-5,
                     f"the pin-capacitance rise/fall swap on {key[0]}")


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_a_factor_of_two_on_each_pin_capacitance_entry_is_caught(candidate_libs, reports, runs_root, tmp_path,
                                                                 key, factor):
    """rise_capacitance, fall_capacitance or capacitance of one input pin doubled (halved): a miss by a
    value on that pin's entry and on nothing else, for every input pin of every cell."""
    from ensettle.cells import describe
    from ensettle.checks import faults_cap

    lib = read_library(candidate_libs[key])
    for cell in lib.cells:
        for pin in describe(cell.name).inputs:
            for entry in CAP_ENTRIES:
                rep = _verify_model_fault(faults_cap.scale_pin_capacitance(lib, cell.name, pin, entry, factor),
                                          runs_root, tmp_path, f"capx{factor}_{pin}_{entry}")
                target = {(cell.name, f"pin {pin}", entry)}
                assert_caught_only_on(rep, reports[key], target, target)

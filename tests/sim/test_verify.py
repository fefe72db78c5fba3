"""`ensettle verify` on the session's four characterized libraries, and on planted Liberty faults.

The verifier re-simulates with its own decks (decks/verify_*.sp) at points the tables never saw.
A clean library must pass every check; each planted fault must be caught by a value outside its
tolerance on the faulted arc and entry (failure == "": a value, not a simulator error), and nothing
else may miss. The faulted files are verified with the same decks, so their runs come from the
run-folder cache: the faults cost no new ngspice work.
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

from verify_faults import ROW_KEY, assert_caught_only_on, misses_text

DFF, INV = "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"
SESSION_FLOPS = [c for c in config.CI_SAMPLE_CELLS if c in FLOPS]
KEYS = [(k, p) for k in config.NETLIST_KINDS for p in config.PUSHOUT_SETTINGS]
C2Q_ARC = "CLK->QN rising_edge"
INV_ARC = "A->Y combinational"
SETUP_ARC, HOLD_ARC = "CLK->D setup_rising", "CLK->D hold_rising"
DELAY_POINTS = [{"input_net_transition": s, "total_output_net_capacitance": c} for s in SLEWS_S for c in LOADS_F]
CONSTRAINT_POINTS = [{"constrained_pin_transition": d, "related_pin_transition": c} for d, c in CONSTRAINT_POINTS_S]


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
    assert (numeric["margin"] <= 1.0).all() and not numeric["extrapolated"].any()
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
    assert present | set(lib.cells_left_out) == set(config.CI_SAMPLE_CELLS)
    counts = valued.groupby(["cell", "arc", "entry"]).size().to_dict()
    if INV in present:
        for entry in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert counts[(INV, INV_ARC, entry)] == len(DELAY_POINTS)
        assert counts[(INV, INV_ARC, "timing_sense")] == 1 and counts[(INV, "pin A", "capacitance")] == 1
    for cell in (c for c in SESSION_FLOPS if c in present):  # each flop's arcs under its own edge's names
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
    # where the swap is visible: QN's rise and fall transitions differ by more than DELAY_TOL
    diff = faults.edge_difference(lib, DFF, "QN", "rising_edge", ("rise_transition", "fall_transition"),
                                  DELAY_POINTS, config.DELAY_TOL)
    print(diff.to_string())
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_clk_to_q(lib), runs_root, tmp_path, "swap_c2q")
    print(misses_text(rep))
    entries = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert_caught_only_on(rep, reports[key], {(DFF, C2Q_ARC, e) for e in entries},
                           {(DFF, C2Q_ARC, "rise_transition"), (DFF, C2Q_ARC, "fall_transition")})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_clk_to_q_delay_swap_alone_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    """cell_rise <-> cell_fall only: on the 7x7 grid the verify points reach 32.6 fF, where QN's rise
    and fall delays differ by more than DELAY_TOL."""
    lib = read_library(candidate_libs[key])
    diff = faults.edge_difference(lib, DFF, "QN", "rising_edge", ("cell_rise", "cell_fall"), DELAY_POINTS,
                                  config.DELAY_TOL)
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_edges(lib, DFF, "QN", "rising_edge", ("cell_rise", "cell_fall")),
                              runs_root, tmp_path, "swap_cell")
    assert_caught_only_on(rep, reports[key], {(DFF, C2Q_ARC, "cell_rise"), (DFF, C2Q_ARC, "cell_fall")},
                           {(DFF, C2Q_ARC, "cell_rise"), (DFF, C2Q_ARC, "cell_fall")})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_inverter_rise_fall_swap_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    lib = read_library(candidate_libs[key])
    pair = ("cell_rise", "cell_fall")
    diff = faults.edge_difference(lib, INV, "Y", "combinational", pair, DELAY_POINTS, config.DELAY_TOL)
    print(diff.to_string())
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_edges(lib, INV, "Y", "combinational", pair), runs_root, tmp_path, "swap_inv")
    print(misses_text(rep))
    assert_caught_only_on(rep, reports[key], {(INV, INV_ARC, e) for e in pair}, {(INV, INV_ARC, e) for e in pair})


@pytest.mark.parametrize("timing_type, arc", [("setup_rising", SETUP_ARC), ("hold_rising", HOLD_ARC)])
@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_constraint_rise_fall_swap_is_caught(candidate_libs, reports, runs_root, tmp_path, key, timing_type,
                                             arc):
    lib = read_library(candidate_libs[key])
    pair = ("rise_constraint", "fall_constraint")
    diff = faults.edge_difference(lib, DFF, "D", timing_type, pair, CONSTRAINT_POINTS, config.CONSTRAINT_TOL)
    print(diff.to_string())
    assert diff["beyond_tolerance"].any()
    rep = _verify_model_fault(faults.swap_edges(lib, DFF, "D", timing_type, pair), runs_root, tmp_path, "swap_con")
    print(misses_text(rep))
    assert_caught_only_on(rep, reports[key], {(DFF, arc, e) for e in pair}, {(DFF, arc, e) for e in pair})


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_setup_for_hold_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    rep = _verify_model_fault(faults.setup_for_hold(read_library(candidate_libs[key])), runs_root, tmp_path,
                              "min_for_max")
    print(misses_text(rep))
    allowed = {(DFF, a, e) for a in (SETUP_ARC, HOLD_ARC) for e in ("rise_constraint", "fall_constraint")}
    assert_caught_only_on(rep, reports[key], allowed, {(DFF, SETUP_ARC, "rise_constraint"),
                                                       (DFF, HOLD_ARC, "fall_constraint")})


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
        assert (t.loc[in_time, "error"].abs() > 100 * t.loc[in_time, "limit"]).all()
    else:
        missed = (~t[timed]["passed"]).groupby([t[timed]["cell"], t[timed]["arc"], t[timed]["entry"]]).any()
        assert missed.all(), format_report(rep)
        assert (~t.loc[timed, "passed"]).mean() >= 0.9, format_report(rep)


ENTRY_TYPES = [
    (DFF, "QN", "rising_edge", C2Q_ARC, e) for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
] + [
    (INV, "Y", "combinational", INV_ARC, e) for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
] + [
    (DFF, "D", t, a, e) for t, a in (("setup_rising", SETUP_ARC), ("hold_rising", HOLD_ARC))
    for e in ("rise_constraint", "fall_constraint")
]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("key", [KEYS[0], KEYS[2]], ids=["pex_po10", "cdl_po10"])
def test_a_factor_of_two_is_caught_on_every_entry_type(candidate_libs, reports, runs_root, tmp_path, key,
                                                       factor):
    lib = read_library(candidate_libs[key])
    for cell, pin, timing_type, arc, entry in ENTRY_TYPES:
        rep = _verify_model_fault(faults.scale_table(lib, cell, pin, timing_type, entry, factor), runs_root,
                                  tmp_path, f"x{factor}_{entry}")
        assert_caught_only_on(rep, reports[key], {(cell, arc, entry)}, {(cell, arc, entry)})
    for cell, pin in ((DFF, "CLK"), (DFF, "D"), (INV, "A")):
        rep = _verify_model_fault(faults.scale_capacitance(lib, cell, pin, factor), runs_root, tmp_path,
                                  f"x{factor}_{pin}")
        assert_caught_only_on(rep, reports[key], {(cell, f"pin {pin}", "capacitance")},
                               {(cell, f"pin {pin}", "capacitance")})




def _keeper_arc(lib, cell: str = DFF) -> str:
    note = next(c for c in lib.cells if c.name == cell).meta_a_note
    return "keeper sign up" if "sign up" in note else "keeper sign down"


def _meta_arc(lib, cell: str = DFF) -> str:
    note = next(c for c in lib.cells if c.name == cell).meta_note
    if "no tau written" in note:  # a recorded Method B failure (verify: failure "recorded")
        return "metastability"
    return "metastability D rise" if "D rise" in note else "metastability D fall"


@pytest.mark.parametrize("key", KEYS, ids=["_".join(k) for k in KEYS])
def test_tau_written_in_ns_is_caught(candidate_libs, reports, runs_root, tmp_path, key):
    """ensettle_tau_b printed in ns under a header that says ps: read back 1000x small."""
    lib = read_library(candidate_libs[key])
    arc = _meta_arc(lib)
    rep = _verify_model_fault(faults.scale_meta(lib, tau_factor=1e-3), runs_root, tmp_path, "tau_ns")
    assert_caught_only_on(rep, reports[key], {(DFF, arc, "ensettle_tau_b"), (DFF, arc, "ensettle_t0_b")},
                           {(DFF, arc, "ensettle_tau_b")})


@pytest.mark.parametrize("key", KEYS[:1] + KEYS[2:3], ids=["pex_po10", "cdl_po10"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_on_tau_or_t0_is_caught(candidate_libs, reports, runs_root, tmp_path, key, factor):
    lib = read_library(candidate_libs[key])
    arc = _meta_arc(lib)
    rep = _verify_model_fault(faults.scale_meta(lib, t0_factor=factor), runs_root, tmp_path, f"t0x{factor}")
    assert_caught_only_on(rep, reports[key], {(DFF, arc, "ensettle_t0_b")}, {(DFF, arc, "ensettle_t0_b")})
    rep = _verify_model_fault(faults.scale_meta(lib, tau_factor=factor), runs_root, tmp_path, f"taux{factor}")
    assert_caught_only_on(rep, reports[key], {(DFF, arc, "ensettle_tau_b"), (DFF, arc, "ensettle_t0_b")},
                           {(DFF, arc, "ensettle_tau_b")})


@pytest.mark.parametrize("factor", [1e-3, 2.0, 0.5], ids=["ns", "x2", "x0.5"])
@pytest.mark.parametrize("key", KEYS[:1] + KEYS[2:3], ids=["pex_po10", "cdl_po10"])
def test_tau_a_written_wrong_is_caught(candidate_libs, reports, runs_root, tmp_path, key, factor):
    """ensettle_tau_a in ns under a ps header (read back 1000x small), doubled or halved: caught on the
    keeper row alone, by the slope of the direct .ic runs."""
    lib = read_library(candidate_libs[key])
    arc = _keeper_arc(lib)
    rep = _verify_model_fault(faults.scale_meta(lib, tau_a_factor=factor), runs_root, tmp_path, f"tau_a_{factor}")
    assert_caught_only_on(rep, reports[key], {(DFF, arc, "ensettle_tau_a")}, {(DFF, arc, "ensettle_tau_a")})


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
                assert row["passed"] and row["failure"] == "" and row["margin"] <= 1.0, row.to_dict()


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
    """rise_capacitance <-> fall_capacitance on each input pin. Where they differ by more than CAP_TOL
    the swap must miss on that entry by a value and nowhere else; where they do not (every pin measured
    so far: D's rise and fall are 2-3 % apart, CLK's and A's < 0.1 %) it lies inside the gate and must
    not miss at all. The differences are printed."""
    from ensettle.checks import faults_cap

    lib = read_library(candidate_libs[key])
    diff = faults_cap.rise_fall_difference(lib)
    print(diff.to_string())
    assert len(diff) == sum(len(c.pins) - 1 for c in lib.cells)  # every input pin (each cell has one output)
    clean = reports[key]
    for _, d in diff.iterrows():
        rep = _verify_model_fault(faults_cap.swap_pin_capacitance(lib, d["cell"], d["pin"]), runs_root, tmp_path,
                                  f"capswap_{d['pin']}")
        required = _cap_swap_caught(clean, lib, d["cell"], d["pin"])
        allowed = {(d["cell"], f"pin {d['pin']}", e) for e in ("rise_capacitance", "fall_capacitance")}
        if required:
            assert_caught_only_on(rep, clean, allowed, required)
        else:
            both = clean.table.merge(rep.table, on=ROW_KEY, suffixes=("_clean", "_fault"), validate="one_to_one")
            assert (both["passed_clean"] == both["passed_fault"]).all(), misses_text(rep)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("key", [KEYS[0], KEYS[2]], ids=["pex_po10", "cdl_po10"])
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

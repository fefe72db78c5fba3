# Figures not yet met, and what the gate left out

The one list of what Ensettle does not deliver yet, each with its measured value and the run that
measured it (command, commit, date). CI prints it. No release is cut while a row stands. Two kinds of
row:

- `out-<library>-<cell>-<unit>`: a unit the gate left out of a written library (README "What the gate
  leaves out"), with the error that took it out. Accuracy gates never stand here as met-by-listing: a
  written entry passes its gate, or it is absent from the library and named here. For the cells CI
  characterizes, per (netlist kind, cell) pair (`config.CI_SAMPLE`), `tests/sim/test_gate_session.py`
  compares each row with the session's measurement and fails on a unit left out without a row, or a row
  whose unit is written now.
- every other row: a figure of the study or of an issue not met yet (the two methods' agreement, a
  cost, a fit that could not be made), with today's value; the test that measures it fails when the
  value no longer matches or the figure is met (`tests/sim/test_agreement.py`, `test_meta_pair.py`,
  `test_characterize.py`, `test_gate_session.py`, `tests/tools/test_downstream.py`).

Rows of (netlist kind, cell) pairs CI does not characterize (README "CI sample": DFFHQNx2 on both kinds,
DFFHQNx1 on the plain netlist, DFFLQNx1 on the extracted one) and of Method C beyond CI's (the plain
netlist, slews beyond 5, 10 and 20 ps) name the main job alone, which measured them; CI cannot measure
them within its time (cost-ci-wall), and
`tests/sim/test_gate_session.py` fails on such a row that names the CI session.

| id | figure | limit | measured | run | reason |
|---|---|---|---|---|---|
| out-cdl_po10-DFFHQNx1-cell | DFFHQNx1_ASAP7_75t_R left out of ensettle_asap7_R_TT_cdl_po10.lib: clock-to-Q (CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain netlist, median abs error | 25% | 36.0% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The plain netlist carries no wiring parasitics: its clock-to-Q runs 35-40 % below the kit's tables, which were characterized with them; the extracted netlist of the same cell meets its 10 % (4.8 %). Our decks are not the cause: the same decks on the extracted netlist meet the kit, and verify's own decks agree with the plain-netlist tables within their gate (worst margin 0.26). A flop's function cannot stand without its only output arc (README "What the gate leaves out"), so the whole cell is left out of both cdl libraries; its setup, hold, tau and capacitance, measured and verified, are in the report and out/results/. |
| out-cdl_po5-DFFHQNx1-cell | DFFHQNx1_ASAP7_75t_R left out of ensettle_asap7_R_TT_cdl_po5.lib: clock-to-Q (CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain netlist, median abs error | 25% | 36.0% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The plain netlist carries no wiring parasitics: its clock-to-Q runs 35-40 % below the kit's tables, which were characterized with them; the extracted netlist of the same cell meets its 10 % (4.8 %). Our decks are not the cause: the same decks on the extracted netlist meet the kit, and verify's own decks agree with the plain-netlist tables within their gate (worst margin 0.26). A flop's function cannot stand without its only output arc (README "What the gate leaves out"), so the whole cell is left out of both cdl libraries; its setup, hold, tau and capacitance, measured and verified, are in the report and out/results/. |
| out-cdl_po10-DFFLQNx1-cell | DFFLQNx1_ASAP7_75t_R left out of ensettle_asap7_R_TT_cdl_po10.lib: clock-to-Q (CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain netlist, median abs error | 25% | 38.7% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The plain netlist carries no wiring parasitics: its clock-to-Q runs 35-40 % below the kit's tables, which were characterized with them; the extracted netlist of the same cell meets its 10 % (3.7 %). Our decks are not the cause: the same decks on the extracted netlist meet the kit, and verify's own decks agree with the plain-netlist tables within their gate (worst margin 0.25). A flop's function cannot stand without its only output arc (README "What the gate leaves out"), so the whole cell is left out of both cdl libraries; its setup, hold, tau and capacitance, measured and verified, are in the report and out/results/. |
| out-cdl_po5-DFFLQNx1-cell | DFFLQNx1_ASAP7_75t_R left out of ensettle_asap7_R_TT_cdl_po5.lib: clock-to-Q (CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain netlist, median abs error | 25% | 38.7% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The plain netlist carries no wiring parasitics: its clock-to-Q runs 35-40 % below the kit's tables, which were characterized with them; the extracted netlist of the same cell meets its 10 % (3.7 %). Our decks are not the cause: the same decks on the extracted netlist meet the kit, and verify's own decks agree with the plain-netlist tables within their gate (worst margin 0.25). A flop's function cannot stand without its only output arc (README "What the gate leaves out"), so the whole cell is left out of both cdl libraries; its setup, hold, tau and capacitance, measured and verified, are in the report and out/results/. |
| out-cdl_po10-DFFHQNx2-cell | DFFHQNx2_ASAP7_75t_R left out of ensettle_asap7_R_TT_cdl_po10.lib: clock-to-Q (CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain netlist, median abs error | 25% | 35.7% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The plain netlist carries no wiring parasitics: its clock-to-Q runs 35-40 % below the kit's tables, which were characterized with them; the extracted netlist of the same cell meets its 10 % (5.1 %). Our decks are not the cause: the same decks on the extracted netlist meet the kit, and verify's own decks agree with the plain-netlist tables within their gate (worst margin 0.24). A flop's function cannot stand without its only output arc (README "What the gate leaves out"), so the whole cell is left out of both cdl libraries; its setup, hold, tau and capacitance, measured and verified, are in the report and out/results/. |
| out-cdl_po5-DFFHQNx2-cell | DFFHQNx2_ASAP7_75t_R left out of ensettle_asap7_R_TT_cdl_po5.lib: clock-to-Q (CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain netlist, median abs error | 25% | 35.7% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The plain netlist carries no wiring parasitics: its clock-to-Q runs 35-40 % below the kit's tables, which were characterized with them; the extracted netlist of the same cell meets its 10 % (5.1 %). Our decks are not the cause: the same decks on the extracted netlist meet the kit, and verify's own decks agree with the plain-netlist tables within their gate (worst margin 0.24). A flop's function cannot stand without its only output arc (README "What the gate leaves out"), so the whole cell is left out of both cdl libraries; its setup, hold, tau and capacitance, measured and verified, are in the report and out/results/. |
| downstream-sync2-cdl | the downstream check of tests/cases/sync2.v on the plain-netlist libraries (Yosys mapping, OpenSTA t_res and MTBF, write_path_spice and the ngspice arrival, the MTBF window) | 10 % on the whole path | not run | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The cdl libraries hold no flop (DFFHQNx1 is left out: out-cdl_po10-DFFHQNx1-cell, out-cdl_po5-DFFHQNx1-cell), so Yosys has nothing to map the synchronizer's flops onto. In CI, which runs DFFHQNx1 on the extracted netlist alone (README "CI sample"), the cdl libraries hold no flop either and tests/tools/test_downstream.py asserts the same refusal. The extracted-netlist libraries run the whole check. |
| downstream-sync2n-cdl | the downstream check of tests/cases/sync2n.v on the plain-netlist libraries (Yosys mapping, OpenSTA t_res and MTBF, write_path_spice and the ngspice arrival, the MTBF window) | 10 % on the whole path | not run | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The cdl libraries hold no flop (DFFLQNx1 is left out: out-cdl_po10-DFFLQNx1-cell, out-cdl_po5-DFFLQNx1-cell), so Yosys has nothing to map the synchronizer's flops onto; tests/tools/test_downstream.py asserts that refusal. The main job's extracted-netlist libraries hold DFFLQNx1 (without tau: method-b-DFFLQNx1-pex-fall); CI does not characterize it on that netlist, so sync2n's downstream check on characterized tables runs on neither kind in CI (README "CI sample"). |
| refine-pex_po5-DFFHQNx1-setup_rising-fall_constraint | DFFHQNx1 setup_rising fall_constraint, extracted netlist, 5 % pushout: the worst predicted midpoint interpolation error of any interval after refinement | 1 ps (predicted) | 8.42 ps | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Setup at 5 % pushout jumps along a line across the table: the outermost crossing moves from the steep part of the clock-to-Q curve to its shoulder at a CLK slew that grows with the D slew (D 5-20 ps: between CLK 100 and 120 ps, D 40 ps: 125-130, D 80 ps: 130-140, D 160 ps: 160-240, D 320 ps: 240-320). Refinement (README "Each constraint table on its own CLK index") added its 6 columns (100, 120, 125, 130, 140, 240 ps); one interval per D row straddles the jump, so STA's interpolation there can be off by up to the jump (6-12 ps). Verify's fixed points pass (D 56.6 / CLK 113 ps: table -7.27 ps, direct -6.94 ps, margin 0.16); the kit's 7x7 index missed there by 8.02 ps before. The po10 table of the same curves bends smoothly (predicted within 1 ps). |
| refine-pex_po5-DFFLQNx1-setup_falling-rise_constraint | DFFLQNx1 setup_falling rise_constraint, extracted netlist, 5 % pushout: the worst predicted midpoint interpolation error of any interval after refinement | 1 ps (predicted) | 9.12 ps | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Setup at 5 % pushout jumps along a line across the table: the outermost crossing moves from the steep part of the clock-to-Q curve to its shoulder at a CLK slew that grows with the D slew (D 5-40 ps: between CLK 150 and 160 ps, D 80 ps: 140-160, D 160 ps and 320 ps beyond). Refinement (README "Each constraint table on its own CLK index") added its 6 columns (120, 140, 150, 180, 200, 240 ps); one interval per D row straddles the jump, so STA's interpolation there can be off by up to the jump (6-12 ps). Verify's fixed points pass (D 56.6 / CLK 113 ps: table -15.96 ps, direct -15.89 ps, margin 0.04); the kit's 7x7 index missed there by 7.05 ps before. The po10 table of the same curves bends smoothly (predicted within 1 ps). |
| refine-pex_po5-DFFHQNx2-setup_rising-fall_constraint | DFFHQNx2 setup_rising fall_constraint, extracted netlist, 5 % pushout: the worst predicted midpoint interpolation error of any interval after refinement (main job) | 1 ps (predicted) | 12.36 ps | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Setup at 5 % pushout jumps along a line across the table: the outermost crossing moves from the steep part of the clock-to-Q curve to its shoulder at a CLK slew that grows with the D slew (D 5-20 ps: between CLK 120 and 140 ps, D 40 ps: 140-145, D 80 ps: 150-160, D 160 ps: 160-200, D 320 ps: 240-320). Refinement (README "Each constraint table on its own CLK index") added its 6 columns (120, 140, 145, 150, 200, 240 ps); one interval per D row straddles the jump, so STA's interpolation there can be off by up to the jump (6-12 ps). Verify's fixed points pass (D 56.6 / CLK 113 ps: table -7.05 ps, direct -6.80 ps, margin 0.13); the kit's 7x7 index missed there by 6.88 ps before. The po10 table of the same curves bends smoothly (predicted within 1 ps). |
| method-b-DFFLQNx1-pex-fall | Method B's tau, DFFLQNx1, extracted netlist, D fall (CLK 20 ps falling, D 20 ps, QN 1.44 fF, one max timestep 0.25 ps) | a fitted tau | no fit | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The fine search ends by ordering, but the walk toward dt_meta turns noisy near 1e-16 s: the log-linear run from 6 tau above the undisturbed clock-to-Q holds 4 points (indices 4..7), 6 needed (at ae5a7e3, as a process per probe: 5 points, indices 4..8; the walk's points differ by the last digits of clock-to-Q, 1e-17 s, which is what the walk meets at this depth). With one max timestep of 0.1 ps for the whole search and walk the same edge walked cleanly down to 1e-19 s at ae5a7e3 (local slope 12.1-13.1 ps), so the noise is the 0.25 ps step's, not the cell's; the project keeps one max step (0.25 ps) for every Method B run. Recorded, no value: the pex Liberty carries no ensettle_tau_b/ensettle_t0_b for DFFLQNx1 (the D rise tau alone, 13.20 ps, might be the smaller), only the note saying why; Method A's tau (ensettle_tau_a 13.79 ps) is written. |
| agree-DFFHQNx1-pex-rise-a_vs_b | Method A's tau (keeper, sign down) against Method B's (the cell through its clock edge), extracted netlist, D rise | 5 % or 0.2 ps | 5.0% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Both methods agree with their own direct runs within 1.4 % (A: .ic runs at held-out dV, B: clock-path runs at held-out dt), so neither fit is off: the two measure different things. A's local slope is flat (13.6-13.9 ps) from 1e-4 to 1e-7 V: the loop regenerating from a DC-settled state, CLK held high for ever. B's local slope (measured at ae5a7e3) is still rising across its whole fit range (12.5 ps at 5.6e-15 s to 13.2 ps at 1e-17 s, clock-to-Q 124-207 ps after the edge) when the simulator's floor stops it: after a real clock edge the loop has not reached that settled state yet. Holding D at VDD instead of 0 in Method A moves tau_A by 0.7 % (plain: 5.16 to 5.20 ps), so the input stage's bias is not the cause. A is the larger (the conservative one for MTBF); the Liberty's MTBF figures are B's, the edge STA times. |
| agree-DFFHQNx1-pex-fall-a_vs_b | Method A's tau (sign up) against Method B's, extracted netlist, D fall | 5 % or 0.2 ps | 5.7% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | As agree-DFFHQNx1-pex-rise-a_vs_b: B's local slope rises from 12.1 to 13.2 ps across its fit range, A's is flat at 13.6-13.9 ps. |
| agree-DFFHQNx1-pex-rise-a_vs_direct | Method A's tau against the clock-path direct runs `ensettle verify` uses (fixed held-out offsets), extracted netlist, D rise | 5 % or 0.2 ps | 5.2% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The clock-path reference (13.16 ps) measures what Method B measures (B within 0.1 %); A (13.84 ps) differs from it for the reason given in agree-DFFHQNx1-pex-rise-a_vs_b. A agrees with its own direct .ic runs within 1.4 %. |
| agree-DFFHQNx1-pex-fall-a_vs_direct | Method A's tau against the clock-path direct runs, extracted netlist, D fall | 5 % or 0.2 ps | 5.4% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | As agree-DFFHQNx1-pex-rise-a_vs_direct: reference 13.06 ps, tau_A 13.77 ps; A agrees with its own direct .ic runs within 0.2 %. |
| agree-DFFHQNx1-cdl-fall-a_vs_direct | Method A's tau against the clock-path direct runs, plain netlist, D fall | 5 % or 0.2 ps | 5.2% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | As agree-DFFHQNx1-pex-rise-a_vs_direct on the plain netlist: reference 4.91 ps, tau_A 5.16 ps; A's local slope is flat at 5.15-5.18 ps, B's rises from 4.34 to 4.98 ps across its fit range; A against B itself is 4.7 % here (met). A agrees with its own direct .ic runs within 0.8 %. |
| agree-DFFLQNx1-cdl-fall-a_vs_direct | Method A's tau against the clock-path direct runs, DFFLQNx1, plain netlist, D fall | 5 % or 0.2 ps | 5.1% | CI session `bash run.sh test` (tests/conftest.py) and the main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | As agree-DFFHQNx1-pex-rise-a_vs_direct: reference 4.89 ps, tau_A 5.14 ps; A against B itself is 3.8 % here (met); each method agrees with its own direct runs within 1 %. |
| agree-DFFHQNx2-pex-rise-a_vs_b | Method A's tau against Method B's, DFFHQNx2, extracted netlist, D rise (main job) | 5 % or 0.2 ps | 6.4% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | As agree-DFFHQNx1-pex-rise-a_vs_b: tau_A 14.60 ps, tau_B 13.73 ps; each agrees with its own direct runs (A 1.7 %, B 0.2 %). |
| agree-DFFHQNx2-pex-fall-a_vs_b | as above, D fall (main job) | 5 % or 0.2 ps | 7.2% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | tau_A 14.48 ps, tau_B 13.51 ps; each within 1.1 % of its own direct runs. |
| agree-DFFHQNx2-pex-rise-a_vs_direct | Method A's tau against the clock-path direct runs, DFFHQNx2, extracted netlist, D rise (main job) | 5 % or 0.2 ps | 5.7% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The clock-path reference (13.81 ps) measures what B measures (B within 0.6 %); A (14.60 ps) is the larger, for the reason given in agree-DFFHQNx1-pex-rise-a_vs_b. |
| agree-DFFHQNx2-pex-fall-a_vs_direct | as above, D fall (main job) | 5 % or 0.2 ps | 7.1% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Reference 13.52 ps, tau_A 14.48 ps; B within 0.1 % of it. |
| agree-DFFHQNx2-cdl-fall-a_vs_b | Method A's tau against Method B's, DFFHQNx2, plain netlist, D fall (main job) | 5 % or 0.2 ps | 7.7% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | tau_A 5.47 ps (its own direct runs 5.44 ps), tau_B 5.08 ps (its own held-out runs 5.10 ps): each method agrees with itself, the two measure different things (as agree-DFFHQNx1-pex-rise-a_vs_b). DFFHQNx2's tau_A is 6 % above DFFHQNx1's (5.47 against 5.16 ps) while its tau_B is 3 % above: the methods part further on this cell. |
| agree-DFFHQNx2-cdl-rise-a_vs_direct | Method A's tau against the clock-path direct runs, DFFHQNx2, plain netlist, D rise (main job) | 5 % or 0.2 ps | 5.2% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Reference 5.20 ps, tau_A 5.47 ps; A against B itself 4.2 % (met). |
| agree-DFFHQNx2-cdl-fall-a_vs_direct | as above, D fall (main job) | 5 % or 0.2 ps | 9.6% | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | Reference 4.99 ps, tau_A 5.47 ps, tau_B 5.08 ps (B within 1.8 % of the reference). Beyond the brief's figure: no class bound is claimed; the Liberty's MTBF figures are B's. |
| fault-tau-a-DFFLQNx1-cdl-NMM11 | a doubled fin length in DFFLQNx1's master feedback pmos (NMM11), plain netlist, caught by Method A's tau_A leaving TAU_TOL on both signs (a planted fault caught by a value) | a fitted tau_A outside 5 % or 0.2 ps | no fit: the log-linear run holds 4 points (indices 0..3), the fit needs at least 6 | CI session `bash run.sh test` (tests/sim/test_meta_pair.py) and a direct run of the same fault, commit 07e70a8, 2026-12-17 | Found when Method A's test moved to the CI sample's plain-netlist flop (DFFLQNx1; it ran DFFHQNx1 before, whose faulted pmos gives a value outside TAU_TOL). On DFFLQNx1 the faulted keeper's settling times leave the log-linear run after 4 points of the sweep, so Method A gives no tau_A at all (no value is written for such a cell: the fit fails loudly), but the fault is not caught by a value. The same cell's nmos (NMM8) doubled moves tau_A by +17 % (6.04 / 6.01 ps against 5.14 / 5.18 ps, signs up / down) and is caught by value (the same test); Method B's test catches the pmos fault on DFFLQNx1 by value. Why the faulted loop's settling leaves the log-linear run so early has not been analysed. |
| fault-cap-swap-pex | rise_capacitance and fall_capacitance exchanged on one input pin (each in turn), extracted netlist (DFFHQNx1 CLK and D, INVx1 A), caught by verify's pin-capacitance rows by a value | 5 % (CAP_TOL) | 3.34 % (DFFHQNx1 D: the swapped rise_capacitance 0.5434 fF against 0.5622 fF direct; CLK and A 0.02 % or less) | CI session `bash run.sh test` (tests/sim/test_verify.py, tests/sim/test_faults_edges_session.py), commit da6ae37, 2026-12-18 | Rise and fall differ by less than CAP_TOL on every input pin (D 2.9 %, CLK and A under 0.05 %): each swapped value lies within the gate of the other edge's direct run, so no value can catch the swap. CAP_TOL is the delay figure's 5 % and is not tightened to catch it. The brief plants a swap on an arc where the two figures differ by more than the tolerance; these differ by less, so no gate of the specification's tolerances can tell them apart: the row keeps this planted fault and its measured figure in view. |
| fault-cap-swap-cdl | as fault-cap-swap-pex, plain netlist (DFFLQNx1 CLK and D, INVx1 A) | 5 % (CAP_TOL) | 2.63 % (DFFLQNx1 D: the swapped rise_capacitance 0.3090 fF against 0.3174 fF direct; CLK and A 0.07 % or less) | CI session `bash run.sh test` (tests/sim/test_verify.py, tests/sim/test_faults_edges_session.py), commit da6ae37, 2026-12-18 | As fault-cap-swap-pex: D's rise and fall 2.1 % apart. The brief plants a swap on an arc where the two figures differ by more than the tolerance; these differ by less, so no gate of the specification's tolerances can tell them apart: the row keeps this planted fault and its measured figure in view. |
| fault-tau-b-edge-swap-pex | DFFHQNx1's ensettle_meta_b_note naming D fall where its ensettle_tau_b and ensettle_t0_b are D rise's, extracted netlist, caught by verify's Method B rows by a value | 5 % or 0.2 ps (TAU_TOL); the T0 window within a factor 1.25 | 0.89 % (tau_b 13.175 ps against the D fall direct runs' 13.059 ps; T0 window a factor 1.15) | CI session `bash run.sh test` (tests/sim/test_verify.py, tests/sim/test_faults_edges_session.py), commit da6ae37, 2026-12-18 | The two D edges' direct taus are 0.75 % apart (13.157 / 13.059 ps) and the windows a factor 1.15: the other edge's runs pass both gates. On the plain netlist the same swap is caught by the T0 window (a factor 8.6). The brief plants a swap on an arc where the two figures differ by more than the tolerance; these differ by less, so no gate of the specification's tolerances can tell them apart: the row keeps this planted fault and its measured figure in view. |
| fault-tau-a-sign-swap-pex | DFFHQNx1's ensettle_meta_a_note naming sign up where ensettle_tau_a is sign down's, extracted netlist, caught by verify's Method A row by a value | 5 % or 0.2 ps (TAU_TOL) | 0.35 % (tau_a 13.840 ps against sign up's direct runs 13.792 ps) | CI session `bash run.sh test` (tests/sim/test_verify.py, tests/sim/test_faults_edges_session.py), commit da6ae37, 2026-12-18 | The two signs' direct taus are 0.18 % apart (13.792 / 13.766 ps): one loop regenerates either way, so the note's sign cannot be told from tau. The brief plants a swap on an arc where the two figures differ by more than the tolerance; these differ by less, so no gate of the specification's tolerances can tell them apart: the row keeps this planted fault and its measured figure in view. |
| fault-tau-a-sign-swap-cdl | as fault-tau-a-sign-swap-pex, DFFLQNx1, plain netlist | 5 % or 0.2 ps (TAU_TOL) | 0.27 % (tau_a 5.180 ps against sign up's direct runs 5.194 ps) | CI session `bash run.sh test` (tests/sim/test_verify.py, tests/sim/test_faults_edges_session.py), commit da6ae37, 2026-12-18 | The two signs' direct taus are 0.16 % apart (5.194 / 5.202 ps). The brief plants a swap on an arc where the two figures differ by more than the tolerance; these differ by less, so no gate of the specification's tolerances can tell them apart: the row keeps this planted fault and its measured figure in view. |
| method-a-tmax-switch | a Method A sweep whose max timestep switches midway (0.25 ps to 5 ps after 14 points of each sign, at dV = 3.2e-6 V) rejected by Method A's ordering check | an ordering break | -1.77 ps | CI session `bash run.sh test` (tests/sim/test_meta_pair.py: DFFLQNx1, plain netlist), commit 07e70a8, 2026-12-17; the same shifts (-1.77 / -1.49 ps) on DFFHQNx1 plain at ae5a7e3 | Method A offsets a voltage, not a time: the switch lowers the settling time by 1.77 ps (sign down; 1.49 ps up) against a quarter-decade step of 2.98 ps, so settling still grows and the ordering holds. The sweep is rejected all the same, by the log-linear gate: at the switch the local slope leaves the window's median by more than 10 % and the run left is too short to fit, on both signs (tests/sim/test_meta_pair.py). Smaller switches do little: to 2.5 ps settling moves 0.40/0.36 ps, sign up is rejected by the same gate and sign down fits 3 % low (inside TAU_TOL); to 1 ps it moves 0.08 ps and tau < 0.5 %. |
| method-c-tau-cdl-fall-40ps | Method C: Method B's tau at CLK slew 40 ps, plain netlist, D fall (main job only; CI runs 5, 10 and 20 ps) | a fitted tau | no fit | main job `bash run.sh characterize`, commit 3954736, 2026-12-17 | The walk toward dt_meta turns noisy far above the fine search's floor: the log-linear run within 10 % of its median holds 2 points (indices 5..6; 6 needed). Recorded as a failure with that reason in the report and results/method_c_cdl.json; no value is written. Every other slew, kind and edge fits (tau 4.85-4.98 ps plain, 13.0-13.2 ps extracted). |
| cost-setup-hold-cpu-7x7 | CPU-seconds of the setup/hold tables on the kit's 7x7 index against the 3x3 tables they replace (main job, 3 flops, goal: no more) | no more than the 3x3: 1625 (pex), 885 (cdl) | 4008 (pex), 1575 (cdl); 6699 and 2858 at ae5a7e3 (a process per probe) | main job `bash run.sh characterize` on an empty out/, 8 cores, commit 3954736, 2026-12-17 | The tables hold 5.4x the values of the 3x3 (49 points, not 9) and up to 6 refined CLK columns per table (21 on each kind's 3 flops). The 7x7 columns take 10.5 runs per curve (5.3 per value); a refinement curve takes 16-17: its guess is the chord across a jump, so its bracket widens and its walk runs long. Captures now start from a snapshot of the storing pulse in a live ngspice (README "Captures"): 1.67x (pex) and 1.81x (cdl) less CPU for the same 9502 and 8015 probes. What would bring it down further: a refinement guess from the nearer column's own side (fewer probes per refined curve). |
| cost-cpu-per-cell-DFFHQNx1 | CPU-seconds for DFFHQNx1's whole characterization (setup/hold, Methods A and B, clock-to-Q, pin capacitance), per netlist kind (main job) | 2.5x below 1085 (pex), 605 (cdl): 434, 242 | 1605 (pex), 768 (cdl); 2507 and 1243 at ae5a7e3 | main job `bash run.sh characterize` on an empty out/, 8 cores, commit 3954736, 2026-12-17 | As cost-setup-hold-cpu-7x7: setup/hold is 81 % of the cell's CPU (1299 of 1605 pex, 582 of 768 cdl), its refinement included; Method A (keeper) was not in the 1085/605 it is measured against. |
| cost-main-job-wall | the main job (`bash run.sh characterize`: DFFHQNx1, DFFHQNx2, DFFLQNx1, INVx1, both kinds, TT, Methods A, B and C at seven CLK slews, the gate's verify of every candidate and of every written file, agreement) on 8 cores | 10 min | 28 min 34 s on 8 cores (characterization 19 min 28 s, 9059 CPU-s, 7.8 cores busy; verify, gate, agreement and report 9 min); 55 min 15 s on 6 cores beside a CI run at ae5a7e3 | main job `bash run.sh characterize` on an empty out/, 8 cores, commit 3954736, 2026-12-17 | CPU by arc class (pex / cdl): setup/hold 4008 / 1575 s (3 flops, 7x7 plus refinement), Method C 1260 / 677 s, Method B 482 / 290 s, Method A 257 / 145 s, clock-to-Q 221 / 131 s; verify of every candidate and every written file and the agreement runs take the other 9 minutes (their independent decks run as a process each, with the storing pulse). Seven brief cells at this rate: about 2370 CPU-s per flop on both kinds, 16600 CPU-s, 35 minutes on 8 cores before Method C, verify and the agreement (samples/report.md, CPU per cell); everything included about 66 minutes. 10 minutes would need about 3x less CPU again. |
| cost-ci-wall | `.ci/run` on a clean clone of main, 2 cores (`taskset -c 0,1`), empty HOME, CI=true | 30 min with today's kinds; 60 min once a latch, the clock gate and the scan flop join the sample | 36 min 29 s to 45 min 35 s over five clean-clone runs (034f967: 36 min 29 s, 2327 tests, the pipeline 23 min 15 s of it, other work on cores 2-7; 30d0953: 38 min 53 s, 2509 tests, a fresh main job on cores 2-7; 643 tests each before: 3954736: 45 min 35 s, other work on cores 2-7; 38e4ec3: 44 min 54 s; 65047c0: 38 min 40 s, the machine otherwise idle); about 90 min extrapolated with DHLx1, ICGx1 and SDFHx1 on the plain netlist; 100 min 15 s at ae5a7e3 (the old sample, a process per probe) | `.ci/run` on a clean clone (empty HOME, CI=true, no stdin, `taskset -c 0,1`), commits 034f967 and 30d0953, 2026-12-18; commits 3954736, 38e4ec3 and 65047c0, 2026-12-17 | The session's pipeline (pex: DFFHQNx1 and INVx1; cdl: DFFLQNx1 and INVx1; both pushout settings, Methods A, B and C at 5/10/20 ps, the candidates' verify, the gate, the written files' verify, agreement) took 31 min 37 s (1897 s) at 3954736 and 27 min 42 s at 65047c0, the tests after it 13 min and 10 min. Characterization 2495 CPU-s (pex 1821: setup/hold 1123, Method C 375, Method B 154, Method A 89, clock-to-Q 76; cdl 674: setup/hold 470, Method B 104, Method A 54, clock-to-Q 42); verify, agreement, gate and report about 1300 CPU-s more (0.52 per characterization CPU-s: verify's independent decks still run as a process each with the storing pulse). The extrapolation, from these CPU-seconds per arc class on the plain netlist (DFFLQNx1's), each cell's arcs counted like a flop's and its verify at 0.52 per CPU-s: a latch (a second delay table for D->Q, setup/hold at the closing edge, Methods A and B) about 1080 CPU-s, the clock gate (CLK->GCLK, setup/hold on its enable, Methods A and B) about 1020, the scan flop (setup/hold on D, SI and SE: three table sets) about 2450; +38 min on 2 cores, and their tests (faults, verify) perhaps +7 min: about 90 min. What would bring it down: verify's decks started from a snapshot of their own (verify may not share characterization's code), a refinement guess from the nearer column's own side (cost-setup-hold-cpu-7x7), and the scan flop's SI/SE tables run where they differ from D's. |

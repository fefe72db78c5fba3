# Ensettle

Ensettle measures the timing and the metastability of ASAP7 sequential cells with ngspice, from the
kit's own transistor netlists, and writes what it measured as Liberty that OpenSTA and Yosys read.
Every number in its Liberty comes from its own ngspice runs; the kit's shipped Liberty is read only
for its header (thresholds, units, derate) and, separately, to compare against.

## Two commands

On a fresh machine of this kind (the ASAP7 kit at `$PDK_ROOT/asap7`, the flow platform at
`$FLOW_HOME`, ngspice, sta and yosys on PATH), each command does all of its own set-up (apt's
python3-venv if missing, a venv in `.venv`, the Python packages) and then runs:

```sh
bash run.sh characterize     # the main job: default cell list -> out/*.lib, out/report.md
bash run.sh test             # the tests: ngspice runs into out/test-session/ (CI starts it empty)
```

`bash run.sh characterize --help` lists the options (`--cells FILE|A,B`, `--kinds pex,cdl`,
`--methods A,B,C`, `--workers N`, `--no-cache`, `--quiet`). While it simulates, progress goes to
stderr (`--quiet` silences it): on a terminal one redrawn bar (`[#####...] 103/412 pex
DFFHQNx1_ASAP7_75t_R setup_hold 3/8, 4120 ngspice runs, elapsed 42 s`), otherwise one line per
netlist kind, cell and arc class as its last task ends (`[ 17/412] pex DFFHQNx1_ASAP7_75t_R
setup_hold: 8/8 tasks, 312 ngspice runs, 95.3 CPU-s; elapsed 42.0 s`), a line of the whole pool
each time another 5 % of its tasks has ended (`[ 42/826] 5% of the tasks: ...`), and a closing line. A
simulation that fails stops the job with one line, `ensettle: error: <kind> <cell> <arc class> failed
at point <its arguments>: <why>; log: <run folder>/out.log`, status 1. No option writes an unchecked
library: the main job checks every entry it measured and writes only what passed (below, "What the
gate leaves out"); it ends with a summary on stdout: per library the entries written and their worst
margin against the limit 1.000, each unit left out with its measured error and its SHORTFALLS id, each
recorded Method B failure (never written), the files written (libraries, `report.md`, `figures/`,
`results/`), the SHORTFALLS rows this run stands behind (each marked in or NOT in `SHORTFALLS.md`) and
how many rows `SHORTFALLS.md` holds; it exits non-zero when a check could not run (a simulation,
measurement or search that failed, an entry no check covers, a report section missing, a table cell
that is not a number), zero otherwise.
`ensettle verify LIB...` re-simulates a written Liberty with independent decks and exits non-zero on
any entry that misses, or that is absent without the file saying why. `ensettle bench --out out --main out`
runs two benches side by side, uncached (`--what searches,sessions`, default both). `searches`: the plain
setup/hold bisection (the search the curve search replaced) and the curve search on DFFHQNx1's tables
(the plain one at their 3x3 points 10/40/160 ps): transients, CPU and wall per constraint value and
their ratios, the two within 2 ps at every common value, and the main job's runs and CPU-seconds per
arc class (`out/results/bench.json`). `sessions`: the probes of one setup curve each run as a process of
its own (the whole timeline, and from the snapshot) and as a point of a live session, in turn
(`session_bench.py`): CPU and wall of each way and their ratios, clock-to-Q the same within
`config.SESSION_C2Q_TOL_S` (`out/results/session_bench.json`). The report shows both;
`ensettle report --out out` rewrites it after a bench.

## What comes out

Per netlist kind (`pex` = the kit's extracted `.sp` with parasitics, `cdl` = the plain netlist;
the two are never blended) and pushout setting (`po10`, `po5`): `out/ensettle_asap7_R_TT_<kind>_<po>.lib`
holding what passed its checks of the default cell list (`src/ensettle/config.py` `DEFAULT_CELLS`):
DFFHQNx1_ASAP7_75t_R, DFFHQNx2_ASAP7_75t_R, DFFLQNx1_ASAP7_75t_R (edge flops) and INVx1_ASAP7_75t_R.
Today the `pex` files hold all four cells with every entry below, and the `cdl` files INVx1 alone
(the flops' plain-netlist clock-to-Q misses the kit's tables: "What the gate leaves out"). A cell
written holds:

- Per flop, CLK -> QN at the flop's own sampling edge (`timing_type : rising_edge` for DFFHQNx1 and
  DFFHQNx2, `falling_edge` for DFFLQNx1), `non_unate`: `cell_rise`, `cell_fall`, `rise_transition`,
  `fall_transition`, each a 7x7 table (`index_1` CLK slew 5/10/20/40/80/160/320 ps x `index_2` QN load
  0.72/1.44/2.88/5.76/11.52/23.04/46.08 fF: the kit's own index values).
- Per flop, D: `setup_rising`/`hold_rising` (`setup_falling`/`hold_falling` on DFFLQNx1), each with
  `rise_constraint` and `fall_constraint`, tables on the kit's constraint index (`index_1` D slew =
  `constrained_pin_transition`, `index_2` CLK slew = `related_pin_transition`, 5/10/20/40/80/160/320
  ps) with the CLK columns each table's refinement added where it bends or jumps (Definitions), so
  7 x 7 to 7 x 13. Rule: **pushout** (the output switches
  in every constraint these cells have), at 10 % (`po10` files) or 5 % (`po5` files), stated in each
  file's `ensettle_pushout_pct`.
- The flop's function group as the kit writes it: `ff (IQN, IQNN) { clocked_on : "CLK"; next_state : "!D"; }`
  (`clocked_on : "!CLK"` on DFFLQNx1), QN `function : "IQN"`.
- Every input pin: `capacitance`, `rise_capacitance`, `fall_capacitance` (each by charge on its own
  edge, with the other inputs held at the level, VSS or VDD, that gives the larger value, named in the
  declared pin attribute `ensettle_cap_held`, e.g. D's is CLK=VSS on the rising-edge flops, CLK=VDD
  on DFFLQNx1: the level at which the master is transparent).
- INVx1 A -> Y `negative_unate`, its four 7x7 tables.
- Metastability as declared user attributes on each flop, named by method: `ensettle_tau_b`,
  `ensettle_t0_b` and `ensettle_meta_b_note` (Method B, the cell through its clock path: these feed the
  MTBF Tcl), `ensettle_tau_a` and `ensettle_meta_a_note` (Method A, the keeper), in the library time
  unit. Where Method B gave no tau on a D edge (recorded, never defaulted), the cell carries no
  `ensettle_tau_b`/`ensettle_t0_b` for that netlist kind, only the note saying why; that is a
  SHORTFALLS row.
- Method C (clock slew, on `config.METHOD_C_CELLS`: DFFHQNx1) and the agreement of the methods in the
  report and in `out/results/` (`method_c_<kind>.json`, `agreement.csv`).
- `out/report.md` with error histograms in `out/figures/`, and `out/results/` (every point, every
  search trace, verify and shipped-comparison tables). Small samples of the four libraries and the
  report are committed in `samples/`.

The header of every written library (thresholds 50 %, slews 10-90 %, `slew_derate_from_library`,
time unit 1 ps, capacitance 1 fF, 0.7 V, 25 C) is read from the shipped
`asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib` and carried over.

## What the gate leaves out

The main job builds, per netlist kind and pushout setting, a candidate library with every entry it
measured; `ensettle verify`'s checks (independent decks at points the tables and fits never saw) and
the clock-to-Q median against the kit's shipped tables judge each entry against its gate; `gate.py`
leaves out what missed and the rest is written, then re-verified from the file itself. What is left
out is named in the file (`ensettle_left_out` on the cell, `ensettle_cells_left_out` on the library:
the unit, the entry, the measured error and the limit) and stands in `SHORTFALLS.md` as a row
`out-<library>-<cell>-<unit>` with that error and the run that measured it. The unit for each kind of
miss:

| miss | unit left out | why |
|---|---|---|
| a constraint table (`rise_constraint`, `fall_constraint`) | its timing group, e.g. `CLK->D setup_rising` | a group that holds one D edge and not the other reads as a checked arc. STA is silent either way: without the group the D pin is no timing endpoint at all, and OpenSTA's `check_setup -unconstrained_endpoints` does not list it (measured: sync2 on the pex sample with DFFHQNx1's `setup_rising` taken out lists `q` alone, and `report_checks` finds no path), so the file names the absence and `sync_mtbf.tcl` stops naming the missing arc |
| a delay table or sense of an output's arc (`cell_rise` ... `fall_transition`, `timing_sense`), or the clock-to-Q median against the kit's tables | the whole cell | every cell kind so far has one delay arc per output: a cell whose output no arc reaches cannot be timed (STA would end paths at its inputs and start none at its output, silently), so its function cannot stand without it. Yosys cannot map onto a cell that is not there: with no flop at all it refuses; with only the other edge's flop it maps onto that one behind a clock inverter (equivalent, and counted as a flop of the design's edge), which the downstream check's asserted count of the design's own flop refuses |
| a pin capacitance (`capacitance`, `rise_capacitance`, `fall_capacitance`) | the whole cell | without it STA loads the driving net with nothing |
| `ensettle_tau_b` or `ensettle_t0_b` | both (the MTBF needs the pair); the note says so | the MTBF Tcl then stops with that note |
| `ensettle_tau_a` | that attribute | |

A check that could not run leaves its unit out too and makes the job end non-zero. A recorded Method
B failure was never written (no tau, the note says why) and stands in SHORTFALLS as `method-b-...`.

The plain-netlist (`cdl`) libraries hold INVx1 alone today: every flop's clock-to-Q runs 36-39 %
below the kit's tables (median, limit 25 %). The plain netlist carries no wiring parasitics; the
extracted netlist of the same cells meets its 10 % (3.7-5.1 %). No cause inside our decks was found:
the same decks on the extracted netlist meet the kit's tables, and `ensettle verify`'s own decks agree
with ours on the plain netlist within its gate. Their setup, hold, tau and capacitance, measured and
checked, are in the report and in `out/results/`, not in a library.

## Cells, described once

Each cell is one entry in `src/ensettle/cells/catalog.py`, of a kind defined in its own module
beside it (`cells/edge_flop.py`: edge-triggered master-slave flops; `cells/comb.py`: single-input
gates). An edge flop's entry names its pins and their direction, the clock pin and its sampling edge
(`rise` or `fall`), the data pin (and the `when` its arcs hold under; none here), the output and its
polarity, the Liberty `ff` group it writes (`clocked_on` follows from the clock pin and edge), the
resolving loop Method A perturbs and the devices cut to open it, per netlist kind, and the master
feedback inverter's devices (the planted length fault), per netlist kind. Procedures, verify, the
faults, the pin-capacitance benches, the shipped comparison and the downstream scripts read these
entries; Liberty names follow from the edge (`rising_edge`/`falling_edge`,
`setup_rising`/`setup_falling`, ...). Each entry's pins are checked against the netlist's subcircuit
ports the first time the cell is simulated; an unknown cell is an error that lists the known ones.
A cell of a known kind is one entry; a new kind is one new module beside the others (and the
procedures for its arcs).

Only the sampling edge differs between a rising-edge and a falling-edge flop's stimuli: every
procedure writes its clock waveform for the sampling edge and the deck edge inverts it for a cell
that samples on CLK falling. `ensettle verify` takes the edge from the Liberty arc's `timing_type`
instead, and its flop deck ends with a return clock edge 120 ps after the measured one: an arc written
with the wrong edge is re-simulated at that edge, the flop answers at the return edge, and clock-to-Q
misses by more than 120 ps (measured: DFFLQNx1 plain netlist, 37.4 ps at its falling edge, 185.6 ps
driven as rising).

## Definitions

- **Stimulus.** Every input edge is a linear ramp whose 10-90 % time equals the Liberty slew (full
  swing = slew / 0.8 / derate). The shipped libraries use a pre-driver waveform; ours is linear.
- **Clock-to-Q** is CLK at 50 % to QN at 50 %; transition is 10-90 % (or 90-10 %).
- **Setup and hold (pushout criterion).** The data-to-clock offset (D at 50 % to CLK at 50 %) at
  which clock-to-Q has grown by 10 % (`po10`) or 5 % (`po5`) over its undisturbed value at the same
  slews (QN load 1.44 fF). Setup: D arrives at the captured value before the clock; hold: D leaves
  it after the clock. Both settings are two crossings of ONE curve, clock-to-Q against the offset,
  per (arc, D edge, D slew, CLK slew) (`procedures/constraint.py`, `search.find_crossings`):
  - the undisturbed clock-to-Q is measured once (D 100 ps clear of the clock ramp);
  - each crossing's bracket is guessed from the grid points measured before it (a table runs in a
    snake: the previous point shifted by what the row above did, or a straight line through two
    neighbours; the half width is 1.5x that rule's last error) and both ends are probed before the
    search starts, widened by doubling until one passes and the other fails;
  - root finding on ln(c2q - c2q_0), nearly linear in the offset where the pushout grows,
    safeguarded by bisection, until the bracket is 0.1 ps wide; the value written is its passing end;
  - the outermost-crossing rule: clock-to-Q is not monotonic in the offset at slow CLK slews (it dips,
    and for a falling D it has a +4..7 % shoulder 20-30 ps wide), so from each crossing a walk goes
    outward in steps of 2, 4, 8, 8, ... ps while clock-to-Q stays more than half the pushout above its
    undisturbed value; a walk point past the target moves the crossing outside it and the search
    goes on there;
  - every probe of a curve holds one max timestep (1 ps); the whole trace (each probe's offset,
    clock-to-Q and why it was made: bracket, refine or walk) is in `out/results/<kind>.json`.
  Shorter transients where the physics allows: a setup curve places the CLK edge for its largest
  guessed offset plus 8 ps instead of the undisturbed one (clock-to-Q moves by 3e-5 ps), and a probe
  stops 1.5x the undisturbed clock-to-Q plus three output transitions after the clock ramp (not
  220 ps): a transient costs about its simulated time, since the 1 ps max timestep holds every
  stretch to one step per ps or more; a test re-runs probes with the long timeline and finds the same pass or fail on both
  targets. Not taken: a hold curve's D edge to the captured value moved from twice the undisturbed
  offset to the undisturbed offset itself moved hold by up to 0.3 ps (pex, measured against the plain
  search), more than the 0.05 ps a table may move; and a capture started from the cell's DC state
  (a `.nodeset` of the stored state, no storing pulse) instead of the pulse's own aftermath: it moved
  setup of a falling D by 1.7 ps (extracted DFFHQNx1, 20/20 ps: -0.90 ps against 0.79 ps), because
  nodes the pulse left charged have not reached their DC values when D moves; the snapshot below keeps
  the pulse's aftermath exactly.
  `ensettle bench` runs the plain bisection this replaced beside it (below).
- **Captures: a live ngspice per base circuit, from a snapshot** (`sim/live.py`,
  `procedures/flop_capture.py`). Every capture of a flop (clock-to-Q tables, every setup/hold probe,
  Method B and C) starts with the same storing pulse, which ends before D may move at the same time in
  every capture. It is simulated once per (cell, netlist kind, captured value, QN load): that run's
  voltages of every circuit node at that time are the snapshot, given to each capture as `.ic` (the
  operating point is solved with every node held there, the devices' internal nodes with them, then
  released),
  with the rest of the timeline shifted by the snapshot time. Measured: clock-to-Q equals the whole
  run's within 2.3e-17 s (`config.SESSION_C2Q_TOL_S` = 1e-15 s is the test's bound, on both CI pairs),
  at 0.63-0.67x its CPU: the pulse and the operating point's gmin stepping (the flop's bistable
  nodes) were most of a probe, ngspice's start about 0.02 s of it. The circuit with the snapshot is
  the base deck (`flop_tran.sp` with CLK and D idle and a `.tran` never run); it is loaded once into
  `ngspice -p` per worker process and serves every capture of that base: a point `alter`s CLK's and
  D's PWL and runs its own `tran`, its waveforms come back through `wrdata` (17 digits) and are
  deleted once measured. Per point, exactly as a process: a log line that says the run failed or a
  time vector short of tstop is an error naming the session folder, the point and its log, and it ends
  that session (the next point of that base starts a new one). A rerun of the same point in another
  session gives the same bits (tested: the killed-run test below writes the same libraries byte for
  byte).
- **The point cache.** Each capture's measured figures (clock-to-Q, transition, the clock's threshold
  time, the max timestep, the CPU it cost) are written, as soon as it is measured, to
  `runs/points/<hh>/<base hash>/<point hash>.json` with the label of the search it was measured for;
  the base hash covers the base deck (the snapshot included) and what every run's hash covers (model
  card, OSDI library, `.spiceinit`, ngspice version); the point hash its block (both PWLs, tstop, the
  max timestep). A rerun reads them and runs no ngspice; a changed base or point misses; a killed run
  loses only the points it had not finished (`tests/sim/test_point_cache.py`). Decks that still run
  as a process of their own (verify's independent decks, pin capacitance, the inverter's table,
  Method A's DC sweeps, the snapshots) are cached by their deck hash in run folders, as before, and
  keep only what they measured (a snapshot keeps its final voltages, not its waveforms). Method A's
  `.ic` sweep was already one batch session per sign with its points cached the same way. Pin
  capacitance stays a process per held state: a flop's latches start where the operating point
  settles (its stimulus does not set them), and in a live session the operating point would start
  from the previous point's solution, so the state could depend on which point ran before.
- **Each constraint table on its own CLK index.** STA interpolates a table linearly between its index
  values. Where setup bends or jumps in the CLK slew (the outermost 5 % crossing of a falling D, a
  rising D on DFFLQNx1, moves from the steep part of the curve to its shoulder between CLK 80 and
  160 ps, a jump of 6-11 ps), no interpolation on the kit's index follows it, so the table gets CLK
  columns of its own (Liberty's per-table `index_2`; OpenSTA and Yosys read it with no warning). Each
  round predicts every interval's midpoint interpolation error from the signed bends of the columns
  beside it (opposite signs: a step inside, half the sum; same sign: the parabola through the three
  points) and cuts the worst interval at its arithmetic midpoint (a whole column, every D slew)
  while the prediction exceeds 1 ps (half the gate), at most 6 new columns per table
  (`config.REFINE_TOL_S`, `config.REFINE_MAX_COLUMNS`); each round's prediction and what the new
  column then showed are in `out/results/<kind>.json` (`refinement`). Never at a verify point: a new
  column is an arithmetic midpoint, verify's points are the kit grid's geometric midpoints, and verify
  refuses a point that lies on a table's grid.
- **Metastability (Method B).** The data-to-clock offset is bisected through the real clock path to
  the metastable point dt_meta with one fixed max timestep; an ordering check stops the bisection
  where clock-to-Q no longer grows as the offset approaches dt_meta, and that bracket width is
  recorded as the simulator's precision floor. Clock-to-Q is fitted (lmfit) against ln|dt - dt_meta|
  on the capture side: `c2q = t_a - tau * ln(|dt - dt_meta| / 1 s)`.
- **Metastability (Method A, the keeper).** The cell is held in its post-edge state by DC sources
  (CLK where its sampling edge left it: VDD, or 0 on DFFLQNx1; D at 0); the loop that resolves is the
  master latch, MH -> MS -> MH. Its nodes are named
  once per cell and netlist kind in `src/ensettle/cells/catalog.py`: plain netlist MH (perturbed) and
  MS (DFFLQNx1: MH and net029; DFFHQNx2: net15 and net29); extracted netlist the sub-node N_M6_g of MH's net (the gate of the MH -> MS inverter: the voltage the loop
  amplifies; at DC every sub-node of the net is at the same voltage) and N_M5_g of MS's.
  Vmeta solves Vout = Vin on the loop opened at the perturbed node (the clocked feedback inverter's
  terminals moved off it; DC sweep, 1 mV then 1 uV, linear interpolation), and again by bisecting `.ic`
  on the closed loop between its two outcomes with the ordering check: the two agree within
  `META_A_VMETA_AGREE_V` (measured 6e-9 V plain, 5e-9 V extracted). The sweep gives the node
  `.ic` = Vmeta +/- 10^-k V, k = 2, 2.25, ... in ONE ngspice session (`.control` with `alterparam` +
  `reset`, one transient per point, one max timestep 0.25 ps); each point is cached by the base deck's
  hash and the hash of its own `.control` block. Per sign the settling time must grow as |dV| shrinks;
  the first point where it does not ends that sign (the session stops it itself) and is recorded as
  the simulator's floor (1e-9..6e-9 V: the operating point's own tolerance). **Settling time** = from
  the release (t = 0) to the perturbed node crossing the far slew threshold (90 % rising, 10 % falling)
  of the rail it resolves to: not QN, whose level at Vmeta is 51.7 % VDD on the clean cell (a 50 %
  crossing exists for one sign only) and 90.7 % with the planted feedback-pmos fault. tau_A = -slope of
  an lmfit line of settling time on ln|dV| over the small-signal run (|loop gain x dV| <= 2 % VDD, 16
  floors above the floor, cut where the local slope leaves the run's median by 10 %). Sign up (node
  pushed up) resolves like a captured D fall, sign down like a D rise. The Liberty carries the larger.
- **Method C (clock slew).** At CLK slews 5 ... 320 ps (D slew 20 ps, QN load 1.44 fF), D rising and
  falling: setup at po10 and po5, dt_meta (Method B's coarse bisection to 1e-3 ps), the metastable
  window width = setup(po10) - dt_meta, and Method B's tau; setup and width fitted against the CLK
  slew (lmfit line `a*s + b`), with the departure from proportional (the seed paper's prediction)
  reported. Measured: this static CMOS flop departs from the paper's current-mode latch. Setup
  *falls* as the clock edge slows (setup is counted from CLK's 50 % point, and a slower edge reaches the
  flop's internal clock threshold later; the kit's shipped setup table falls the same way), the
  window width barely moves, and tau does not move beyond TAU_TOL. Method B's T0 grows with the CLK
  slew (1.1e-10 s at 5 ps to 3.1e-9 s at 320 ps, extracted, D rise): the Liberty's T0 holds at the
  20 ps clock transition it was fitted at, which the synchronizer's SDC states. The main job runs all
  seven slews on both netlist kinds; CI runs 5, 10 and 20 ps on the extracted netlist ("CI sample").
- **MTBF convention.** `MTBF = exp(t_res / tau) / (T0 * f_clk * f_data)`, with `t_res` counted from
  the CLK edge (50 %) of the flop that samples to the time its QN must have crossed 50 %. The window
  of offsets whose clock-to-Q exceeds t_res is `w(t_res) = 2 * exp((t_a - t_res) / tau)`: both sides
  of dt_meta are counted and the miss side is taken equal to the measured capture side, so
  `T0 = 2 * exp(t_a / tau)` (measured: 1.4e-10 s extracted, 2.6e-10 s plain; t_a is negative because
  t_res includes the nominal clock-to-Q). On a miss QN only sags and recovers; that excursion's
  resolution grows at ~0.89 of the capture side's tau, so counting both sides is conservative
  (at most a factor 2 in MTBF). In a synchronizer `t_res = slack + clock-to-Q arrival of the first
  flop`, both as STA computes them. Method B runs at CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF,
  one max timestep of 0.25 ps for every probe; the Liberty carries the worse (larger-tau) D edge.
  A coarse bisection (no ordering check: far from dt_meta clock-to-Q first dips) narrows dt_meta to
  0.1 ps, then the fine bisection runs with the ordering check down to the floor; the fit points come
  from a walk toward dt_meta at 4 points per decade, from 6 tau above the undisturbed clock-to-Q
  down to where the local slope leaves the median by 10 %.

## Downstream check

`tests/cases/sync2.v` is a two-flop synchronizer on the rising clock edge, `tests/cases/sync2n.v` the
same on the falling edge. Yosys maps each with one written Liberty alone (the main job's extracted-netlist
Liberty holds DFFHQNx1, DFFHQNx2, DFFLQNx1 and INVx1; `dfflibmap` picks the flop whose `clocked_on`
matches the edge):
`dfflibmap -liberty` maps the flops, and `extract -map` maps the inverters dfflibmap inserts at QN,
matched against the Liberty's own cell functions (`abc -liberty` refuses a Liberty with one
combinational cell). The structure is asserted (sync2: 2 DFFHQNx1; sync2n: 2 DFFLQNx1; 2 INVx1, no
other flop, nothing unmapped) and the mapped netlist is proven equivalent to the RTL (`equiv_make`,
`equiv_simple -seq 4`, `equiv_induct -seq 4`, `equiv_status -assert`). The proof steps whole clock
cycles and cannot see which edge a flop uses (a DFFHQNx1 netlist proves equivalent to the negedge
RTL), so the script also counts flops per clock edge in the RTL and in the netlist and requires the
counts to match. `src/ensettle/sta/sync_mtbf.tcl` reads the Liberty, the netlist and the SDC in
OpenSTA and works in two steps. First the path, which needs no tau: `report_dcalc` for the first
flop's CLK->QN arc, the flop-to-flop path (searched unconstrained too, so a capturing flop without a
setup arc is named: the script then stops with one error naming the missing arc, `StaNoSetupError`,
since STA gives that path no slack), its points, slack and t_res, and `write_path_spice`. Then the
MTBF: `ensettle_tau_b` / `ensettle_t0_b` of the cell instantiated as the first flop, read from the
Liberty text (OpenSTA does not expose user attributes), and t_res and MTBF; the launching and
capturing edges come from the flop's own CLK->QN arc (CLK falls on sync2n). Where the flop carries no
tau (a recorded Method B failure, or a tau the gate left out), the MTBF step stops with an error quoting
the cell's `ensettle_meta_b_note` (`StaNoTauError`, which carries the whole path): no MTBF is made up,
and the path is checked all the same. The project makes the exported deck runnable (`.spiceinit` with
the OSDI model, `.temp`, `.options klu`, a D stimulus that switches the first flop, the capturing flop
as load, the SDC's wire capacitance) and ngspice checks the arrival at the second flop's D within 10 %
for every synchronizer, both pushout settings, tau or not; the metastability window at STA's t_res
within the tau tolerance (a direct search in the Method B check deck) wherever the flop carries a tau.
Every (design, library) pair of the CI session ends in one asserted outcome
(`tests/tools/test_downstream.py`): the whole check (sync2 on the extracted netlist); the path checked
and the MTBF stopped with the library's note (a flop without tau; none in the CI session today, while
the main job's extracted-netlist DFFLQNx1 is one: SHORTFALLS `method-b-DFFLQNx1-pex-fall`); Yosys
refusing to map a flop the gate left out, the rows `out-cdl_*-<flop>-cell` and
`downstream-<design>-cdl` standing (sync2n on the plain netlist); or, for a flop CI does not
characterize on that netlist ("CI sample"), Yosys refusing to map: sync2 on the plain netlist (no flop
at all) and sync2n on the extracted one, which Yosys maps onto DFFHQNx1 behind a clock inverter (three
INVx1, proven equivalent: the flop count per edge counts a flop behind a clock inverter for the other
edge) until the asserted count of DFFLQNx1 refuses it; the test asserts both.

The SDC (`tests/cases/sync2_<kind>.sdc`, and `sync2n_<kind>.sdc` with the same values, units of the
Liberty: ps, fF), one per netlist kind:

| | pex | cdl | why |
|---|---|---|---|
| `create_clock -period` on clk | 210 | 98 | puts STA's t_res inside the offsets Method B fitted, where a direct run still resolves the window (pex tau 13.1 ps, cdl 5.0 ps: one period cannot serve both) |
| `set_clock_transition` | 20 | 20 | the CLK slew tau and T0 were fitted at |
| `set_input_transition` d_async | 20 | 20 | the D slew of Method B |
| `set_false_path -from` d_async | yes | yes | the input is asynchronous |
| `set_load` q | 1.44 | 1.44 | the load of Method B |
| `set_load` every net | 1.2 | 1.2 | wire; keeps every path load inside the delay tables |

f_data = 100 MHz, f_clk = 1/period. These periods are test values chosen for a direct run to
confirm the window; at a product clock (t_res near 1 ns) no transient run could resolve it.

## CI sample

CI (`.ci/run`) characterizes afresh, into an empty folder, a fixed sample of (netlist kind, cell)
pairs, `config.CI_SAMPLE`:

| netlist kind | cells |
|---|---|
| `pex` (extracted) | DFFHQNx1 (samples on CLK rising), INVx1 |
| `cdl` (plain) | DFFLQNx1 (samples on CLK falling), INVx1 |

each with both pushout settings and every arc type it has (clock-to-Q and transitions, setup and
hold on the kit's 7x7 index and its refinement, pin capacitance rise/fall, Methods A and B; Method C
on DFFHQNx1, extracted netlist, at `config.METHOD_C_TEST_SLEWS_S`: 5, 10 and 20 ps), verifies all of
it with the independent decks, gates it and writes what passed, exactly as the main job does
(`tests/conftest.py` calls the main job's own `run_characterize` with `cells_by_kind=config.CI_SAMPLE`:
each kind characterizes, checks and writes its own cells). The main job keeps every default cell on
both kinds. Why this covers every code path:

- Both clock edges, the only thing that differs in code between the edge flops: DFFHQNx1 on the
  extracted netlist, DFFLQNx1 on the plain one (its inverted clock waveforms, the
  `falling_edge`/`setup_falling`/`hold_falling` names, verify's falling-edge decks, Method A's CLK-low
  hold state). Each kind's flop carries the planted faults under its own edge's names
  (`tests/sim/test_verify.py`); DFFLQNx1's own (the wrong edge written, the capacitance unit) run on
  the plain netlist (`tests/sim/test_faults_new_cells_session.py`).
- Both netlist kinds, each with an edge flop and the combinational kind with all their arc types:
  the extracted netlist's sub-nodes (Method A's `N_M6_g` ...) and the plain netlist's named nodes,
  the shipped comparison's two limits (10 %, 25 %).
- The gate both ways: the `pex` libraries write every entry; the `cdl` libraries leave a whole cell
  out (DFFLQNx1's clock-to-Q against the kit's tables, SHORTFALLS `out-cdl_*-DFFLQNx1-cell`) and write
  INVx1.
- INVx1 on `pex` as well: Yosys maps the synchronizer's QN inverters from the same Liberty as its flop
  (about 5 CPU-s).
- DFFHQNx2 runs exactly DFFHQNx1's code on a larger output stage; its committed samples
  (`samples/*.lib`, never trusted for values) are read in CI by OpenSTA (no warning), liberty-parser
  and Yosys (it maps both synchronizers with each `pex` sample alone; a `cdl` sample, which holds no
  flop, is refused and says why), and its planted faults run fresh on a small reference cut from the
  `pex_po10` sample and re-verified first (`tests/sim/test_faults_new_cells_session.py`).

What the main job alone measures (its report and `out/results/`; a SHORTFALLS row of a pair CI does
not run names the main job alone, and `tests/sim/test_gate_session.py` fails on one that names CI):

- DFFHQNx2 on both kinds.
- DFFHQNx1 on the plain netlist: its tables, its clock-to-Q against the kit's (`out-cdl_*-DFFHQNx1-cell`),
  its agreement figures (`agree-DFFHQNx1-cdl-fall-a_vs_direct`), and Method C on the plain netlist
  (`method-c-tau-cdl-fall-40ps`). Methods A's and B's own tests (`tests/sim/test_meta_pair.py`,
  `test_meta_cell.py`) run on each kind's flop of the sample (DFFLQNx1 on the plain netlist), whose
  runs the pipeline has already made: the planted timestep switch's shift (`method-a-tmax-switch`) is
  DFFLQNx1's on the plain netlist.
- DFFLQNx1 on the extracted netlist: its tables and their refinement
  (`refine-pex_po5-DFFLQNx1-setup_falling-rise_constraint`), its Method B failure
  (`method-b-DFFLQNx1-pex-fall`), its pin capacitance against the kit's, its planted faults there.
- One flop on both kinds: how much the wiring slows a flop's clock-to-Q (pex over cdl 1.15-2.2,
  median 1.6-1.8, on each flop). CI checks the same on INVx1, the cell it runs on both kinds
  (1.005-1.24, median 1.035).
- sync2n on measured tables: no CI library holds DFFLQNx1 (the `cdl` ones leave it out, the `pex` ones
  do not run it), so Yosys refuses sync2n on every CI library ("Downstream check"), and STA's path on
  DFFLQNx1's measured tables, its ngspice arrival and the MTBF step are not run in CI. What stands in
  for them: sync2n mapped and proven with DFFLQNx1's measured tables on the committed `pex` samples
  (`tests/tools/test_samples_read.py`); its falling-edge path through STA, the stop without tau and
  ngspice on the exported deck on the synthetic library (`tests/tools/test_sync_negedge_synthetic.py`);
  and the main job's DFFLQNx1 tables passing `ensettle verify` against ngspice.

**What it costs.** `.ci/run` on a clean clone, 2 cores (`taskset -c 0,1`), empty HOME, CI=true,
2026-12-17: 38 min 40 s (commit 65047c0, the machine otherwise idle) to 45 min 35 s (3954736, other work
on cores 2-7), 643 tests; the session's pipeline 28-32 min of it (characterization 2495 CPU-s, then
verify, the gate and the agreement runs about 1300 CPU-s), the tests after it 10-13 min. 2026-12-18,
commit 034f967 (every gate tested at its edges): 36 min 29 s, 2327 tests, the pipeline 23 min 15 s of it,
the tests after it 13 min (the constraint arcs written with the other CLK edge, re-found out to the
return edge, 140 s of that; the 1684 new unit tests about 40 s); commit 30d0953: 38 min 53 s, 2509
tests, beside a fresh main job on cores 2-7.
The figure wanted was 30 minutes; it stands in SHORTFALLS (`cost-ci-wall`) with the extrapolation for
this sample once a latch, the clock gate and the scan flop join it on the plain netlist, from the
CPU-seconds per arc class measured here: about 90 minutes, against the 60 it must stay under.

## What a run costs

Measured by the main job `bash run.sh characterize` on an empty `out/`, 8 cores, commit 3954736,
2026-12-17 (its report's sections "CPU per cell", "ngspice runs and CPU-seconds per arc class", "ngspice
sessions against a process per point", "The cache"). `samples/report.md` now comes from the same job on
an empty output folder at commit 30d0953, 2026-12-18, on 6 workers (cores 2-7, beside a CI run on
cores 0-1): 27 min 25 s wall, characterization 19 min 7 s and 6667 CPU-s, the four libraries byte-equal
to the 3954736 ones, and verify's rows now include each output's max_capacitance. The figures below are
3954736's:

- **Wall**: 28 min 34 s (characterization 19 min 28 s, 21738 ngspice points and runs, 9059 CPU-s,
  7.8 cores busy on average; then verify of every candidate and of every written file, the gate, the
  agreement runs and the report, 9 min). The same job at ae5a7e3 (a process per probe, the storing
  pulse in every run) took 55 min 15 s on 6 cores beside a CI run, 14880 characterization CPU-s.
- **CPU per arc class** (pex / cdl, CPU-s, 3 flops): setup/hold 4008 / 1575, Method C 1260 / 677,
  Method B 482 / 290, Method A 257 / 145, clock-to-Q 221 / 131; INVx1's table 3 / 3. Per flop on both
  kinds 2372 CPU-s (DFFHQNx1: 1605 pex, 768 cdl).
- **Sessions against a process per point** (`ensettle bench --what sessions --out out`, the probes
  of one setup curve, three ways in turn in one run): a process per point with the whole timeline
  takes 1.50x (pex) and 1.60x (cdl) the CPU of the live session's points; a process per point from
  the snapshot 1.06x and 1.10x. Starting from the snapshot saves the most (the storing pulse and the
  operating point's gmin stepping); keeping ngspice alive saves its start and the circuit load (6-10 %).
  Clock-to-Q agrees within 2.3e-5 ps.
- **The cache per cell** (MB: points + characterization run folders + verify's run folders):
  DFFHQNx1 pex 1.6 + 3.5 + 28.8 = 33.9 (322.5 at ae5a7e3, a run folder with deck, log and waveforms
  per probe), cdl 1.4 + 0.6 + 3.6 = 5.6 (107.7); DFFHQNx2 pex 35.2 (242.7), cdl 5.4 (61.9); DFFLQNx1
  pex 30.1 (241.5), cdl 5.2 (58.5); INVx1 0.3 and 0.2 (1.8 and 1.5); the whole run root 116 MB
  (1038 MB). What remains is verify's: its independent decks run as a process each and keep deck and
  log (pex decks carry the extracted netlist, ~24 kB).
- **At this rate** (report, "CPU per cell"): the seven brief cells at one corner about 16600 CPU-s of
  characterization, 35 min on 8 cores before Method C, verify and the agreement runs; everything
  included, scaled from this run's wall per (flop, kind) pair, about 66 min on 8 cores, and 9.9 hours
  at nine corner-flavours (TT, FF, SS x R, L, SL).
- **CI** (`.ci/run`, 2 cores): 36 min 29 s to 45 min 35 s ("CI sample").

## Checks (each one a test; a miss fails CI)

- OpenSTA reads every written Liberty with no error and no warning; our own attributes are checked
  with liberty-parser too (OpenSTA accepts undefined attributes silently).
- `ensettle verify` re-simulates with its own decks at points the tables and fits never saw, and the
  main job writes only what passed (the gate, above). Each written figure has ONE independent
  reference, a deck of its own, and every fixed held-out point lies off every grid the tables and fits
  used (`tests/unit/test_heldout_off_grid.py` computes the grids from `config` and checks):
  | Liberty entry | its reference | gate |
  |---|---|---|
  | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` (flop, inverter) | `verify_flop.sp` / `verify_comb.sp` at the geometric midpoints of the table's own slew and load index | 5 % or 2 ps |
  | `rise_constraint`, `fall_constraint` | the pushout criterion re-found by brentq in `verify_flop.sp` at D/CLK 7.1/28, 226/7.1 and 57/113 ps | 2 ps |
  | `capacitance`, `rise_capacitance`, `fall_capacitance` | the RC response in `verify_cap.sp`, every held state of the other inputs | 5 % |
  | `ensettle_tau_b` | clock-path runs in `verify_meta.sp` at held-out offsets 10^-15.875 ... 10^-16.875 s (each halfway between two points of the fit walk) from a dt_meta that deck finds for itself | 5 % or 0.2 ps |
  | `ensettle_t0_b` | the window those same runs show at the Liberty's tau | a factor 1.25 |
  | `ensettle_tau_a` | `.ic` runs in `verify_pair.sp` (Method A's own kind of run) at held-out dV 10^-5.375 ... 10^-6.875 V (each halfway between two sweep points) from a Vmeta that deck finds for itself | 5 % or 0.2 ps |
  | `max_capacitance` (each output) | the least of its delay tables' largest load index; and the four delay tables at (320 ps, max_capacitance) against a direct run in `verify_flop.sp` / `verify_comb.sp` (`checks/resim_maxcap.py`) | not above the index (print rounding 1e-5); 5 % or 2 ps |
- Where the methods agree (`checks/agreement.py`, report section) is the study's result, not a gate of
  a written entry: per kind and D edge, tau_A and tau_B each against direct runs at held-out points in
  decks of their own, and against each other; while the two methods differ by more than 5 % or
  0.2 ps, that figure stands in SHORTFALLS with its measured value and the measured reason.
- Clock-to-Q against the shipped tables at the same points: median within 10 % (pex), 25 % (cdl); a
  flop that misses is left out of that kind's libraries (the gate).
- Planted faults must land outside their tolerances: in the Liberty (tau in ns, rise/fall swapped, a
  unit off by 1000, a factor of 2, setup for hold, INVx1's sense flipped) on each netlist kind's flop
  of the CI sample under its own edge's names (`tests/sim/test_verify.py`: DFFHQNx1 extracted,
  DFFLQNx1 plain); in the netlist or the search (a doubled fin length in the master feedback inverter,
  which moves tau_B and tau_A; a search that changes its timestep midway) on DFFHQNx1, both kinds
  (`tests/sim/test_meta_cell.py`, `test_meta_pair.py`). On DFFLQNx1 (plain netlist) and DFFHQNx2 too
  (`tests/sim/test_faults_new_cells_session.py`): rise/fall swapped, the wrong clock edge written
  (`rising_edge` for `falling_edge` and the reverse: clock-to-Q ~141 ps late at every point), the time
  unit off by 1000 both ways, the capacitance unit off by 1000, the doubled fin length moving tau_B;
  pin capacitance scaled by 2 on each of its three entries. And (`tests/sim/test_faults_edges_session.py`,
  `test_verify.py`): a factor of 2 and 0.5 on every entry type of all four libraries (po5 too); the setup
  and hold arcs written with the other CLK edge (verify's search moves the end that does not bracket out
  to the deck's return edge: every row 110-207 ps off, a value); INVx1's transitions swapped;
  max_capacitance doubled (92.16 fF against a 46.08 fF index) or removed; the po5 and po10 constraint
  tables exchanged, and a file labelled with the other percent. Three faults no value can catch, because
  the two figures they exchange lie within one tolerance of each other, stand in SHORTFALLS with their
  measured figures: pin rise/fall capacitance swapped (D's differ 2.1-2.9 %, CAP_TOL 5 %), Method B's
  note naming the other D edge on the extracted netlist (taus 0.75 % apart), Method A's note naming
  the other sign (0.16-0.18 % apart).
- Every gate at its edges: [`tests/GATES.md`](tests/GATES.md) lists each gate, its limit and the tests
  that hold it just past and just inside its limit (each side, each term of a `max(5 %, 2 ps)`), with one
  item failing among many, on a max or median given in both orders, and fed a removed or garbled input;
  `tests/unit/test_gates_doc.py` checks that each test it names exists. The sim tests' own bounds are
  named checks in `tests/limits.py`, tested the same way. `pytest.approx` is relative only in every test
  (`tests/conftest.py`: its default absolute 1e-12 would be 1 ps on a time in seconds).
- A hung ngspice fails its run: every start (a process per deck, the version query, a live session,
  per batch of commands) is killed with its children after `config.NGSPICE_HANG_S` (1800 s, 22 times the
  longest run measured, 80.7 CPU-s) and raises an error naming the deck or point and its log; nothing
  of it reaches the run or point cache (`tests/unit/test_hung_ngspice.py`, with stand-in ngspice
  scripts in `tests/fixtures/`). A guard, not a gate: no figure is chosen by it.
- The setup/hold search (`tests/sim/test_constraint_search.py`): the session's tables against the
  plain bisection run afresh at 10/40 and 40/160 ps on every table of each kind's CI flop (DFFHQNx1
  extracted, DFFLQNx1 plain), within 2 ps; probes of three curves re-run with the long timeline pass
  or fail both targets the same way (so the shorter transients move no table value); the median
  transients per constraint value is at most 5. The search on synthetic curves (`tests/unit/test_crossings.py`): both crossings inside
  their 0.1 ps brackets, the bracket checked first and widened, an outer crossing on a shoulder found
  by the walk, a probe at another max timestep refused, counts as limits.
- Cell descriptions against the netlists (`tests/unit/test_cells.py`), and a cell added by its
  description alone (`tests/sim/test_cell_by_description.py`).
- Bad input (`tests/unit/test_cli_errors.py`): an unknown cell, kind or method, a missing kit, a
  missing or broken Liberty end before any run with one line `ensettle: error: ...` and status 2.
- Figures not met are listed, with their measured values, in [`SHORTFALLS.md`](SHORTFALLS.md),
  which CI prints. Nothing else is skipped.

## Layout

`src/ensettle/`: `kit.py` (kit, netlists, shipped header), `cells/` (each cell described once, one
module per kind, the entries in `catalog.py`), `decks/` (`*.sp` templates + renderer),
`sim/` (ngspice runner with hash-named run folders, live ngspice sessions with a point cache,
one-session batch sweeps (Method A),
process pool), `stimuli.py`, `measure.py`,
`search.py`, `procedures/` (one characterization procedure per file), `fit.py`, `liberty/`
(model, writer, reader, checks), `checks/` (independent verification, shipped comparison, faults),
`sta/` and `yosys/` (Tcl and scripts with thin wrappers), `report.py`, `cli.py`.
Tests: `tests/unit` (no ngspice), `tests/sim` (ngspice), `tests/tools` (sta, yosys); inputs the
project writes in `tests/cases/`, files from elsewhere and stand-in programs in `tests/fixtures/`;
the gates and their edge tests in `tests/GATES.md`.

## Libraries

numpy, scipy, lmfit, pandas, matplotlib, liberty-parser, spicelib (raw files) and pytest, all
served by PyPI.

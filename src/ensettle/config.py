"""The figures the brief and the specification fix, in one place and in SI units.

Every tolerance, limit, corner and grid that a gate or a deck uses is read from here, and
`tests/unit/test_spec_values.py` compares each one with the brief's own words.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Tolerance:
    """A gate that passes when |measured - reference| <= max(rel * |reference|, abs_s)."""

    rel: float
    abs: float  # in the quantity's SI unit (seconds for times, farads for capacitance)
    what: str

    def limit(self, reference: float) -> float:
        return max(self.rel * abs(reference), self.abs)

    def error(self, measured: float, reference: float) -> float:
        """Signed error measured - reference."""
        return measured - reference

    def passes(self, measured: float, reference: float) -> bool:
        return abs(measured - reference) <= self.limit(reference)

    def margin(self, measured: float, reference: float) -> float:
        """Error as a fraction of the allowed limit (1.0 = exactly on the limit)."""
        return abs(measured - reference) / self.limit(reference)


# Against direct transistor-level runs at points the tables and fits never saw (brief: CI rules).
DELAY_TOL = Tolerance(rel=0.05, abs=2e-12, what="delay/transition vs direct run: 5% or 2 ps")
CONSTRAINT_TOL = Tolerance(rel=0.0, abs=2e-12, what="setup/hold vs direct run: 2 ps")
TAU_TOL = Tolerance(rel=0.05, abs=0.2e-12, what="tau vs direct runs at held-out offsets: 5% or 0.2 ps")
PATH_TOL = Tolerance(rel=0.10, abs=0.0, what="whole timed path vs direct run: 10%")
# Pin capacitance has no figure of its own in the brief; it is held to the delay figure's 5%.
CAP_TOL = Tolerance(rel=0.05, abs=0.0, what="pin capacitance vs direct run: 5%")

# Clock-to-Q against the kit's shipped tables: a median, not a worst case.
SHIPPED_MEDIAN_REL = {"pex": 0.10, "cdl": 0.25}

# Searches
SEARCH_RESOLUTION_S = 0.1e-12  # setup/hold offsets resolve to 0.1 ps or better
PUSHOUT_SETTINGS = {"po10": 0.10, "po5": 0.05}  # two named settings of the pushout criterion

# Corner / model pair of the first release
@dataclass(frozen=True)
class Corner:
    name: str
    model_file: str  # relative to the kit's models/ngspice
    temp_c: float
    vdd_v: float
    liberty_seq: str  # the shipped SEQ Liberty whose header we match (relative to $FLOW_HOME)
    liberty_inv: str


TT = Corner(
    name="TT",
    model_file="7nm_TT.pm",
    temp_c=25.0,
    vdd_v=0.7,
    liberty_seq="platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    liberty_inv="platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
)
CORNERS = {"TT": TT}

FLAVOUR = "R"
DEFAULT_CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
# What CI characterizes afresh (README "CI sample"): per netlist kind, its own cells; the main job runs
# every DEFAULT_CELLS cell on both kinds. Every code path runs at least once, for far less than every
# cell on both kinds. Both clock edges, the only thing that differs in code between the edge flops:
# DFFHQNx1 (rising, the cell every method and fault was built on, Method C's cell) on the extracted
# netlist, DFFLQNx1 (falling: its clock waveforms, Liberty names and verify decks are their own code) on
# the plain one, where the gate also leaves a whole cell out (its clock-to-Q against the kit's tables).
# INVx1, the combinational kind, on both: on pex because Yosys maps the synchronizer's QN inverters from
# the same Liberty as its flop (~5 CPU-s). DFFHQNx2 is DFFHQNx1's topology with a doubled output stage: it
# runs no code DFFHQNx1 does not; its committed sample is read by OpenSTA, liberty-parser and Yosys in CI.
CI_SAMPLE: dict[str, tuple[str, ...]] = {
    "pex": ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"),
    "cdl": ("DFFLQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"),
}
NETLIST_KINDS = ("pex", "cdl")  # extracted .sp and plain .cdl, never blended

# Grids, taken from the kit's own index values (SEQ RVT TT templates), in SI.
# Delay and transition tables use the kit's full 7x7 index: on the 3x3 (10/40/160 ps x
# 1.44/5.76/23.04 fF) STA's linear interpolation missed the direct run at 80 ps / 2.88 fF by
# 3.4 ps on INVx1 (limit 2 ps; delay is curved in slew at light load), measured by `ensettle verify`.
DELAY_SLEW_GRID_S = (5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12)
DELAY_LOAD_GRID_F = (0.72e-15, 1.44e-15, 2.88e-15, 5.76e-15, 11.52e-15, 23.04e-15, 46.08e-15)
# Setup/hold on the kit's 7x7 constraint index (5-320 ps): on the 3x3 (10/40/160 ps) a placed
# and routed ASAP7 design timed by OpenSTA put 53 of 70 hold and 26 of 70 setup lookups below the index
# (its flops' D pins see 6.7-10.9 ps).
CONSTRAINT_SLEW_GRID_S = DELAY_SLEW_GRID_S
# Constraint tables refine their CLK index where linear interpolation cannot follow them (README, Definitions;
# procedures/constraint.py "index refinement"): an interval is cut while the error predicted at its
# midpoint exceeds half of CONSTRAINT_TOL, at most REFINE_MAX_COLUMNS new columns per table (a count).
# Measured on the main job's 7x7 tables: the outermost 5 % setup crossing of a falling D (a rising D on
# DFFLQNx1) jumps by 6-11 ps between CLK 80 and 160 ps (the curve's shoulder), where the kit's index
# missed the direct run at 57/113 ps by 5.4-8.0 ps.
REFINE_TOL_S = 1e-12
REFINE_MAX_COLUMNS = 6
# Load on QN while constraints are searched (Liberty constraints have no load axis)
CONSTRAINT_LOAD_F = 1.44e-15
# The session bench (session_bench.py): the probes of one setup curve, each run as a process of its
# own and as a point of a live session, side by side; 12 points x 3 ways cost ~10 CPU-s per kind
SESSION_BENCH_SLEW_S = 20e-12
SESSION_BENCH_POINTS = 12
# A capture as a point of a live session from the snapshot and the same capture as a process of its own
# (whole timeline, or the snapshot's deck whole) must give the same clock-to-Q: measured within 2.3e-17 s
# (extracted DFFHQNx1, 12 offsets to the failing side), the text round trip of wrdata's 17 digits and
# the restarted integration; a snapshot or an alter gone wrong moves it by picoseconds
SESSION_C2Q_TOL_S = 1e-15

# One max timestep for every transient; a search keeps it from first step to last.
TMAX_S = 1e-12  # tables and setup/hold searches (measured: c2q moves < 0.01 ps from 0.1 ps to 1 ps)

# Metastability, Method B (procedures/meta_cell.py): one CLK slew, one D slew and one QN load.
META_CLK_SLEW_S = 20e-12
META_D_SLEW_S = 20e-12
META_LOAD_F = 1.44e-15
TMAX_META_S = 0.25e-12  # the one max timestep of every metastability probe and its check
META_MAX_ITER = 80  # fine-search count; the ordering check, not this count, should end it
META_RESOLUTION_S = 1e-30  # below a double's spacing at ps offsets: only ordering, the float or the count end it
# Method B fit (fit.py): a walk on |dt - dt_meta| = META_FIT_D_START_S * 10**(-k / META_FIT_PER_DECADE)
META_FIT_D_START_S = 1e-14
META_FIT_PER_DECADE = 4
META_FIT_FLOOR_FACTOR = 16  # the walk stays this many search floors away from dt_meta
META_FIT_EXCESS_TAU = 6.0  # log-linear regime: clock-to-Q at least this many tau above undisturbed
META_FIT_SLOPE_TOL = 0.10  # a walk step whose local slope leaves tau0 by more ends the fit range
META_FIT_MIN_POINTS = 6
# Floor gate: the fine search must end by the ordering check at a bracket no wider than this.
# Measured clean floors 7e-23..1.9e-20 s (2 kinds x 2 D edges, tmax 0.25 ps); a search whose max step
# switched midway broke ordering at 1.9e-17 s (to 0.1 ps) or never did (to 1 ps); the walk's own
# numerical noise starts near 1e-18 s, so a wider floor is no longer the simulator's precision.
META_FLOOR_MAX_S = 1e-18

# Metastability, Method A (procedures/meta_pair.py): the keeper, .ic offsets on the resolving loop.
# The same max timestep (TMAX_META_S) and QN load (META_LOAD_F) as Method B.
META_A_TSTOP_S = 500e-12  # settling at the floor: ~100 ps plain, ~240 ps extracted (measured)
META_A_DC_COARSE_V = 1e-3  # transfer-curve sweep over the rails: finds the one unstable crossing
META_A_DC_FINE_V = 1e-6  # fine sweep +/- 2 coarse steps around it; Vmeta by linear interpolation
META_A_BRACKET_V = 1e-5  # the .ic bisection starts this far either side of the DC Vmeta (10 fine steps)
META_A_RESOLUTION_V = 1e-18  # below a double's spacing at 0.35 V: only ordering, the float or the count end it
META_A_K_START = 2.0  # sweep |dV| = 10**-k from k = 2 ...
META_A_PER_DECADE = 4  # ... in quarter decades (4 points per decade, as Method B's walk)
# Fit window, upper end: |loop gain x dV| at most 2 % of VDD at the opened loop's output. Measured on
# the loop node: the local slope is within 1 % of its plateau from 1e-4 V down (gain 2270, 2 % VDD =
# 6.2e-6 V), and 30 % low at 5.6e-3 V where the offset is large-signal.
META_A_SMALL_SIGNAL_FRAC = 0.02
# Floor gate: each sign must end by ordering at |dV| <= this. The fit needs META_FIT_MIN_POINTS points
# between the small-signal end (6.2e-6 V) and META_FIT_FLOOR_FACTOR floors: 1.5 decades at 4 per decade,
# so a floor above 6.2e-6 / 10**1.5 / 16 = 1.2e-8 V leaves too few. Measured floors 5.6e-10..3.2e-9 V
# (the operating point's own tolerance: with MH forced, MS is solved to ~1e-7 V, 1e-9 V at MH after the
# loop's gain).
META_A_FLOOR_MAX_V = 1.2e-8
# DC (opened loop) against .ic (closed loop) Vmeta: the fine DC sweep's own step; the DC answer is not
# claimed finer than its grid. Measured: 6.1e-9 V plain, 4.7e-9 V extracted.
META_A_VMETA_AGREE_V = 1e-6

# Downstream check (tests/cases/sync2_<kind>.sdc, README "Downstream check"): one clock period per
# netlist kind, chosen so STA's t_res lies inside the offsets Method B fitted.
SYNC_PERIOD_S = {"pex": 210e-12, "cdl": 98e-12}
SYNC_WIRE_LOAD_F = 1.2e-15
SYNC_F_DATA_HZ = 100e6

# T0 has no figure in the brief. A factor of 2 in T0 moves clock-to-Q at a given window by tau*ln 2
# (3.4 ps plain, 9 ps extracted), inside DELAY_TOL on the plain netlist, so T0 gets a gate of its
# own: the window (exp of clock-to-Q over tau) predicted from the Liberty's tau and T0 must match the
# direct runs within 25 % at every held-out offset, |delta c2q| <= tau*ln(1.25). Measured noise:
# held-out clock-to-Q within 0.37 ps of the fit, i.e. 2.9 % of a window (plain, tau 4.93 ps).
WINDOW_LN_TOL = 0.22314355131420976  # ln(1.25)

# Method C (procedures/clock_slew.py): setup, metastable window and tau against the CLK slew, at
# Method B's D slew (META_D_SLEW_S) and QN load (META_LOAD_F), both D edges, both netlist kinds.
# Method C is a study of how one flop's setup and window track its clock edge: it runs on these cells.
METHOD_C_CELLS = ("DFFHQNx1_ASAP7_75t_R",)
METHOD_C_CLK_SLEWS_S = (5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12)  # the kit's slew index
# CI's subset, on the kinds whose CI_SAMPLE holds the cell (pex): 20 ps is Method B's own (cached); 5 and
# 10 ps are the cheapest others (measured, both kinds and D edges: 298 and 265 CPU-s per slew against 302,
# 354, 376, 495 at 40, 80, 160, 320 ps).
METHOD_C_TEST_SLEWS_S = (5e-12, 10e-12, 20e-12)
METHOD_C_DT_META_RESOLUTION_S = 1e-15  # Method B's coarse bisection, to 1e-3 ps, is enough for the window

# `ensettle verify`'s library rows: the file's nom_voltage / nom_temperature against the corner it
# re-simulates. Both are decimal figures carried over as text (the kit's header, config.TT), read back to
# the same double (measured: the kit's SEQ header and the four committed samples give 0.7 V and 25 C
# bit-equal to config.TT); any real difference is another corner
# (0.63 V, 0 C, ...), so the figure only absorbs float rounding of a converted unit.
HEADER_REL_TOL = 1e-9

# Guard against an ngspice that never answers (sim/runner.py, sim/live.py): not a gate and no search
# limit, it only turns a hang into a SimulationError naming the run, so the point fails. Each process
# run (`ngspice -b`, `ngspice -v`) must end, and each live-session command batch (loading a base, one
# point) must answer, within this many wall seconds, else the process and its children are killed.
# Measured longest, over the run folders of five full and CI outputs (56,000 process runs, 28,000 live
# points): one process run 80.7 CPU-s (DFFHQNx1 pex Method A settling sweep, one session of many
# points; median run 0.54 CPU-s), one live point 3.4 CPU-s (median 0.31). One ngspice thread per run,
# so wall is CPU-time unless the cores are oversubscribed: 1800 s is 22x the longest run, room for a
# machine shared several times over, and still ends a hung job within the half hour.
NGSPICE_HANG_S = 1800.0

# Held-out runs behind a metastability check (checks/verify_meta.py, checks/verify_pair.py): a slope or a
# worst window error is taken over at least this many direct runs, every one finite. It is the count of
# geometric midpoints of the shortest fit Method A or B may make (META_FIT_MIN_POINTS - 1), and the count
# of TAU_CHECK_EXPONENTS and TAU_A_CHECK_EXPONENTS (one decade and 1.5 decades, quarter-decade off-grid
# points); a run lost to a failed .meas or a garbled value fails the check instead of a slope over fewer.
HELDOUT_MIN_RUNS = META_FIT_MIN_POINTS - 1

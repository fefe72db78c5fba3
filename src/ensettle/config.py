"""The figures the brief and issue 2 fix, in one place and in SI units.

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
DEFAULT_CELLS = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
NETLIST_KINDS = ("pex", "cdl")  # extracted .sp and plain .cdl, never blended

# 3x3 grids, taken from the kit's own index values (SEQ RVT TT templates), in SI
SLEW_GRID_S = (10e-12, 40e-12, 160e-12)
LOAD_GRID_F = (1.44e-15, 5.76e-15, 23.04e-15)
# Load on QN while constraints are searched (Liberty constraints have no load axis)
CONSTRAINT_LOAD_F = 1.44e-15

# One max timestep for every transient; a search keeps it from first step to last.
TMAX_S = 1e-12  # tables and setup/hold searches (measured: c2q moves < 0.01 ps from 0.1 ps to 1 ps)

# Map a small sequential design onto one Ensettle Liberty file alone, assert its structure, and
# prove the written netlist equivalent to the RTL.
# Run by ensettle.yosys (yosys -c map_sync.tcl, no stdin). Inputs come from the environment:
#   ENSETTLE_MODE     map: map, assert, write, then prove;  prove: prove an existing netlist only
#   ENSETTLE_LIBERTY  the one merged Liberty file (flops and inverter)
#   ENSETTLE_VERILOG  the RTL;  ENSETTLE_TOP  its top module
#   ENSETTLE_NETLIST  the mapped netlist (written in map mode, read in both)
#   ENSETTLE_EXPECT   "cell count" pairs, one a line; map mode asserts each with select -assert-count
#   ENSETTLE_SEQ      time steps of the sequential equivalence proof
# Any failed command or assertion ends yosys with an ERROR line and a non-zero exit.
#
# Mapping: dfflibmap maps the flops from the Liberty and inserts $_NOT_ where the flop's polarity
# (QN, next_state !D) needs it. abc -liberty cannot map those: ABC refuses a library with fewer than
# two combinational cell classes ("Library with only 1 cell classes cannot be used"), and this
# Liberty holds one (INVx1). So the gates left are mapped with extract against the Liberty's own
# cell functions: read_liberty (without -lib) builds each cell as a module of internal gates
# (INVx1 = one $_NOT_), and extract swaps every isomorphic subcircuit of the design for an instance
# of that cell. No cell name is written in this script; anything left unmapped fails the assertion.
#
# Equivalence: the written netlist is read back with the cells' functional models from the same
# Liberty (its ff group becomes a $_DFF_P_ behind the !D of next_state, the function a $_NOT_),
# flattened, and paired with the RTL's outputs by equiv_make. equiv_simple -seq N proves each
# $equiv cell over an N-step unrolled window from any state, equiv_induct -seq N tries temporal
# induction on what is left, and equiv_status -assert fails on any $equiv still unproven.

proc env_or_fail {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "ensettle_map: environment variable $name is not set"
  }
  return $::env($name)
}

proc expected_counts {} {
  set pairs {}
  foreach line [split [env_or_fail ENSETTLE_EXPECT] "\n"] {
    if {[string trim $line] ne ""} {
      lappend pairs [lindex $line 0] [lindex $line 1]
    }
  }
  return $pairs
}

proc map_to_liberty {lib top out} {
  # Flops from the Liberty, then the remaining gates by the Liberty's own functions.
  yosys dfflibmap -liberty $lib
  yosys opt
  yosys select -assert-none {t:$_DFF*} {t:$_SDFF*} {t:$_DLATCH*}
  yosys extract -map %libcells
  yosys opt_clean
  yosys read_liberty -lib $lib
  yosys hierarchy -check -top $top
  yosys select -assert-none {t:$*}
  foreach {cell count} [expected_counts] {
    yosys select -assert-count $count t:$cell
  }
  yosys write_verilog -noattr -noexpr $out
  puts "ensettle_map: wrote $out"
}

proc prove_equivalent {lib top out seq} {
  # The written netlist, through the Liberty's functional models, against the saved RTL.
  yosys design -reset
  yosys read_liberty $lib
  yosys read_verilog $out
  yosys rename $top gate
  yosys hierarchy -top gate
  yosys flatten gate
  yosys opt_clean -purge
  yosys design -copy-from rtl -as gold $top
  yosys equiv_make gold gate equiv
  yosys hierarchy -top equiv
  yosys select -assert-min 1 {t:$equiv}
  yosys equiv_simple -seq $seq
  yosys equiv_induct -seq $seq
  yosys equiv_status -assert
  puts "ensettle_map: equivalence proven"
}

set mode [env_or_fail ENSETTLE_MODE]
if {$mode ne "map" && $mode ne "prove"} {
  error "ensettle_map: ENSETTLE_MODE is $mode, not map or prove"
}
set lib [env_or_fail ENSETTLE_LIBERTY]
set rtl [env_or_fail ENSETTLE_VERILOG]
set top [env_or_fail ENSETTLE_TOP]
set out [env_or_fail ENSETTLE_NETLIST]
set seq [env_or_fail ENSETTLE_SEQ]

# The cells' functions, kept aside as the pattern library for extract.
yosys read_liberty $lib
yosys design -stash libcells

# RTL through generic synthesis, kept as the gold model.
yosys read_verilog $rtl
yosys synth -flatten -top $top
yosys design -save rtl

if {$mode eq "map"} {
  map_to_liberty $lib $top $out
}
prove_equivalent $lib $top $out $seq

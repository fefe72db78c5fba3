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
# That proof steps both designs one clock cycle at a time and so cannot see which clock edge a flop
# samples on (a posedge netlist proves equivalent to negedge RTL). So the flops clocked on the rising
# edge and on the falling edge are counted in the RTL and in the netlist (flops_by_edge) and, once the
# proof holds, the two counts must agree, edge by edge.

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

# Objects the selection `sel` holds, read from what `select -count` logs (tee into a temporary file).
proc selected_count {sel} {
  set tmp [file join [env_or_fail TMPDIR] "ensettle_count_[pid].txt"]
  yosys tee -q -o $tmp select -count {*}$sel
  set fh [open $tmp r]
  set text [read $fh]
  close $fh
  file delete $tmp
  if {![regexp {(\d+) objects?\.} $text -> count]} {
    error "ensettle_map: select -count printed no count: $text"
  }
  return $count
}

# Flops of module `mod` by the clock edge they sample on: P rising, N falling. Yosys' fine-grained flop
# types carry the clock polarity as the first letter after the type ($_DFF_P_, $_SDFFE_PN0P_, ...).
# A Liberty cell clocked_on "!CLK" reads as a $_DFF_P_ behind a $_NOT_ on its C input, so a flop whose
# C is driven by a $_NOT_ counts for the other edge.
proc flops_by_edge {mod} {
  set types {$_DFF_ $_DFFE_ $_SDFF_ $_SDFFE_ $_SDFFCE_ $_DFFSR_ $_DFFSRE_ $_ALDFF_ $_ALDFFE_}
  set inverted_clock [list "$mod/t:\$_NOT_" %co1:+\[Y\] %co1:+\[C\]]
  set n {}
  foreach pol {P N} {
    set of_pol {}
    foreach type $types {
      lappend of_pol "$mod/t:$type$pol*"
    }
    set all [selected_count [concat $of_pol [lrepeat [expr {[llength $of_pol] - 1}] %u]]]
    set behind_not [selected_count [concat $inverted_clock $of_pol [lrepeat [expr {[llength $of_pol] - 1}] %u] %i]]
    dict set n $pol [list $all $behind_not]
  }
  lassign [dict get $n P] p_all p_not
  lassign [dict get $n N] n_all n_not
  return [list P [expr {$p_all - $p_not + $n_not}] N [expr {$n_all - $n_not + $p_not}]]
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
  set gold_edges [flops_by_edge gold]
  set gate_edges [flops_by_edge gate]
  yosys equiv_make gold gate equiv
  yosys hierarchy -top equiv
  yosys select -assert-min 1 {t:$equiv}
  yosys equiv_simple -seq $seq
  yosys equiv_induct -seq $seq
  yosys equiv_status -assert
  if {$gold_edges ne $gate_edges} {
    error "ensettle_map: flops by clock edge (P rising, N falling): RTL $gold_edges, netlist $gate_edges"
  }
  puts "ensettle_map: flops by clock edge $gate_edges"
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

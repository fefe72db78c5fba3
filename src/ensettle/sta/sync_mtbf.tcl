# Flop-to-flop timing of a synchronizer, its resolution time and MTBF, and (optionally) the path as
# a SPICE deck. Run by ensettle.sta.mtbf.sta_mtbf: sta -no_init -no_splash -exit sync_mtbf.tcl
# Inputs come from the environment (no stdin):
#   ENSETTLE_LIBERTY   the one Liberty file (tau and T0 are read from the cell the launching flop
#                      instantiates, whatever other flops the file holds)
#   ENSETTLE_NETLIST   mapped netlist;  ENSETTLE_TOP  its top module;  ENSETTLE_SDC  its constraints
#   ENSETTLE_F_DATA_HZ toggle rate of the asynchronous input, in Hz
#   optional, all three or none: ENSETTLE_SPICE_FILE (write_path_spice -spice_file),
#   ENSETTLE_SUBCKT_FILE (-lib_subckt_file), ENSETTLE_MODEL_FILE (-model_file)
#
# The flop-to-flop path is the worst max-delay path from a register clock pin to a register data pin.
#   c2q     = arrival at the launching flop's output - arrival of its launching clock edge (as STA
#             computes both). The launching edge is the from-edge of the flop's own CLK -> Q arcs
#             (Liberty's rising_edge or falling_edge): for a falling-edge flop it is CLK's fall, half
#             a period into the clock's waveform.
#   t_res   = slack + c2q: from the launching CLK edge to when the flop's output must have crossed
#   MTBF    = exp(t_res / tau) / (T0 * f_clk * f_data),  f_clk = 1 / period of the design's one clock
# tau and T0 are the launching cell's ensettle_tau_b and ensettle_t0_b in the Liberty's time unit.
#
# Two steps, in this order:
# 1. The path, which needs no tau: report_dcalc, report_checks, every path point with its edge and
#    arrival, the wire capacitance of each driven net, arrival, slack and t_res, and (given the three
#    files) write_path_spice; it ends with "path_done". The path is searched unconstrained as well, so
#    that a capturing flop whose Liberty has no setup arc on its data pin (the gate left the timing
#    group out: ensettle_left_out) is named, not reported as "no path": the script then prints
#    "no_setup <instance> <cell> <arc>" and ends with one error naming the missing arc (no slack, no
#    t_res, no MTBF is made up).
# 2. The MTBF. OpenSTA keeps no user-defined attributes, so tau and T0 are read from the Liberty text
#    itself (the group of the cell the launching instance refers to, the define() of each, and
#    time_unit); the Python wrapper reads them again with liberty-parser and recomputes MTBF from the
#    printed t_res as a cross-check. A cell without tau (a recorded Method B failure, or a tau the gate
#    left out) carries only ensettle_meta_b_note saying why: the script then prints
#    "no_tau <cell> <note>" and ends with an error naming the note, after step 1 is complete.
#
# Machine-readable lines start with "ensettle_mtbf: " and carry SI values (s, Hz). Any Tcl error
# ends the run with exit 1 and an "Error:" line.

proc env_or_fail {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

proc say {args} {
  puts "ensettle_mtbf: [join $args { }]"
}

proc si {value} {
  return [format %.12e $value]
}

# -- the Liberty's own text: time unit and a cell's declared float attribute -----------------------
proc liberty_time_unit_s {text} {
  if {![regexp {time_unit\s*:\s*"?\s*([0-9.eE+-]+)\s*(fs|ps|ns|us|ms|s)\s*"?\s*;} $text -> num unit]} {
    error "the Liberty file has no time_unit"
  }
  set scale [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0} $unit]
  return [expr {$num * $scale}]
}

# The text of one cell group: from its "cell (NAME) {" to where the next cell group begins (or the
# file ends). Only the named cell: another flop's attributes in the same file are never read.
proc liberty_cell_text {text cell} {
  set pattern "(^|\\n)\\s*cell\\s*\\(\\s*\"?[regsub -all {\W} $cell {\\&}]\"?\\s*\\)\\s*\\u007b"
  if {![regexp -indices $pattern $text where]} {
    error "the Liberty file has no cell $cell"
  }
  set rest [string range $text [lindex $where 1] end]
  if {[regexp -indices "\\n\\s*cell\\s*\\(" $rest next]} {
    set rest [string range $rest 0 [lindex $next 0]]
  }
  return $rest
}

# A cell's declared float attribute, or "" when the cell does not carry it.
proc liberty_cell_float {text cell_text cell attr} {
  if {![regexp "\\m$attr\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $cell_text -> value]} {
    return ""
  }
  if {![regexp "define\\s*\\(\\s*$attr\\s*,\\s*cell\\s*,\\s*float\\s*\\)" $text]} {
    error "the Liberty file does not declare $attr as a cell float (define)"
  }
  return $value
}

# A cell's string attribute, or "" when the cell does not carry it.
proc liberty_cell_string {cell_text attr} {
  if {![regexp "\\m$attr\\s*:\\s*\"(\[^\"\]*)\"\\s*;" $cell_text -> value]} {
    return ""
  }
  return $value
}

# -- which edge a path point carries ---------------------------------------------------------------
proc point_edge {pin arrival_ui} {
  set rise [get_property $pin arrival_max_rise]
  set fall [get_property $pin arrival_max_fall]
  set is_rise [expr {[string is double -strict $rise] && abs($rise - $arrival_ui) < 1e-6}]
  set is_fall [expr {[string is double -strict $fall] && abs($fall - $arrival_ui) < 1e-6}]
  if {$is_rise && !$is_fall} { return rise }
  if {$is_fall && !$is_rise} { return fall }
  error "cannot tell the edge at [get_full_name $pin]: arrival $arrival_ui, rise $rise, fall $fall"
}

proc instance_of {pin} {
  return [get_full_name [get_cells -of_objects $pin]]
}

# The pin of `pins` on instance `inst`, or "" when it has none.
proc pin_on {pins inst} {
  foreach pin $pins {
    if {[instance_of $pin] eq $inst} {
      return $pin
    }
  }
  return ""
}

# The CLK edges ("rise", "fall") that start the flop's clock -> output arcs, to the output edge
# `to_edge` (any output edge when "").
proc clock_to_q_edges {clk_pin out_pins to_edge} {
  set edges {}
  foreach out $out_pins {
    foreach graph_edge [get_timing_edges -from $clk_pin -to $out] {
      foreach arc [$graph_edge timing_arcs] {
        if {($to_edge eq "" || [$arc to_edge_name] eq $to_edge)
            && [lsearch -exact $edges [$arc from_edge_name]] < 0} {
          lappend edges [$arc from_edge_name]
        }
      }
    }
  }
  return $edges
}

# True when the graph holds a setup check from `clk_pin` to `d_pin` (a Liberty setup_* timing group).
proc has_setup_arc {clk_pin d_pin} {
  foreach graph_edge [get_timing_edges -from $clk_pin -to $d_pin] {
    foreach arc [$graph_edge timing_arcs] {
      if {[$arc role] eq "setup"} {
        return 1
      }
    }
  }
  return 0
}

proc is_finite {value} {
  return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e30}]
}

# -- read -------------------------------------------------------------------------------------------
set lib_path [env_or_fail ENSETTLE_LIBERTY]
set spice_keys {ENSETTLE_SPICE_FILE ENSETTLE_SUBCKT_FILE ENSETTLE_MODEL_FILE}
set spice_given 0
foreach key $spice_keys {
  if {[info exists ::env($key)] && $::env($key) ne ""} {
    incr spice_given
  }
}
if {$spice_given != 0 && $spice_given != 3} {
  error "write_path_spice needs all of $spice_keys, $spice_given given"
}
set f_data [env_or_fail ENSETTLE_F_DATA_HZ]
read_liberty $lib_path
read_verilog [env_or_fail ENSETTLE_NETLIST]
link_design [env_or_fail ENSETTLE_TOP]
read_sdc [env_or_fail ENSETTLE_SDC]

set fh [open $lib_path r]
set lib_text [read $fh]
close $fh
set unit_s [liberty_time_unit_s $lib_text]
set sta_unit_s [sta::unit_scale time]
if {abs($sta_unit_s / $unit_s - 1.0) > 1e-6} {
  error "OpenSTA reports times in units of $sta_unit_s s, the Liberty's time_unit is $unit_s s"
}

set clocks [all_clocks]
if {[llength $clocks] != 1} {
  error "the design has [llength $clocks] clocks; the synchronizer script expects one"
}
set clk [lindex $clocks 0]
set period_s [expr {[get_property $clk period] * $unit_s}]
set f_clk [expr {1.0 / $period_s}]

# -- step 1: the flop-to-flop path -------------------------------------------------------------------
# -unconstrained: a path whose end has no setup check is found too, so the missing check can be named.
set ends [find_timing_paths -unconstrained -from [all_registers -clock_pins] -to [all_registers -data_pins] \
            -path_delay max -group_path_count 1 -endpoint_path_count 1]
if {[llength $ends] != 1} {
  error "expected one flop-to-flop path, found [llength $ends]"
}
set end [lindex $ends 0]
set slack_ui [get_property $end slack]
set capture_edge ""
if {[is_finite $slack_ui]} {
  set capture_edge [dict get {^ rise v fall} [[$end target_clk_edge] transition]]
}
# Take every value off the path objects first: any later query (a pin's arrival, a report) may
# update the search and free them.
set path_refs [get_property $end points]
set raw {}
foreach point $path_refs {
  set pin [get_property $point pin]
  lappend raw [list $pin [get_full_name $pin] [get_property $point arrival]]
}
set points {}
foreach item $raw {
  lassign $item pin name arr
  lappend points [list $pin $name [point_edge $pin $arr] $arr [get_property $pin direction]]
}
set q_pin [lindex $points 0 0]
set d_pin [lindex $points end 0]
set q_arrival_ui [lindex $points 0 3]
set d_arrival_ui [lindex $points end 3]
set launch [instance_of $q_pin]
set capture [instance_of $d_pin]
set launch_cell [get_property [get_cells $launch] ref_name]
set capture_cell [get_property [get_cells $capture] ref_name]

# The capturing flop must carry a setup check on its data pin, or STA gives the path no slack.
set capture_clk_pin [pin_on [all_registers -clock_pins] $capture]
if {$capture_clk_pin eq ""} {
  error "no clock pin found on the capturing flop $capture"
}
if {![has_setup_arc $capture_clk_pin $d_pin]} {
  set capture_outs [get_pins -of_objects [get_cells $capture] -filter "direction==output"]
  set sampling [clock_to_q_edges $capture_clk_pin $capture_outs ""]
  if {[llength $sampling] != 1} {
    error "the capturing flop $capture ($capture_cell) has no setup check on [get_full_name $d_pin], and its clock -> output arcs start on {$sampling}, not one CLK edge"
  }
  set arc "[get_property $capture_clk_pin lib_pin_name]->[get_property $d_pin lib_pin_name] setup_[dict get {rise rising fall falling} [lindex $sampling 0]]"
  say no_setup $capture $capture_cell $arc
  error "the capturing flop $capture ($capture_cell) has no $arc arc in the Liberty file: STA has no setup check on [get_full_name $d_pin], so the flop-to-flop path has no slack and no t_res"
}
if {![is_finite $slack_ui]} {
  error "the flop-to-flop path has no finite slack ($slack_ui)"
}

set clk_pin [pin_on [all_registers -clock_pins] $launch]
if {$clk_pin eq ""} {
  error "no clock pin found on the launching flop $launch"
}
set d1_pin [pin_on [all_registers -data_pins] $launch]
if {$d1_pin eq ""} {
  error "no data pin found on the launching flop $launch"
}
# The launching clock edge: the from-edge of the launching flop's own CLK -> Q arcs that give the Q
# point's edge (rising_edge -> rise, falling_edge -> fall).
set q_edge [lindex $points 0 2]
set launch_edges [clock_to_q_edges $clk_pin [list $q_pin] $q_edge]
if {[llength $launch_edges] != 1} {
  error "cannot tell the launching clock edge of $launch: its CLK -> Q arcs to $q_edge start on {$launch_edges}"
}
set launch_edge [lindex $launch_edges 0]
set clk_arrival_ui [get_property $clk_pin arrival_max_$launch_edge]
# An ideal clock has no slew on the graph; report_dcalc uses its set_clock_transition (in seconds).
set clk_slew_s [expr {[get_property $clk_pin slew_max_$launch_edge] * $unit_s}]
if {$clk_slew_s == 0.0} {
  set clk_slew_s [$clk slew $launch_edge max]
}
set d1_slew_rise_ui [get_property $d1_pin slew_max_rise]
set d1_slew_fall_ui [get_property $d1_pin slew_max_fall]
set clk_name [get_full_name $clk_pin]
set d1_name [get_full_name $d1_pin]
set d_name [get_full_name $d_pin]

set clk_arrival_s [expr {$clk_arrival_ui * $unit_s}]
set c2q_s [expr {$q_arrival_ui * $unit_s - $clk_arrival_s}]
set arrival_s [expr {$d_arrival_ui * $unit_s - $clk_arrival_s}]
set slack_s [expr {$slack_ui * $unit_s}]
set t_res_s [expr {$slack_s + $c2q_s}]

puts "== report_dcalc: launching flop $launch ($launch_cell), clock to output"
report_dcalc -from $clk_name -to [lindex $points 0 1] -max -digits 4
puts "== report_checks: flop to flop"
report_checks -from $clk_name -to $d_name -path_delay max -fields {slew cap input_pins} -digits 4

say launch $launch $launch_cell $clk_name [lindex $points 0 1]
say capture $capture $capture_cell $d_name
say edges launch $launch_edge capture $capture_edge
say launch_data $d1_name slew_rise_s [si [expr {$d1_slew_rise_ui * $unit_s}]] slew_fall_s [si [expr {$d1_slew_fall_ui * $unit_s}]]
say clock [get_name $clk] period_s [si $period_s] f_clk_hz [si $f_clk] f_data_hz [si $f_data] slew_s [si $clk_slew_s]
say time_unit_s [si $unit_s]
foreach point $points {
  lassign $point pin name edge arr direction
  say point $name $edge [si [expr {$arr * $unit_s - $clk_arrival_s}]] $direction
}
# Wire capacitance (set_load on nets) that STA adds to each driven net of the path: write_path_spice
# leaves it out of the deck, so the deck gets it back from here.
foreach point $points {
  lassign $point pin name edge arr direction
  if {$direction eq "output"} {
    set net [get_nets -of_objects $pin]
    say wire $name [get_full_name $net] [si [$net wire_capacitance [sta::cmd_scene] max]]
  }
}
say clk_arrival_s [si $clk_arrival_s]
say c2q_s [si $c2q_s]
say arrival_s [si $arrival_s]
say slack_s [si $slack_s]
say t_res_s [si $t_res_s]

# -- the path as a SPICE deck (still step 1: it needs no tau) -------------------------------------------
if {$spice_given == 3} {
  write_path_spice -path_args [list -from $clk_name -to $d_name -path_delay max] \
    -spice_file $::env(ENSETTLE_SPICE_FILE) -lib_subckt_file $::env(ENSETTLE_SUBCKT_FILE) \
    -model_file $::env(ENSETTLE_MODEL_FILE) -power VDD -ground VSS -simulator ngspice
  say spice $::env(ENSETTLE_SPICE_FILE)
}
say path_done

# -- step 2: tau, T0 and the MTBF ----------------------------------------------------------------------------
set launch_text [liberty_cell_text $lib_text $launch_cell]
set tau_ui [liberty_cell_float $lib_text $launch_text $launch_cell ensettle_tau_b]
set t0_ui [liberty_cell_float $lib_text $launch_text $launch_cell ensettle_t0_b]
if {$tau_ui eq "" || $t0_ui eq ""} {
  set note [liberty_cell_string $launch_text ensettle_meta_b_note]
  if {$note ne ""} {
    say no_tau $launch_cell $note
    error "cell $launch_cell carries no ensettle_tau_b/ensettle_t0_b; its ensettle_meta_b_note: $note"
  }
  error "cell $launch_cell has no ensettle_tau_b/ensettle_t0_b and no ensettle_meta_b_note in the Liberty file"
}
set tau_s [expr {$tau_ui * $unit_s}]
set t0_s [expr {$t0_ui * $unit_s}]
if {!($tau_s > 0 && $t0_s > 0 && $f_data > 0)} {
  error "tau ($tau_s s), T0 ($t0_s s) and f_data ($f_data Hz) must be positive"
}
set ln_mtbf [expr {$t_res_s / $tau_s - log($t0_s * $f_clk * $f_data)}]
say tau_s [si $tau_s]
say t0_s [si $t0_s]
say ln_mtbf [si $ln_mtbf]
if {$ln_mtbf < 700.0} {
  say mtbf_s [si [expr {exp($ln_mtbf)}]]
} else {
  say mtbf_s inf
}
say done

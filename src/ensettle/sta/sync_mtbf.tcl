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
# OpenSTA keeps no user-defined attributes, so this script reads them from the Liberty text itself
# (the group of the cell the launching instance refers to, the define() of each, and time_unit); the
# Python wrapper reads them again with liberty-parser and recomputes MTBF from the printed t_res as a
# cross-check. A cell whose Method B failed carries no tau, only ensettle_meta_b_note saying why: the
# script then prints "no_tau <cell> <note>" and ends with an error naming the note (no MTBF is made up).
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

# -- read -------------------------------------------------------------------------------------------
set lib_path [env_or_fail ENSETTLE_LIBERTY]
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

# -- the flop-to-flop path --------------------------------------------------------------------------
set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
            -path_delay max -group_path_count 1 -endpoint_path_count 1]
if {[llength $ends] != 1} {
  error "expected one flop-to-flop path, found [llength $ends]"
}
set end [lindex $ends 0]
set slack_ui [get_property $end slack]
if {![string is double -strict $slack_ui]} {
  error "the flop-to-flop path has no finite slack ($slack_ui)"
}
set capture_edge [dict get {^ rise v fall} [[$end target_clk_edge] transition]]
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
set clk_pin ""
foreach pin [all_registers -clock_pins] {
  if {[instance_of $pin] eq $launch} {
    set clk_pin $pin
  }
}
if {$clk_pin eq ""} {
  error "no clock pin found on the launching flop $launch"
}
set d1_pin ""
foreach pin [all_registers -data_pins] {
  if {[instance_of $pin] eq $launch} {
    set d1_pin $pin
  }
}
if {$d1_pin eq ""} {
  error "no data pin found on the launching flop $launch"
}
# The launching clock edge: the from-edge of the launching flop's own CLK -> Q arcs that give the Q
# point's edge (rising_edge -> rise, falling_edge -> fall).
set q_edge [lindex $points 0 2]
set launch_edges {}
foreach graph_edge [get_timing_edges -from $clk_pin -to $q_pin] {
  foreach arc [$graph_edge timing_arcs] {
    if {[$arc to_edge_name] eq $q_edge && [lsearch -exact $launch_edges [$arc from_edge_name]] < 0} {
      lappend launch_edges [$arc from_edge_name]
    }
  }
}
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

puts "== report_dcalc: launching flop $launch ($launch_cell), clock to output"
report_dcalc -from $clk_name -to [lindex $points 0 1] -max -digits 4
puts "== report_checks: flop to flop"
report_checks -from $clk_name -to $d_name -path_delay max -fields {slew cap input_pins} -digits 4

# -- t_res and MTBF -----------------------------------------------------------------------------------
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
set clk_arrival_s [expr {$clk_arrival_ui * $unit_s}]
set c2q_s [expr {$q_arrival_ui * $unit_s - $clk_arrival_s}]
set arrival_s [expr {$d_arrival_ui * $unit_s - $clk_arrival_s}]
set slack_s [expr {$slack_ui * $unit_s}]
set t_res_s [expr {$slack_s + $c2q_s}]
set ln_mtbf [expr {$t_res_s / $tau_s - log($t0_s * $f_clk * $f_data)}]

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
say tau_s [si $tau_s]
say t0_s [si $t0_s]
say ln_mtbf [si $ln_mtbf]
if {$ln_mtbf < 700.0} {
  say mtbf_s [si [expr {exp($ln_mtbf)}]]
} else {
  say mtbf_s inf
}

# -- the path as a SPICE deck ---------------------------------------------------------------------------
set spice_keys {ENSETTLE_SPICE_FILE ENSETTLE_SUBCKT_FILE ENSETTLE_MODEL_FILE}
set given 0
foreach key $spice_keys {
  if {[info exists ::env($key)] && $::env($key) ne ""} {
    incr given
  }
}
if {$given == 3} {
  write_path_spice -path_args [list -from $clk_name -to $d_name -path_delay max] \
    -spice_file $::env(ENSETTLE_SPICE_FILE) -lib_subckt_file $::env(ENSETTLE_SUBCKT_FILE) \
    -model_file $::env(ENSETTLE_MODEL_FILE) -power VDD -ground VSS -simulator ngspice
  say spice $::env(ENSETTLE_SPICE_FILE)
} elseif {$given != 0} {
  error "write_path_spice needs all of $spice_keys, $given given"
}
say done

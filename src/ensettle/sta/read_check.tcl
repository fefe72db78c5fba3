# Read every file Ensettle wrote into OpenSTA and say what was read.
# Run by ensettle.sta.sta_read_check: sta -no_init -no_splash -exit read_check.tcl
# Inputs come from the environment, one path per line (no stdin):
#   ENSETTLE_LIBERTY  Liberty files (each read with read_liberty)
#   ENSETTLE_VERILOG  optional netlist, linked as ENSETTLE_TOP; then ENSETTLE_SPEF and ENSETTLE_SDF
# Any Tcl error ends the run with exit 1; the wrapper also fails on any Warning/Error line.

proc ensettle_paths {name} {
  if {![info exists ::env($name)]} {
    return {}
  }
  set paths {}
  foreach line [split $::env($name) "\n"] {
    if {[string trim $line] ne ""} {
      lappend paths $line
    }
  }
  return $paths
}

proc ensettle_do {what args} {
  if {[catch {uplevel #0 $args} msg]} {
    puts "Error: ensettle_read_check: $what: $msg"
    exit 1
  }
}

foreach path [ensettle_paths ENSETTLE_LIBERTY] {
  ensettle_do "read_liberty $path" read_liberty $path
}
foreach lib [get_libs *] {
  set name [get_name $lib]
  puts "ensettle_read_check: library $name cells [llength [get_lib_cells $name/*]]"
}

set verilog [ensettle_paths ENSETTLE_VERILOG]
if {[llength $verilog] > 0} {
  foreach path $verilog {
    ensettle_do "read_verilog $path" read_verilog $path
  }
  ensettle_do "link_design $::env(ENSETTLE_TOP)" link_design $::env(ENSETTLE_TOP)
  foreach path [ensettle_paths ENSETTLE_SPEF] {
    ensettle_do "read_spef $path" read_spef $path
    puts "ensettle_read_check: spef $path"
  }
  foreach path [ensettle_paths ENSETTLE_SDF] {
    ensettle_do "read_sdf $path" read_sdf $path
    puts "ensettle_read_check: sdf $path"
  }
}
puts "ensettle_read_check: done"

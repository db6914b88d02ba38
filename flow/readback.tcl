# ==============================================================================
# readback.tcl  slack and derate of the finished database
# ==============================================================================

foreach variable {RESULTS_DIR DESIGN_NAME SLOW_LIB_FILES FAST_LIB_FILES SET_RC_TCL} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    puts "readback error: $variable is not set"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------

if {[info exists ::env(PLATFORM_TCL)] && [file exists $::env(PLATFORM_TCL)]} {
  source $::env(PLATFORM_TCL)
}

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }

read_db  $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
source   $::env(SET_RC_TCL)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

puts "time_unit = [sta::unit_scale time]"

# ------------------------------------------------------------------------------
# Worst paths
# ------------------------------------------------------------------------------

proc worst_path {corner delay} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    puts "readback error: no $delay path at $corner"
    exit 1
  }
  return [lindex $ends 0]
}

proc pin_name {pin} {
  return [get_full_name $pin]
}

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set path_end [worst_path $corner $delay]
    puts "$check $corner slack = [get_property $path_end slack]"
    puts "$check $corner from = [pin_name [get_property $path_end startpoint]]"
    puts "$check $corner to = [pin_name [get_property $path_end endpoint]]"
  }
}

# ------------------------------------------------------------------------------
# Derate in force
# ------------------------------------------------------------------------------
# The worst register-to-register path of each corner is timed again with the
# derate at 1. The ratio of its delays from the launching clock pin to the
# data pin is the derate that the timer applied.

proc register_path {corner delay} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
              -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {[llength $ends] == 0} {
    puts "readback error: no register $delay path at $corner"
    exit 1
  }
  set path_end [lindex $ends 0]
  return [list [get_property $path_end startpoint] [get_property $path_end endpoint]]
}

proc path_delay {corner delay from to} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -from $from -to $to]
  set points [get_property [lindex $ends 0] points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

set derated {}
foreach corner {slow fast} {
  foreach delay {max min} {
    lassign [register_path $corner $delay] from to
    dict set derated $corner $delay [list $from $to [path_delay $corner $delay $from $to]]
  }
}

set_timing_derate -early 1.0
set_timing_derate -late  1.0

foreach corner {slow fast} {
  foreach {delay side} {max late min early} {
    lassign [dict get $derated $corner $delay] from to with
    set without [path_delay $corner $delay $from $to]
    puts "derate $corner $side = [expr {$with / $without}]"
  }
}

puts "readback done"

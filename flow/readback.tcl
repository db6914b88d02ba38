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

# A port without a budget or an endpoint without a clock would leave its
# paths out of the worst slack.
if {![check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock]} {
  puts "readback error: the constraints leave ports or endpoints untimed"
  exit 1
}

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
# Launch banks, readback and word-to-load hold
# ------------------------------------------------------------------------------

proc worst_slack {corner delay args} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1 {*}$args]
  if {[llength $ends] == 0} {
    puts "readback error: no $delay path at $corner for $args"
    exit 1
  }
  return [get_property [lindex $ends 0] slack]
}

set banks [dict create ld180 {} ld0 {}]
foreach port [get_ports launch*] {
  set bit [regsub {.*\[(\d+)\]$} [get_full_name $port] {\1}]
  dict lappend banks [expr {$bit % 4 < 2 ? "ld180" : "ld0"}] $port
}

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    foreach bank {ld180 ld0} {
      puts "launch $bank $check $corner slack = [worst_slack $corner $delay -to [dict get $banks $bank]]"
    }
    puts "readback $check $corner slack = [worst_slack $corner $delay -from [get_ports rb*]]"
    puts "word to load $check $corner slack = [worst_slack $corner $delay -from [get_clocks word_clk] -to [get_clocks load_clk]]"
  }
}

# ------------------------------------------------------------------------------
# Derate in force
# ------------------------------------------------------------------------------
# The pins of each corner's worst register-to-register setup path are timed
# again, late and early, with the derate set to 1. The ratio of the data
# delays between them is the derate that the timer applied.

proc register_pins {corner} {
  set ends [find_timing_paths -path_delay max -scenes $corner -sort_by_slack \
              -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  if {[llength $ends] == 0} {
    puts "readback error: no register path at $corner"
    exit 1
  }
  set path_end [lindex $ends 0]
  return [list [get_property $path_end startpoint] [get_property $path_end endpoint]]
}

proc data_delay {corner delay from to} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -from $from -to $to]
  set points [get_property [lindex $ends 0] points]
  set delay [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
  if {$delay * [sta::unit_scale time] < 1e-12} {
    puts "readback error: the data delay from [get_full_name $from] at $corner is under 1 ps"
    exit 1
  }
  return $delay
}

set derated {}
foreach corner {slow fast} {
  lassign [register_pins $corner] from to
  foreach delay {max min} {
    dict set derated $corner $delay [list $from $to [data_delay $corner $delay $from $to]]
  }
}

set_timing_derate -early 1.0
set_timing_derate -late  1.0

foreach corner {slow fast} {
  foreach {delay side} {max late min early} {
    lassign [dict get $derated $corner $delay] from to with
    puts "derate $corner $side = [expr {$with / [data_delay $corner $delay $from $to]}]"
  }
}

puts "readback done"

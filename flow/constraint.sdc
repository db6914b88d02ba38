# ==============================================================================
# constraint.sdc  clocks and port budgets of tx_logic, in ps and fF
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# Every clock leaves the one divider, so all are timed as one synchronous
# family. load_clk is the divider's lclk, a copy of ld0 like bank_ck0, and
# bank_ck180 is a copy of ld180. word_clk rises with every other ld0.
# load_clk comes first because synthesis takes its delay target from the
# first clock. ld0, ld180 and ld270 clock the launch and readback flops
# outside the logic.

create_clock -name load_clk   -period 640  [get_ports load_clk]
create_clock -name word_clk   -period 1280 [get_ports word_clk]
create_clock -name bank_ck0   -period 640  [get_ports bank_ck0]
create_clock -name bank_ck180 -period 640  -waveform {320 640} [get_ports bank_ck180]
create_clock -name ld0        -period 640
create_clock -name ld180      -period 640  -waveform {320 640}
create_clock -name ld270      -period 640  -waveform {480 800}

# ------------------------------------------------------------------------------
# Latencies
# ------------------------------------------------------------------------------
# Each clock carries its delay from the divider's ck0 edge less that of ld0,
# as the clock-path bench measured it with its load at slow and fast. The
# SDC has one value for both library corners, so the smaller of the two is
# the early latency and the larger the late one.

# begin of the block written by flow/latency.py
# Generated from the clock-path figures of model/params (slow and fast) and
# the kit's SEQ RVT Liberty (SS and FF). Rerun python -m flow.latency.

# ck0 to ld0 at slow 41.3 ps; lclk 54.9, word_clk 105.8, bank_ck0 54.9, bank_ck180 54.8, ld180 41.2, ld270 35.2
# ck0 to ld0 at fast 25.0 ps; lclk 29.0, word_clk 56.5, bank_ck0 29.0, bank_ck180 29.0, ld180 24.9, ld270 20.5

set_clock_latency -source -early    4.05 [get_clocks load_clk]
set_clock_latency -source -late    13.63 [get_clocks load_clk]
set_clock_latency -source -early   31.55 [get_clocks word_clk]
set_clock_latency -source -late    64.45 [get_clocks word_clk]
set_clock_latency -source -early    4.05 [get_clocks bank_ck0]
set_clock_latency -source -late    13.63 [get_clocks bank_ck0]
set_clock_latency -source -early    4.05 [get_clocks bank_ck180]
set_clock_latency -source -late    13.44 [get_clocks bank_ck180]
set_clock_latency -source -early    0.00 [get_clocks ld0]
set_clock_latency -source -late     0.00 [get_clocks ld0]
set_clock_latency -source -early   -0.11 [get_clocks ld180]
set_clock_latency -source -late    -0.07 [get_clocks ld180]
set_clock_latency -source -early   -6.09 [get_clocks ld270]
set_clock_latency -source -late    -4.42 [get_clocks ld270]

set launch_setup    34.22
set launch_hold     21.20
set read_late       95.76
set read_early      32.22
# end of the block written by flow/latency.py

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Every input comes from a flop outside on its own clock, which takes half a
# cycle with its wiring and at least 40 ps at fast.

set load_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we decision}]
set word_inputs [get_ports {word[*]}]

set_input_delay -clock load_clk -max 320 $load_inputs
set_input_delay -clock load_clk -min 40  $load_inputs
set_input_delay -clock word_clk -max 640 $word_inputs
set_input_delay -clock word_clk -min 40  $word_inputs

# The readback flops are the kit's own flop on ld270.

set_input_delay -clock ld270 -max $read_late  [get_ports rb[*]]
set_input_delay -clock ld270 -min $read_early [get_ports rb[*]]

# ------------------------------------------------------------------------------
# Launch outputs
# ------------------------------------------------------------------------------
# The launch flops take a bank half a load cycle after the bank clock edge
# that changes it. Bits 0 and 1 of each group of four leave on bank_ck0 and
# are taken on ld180, bits 2 and 3 leave on bank_ck180 and are taken on ld0.
# The launch flop's setup and hold come from the kit's Liberty, and its D pin
# and the short route to it are in the port load.

set launch_ld180 {}
set launch_ld0   {}
for {set bit 0} {$bit < 80} {incr bit} {
  if {$bit % 4 < 2} {
    lappend launch_ld180 [get_ports "launch\[$bit\]"]
  } else {
    lappend launch_ld0 [get_ports "launch\[$bit\]"]
  }
}

set_output_delay -clock ld180 -max $launch_setup            $launch_ld180
set_output_delay -clock ld180 -min [expr {-$launch_hold}]   $launch_ld180
set_output_delay -clock ld0   -max $launch_setup            $launch_ld0
set_output_delay -clock ld0   -min [expr {-$launch_hold}]   $launch_ld0

# ------------------------------------------------------------------------------
# Other outputs
# ------------------------------------------------------------------------------
# The read data and the comparator's clock enable leave from flops and are
# taken by flops on the load clock outside, whose clock comes from the same
# divider through a tree of like depth. The 100 ps cover their setup and the
# wire, because the logic's own tree already delays the launching edge.

set control_outputs [get_ports {reg_rdata[*] comp_clock}]

set_output_delay -clock load_clk -max 100 $control_outputs
set_output_delay -clock load_clk -min 0   $control_outputs

# The phase select, the retimer latches, the bias trim, the ladder tap and the
# comparator's swap, enable and sense switch are static inputs of the analog
# blocks. Each is held for at least nine load periods before a decision or a
# data window uses it, so they are given the whole cycle.

set static_outputs [get_ports {s[*] lat[*] tap[*] fs[*] swap comp_en sense_sel}]

set_output_delay -clock load_clk -max 0 $static_outputs
set_output_delay -clock load_clk -min 0 $static_outputs

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n only clears the flops of the reset synchronisers (the logic's on the
# load clock and one on each bank clock), which release their flops from a
# flop of their own.

set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

set_load 2 [all_outputs]

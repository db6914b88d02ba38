# ==============================================================================
# constraint.sdc  clocks and port budgets of tx_logic, in ps and fF
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# Every clock leaves the one divider. word_clk rises with every other rise of
# load_clk, bank_ck0 is a copy of ld0 and bank_ck180 of ld180, so all are
# timed as one synchronous family. load_clk comes first because synthesis
# takes its delay target from the first clock. ld0 and ld180 are the launch
# flops' own clocks outside the logic.

create_clock -name load_clk   -period 640  [get_ports load_clk]
create_clock -name word_clk   -period 1280 [get_ports word_clk]
create_clock -name bank_ck0   -period 640  [get_ports bank_ck0]
create_clock -name bank_ck180 -period 640 -waveform {320 640} [get_ports bank_ck180]
create_clock -name ld0        -period 640
create_clock -name ld180      -period 640 -waveform {320 640}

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

set load_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we rb[*] decision}]
set word_inputs [get_ports {word[*]}]

set_input_delay -clock load_clk -max 320 $load_inputs
set_input_delay -clock load_clk -min 40  $load_inputs
set_input_delay -clock word_clk -max 640 $word_inputs
set_input_delay -clock word_clk -min 40  $word_inputs

# ------------------------------------------------------------------------------
# Launch outputs
# ------------------------------------------------------------------------------
# The launch flops take a bank half a load cycle after the bank clock edge
# that changes it. Bits 0 and 1 of each group of four leave on bank_ck0 and
# are taken on ld180, bits 2 and 3 leave on bank_ck180 and are taken on ld0.
# The 60 ps cover the launch flop's setup and the wire to it.

set launch_ld180 {}
set launch_ld0   {}
for {set bit 0} {$bit < 80} {incr bit} {
  if {$bit % 4 < 2} {
    lappend launch_ld180 [get_ports "launch\[$bit\]"]
  } else {
    lappend launch_ld0 [get_ports "launch\[$bit\]"]
  }
}

set_output_delay -clock ld180 -max 60 $launch_ld180
set_output_delay -clock ld180 -min 0  $launch_ld180
set_output_delay -clock ld0   -max 60 $launch_ld0
set_output_delay -clock ld0   -min 0  $launch_ld0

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

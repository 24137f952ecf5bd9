# Units: ns and pF, as in the sg13g2_stdcell Liberty.

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# The flow reads this file again once the tree is built (post_cts.tcl), and
# a timing run sets clock_tree_built before it reads the routed design.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set tester_inputs [get_ports {rst_n trim load code_in[*]}]
set shifter_outputs [get_ports {set[*] clr[*] clk_set clk_clr en_set en_clr cal_set cal_clr ofs_set[*] ofs_clr[*]}]
set tester_outputs [get_ports {code[*] done range valid offset[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $shifter_outputs ;# 2/0.13 um pull-down gate and its wire
set_load 0.02 $tester_outputs

# TESTER INPUTS
# The tester launches rst_n, trim, load and code_in from the clock edge that
# it also sends on clk, and its drive edge lies in the first half of the
# cycle. The earliest change is taken at the clock edge itself, so hold is
# repaired against the whole clock tree. For rst_n these bound recovery and
# removal at its release.
set_input_delay -clock clk -max 500 $tester_inputs
set_input_delay -clock clk -min 0 $tester_inputs

# READY
# ready comes from the start-up block with no relation to clk and enters the
# two-flop synchroniser (ready_meta, ready_sync). Only its path to the first
# stage is bounded, to keep that flop near the pin. Hold has no meaning for
# an asynchronous input and is cut.
set_input_delay -clock clk 0 [get_ports ready]
set_max_delay 10 -ignore_clock_latency -from [get_ports ready]
set_false_path -hold -from [get_ports ready]

# COMPARATOR
# cmp comes from the comparator's SR latch, which changes a few tens of ns
# after clk_set rises at this block's pin and holds until the next decision.
# It is sampled at the end of the following cycle. The latest change adds
# the 100 ns output budget of clk_set, the level shifter's 50 ns and the
# comparator with margin. The earliest is bounded by the level shifter's
# flip (about 3 ns at 1.08 V), taken as 1 ns.
set_input_delay -clock clk -max 250 [get_ports cmp]
set_input_delay -clock clk -min 1 [get_ports cmp]

# LEVEL SHIFTER DRIVES
# Every shifter drive must settle within 100 ns of the edge, so the
# shifters' 50 ns flip, the ladder and the comparator fit in the cycle. The
# shifters are latches written by level, with no hold requirement at their
# inputs beyond the edge itself.
set_output_delay -clock clk -max 900 $shifter_outputs
set_output_delay -clock clk -min 0 $shifter_outputs

# TESTER OUTPUTS
# The tester strobes code, done, range, valid and offset no earlier than
# mid-cycle, and never before the edge that launches them.
set_output_delay -clock clk -max 500 $tester_outputs
set_output_delay -clock clk -min 0 $tester_outputs

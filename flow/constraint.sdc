# pll_logic constraints

# Reference clock
# 7.8 ns is 128.2 MHz, the top of the reference range (128.1 MHz) rounded up, and the
# setup uncertainty of 0.3 ns is the margin for reference jitter and for the difference
# between the flow's extraction and sign-off.
create_clock -name ref_clk -period 7.8 [get_ports ref_clk]
set_clock_uncertainty -setup 0.3 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks ref_clk]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Kit limits
set_max_fanout 8 [current_design]

# Drivers and loads at the analog blocks
# bbpd drives early through a kit buf_1, and div8's state bits are of about that strength.
# Each code bit drives one kit buf_2 in codebuf (2.6 fF) over about 2 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports ref_clk]
set_load 0.005 [all_outputs]

set analog_inputs [get_ports {early}]
set asynchronous_inputs [get_ports {div_state[*] mon_decision rst_n}]
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set code_outputs [get_ports {coarse[*] fine[*] osc_pd mon_en mon_tap[*] locked}]
set bus_outputs [get_ports {reg_rdata[*]}]

# Detector decision
# bbpd is clocked by ref_clk at the root of this tree, and its decision settles within
# 2 ns of the edge. It cannot change earlier than 0.1 ns after the edge.
set_input_delay -clock ref_clk -max 2.0 $analog_inputs
set_input_delay -clock ref_clk -min 0.1 $analog_inputs

# div8 state, comparator and reset
# These change at any time and each meets two flip-flops. The state bits change one at a
# time, so their paths are kept within 0.5 ns of each other, half a cycle of div8's clock,
# by bounding each to 0.5 ns. The hold checks of these crossings are false.
set_input_delay -clock ref_clk 0 $asynchronous_inputs
set_max_delay 0.5 -ignore_clock_latency -from [get_ports {div_state[*]}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {mon_decision rst_n}]
set_false_path -hold -from $asynchronous_inputs

# Register bus
# The chip's controller drives the bus on ref_clk and samples reg_rdata at the next edge.
set_input_delay -clock ref_clk -max 3.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.2 $bus_inputs
set_output_delay -clock ref_clk -max 2.0 $bus_outputs
set_output_delay -clock ref_clk -min 0 $bus_outputs

# Codes into codebuf
# A code must reach codebuf within 4 ns of the edge, so that the bank settles over the
# second half of the cycle before the detector samples again. Nothing clocks them at the
# far end, so they have no hold requirement.
set_output_delay -clock ref_clk -max 3.8 $code_outputs
set_output_delay -clock ref_clk -min 0 $code_outputs

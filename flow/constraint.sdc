# ----------------------------------------------------------------------------
# constraint.sdc  1 MHz clock and analog-side port budgets
# ----------------------------------------------------------------------------
current_design ldo_ctrl

# ============================================================================
# Clock
# ============================================================================

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Inputs
# ============================================================================
# Every register runs on the falling edge. DECISION comes from the latch,
# which fires on the rising edge and settles within a few nanoseconds, so a
# 100 ns budget after the rising edge still leaves 400 ns to the capture.
# EN and BIAS_OK are asynchronous and only reach the two-stage synchroniser
# through its reset, so they are not timed.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk en bias_ok decision}]

set_input_delay -clock clk -max 100.0 [get_ports decision]
set_input_delay -clock clk -min 0.0   [get_ports decision]

set_input_delay -clock clk 0.0 [get_ports {en bias_ok}]
set_false_path -from [get_ports {en bias_ok}]

# ============================================================================
# Outputs
# ============================================================================
# Each output drives a kit buf_2 that feeds the analog switches, the trim DAC
# or the latch clock gate. They change on the falling edge and must be settled
# 100 ns ahead of the next rising edge, when the latch fires.

set_load 0.01 [all_outputs]

set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0   [all_outputs]

# STROBE_EN gates CLK in a kit and2 beside the latch. It must change only
# after CLK has fallen at that gate, or the latch gets a short extra strobe.
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports strobe_en]

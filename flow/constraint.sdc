# ==============================================================================
# constraint.sdc  Timing of health_test at 10 MHz
# ==============================================================================

current_design health_test

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

# The slicer's latch changes raw_bit in the gap after clk falls, about 50 ns
# before the next rising edge, and holds it until then.
set_input_delay  -max 55.0 -clock clk [get_ports raw_bit]
set_input_delay  -min 40.0 -clock clk [get_ports raw_bit]
set_input_delay  0.0 -clock clk [get_ports rst_n]
set_output_delay 20.0 -clock clk [get_ports alarm]

set_input_transition 0.5 [all_inputs]
set_load 0.010 [all_outputs]

# rst_n is asserted asynchronously; its release is timed
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# constraint.sdc  clocks and boundary timing of clkgen_ctrl
# ----------------------------------------------------------------------------

current_design clkgen_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set clk_period  20.0
set div_period  10.4

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name div -period $div_period [get_ports div]

# The divider edge count reaches the clk domain only through a Gray-coded
# synchroniser, so the two clocks are never timed against each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div]

# ----------------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load         0.01                                   [all_outputs]

set_input_delay  [expr 0.2 * $clk_period] -clock clk $inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]

# The TDC code is sampled by div near the reference rising edge, which is the
# falling edge of clk, so it is timed from that edge plus the flip-flop delay.
set_input_delay  2.0 -clock clk -clock_fall [get_ports q*]

# The comparator is strobed on the same falling edge and decides within 2 ns.
set_input_delay  2.0 -clock clk -clock_fall [get_ports compare]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

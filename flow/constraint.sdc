# ----------------------------------------------------------------------------
# constraint.sdc  clocks and boundary timing of clkgen_ctrl
# ----------------------------------------------------------------------------

current_design clkgen_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set clk_period  20.0
set div_period  6.25

# A band search at ff and N = 12 gives up to 3.2 divider edges a reference
# cycle, and the stop detector counts every one of them.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name div -period $div_period [get_ports div]

# ----------------------------------------------------------------------------
# Clock crossings
# ----------------------------------------------------------------------------

# Every path between clk and div ends in a two-flop synchroniser, so the two
# clocks are never held against each other and each direction gets a
# maximum delay instead.
set_false_path -hold -from [get_clocks clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]

# Reference cycle count into the stop detector (u_reference_watch.gray_meta).
# It is Gray code, so its three bits must land within one clk period of each
# other, and 5 ns also leaves the first flop most of the shortest div cycle.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div]

# Divider edge count (u_phase_detect.gray_meta) and stop flag
# (u_reference_watch.stop_meta) into the clk domain. The count is Gray code
# on the div clock, so 5 ns keeps its bits within one div period.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk]

# The stop flag also clears locked and STATUS with no clk edge. The host
# reads both as levels, so half a clk period bounds that path in place of
# the 5 ns above.
set_max_delay [expr 0.5 * $clk_period] -ignore_clock_latency \
    -from [get_clocks div] -to [get_ports {locked rdata[*]}]

# The reset is released while div_rst holds the divider, so no div edge
# comes near the removal of its flip-flops' resets.
set_false_path -from [get_ports rst_n] -to [get_clocks div]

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

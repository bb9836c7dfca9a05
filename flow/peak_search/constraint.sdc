# peak_search constraints
current_design peak_search

# Search clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Pin drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator latches during the compare cycle, so cmp settles at least
# 1 ns after the clock edge that raises compare. Its slowest decision is
# 7.7 ns (blk_comparator at the slow_cold crossing), and 0.3 ns more covers
# the pin buffers on compare, so cmp is bounded at 8 ns.
set_input_delay -clock clk -max 8.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# Asynchronous inputs
# rst_n, band and tone_ready only reach two-stage synchronisers (rst_n as
# the asynchronous clear of the reset pipe). Bound their wire delay to half
# a period and drop the hold and removal checks, which mean nothing there.
set async_inputs [get_ports {rst_n band tone_ready}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs to the switch gates, the sample switch and the comparator
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

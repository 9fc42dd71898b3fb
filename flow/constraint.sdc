# Slice logic constraints
current_design slice_logic

# Clocks
create_clock -name word_clk -period 2000 [get_ports clk_i]
# Both clocks are met at their own rates: the word clock at 500 MHz and the receive byte clock at 1 GHz, which
# is what the forwarded clock gives at 8 Gb/s. The 16 Gb/s stretch rate (a 2 GHz byte clock) is not timed.
create_clock -name rx_clk -period 1000 [get_ports rx_clk_i]

# Word clock ports
set word_inputs [list [get_ports rst_ni] [get_ports bus_we_i] [get_ports bus_re_i] \
  [get_ports bus_addr_i*] [get_ports bus_wdata_i*]]
set_input_delay 400 -clock word_clk $word_inputs
set_output_delay 400 -clock word_clk [all_outputs]

# Receive clock ports
set_input_delay 100 -clock rx_clk [get_ports rx_byte_i*]

# Comparator outputs reach the word clock through two-flop synchronisers only.
set_false_path -from [get_ports cmp_i*]

# Reset is released on the receive clock through its own synchronisers.
set_false_path -from [get_ports rst_ni] -to [get_clocks rx_clk]

# Crossings
# The FIFO pointers are Gray coded and pass through two-flop synchronisers, so only their skew is bounded, to
# half a receive clock period.
set_max_delay 500 -ignore_clock_latency -from [get_clocks rx_clk] -to [get_clocks word_clk]
set_max_delay 500 -ignore_clock_latency -from [get_clocks word_clk] -to [get_clocks rx_clk]
set_false_path -hold -from [get_clocks rx_clk] -to [get_clocks word_clk]
set_false_path -hold -from [get_clocks word_clk] -to [get_clocks rx_clk]

# On-chip variation
# The derate is part of the constraints, so that the flow's own repair closes timing with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

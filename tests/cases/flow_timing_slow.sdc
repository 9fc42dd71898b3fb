###############################################################################
# Created by write_sdc
###############################################################################
current_design slice_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name word_clk -period 2000.0000 [get_ports {clk_i}]
set_propagated_clock [get_clocks {word_clk}]
create_clock -name rx_clk -period 500.0000 [get_ports {rx_clk_i}]
set_propagated_clock [get_clocks {rx_clk}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {word_clk}]\
    -to [get_clocks {rx_clk}] 500.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {rx_clk}]\
    -to [get_clocks {word_clk}] 500.0000
set_false_path -hold\
    -from [get_clocks {word_clk}]\
    -to [get_clocks {rx_clk}]
set_false_path -hold\
    -from [get_clocks {rx_clk}]\
    -to [get_clocks {word_clk}]
set_false_path\
    -from [get_ports {rst_ni}]\
    -to [get_clocks {rx_clk}]
set_false_path\
    -from [list [get_ports {cmp_i[0]}]\
           [get_ports {cmp_i[1]}]\
           [get_ports {cmp_i[2]}]\
           [get_ports {cmp_i[3]}]\
           [get_ports {cmp_i[4]}]\
           [get_ports {cmp_i[5]}]\
           [get_ports {cmp_i[6]}]\
           [get_ports {cmp_i[7]}]\
           [get_ports {cmp_i[8]}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

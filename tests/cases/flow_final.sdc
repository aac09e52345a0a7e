###############################################################################
# Created by write_sdc
###############################################################################
current_design ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name test_clk -period 20.0000 [get_ports {test_clk}]
set_propagated_clock [get_clocks {test_clk}]
create_clock -name code_clk -period 1.6670 
set_input_delay 0.0000 -clock [get_clocks {code_clk}] -add_delay [get_ports {code[0]}]
set_output_delay 0.6670 -clock [get_clocks {code_clk}] -max -add_delay [get_ports {en[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0035 [get_ports {en[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

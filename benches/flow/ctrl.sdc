# ctrl constraints

set code_inputs [get_ports {code[*] test_en}]
set test_inputs [get_ports {test_en test_rst_n}]
set en_outputs [get_ports {en[*]}]
set test_outputs [get_ports {seg[*] hold tg_en}]

# Tester clock
create_clock -name test_clk -period 20.0 [get_ports test_clk]

# Code clock
# A virtual clock at the 600 MS/s code rate. The code is taken to arrive on
# its edge, and the output delay leaves 1.0 ns from code and test_en to en.
create_clock -name code_clk -period 1.667

# The code and the tester are never synchronous, so neither clock times paths
# launched by the other.
set_clock_groups -asynchronous -group test_clk -group code_clk

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# hold and tg_en each drive about 30 fF of gate in the clock tree and the
# test gates, taken as 40 fF with their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.0035 $en_outputs
set_load 0.04 [get_ports {hold tg_en}]
set_load 0.01 [get_ports {seg[*]}]

# Code to en
set_input_delay -clock code_clk -max 0.0 $code_inputs
set_input_delay -clock code_clk -min 0.0 $code_inputs
set_output_delay -clock code_clk -max 0.667 $en_outputs
set_output_delay -clock code_clk -min 0.0 $en_outputs

# Tester ports
set_input_delay -clock test_clk -max 4.0 -add_delay $test_inputs
set_input_delay -clock test_clk -min 0.0 -add_delay $test_inputs
set_output_delay -clock test_clk -max 4.0 $test_outputs
set_output_delay -clock test_clk -min 0.0 $test_outputs
set_output_delay -clock test_clk -max 4.0 -add_delay $en_outputs
set_output_delay -clock test_clk -min 0.0 -add_delay $en_outputs

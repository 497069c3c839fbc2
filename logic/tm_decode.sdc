current_design tm_decode

# A test-controller register on a 50 MHz bus writes the code, which then stays static, so each side outside
# gets 40 % of the period, and hold sets a 0.2 ns clock-to-output against a 0.2 ns hold.
set clk_period 20.0
create_clock -name tm_clock -period $clk_period
set_clock_uncertainty -setup 0.2 [get_clocks tm_clock]
set_clock_uncertainty -hold 0.05 [get_clocks tm_clock]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

set_input_delay -clock tm_clock -max 8.0 [all_inputs]
set_input_delay -clock tm_clock -min 0.2 [all_inputs]
set_output_delay -clock tm_clock -max 8.0 [all_outputs]
set_output_delay -clock tm_clock -min -0.2 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

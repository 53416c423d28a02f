current_design testctl

# clock
set clk_period 156.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# dout comes from the quantizer's buf_1, and short drives the input switch gates (about 15 fF).
set tester_inputs [get_ports {rst_n test_en win256 dc_read}]
set tester_outputs [get_ports {sdo sdo_valid done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports dout]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $tester_inputs
set_load 0.02 [get_ports short]
set_load 0.05 $tester_outputs

# modulator output
# dout is retimed at the rise of ph2, which follows the fall of clk, so it changes a little over half a
# period after the rising edge that samples it.
set half_period [expr {$clk_period / 2.0}]
set_input_delay -clock clk -max [expr {$half_period + 10.0}] [get_ports dout]
set_input_delay -clock clk -min $half_period [get_ports dout]

# tester pins and short
set port_budget [expr {0.2 * $clk_period}]
set_input_delay -clock clk -max $port_budget $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

current_design siacor_logic

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# stage bits, odd stages and the flash on rising edges, even stages on falling
# Each pair is stable from 45 ns before to 45 ns after the edge that captures it.
set odd_stages [get_ports {b1_1 b0_1 b1_3 b0_3 b1_5 b0_5 t[*]}]
set even_stages [get_ports {b1_2 b0_2 b1_4 b0_4 b1_6 b0_6}]

set_input_delay -clock clk -max 55.0 $odd_stages
set_input_delay -clock clk -min 45.0 $odd_stages
set_input_delay -clock clk -clock_fall -max 55.0 $even_stages
set_input_delay -clock clk -clock_fall -min 45.0 $even_stages

# microcontroller inputs
set mcu_inputs [get_ports {rst_n test}]
set_input_delay -clock clk -max 40.0 $mcu_inputs
set_input_delay -clock clk -min 2.0 $mcu_inputs

# output code, valid 40 ns after clk rises
set_output_delay -clock clk -max [expr {$period - 40.0}] [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# port electricals
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

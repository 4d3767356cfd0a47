# linquad_trim constraints

# 10 MHz controller clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports to the neighbouring logic and the macro's drivers
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# RANGE and TRACK enter synchronizers in the RTL, so their input delay only bounds the wire to the first stage
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# derate cells and nets by 5 %, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---------------------------------------------------------------------------
# gain_reg.sdc    timing constraints of the gain register
# ---------------------------------------------------------------------------

current_design gain_reg

# Clock
create_clock -name clk -period 20.0 [get_ports clk]

# Port environment
set inputs [get_ports {rst_n strobe code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays
set_input_delay  -clock clk -max 4.0 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# Trim logic constraints

# Clock from the bench, 2.5 MHz
create_clock -name clk -period 400 [get_ports clk]

# Comparator decision, latched at the falling edge of clk
set_input_delay -clock clk -clock_fall -max 10 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0 [get_ports decision]

# Chip-side inputs and outputs, 20% of the period
set chip_inputs [get_ports {rst_n trim code_load code_in[*]}]
set_input_delay -clock clk -max 80 $chip_inputs
set_input_delay -clock clk -min 0 $chip_inputs
set_output_delay -clock clk -max 80 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n trim code_load code_in[*] decision}]
set_load 0.02 [all_outputs]

# Derate every delay by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

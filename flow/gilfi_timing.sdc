# GILFI timing generator constraints

create_clock -name clk -period 2.5 [get_ports clk]

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Controller inputs arrive within 0.5 ns of the clock edge at the port
set_input_delay -clock clk -max 0.5 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.0 [all_inputs -no_clocks]

# The phase lines must be settled 1 ns before the next edge, which leaves the array's line
# buffers their share of the step
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# GILFI column logic constraints

# The strobe as the array delivers it: 5 ns high in each later cycle (10 ns at the end of INIT,
# which is easier on dcmp). The registers capture on its falling edge through an inverter of
# their own, because the kit has no falling-edge flip-flop.
create_clock -name cmp_clk -period 100 -waveform {0 5} [get_ports cmp_clk]

# A virtual copy of the generator's clock. Its edges coincide with cmp_clk's at the port, since
# cmp_clk and the other phase lines are registered on the same edges of clk.
create_clock -name clk -period 2.5 -waveform {0 1.25}

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator decides 0.73 ns after the strobe's rising edge at worst (1 mV at ss_cold), and
# dcmp is budgeted about twice that
set_input_delay -clock cmp_clk -max 1.5 [get_ports dcmp]
set_input_delay -clock cmp_clk -min 0.25 [get_ports dcmp]

# The generator's lines and the reset trail cmp_clk by up to 0.5 ns, over lines of the same kind
set lines [get_ports {fin ref_reset integrate rst_n}]
set_input_delay -clock clk -max 0.5 $lines
set_input_delay -clock clk -min 0.0 $lines

# The reference select and the count settle within half a step and never before the step's edge
set_output_delay -clock clk -max 1.25 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

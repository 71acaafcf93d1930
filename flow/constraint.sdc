# Trim sequencer constraints

# Clock
create_clock -name clk -period 10 [get_ports clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SRAM read data
# q is valid 4.0 ns after the rising edge and is captured on the falling edge at 5 ns.
set_input_delay -clock clk -max 4.0 [get_ports q*]
set_input_delay -clock clk -min 1.0 [get_ports q*]

# Tester inputs
set_input_delay -clock clk -max 2.0 [get_ports {rst run}]
set_input_delay -clock clk -min 0.5 [get_ports {rst run}]

# Trim pins of the macro
# tc is not registered in the macro and must settle before the rising edge, like trm.
set_output_delay -clock clk -max 1.0 [get_ports {tc0* tc1* tc2* tc3* trm}]
set_output_delay -clock clk -min 0.0 [get_ports {tc0* tc1* tc2* tc3* trm}]

# Fuse outputs
set_output_delay -clock clk -max 2.0 [get_ports {done fuse*}]
set_output_delay -clock clk -min 0.0 [get_ports {done fuse*}]

# Drive and load (pF)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst run q*}]
set_load 0.02 [all_outputs]

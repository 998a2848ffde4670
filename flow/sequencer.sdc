# Sequencer constraints

# Clock the core at 20 ns, the period of the fastest tester clock (50 MHz)
set period 20.0
create_clock -name clk -period $period [get_ports CLK]

# Budget a fifth of the period at the ports
# START, SYNC and CMP are asynchronous to CLK, and their delays only bound the route to the first synchroniser stage.
set port_delay [expr {0.2 * $period}]
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

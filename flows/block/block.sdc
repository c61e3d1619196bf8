# block_top constraints: 100 MHz, 2 ns external delay on every data port.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [delete_from_list [all_inputs] [get_ports clk]]

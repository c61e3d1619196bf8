# block_top constraints: 100 MHz, 2 ns external delay on every data port.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [delete_from_list [all_inputs] [get_ports clk]]
# Fanout limit on every driver, judged by the block's STA (max_transition and max_capacitance come
# from the Liberty files). 10: the kit's own flow setting for sky130_fd_sc_hd
# (libs.tech/openlane/sky130_fd_sc_hd/config.tcl, MAX_FANOUT_CONSTRAINT); ORFS's sky130hd platform
# states none. flows/block/fanout.py splits the synthesized nets to it.
set_max_fanout 10 [current_design]

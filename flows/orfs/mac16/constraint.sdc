# mac16 (tests/cases/mac16.v): 50 MHz, IO at 20 % of the period. The sign-off constraints: OpenSTA
# judges them at tt, ss and ff with the Liberty files' own max_transition / max_capacitance
# (flows/orfs/orfs.py). ORFS sizes and buffers at tt only: orfs.py hands it a copy of this file
# with tighter tt limits added (orfs.py ORFS_MARGIN, with their reasons).
current_design mac16
create_clock -name core_clock -period 20.0 [get_ports clk]
set_input_delay 4.0 -clock core_clock [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 4.0 -clock core_clock [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [delete_from_list [all_inputs] [get_ports clk]]
# 10: the kit's own flow setting for sky130_fd_sc_hd (as flows/block/block.sdc)
set_max_fanout 10 [current_design]

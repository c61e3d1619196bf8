# mac16 (tests/cases/mac16.v) for ORFS: 10 ns clock, IO at 20 % of it
current_design mac16
create_clock -name core_clock -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock core_clock [all_inputs -no_clocks]
set_output_delay 2.0 -clock core_clock [all_outputs]

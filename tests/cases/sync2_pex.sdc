# Constraints of tests/cases/sync2.v for the pex libraries (README: "Downstream check").
# Units are the Liberty's: ps and fF.
create_clock -name clk -period 210 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports d_async]
set_false_path -from [get_ports d_async]
set_load 1.44 [get_ports q]
set_load 1.2 [get_nets *]

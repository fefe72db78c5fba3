# Constraints of tests/cases/sync2n.v (negative-edge synchronizer) for the cdl libraries.
# Units are the Liberty's: ps and fF. Both flops are DFFLQNx1: STA launches and captures on CLK falls
# (the Liberty's falling_edge and setup_falling arcs); the waveform is the default {0, period/2}.
# Period: STA's t_res is 81.2-81.4 ps (po5-po10) at 98 ps, inside the offsets Method B fitted for
# DFFLQNx1 cdl on the edge whose tau the Liberty carries (D rise, tau 5.0 ps: t_res 70-109 ps).
create_clock -name clk -period 98 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports d_async]
set_false_path -from [get_ports d_async]
set_load 1.44 [get_ports q]
set_load 1.2 [get_nets *]

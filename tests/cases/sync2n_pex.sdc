# Constraints of tests/cases/sync2n.v (negative-edge synchronizer) for the pex libraries.
# Units are the Liberty's: ps and fF. Both flops are DFFLQNx1: STA launches and captures on CLK falls
# (the Liberty's falling_edge and setup_falling arcs); the waveform is the default {0, period/2}.
# Period: STA's t_res is 183-184 ps (po5-po10) at 210 ps, inside the offsets Method B fitted for
# DFFLQNx1 pex on its D rise edge (t_res 162-270 ps); its D fall edge gave no fit in the run this was
# chosen from (5 log-linear points), so that library carries no tau and the MTBF step reports the note.
create_clock -name clk -period 210 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_input_transition 20 [get_ports d_async]
set_false_path -from [get_ports d_async]
set_load 1.44 [get_ports q]
set_load 1.2 [get_nets *]

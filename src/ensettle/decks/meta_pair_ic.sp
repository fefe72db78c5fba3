* ensettle ${title}
* Method A, the keeper settling from an offset: the cell held in its post-edge state by DC sources,
* the loop closed, ${node} given an initial condition vic = Vmeta + dV (.ic: the operating point is
* solved with the node forced, then released at t = 0). One ngspice session sweeps the points: its
* .control block sets vic (alterparam + reset), runs one transient per point with the same max
* timestep, and prints when ${node} crosses the far slew thresholds (sim/session.py).
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
.param vic=${vic_v}
VDD vdd 0 ${vdd_v}
VSS vss 0 0
${held}
${dut}
CLOAD ${out_net} 0 ${load_f}
.ic v(${ic_node})={vic}

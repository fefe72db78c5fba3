* ensettle verify-pair ${title}
* Independent check of Method A (checks/verify_pair.py), not meta_pair_ic.sp and not sim/session.py:
* one transient per deck, the offset written as a literal .ic on the loop node (no parameter, no
* .control), run in measures mode; the loop node's far-threshold crossings are .meas results and a
* crossing that never happens is a failed measure, which is data.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
${held}
${dut}
COUT ${out_net} 0 ${load_f}
.ic v(${ic_node})=${vic_v}
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.meas tran t_up WHEN v(${ic_node})=${hi_v} RISE=1
.meas tran t_down WHEN v(${ic_node})=${lo_v} FALL=1
.meas tran node_start FIND v(${ic_node}) AT=${t_first_s}
.meas tran node_end FIND v(${ic_node}) AT=${t_end_s}
.end

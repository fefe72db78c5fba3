* ensettle verify ${title}
* Independent re-simulation of one flip-flop capture (checks/resim_flop.py), not flop_tran.sp.
* CLK: a first active edge stores the opposite of the captured value, then the measured active edge,
* then a return edge (the active edge is the one the Liberty arc names: RISE or FALL).
* D: piecewise linear, placed by the verifier. The .meas lines use the library's thresholds.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VCLK clk 0 PWL(${clk_pwl})
VD d 0 PWL(${d_pwl})
${dut}
CQN qn 0 ${load_f}
.save v(clk) v(d) v(qn)
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.meas tran clk_to_q TRIG v(clk) VAL=${clk_th_v} TD=${td_s} ${clk_edge}=1 TARG v(qn) VAL=${out_th_v} TD=${td_s} ${out_edge}=1
.meas tran out_slew TRIG v(qn) VAL=${slew_from_v} TD=${td_s} ${out_edge}=1 TARG v(qn) VAL=${slew_to_v} TD=${td_s} ${out_edge}=1
.meas tran qn_before FIND v(qn) AT=${td_s}
.meas tran qn_end FIND v(qn) AT=${end_s}
.end

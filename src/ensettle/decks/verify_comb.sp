* ensettle verify ${title}
* Independent re-simulation of a single-input gate (checks/resim_comb.py), not comb_tran.sp.
* A rises at t_up and falls at t_down; Y is sampled before and after each edge to find the sense,
* and every delay and transition is a .meas between the library's thresholds.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VA a 0 PWL(${a_pwl})
${dut}
CY y 0 ${load_f}
.save v(a) v(y)
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.meas tran y_pre_up FIND v(y) AT=${t_pre_up_s}
.meas tran y_post_up FIND v(y) AT=${t_post_up_s}
.meas tran y_pre_down FIND v(y) AT=${t_pre_down_s}
.meas tran y_post_down FIND v(y) AT=${t_post_down_s}
.meas tran d_up_rise TRIG v(a) VAL=${in_th_v} RISE=1 TARG v(y) VAL=${out_th_v} TD=${t_pre_up_s} RISE=1
.meas tran d_up_fall TRIG v(a) VAL=${in_th_v} RISE=1 TARG v(y) VAL=${out_th_v} TD=${t_pre_up_s} FALL=1
.meas tran d_down_rise TRIG v(a) VAL=${in_th_v} FALL=1 TARG v(y) VAL=${out_th_v} TD=${t_pre_down_s} RISE=1
.meas tran d_down_fall TRIG v(a) VAL=${in_th_v} FALL=1 TARG v(y) VAL=${out_th_v} TD=${t_pre_down_s} FALL=1
.meas tran s_up_rise TRIG v(y) VAL=${lo_v} TD=${t_pre_up_s} RISE=1 TARG v(y) VAL=${hi_v} TD=${t_pre_up_s} RISE=1
.meas tran s_up_fall TRIG v(y) VAL=${hi_v} TD=${t_pre_up_s} FALL=1 TARG v(y) VAL=${lo_v} TD=${t_pre_up_s} FALL=1
.meas tran s_down_rise TRIG v(y) VAL=${lo_v} TD=${t_pre_down_s} RISE=1 TARG v(y) VAL=${hi_v} TD=${t_pre_down_s} RISE=1
.meas tran s_down_fall TRIG v(y) VAL=${hi_v} TD=${t_pre_down_s} FALL=1 TARG v(y) VAL=${lo_v} TD=${t_pre_down_s} FALL=1
.end

* ensettle verify-meta ${title}
* Independent metastability check (checks/verify_meta.py), not flop_tran.sp and not stimuli.py.
* CLK from a PWL source of its own: a storing pulse (the opposite of the captured value), then the
* measured rising edge. (Two single PULSE sources in series were tried for CLK: the extracted netlist
* then resolved with ~5 ps of numerical jitter near dt_meta.) D from a PULSE source whose width and
* period are beyond tstop, so it moves once, dt before the measured CLK edge (50 % to 50 %).
* Run in measures mode (ngspice -b, no raw file); a miss leaves t_qn failed, which is data.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VCLK clk 0 PWL(${clk_pwl})
VD d 0 PULSE(${d_from_v} ${d_to_v} ${d_td_s} ${d_ramp_s} ${d_ramp_s} ${never_s} ${never_s})
${dut}
CQN qn 0 ${load_f}
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.meas tran t_clk WHEN v(clk)=${clk_th_v} ${clk_edge}=1 TD=${t_from_s}
.meas tran qn_start FIND v(qn) AT=${t_from_s}
.meas tran t_qn WHEN v(qn)=${qn_th_v} ${qn_edge}=1 TD=${t_from_s}
.meas tran qn_peak ${qn_peak} v(qn) FROM=${t_from_s} TO=${t_end_s}
.meas tran t_peak ${qn_peak}_AT v(qn) FROM=${t_from_s} TO=${t_end_s}
.meas tran qn_end FIND v(qn) AT=${t_end_s}
.end

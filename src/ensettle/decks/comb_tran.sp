* ensettle ${title}
* A single-input gate driven by a PWL ramp on A, Y loaded by a capacitor.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VA a 0 PWL(${a_pwl})
${dut}
CLOAD y 0 ${load_f}
.save v(a) v(y)
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.end

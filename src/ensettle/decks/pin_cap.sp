* ensettle ${title}
* Pin capacitance by charge: the pin is ramped rail to rail by an ideal source (other inputs held
* at their stated levels) and the source's charge is integrated over each edge: C = Q / VDD.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VPIN pin 0 PWL(${pin_pwl})
${held}
${dut}
.save v(pin) i(vpin)
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.end

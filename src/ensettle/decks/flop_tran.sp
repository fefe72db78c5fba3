* ensettle ${title}
* A flip-flop driven on CLK and D by rail-to-rail PWL ramps, QN loaded by a capacitor; the .ic lines,
* where there are any, are the snapshot a capture starts from (procedures/flop_capture.py).
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VCLK clk 0 PWL(${clk_pwl})
VD d 0 PWL(${d_pwl})
${dut}
CLOAD qn 0 ${load_f}
${initial}
.save ${save}
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.end

* ensettle verify ${title}
* Pin capacitance by RC response (checks/resim_cap.py), not by the source current: one near-step
* source drives the pin through R and, as a reference, a known capacitor through an equal R. The
* area between source and pin, integral of v(dpin) = v(src)-v(pin) dt, is R times the charge the pin took
* (its first moment), so C = area / (R VDD) per step; the reference branch checks the method in the
* same run. The drop across R at the end of each window (drop_*_end) bounds the charge still to come.
* The 50% delays are measured too: they give the smaller delay-equivalent capacitance.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
VSRC src 0 PWL(${src_pwl})
RPIN src pin ${r_ohm}
RREF src ref ${r_ohm}
CREF ref 0 ${c_ref_f}
EDPIN dpin 0 src pin 1
EDREF dref 0 src ref 1
${held}
${dut}
.save v(src) v(pin) v(ref) v(dpin) v(dref)
.tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
.meas tran area_pin_rise INTEG v(dpin) FROM=${t_rise_from_s} TO=${t_rise_to_s}
.meas tran area_pin_fall INTEG v(dpin) FROM=${t_fall_from_s} TO=${t_fall_to_s}
.meas tran area_ref_rise INTEG v(dref) FROM=${t_rise_from_s} TO=${t_rise_to_s}
.meas tran area_ref_fall INTEG v(dref) FROM=${t_fall_from_s} TO=${t_fall_to_s}
.meas tran t50_pin_rise TRIG v(src) VAL=${half_v} RISE=1 TARG v(pin) VAL=${half_v} RISE=1
.meas tran t50_pin_fall TRIG v(src) VAL=${half_v} FALL=1 TARG v(pin) VAL=${half_v} FALL=1
.meas tran drop_rise_end FIND v(dpin) AT=${t_rise_to_s}
.meas tran drop_fall_end FIND v(dpin) AT=${t_fall_to_s}
.meas tran pin_end FIND v(pin) AT=${end_s}
.end

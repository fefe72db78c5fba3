* ensettle ${title}
* Method A, the keeper's transfer curve: the resolving loop opened at one node. The cell is held in
* its post-edge state by DC sources; the devices that drive ${node} back are cut from it onto node
* LOOPOUT (procedures/meta_pair.py). VIN drives ${node}; Vout = v(loopout). Vmeta solves Vout = Vin.
.include ${model_file}
${subckt}
.temp ${temp_c}
.options klu
VDD vdd 0 ${vdd_v}
VSS vss 0 0
${held}
VIN loopin 0 0
${dut}
CLOAD ${out_net} 0 ${load_f}
.save v(loopin) v(loopout) v(${out_net})
.dc VIN ${v_start} ${v_stop} ${v_step}
.end

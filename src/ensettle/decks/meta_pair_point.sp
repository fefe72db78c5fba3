* point ${index}: ${label}
if $$${stop} eq 0
  alterparam vic = ${vic_v}
  reset
  tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(${out_net})=${hi_v} rise=1
  meas tran t_down when v(${out_net})=${lo_v} fall=1
  let t_end = time[length(time)-1]
  let out_0 = v(${out_net})[0]
  let out_end = v(${out_net})[length(time)-1]
  let tmax = ${tmax_s}
  echo "ENSETTLE_POINT ${index}"
  print t_up t_down t_end out_0 out_end tmax
  let ts = ${settle}
  if ($$${prev} gt 0) and (ts le $$${prev})
    set ${stop} = 1
  end
  if ts gt 0
    set ${prev} = "$$&ts"
  end
  destroy all
end

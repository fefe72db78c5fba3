* point ${index}: ${label}
if $$${stop} eq 0
  alterparam vic = ${vic_v}
  reset
  tran ${tstep_s} ${tstop_s} 0 ${tmax_s}
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(${probe})=${hi_v} rise=1
  meas tran t_down when v(${probe})=${lo_v} fall=1
  let t_end = time[length(time)-1]
  let node_0 = v(${probe})[0]
  let node_end = v(${probe})[length(time)-1]
  let tmax = ${tmax_s}
  echo "ENSETTLE_POINT ${index}"
  print t_up t_down t_end node_0 node_end tmax
  echo "ENSETTLE_END ${index}"
  let ts = ${settle}
  if ($$${prev} gt 0) and (ts le $$${prev})
    set ${stop} = 1
  end
  if ts gt 0
    set ${prev} = "$$&ts"
  end
  destroy all
end

* EDGE SEARCH
* A DC sweep cannot be used here, because the co-simulation refuses to run again after it
* ("This VVP simulation has already run"). e is ramped up and back down at code 0 instead, and each
* edge is the mean of its two crossings, which cancels the comparator's lag on the ramp.
alter @vstep[pwl] = [ 0 -4m 0.5u -4m 2.5u 10m 4.5u -4m ]
stop when time > $t_search
tran 200n $t_end

let e_hi_up = 1
let e_hi_dn = 1
let e_lo_up = 1
let e_lo_dn = 1
let s_hi_up = 1
let s_hi_dn = 1
let s_lo_up = 1
let s_lo_dn = 1
meas tran e_hi_up find v(epin) when v(out_hi)=v(half) rise=1 from=0.5u to=2.5u
meas tran s_hi_up find v(estep) when v(out_hi)=v(half) rise=1 from=0.5u to=2.5u
meas tran e_lo_up find v(epin) when v(out_lo)=v(half) rise=1 from=0.5u to=2.5u
meas tran s_lo_up find v(estep) when v(out_lo)=v(half) rise=1 from=0.5u to=2.5u
meas tran e_hi_dn find v(epin) when v(out_hi)=v(half) fall=1 from=2.5u to=4.5u
meas tran s_hi_dn find v(estep) when v(out_hi)=v(half) fall=1 from=2.5u to=4.5u
meas tran e_lo_dn find v(epin) when v(out_lo)=v(half) fall=1 from=2.5u to=4.5u
meas tran s_lo_dn find v(estep) when v(out_lo)=v(half) fall=1 from=2.5u to=4.5u

let found = (e_hi_up lt 0.5) and (e_hi_dn lt 0.5) and (e_lo_up lt 0.5) and (e_lo_dn lt 0.5)
let found = found and (s_hi_up lt 0.5) and (s_hi_dn lt 0.5) and (s_lo_up lt 0.5) and (s_lo_dn lt 0.5)
if found
  let edge_hi = (e_hi_up + e_hi_dn)/2
  let edge_lo = (e_lo_up + e_lo_dn)/2
  let lag_hi = (e_hi_up - e_hi_dn)/2
  let lag_lo = (e_lo_up - e_lo_dn)/2
  let step_centre = (s_hi_up + s_hi_dn + s_lo_up + s_lo_dn)/4
  let step_above = (s_hi_up + s_hi_dn)/2 + $overdrive
  set edge_hi = "$&edge_hi"
  set edge_lo = "$&edge_lo"
  let edge_hi_mv = edge_hi*1e3
  let edge_lo_mv = edge_lo*1e3
  let lag_hi_mv = lag_hi*1e3
  let lag_lo_mv = lag_lo*1e3
  echo "edge_hi_mv = $&edge_hi_mv"
  echo "edge_lo_mv = $&edge_lo_mv"
  echo "lag_hi_mv = $&lag_hi_mv"
  echo "lag_lo_mv = $&lag_lo_mv"
end

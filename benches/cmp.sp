rovtrack comparator bench: clamp levels, starved trip, response, current and wake
.include "$ROOT/spice/cmp.spice"

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
iib vdda ibias 1u
vmlp mlp 0 0
blp lp 0 v=v(vdda)*v(mlp)
blpb lpb 0 v=v(vdda)*(1-v(mlp))
vmpd mpd 0 0
bpd pd 0 v=v(vdda)*v(mpd)
bpdb pdb 0 v=v(vdda)*(1-v(mpd))
xb vdda 0 ibias lp lpb 0 vdda vbp vbu vbc vbt bias

* INPUTS
* Differential drive around 0.75 V: vtrip holds the found trip, vstep the steps around it.
vcm cm 0 0.75
vtrip d0 0 0
vstep d d0 0
ep sp cm d 0 0.5
en sn cm d 0 -0.5
xrp1 sp p1 0 rppd w=1e-6 l=38.7e-6
xrp2 p1 p2 0 rppd w=1e-6 l=38.7e-6
xrp3 p2 p3 0 rppd w=1e-6 l=38.7e-6
xrp4 p3 p4 0 rppd w=1e-6 l=38.7e-6
xrp5 p4 p5 0 rppd w=1e-6 l=38.7e-6
xrp6 p5 p6 0 rppd w=1e-6 l=38.7e-6
xrp7 p6 p7 0 rppd w=1e-6 l=38.7e-6
xrp8 p7 p8 0 rppd w=1e-6 l=38.7e-6
xrp9 p8 p9 0 rppd w=1e-6 l=38.7e-6
xrp10 p9 inp 0 rppd w=1e-6 l=38.7e-6
xrn1 sn q1 0 rppd w=1e-6 l=38.7e-6
xrn2 q1 q2 0 rppd w=1e-6 l=38.7e-6
xrn3 q2 q3 0 rppd w=1e-6 l=38.7e-6
xrn4 q3 q4 0 rppd w=1e-6 l=38.7e-6
xrn5 q4 q5 0 rppd w=1e-6 l=38.7e-6
xrn6 q5 q6 0 rppd w=1e-6 l=38.7e-6
xrn7 q6 q7 0 rppd w=1e-6 l=38.7e-6
xrn8 q7 q8 0 rppd w=1e-6 l=38.7e-6
xrn9 q8 q9 0 rppd w=1e-6 l=38.7e-6
xrn10 q9 inn 0 rppd w=1e-6 l=38.7e-6

* COMPARATOR AND LOAD
xc vdda dvdd 0 inp inn out pd pdb vbp cmp
xload bout out dvdd 0 sg13g2_buf_1
ehalf half 0 dvdd 0 0.5
ehalfa halfa 0 vdda 0 0.5

.control
set num_threads=1
save v(out) v(half) v(halfa) v(d0) v(xc.n2) v(xc.n3) i(vdda)

* TRIP SEARCH
* Coarse sweep of the differential input, then a fine one around the crossing.
dc vtrip -20m 20m 0.2m
meas dc vx_coarse find v(d0) when v(out)=v(half) rise=1
let lo = vx_coarse - 0.4m
let hi = vx_coarse + 0.4m
dc vtrip $&lo $&hi 4u
meas dc vx find v(d0) when v(out)=v(half) rise=1
meas dc trip_v find v(xc.n2) when v(xc.n3)=v(halfa) cross=1
let trip_mv = vx*1e3
set vtrip_normal = $&vx
echo "trip_mv = $&trip_mv"
echo "trip_v = $&trip_v"

* NORMAL MODE
* From 2.5 mV below the trip to 3 mV above it, then from 2.5 mV above to 3 mV below.
alter vtrip dc = $vtrip_normal
alter @vstep[pwl] = [ 0 -2.5m 300n -2.5m 301n 3m 1000n 3m 1010n 2.5m 1300n 2.5m 1301n -3m 2300n -3m ]
tran 1n 2.3u
meas tran t_rise when v(out)=v(half) rise=1 from=300n
meas tran t_fall when v(out)=v(half) fall=1 from=1300n
meas tran clamp_hi_v avg v(xc.n2) from=1100n to=1290n
meas tran clamp_lo_v avg v(xc.n2) from=2100n to=2290n
meas tran i_low avg i(vdda) from=100n to=290n
meas tran i_high avg i(vdda) from=1100n to=1290n
let t_rise_ns = (t_rise - 300.5n)*1e9
let t_fall_ns = (t_fall - 1300.5n)*1e9
let i_vdda_ua = -(i_low + i_high)/2*1e6
echo "clamp_hi_v = $&clamp_hi_v"
echo "clamp_lo_v = $&clamp_lo_v"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "i_vdda_ua = $&i_vdda_ua"

* LOW-POWER MODE
alter vmlp dc = 1
dc vtrip -20m 20m 0.2m
meas dc vx_coarse_lp find v(d0) when v(out)=v(half) rise=1
let lo = vx_coarse_lp - 0.4m
let hi = vx_coarse_lp + 0.4m
dc vtrip $&lo $&hi 4u
meas dc vx_lp find v(d0) when v(out)=v(half) rise=1
let trip_lp_mv = vx_lp*1e3
set vtrip_lp = $&vx_lp
echo "trip_lp_mv = $&trip_lp_mv"
alter vtrip dc = $vtrip_lp
alter @vstep[pwl] = [ 0 -2.5m 500n -2.5m 501n 3m 4500n 3m 4550n 2.5m 5500n 2.5m 5501n -3m 10000n -3m ]
tran 5n 10u
meas tran t_rise_lp when v(out)=v(half) rise=1 from=500n
meas tran t_fall_lp when v(out)=v(half) fall=1 from=5500n
meas tran i_low_lp avg i(vdda) from=100n to=490n
meas tran i_high_lp avg i(vdda) from=4000n to=4490n
let t_rise_lp_ns = (t_rise_lp - 500.5n)*1e9
let t_fall_lp_ns = (t_fall_lp - 5500.5n)*1e9
let i_vdda_lp_ua = -(i_low_lp + i_high_lp)/2*1e6
echo "t_rise_lp_ns = $&t_rise_lp_ns"
echo "t_fall_lp_ns = $&t_fall_lp_ns"
echo "i_vdda_lp_ua = $&i_vdda_lp_ua"

* WAKE
* pd falls at 200 ns in normal mode, with the input held 3 mV above the trip and then 3 mV below it.
* The wake time is the last moment the bit sits on the wrong side of dvdd/2, so a start-up glitch
* counts, and a bit that never settles reads as the whole 1.8 us.
alter vmlp dc = 0
alter vtrip dc = $vtrip_normal
alter @vstep[pwl] = [ 0 3m 2000n 3m ]
alter @vmpd[pwl] = [ 0 1 200n 1 201n 0 2000n 0 ]
tran 1n 2u
meas tran i_pd avg i(vdda) from=50n to=190n
meas tran out_pd_v max v(out) from=50n to=190n
let i_vdda_pd_ua = -i_pd*1e6
echo "i_vdda_pd_ua = $&i_vdda_pd_ua"
echo "out_pd_v = $&out_pd_v"
let wrong = (v(out) lt v(half)) * (time gt 200.5n)
let t_wake_hi_ns = vecmax((time - 200.5n)*wrong)*1e9 + 0
echo "t_wake_hi_ns = $&t_wake_hi_ns"
set t_wake_hi = $&t_wake_hi_ns

alter @vstep[pwl] = [ 0 -3m 2000n -3m ]
tran 1n 2u
let wrong = (v(out) gt v(half)) * (time gt 200.5n)
let t_wake_lo_ns = vecmax((time - 200.5n)*wrong)*1e9 + 0
meas tran wake_glitch_v max v(out) from=200.5n to=2000n
echo "t_wake_lo_ns = $&t_wake_lo_ns"
echo "wake_glitch_v = $&wake_glitch_v"
let t_wake_hi_ns = $t_wake_hi
let t_wake_ns = t_wake_hi_ns
if t_wake_lo_ns > t_wake_hi_ns
  let t_wake_ns = t_wake_lo_ns
end
echo "t_wake_ns = $&t_wake_ns"
.endc
.end

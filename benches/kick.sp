rovtrack unit-line kick, the run of moves from code 0 to +63
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=1 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/static.spice"

* UNIT LINE PROBE
iline 0 xafe.xsig.vbu dc 0 ac 1

.control
set num_threads=1
save vfb vref xafe.xsig.inn_hi xafe.xsig.inp_hi xafe.xsig.inn_lo xafe.xsig.inp_lo xafe.xsig.vbu

* MOVES
* k = 0, 1, 3, 7, 15, 31, 63 one decision (1 us) apart, as the control doubles its step;
* hi sits at k + 1 and lo at k
alter @vthi[pwl] = [ 0 1 5u 1 5.002u 2 6u 2 6.002u 4 7u 4 7.002u 8 8u 8 8.002u 16 9u 16 9.002u 32 10u 32 10.002u 64 ]
alter @vtlo[pwl] = [ 0 0 5u 0 5.002u 1 6u 1 6.002u 3 7u 3 7.002u 7 8u 7 8.002u 15 9u 15 9.002u 31 10u 31 10.002u 63 ]
tran 20n 40u

let shift_hi = (v(xafe.xsig.inn_hi) - v(vref)) - (v(xafe.xsig.inp_hi) - v(vfb))
let shift_lo = (v(xafe.xsig.inn_lo) - v(vref)) - (v(xafe.xsig.inp_lo) - v(vfb))
meas tran hi_end avg shift_hi from=38u to=40u
meas tran lo_end avg shift_lo from=38u to=40u
meas tran hi_zero avg shift_hi from=4u to=5u
meas tran vbu_rest avg v(xafe.xsig.vbu) from=4u to=5u
meas tran vbu_end avg v(xafe.xsig.vbu) from=38u to=40u
let lsb = (hi_end - hi_zero)/63
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"

* RESIDUAL AT THE SAMPLE AFTER THE LAST MOVE
* the decision at 11 us acts on bits sampled at 10.5 us
meas tran hi_sample find shift_hi at=10.5u
meas tran lo_sample find shift_lo at=10.5u
let kick_hi = (hi_sample - hi_end)/lsb
let kick_lo = (lo_sample - lo_end)/lsb
echo "kick_hi_lsb = $&kick_hi"
echo "kick_lo_lsb = $&kick_lo"

* UNIT LINE
meas tran vbu_peak max v(xafe.xsig.vbu) from=10u to=12u
meas tran vbu_low min v(xafe.xsig.vbu) from=10u to=12u
let dev_peak = (vbu_peak - vbu_end)*1e3
let dev_low = (vbu_low - vbu_end)*1e3
echo "vbu_dev_up_mv = $&dev_peak"
echo "vbu_dev_down_mv = $&dev_low"

* LINE TIME CONSTANT
* Taken from the line's pole in an AC run, because with the kick dummies the residual at 11 and 15 us
* is within a few uV of the end value and can change sign.
ac dec 40 100 100meg
let z_line = abs(v(xafe.xsig.vbu))
let z_half = z_line[0]/sqrt(2)
meas ac f_pole when z_line=$&z_half fall=1
let tau_us = 1e6/(2*pi*f_pole)
echo "tau_us = $&tau_us"
.endc
.end

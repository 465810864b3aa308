rovtrack power, window at code 0, e at the window centre
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.7525 thr_hi=1 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/static.spice"

.control
set num_threads=1
save vdda vfb vref out_hi out_lo i(vvdda)

* NORMAL MODE
tran 5n 6u 0 100n
meas tran ivdda avg i(vvdda) from=4u to=6u
meas tran vsupply avg v(vdda) from=4u to=6u
let normal_uw = -ivdda*vsupply*1e6
echo "normal_uw = $&normal_uw"

* LOW-POWER MODE
alterparam lp_on=1
reset
tran 5n 10u 0 100n
meas tran ivdda avg i(vvdda) from=8u to=10u
meas tran vsupply avg v(vdda) from=8u to=10u
let lp_uw = -ivdda*vsupply*1e6
echo "lp_uw = $&lp_uw"
.endc
.end

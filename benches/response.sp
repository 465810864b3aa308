rovtrack response, normal mode, 3 mV beyond the found window edges at codes 0, +40 and -40
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=1 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/static.spice"

* PROBES
bpin epin 0 v=v(vfb)-v(vref)
bhalf half 0 v=v(dvdd)/2

.control
set num_threads=1

.include "$ROOT/benches/lib/solver.ctl"

save sfb0 epin half out_hi out_lo

* STEP TIMING
* The hold is twice the limit, so a bit that is slow or never moves reads over the limit.
set settle = 500e-9
set hold = 600e-9
set tstep = 5e-9
* fine edge search: 20 uV steps; 40 uV saved nothing here (116 s against 117 s at ss_cold)
set fine_step = 20e-6
.include "$ROOT/benches/lib/response.ctl"
.endc
.end

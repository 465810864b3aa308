rovtrack response, low-power mode, 3 mV beyond the found window edges at codes 0, +40 and -40
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=1 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=1 short_on=0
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
* The hold is just over the 2.5 us limit, so a bit that is slow or never moves reads over the
* limit, and it is over four times the slowest response seen (602 ns at ff_hot), which leaves
* the hi comparator recovered before the lo step
set settle = 500e-9
set hold = 2.6e-6
set tstep = 20e-9

* fine edge search: 40 uV steps, so an edge is found to within about 20 uV, under 0.7% of the
* 3 mV overdrive; at ss_cold the run took 155 s against 183 s with 20 uV steps, and the response
* moved from 571.2 to 572.3 ns
set fine_step = 40e-6

* 5 ns with KLU, which stopped at the first out_hi edge with steps of 20 and 40 ns at tt
if $temp < 0
  set tstep = 5e-9
end

.include "$ROOT/benches/lib/response.ctl"
.endc
.end

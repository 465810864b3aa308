rovtrack duty-cycled operation, afe with the control in co-simulation, normal and lp bursts at code 0
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/ctrl.spice"
.param vref0=0.75 vfb0=0.75 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/loop.spice"

* CLOCK
* The 2 MHz clock drives the control's input bridge straight from its source. Through a kit buffer
* with 100 ps edges each edge cost about 40 time steps of the whole afe. The 2 ns ramps keep the
* step after each edge near 0.2 ns, and the run takes half the CPU time. With this clock the tracking
* run stopped at tt, and a longer version of this run that went on to a search at a high code stopped
* at ss_cold at 172.5 us, each with a time step too small a few ns after a clock edge that moved the
* code; the cause was not found. This run reached its end at every corner with it.
vclock clk 0 pulse(0 {dvdd} 0 2n 2n 248n 500n)
.model rovtrack_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rovtrack_ctrl.vvp"]

* ngspice cuts trtol from 7 to 1 when XSPICE devices are present, which more than doubles the
* timepoints at every clock edge; the bridges and the co-simulation hold no analog state, so it is restored
.option xtrtol=7

* PROBES
bpin epin 0 v=v(vfb)-v(vref)
bhalf half 0 v=v(dvdd)/2
bstep estep 0 v=v(sfb)-v(sfb0)
bpower pvdda 0 v=-i(vvdda)*v(vdda)

.control
set num_threads=1

.include "$ROOT/benches/lib/solver.ctl"

save dvdd vdda epin half estep pvdda mlp out_hi out_lo valid locked bit_hi bit_lo idle
+ code0 code1 code2 code3 code4 code5 code6 xafe.xsig.chi xafe.xsig.vbp xafe.xsig.vbt xafe.xsig.vbu

* TIMING
* Clock rising edges fall on multiples of 500 ns from t_clock. The control sleeps two cycles after a
* burst's last decision, stays idle for 32 cycles (128 in lp) and decides 4 cycles (12 in lp) after
* the wake, so the normal period is 38 cycles and the lp period 147. e moves 3 mV above the window
* during the second normal idle time, and back to the window centre together with the change to lp
* during the third, which ends that idle time at once.
set t_search = 4.55e-6
set t_clock = 5.5e-6
set t_end = 141e-6
set overdrive = 3e-3
set t_above = 34e-6
set t_back = 52.5e-6
set t_lp = 53.01e-6
let dv = @vvdvdd[dc]
set dv = "$&dv"

* RESET, CLOCK AND MODE PINS
* The control sits in reset with its clock stopped through the edge search, which keeps the DAC
* lines at code 0 and the analog side awake. duty is high from the start.
alter @vrst[pwl] = [ 0 $dv 10n $dv 12n 0 1.1u 0 1.102u $dv ]
let clock = @vclock[pulse]
let clock[2] = $t_clock
alter @vclock[pulse] = [ $&clock ]
let period = clock[6]
alter @vmduty[pwl] = [ 0 $dv 1 $dv ]
let t_lp_high = $t_lp + 2e-9
alter @vmlp[pwl] = [ 0 0 $t_lp 0 $&t_lp_high $dv ]

.include "$ROOT/benches/lib/wake_edge.ctl"

if found

  * DUTY RUN
  let t_above_end = $t_above + 2e-9
  let t_back_end = $t_back + 2e-9
  set step_pwl = "0 -4m 0.5u -4m 2.5u 10m 4.5u -4m 4.55u -4m 4.65u $&step_centre"
  set step_pwl = "$step_pwl $t_above $&step_centre $&t_above_end $&step_above"
  set step_pwl = "$step_pwl $t_back $&step_above $&t_back_end $&step_centre"
  alter @vstep[pwl] = [ $step_pwl ]
  delete all
  resume

  .include "$ROOT/benches/lib/duty_judge.ctl"

  rusage totiter traniter
else
  echo "duty: the edge search at code 0 found no crossing of out_hi or out_lo"
end
.endc
.end

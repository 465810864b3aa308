rovtrack duty-cycled operation, afe with the control in co-simulation, normal and lp bursts at code 0
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/ctrl.spice"
.param vref0=0.75 vfb0=0.75 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/loop.spice"

* CLOCK
* 2 MHz through a kit buffer
vclock a_clk 0 pulse(0 {dvdd} 0 100p 100p 249.9n 500n)
xbclk clk a_clk dvdd 0 sg13g2_buf_1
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
* during the third, which ends that idle time at once. At t_high, in the last lp idle time, lp falls
* and e moves 60 windows up; the bursts search up, and the wake after the next idle time is read.
set t_search = 4.55e-6
set t_clock = 5.5e-6
set t_high = 141e-6
set t_end = 174e-6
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
let t_high_low = $t_high + 2e-9
alter @vmlp[pwl] = [ 0 0 $t_lp 0 $&t_lp_high $dv $t_high $dv $&t_high_low 0 ]

.include "$ROOT/benches/lib/wake_edge.ctl"

if found

  * DUTY RUN
  let t_above_end = $t_above + 2e-9
  let t_back_end = $t_back + 2e-9
  set step_pwl = "0 -4m 0.5u -4m 2.5u 10m 4.5u -4m 4.55u -4m 4.65u $&step_centre"
  set step_pwl = "$step_pwl $t_above $&step_centre $&t_above_end $&step_above"
  set step_pwl = "$step_pwl $t_back $&step_above $&t_back_end $&step_centre"
  let step_high = step_centre + 60*(edge_hi - edge_lo)
  let t_high_end = $t_high + 2e-9
  set step_pwl = "$step_pwl $t_high $&step_centre $&t_high_end $&step_high"
  alter @vstep[pwl] = [ $step_pwl ]
  delete all
  resume

  * The bursts and power are judged up to t_high. Near e the windows of high codes lie up to about
  * 1.5 mV from where the code-0 window predicts them, so the high-code decisions are not judged.
  set t_end = $t_high
  .include "$ROOT/benches/lib/duty_judge.ctl"

  * RESTART AT A HIGH CODE
  * The first wake after t_high comes after a burst that caught a window near code 60. The unit line at
  * the first sample, against its level before that idle time, shows what the cells coming back on
  * leave on the thresholds.
  let t_wake = 0
  let t_idle = 0
  let t_after = $t_high + 2e-6
  meas tran t_idle when v(idle)=v(half) rise=1 from=$t_high
  meas tran t_wake when v(idle)=v(half) fall=1 from=$&t_after
  if (t_idle gt $t_high) and (t_wake gt t_idle)
    let t_pre = t_idle - 20e-9
    let t_first = t_wake + 1.5e-6
    let t_code = t_wake + 20e-9
    let high_code = 0
    foreach bit 0 1 2 3 4 5 6
      meas tran cb find v(code$bit) at=$&t_code
      let weight = 2^$bit
      if $bit = 6
        let weight = -64
      end
      let high_code = high_code + weight*(cb gt $dv/2)
    end
    meas tran vbu_pre find v(xafe.xsig.vbu) at=$&t_pre
    meas tran vbu_first find v(xafe.xsig.vbu) at=$&t_first
    let high_vbu_mv = (vbu_first - vbu_pre)*1e3
    echo "high_code = $&high_code"
    echo "high_vbu_first_mv = $&high_vbu_mv"
  else
    echo "duty: no idle time after the move to a high code ends before the end of the run"
  end

  rusage totiter traniter
else
  echo "duty: the edge search at code 0 found no crossing of out_hi or out_lo"
end
.endc
.end

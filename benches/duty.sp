rovtrack duty-cycled operation, afe with the control in co-simulation, normal and lp bursts at code 0
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/ctrl.spice"
.param vref0=0.75 vfb0=0.75 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/loop.spice"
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
+ code0 code1 code2 code3 code4 code5 code6 xafe.xsig.chi xafe.xsig.vbp xafe.xsig.vbc xafe.xsig.vbu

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

  * IDLE STARTS
  * valid falls at every sleep edge. Normal power is taken over the period between the first two,
  * lp power over the period between the first two after the change to lp.
  let t_sleep = vector(5)
  let n = 0
  while n < 5
    let t_fall = 0
    let k = n + 1
    meas tran t_fall when v(valid)=v(half) fall=$&k from=$t_clock
    let t_sleep[n] = t_fall
    let n = n + 1
  end
  let ok = (t_sleep[0] gt $t_clock) and (t_sleep[1] gt t_sleep[0]) and (t_sleep[1] lt $t_above)
  let ok = ok and (t_sleep[3] gt $t_lp) and (t_sleep[4] gt t_sleep[3])
  if ok eq 0
    echo "duty: the sleep edges do not fall in the normal and lp windows of the run"
  else

    * CODE 0 AT BOTH ENDS OF EACH PERIOD
    let code_zero = 1
    foreach t_end_index 0 1 3 4
      let t_read = t_sleep[$t_end_index] + 20e-9
      foreach bit 0 1 2 3 4 5 6
        meas tran cb find v(code$bit) at=$&t_read
        let code_zero = code_zero and (cb lt $dv/2)
      end
    end
  end
  if ok and (code_zero eq 0)
    echo "duty: the code is not 0 at the ends of the measured periods"
  end
  if ok and code_zero

    * MEAN VDDA POWER OVER ONE PERIOD
    * ibias is drawn from vdda, so pvdda counts it. The window starts and ends 20 ns after a sleep
    * edge, so it holds one whole burst and one whole idle time.
    let t_from = t_sleep[0] + 20e-9
    let t_to = t_sleep[1] + 20e-9
    meas tran normal_w avg v(pvdda) from=$&t_from to=$&t_to
    let normal_period_us = (t_to - t_from)*1e6
    let t_from = t_sleep[3] + 20e-9
    let t_to = t_sleep[4] + 20e-9
    meas tran lp_w avg v(pvdda) from=$&t_from to=$&t_to
    let lp_period_us = (t_to - t_from)*1e6
    let normal_uw = normal_w*1e6
    let lp_uw = lp_w*1e6
    echo "normal_period_us = $&normal_period_us"
    echo "lp_period_us = $&lp_period_us"
    echo "normal_uw = $&normal_uw"
    echo "lp_uw = $&lp_uw"
  end

  * DECISIONS
  * Every rising edge after which valid is high and that is a whole number of decision periods
  * (2 cycles, 7 in lp) after the rise of valid is a decision. It acts on the bits that the first
  * synchroniser flop took one cycle earlier, so those bits are judged against e and the window
  * code at that sample. The window of code c has its edges at the found edges of code 0 plus c
  * times the found window width, and e stays at least 1.5 mV from every edge at every corner.
  let width = edge_hi - edge_lo
  let decisions = 0
  let errors = 0
  let was_valid = 0
  let since_rise = 0
  let t_edge = $t_clock + period
  while t_edge lt ($t_end - 0.1e-6)
    let t_after = t_edge + 30e-9
    let t_before = t_edge - 20e-9
    let t_sample = t_edge - period
    meas tran valid_after find v(valid) at=$&t_after
    meas tran lp_level find v(mlp) at=$&t_sample
    let is_valid = valid_after gt $dv/2
    let decision_period = 2 + 5*(lp_level gt $dv/2)
    let decision = 0
    if is_valid
      if was_valid eq 0
        let since_rise = 0
        let decision = 1
      else
        let since_rise = since_rise + 1
        if since_rise - decision_period*floor(since_rise/decision_period) eq 0
          let decision = 1
        end
      end
    end
    if decision
      meas tran b_hi find v(bit_hi) at=$&t_before
      meas tran b_lo find v(bit_lo) at=$&t_before
      meas tran e_sample find v(epin) at=$&t_sample
      let t_code = t_sample - 20e-9
      let code = 0
      foreach bit 0 1 2 3 4 5 6
        meas tran cb find v(code$bit) at=$&t_code
        let weight = 2^$bit
        if $bit = 6
          let weight = -64
        end
        let code = code + weight*(cb gt $dv/2)
      end
      let want_hi = e_sample gt (edge_hi + code*width)
      let want_lo = e_sample gt (edge_lo + code*width)
      let got_hi = b_hi gt $dv/2
      let got_lo = b_lo gt $dv/2
      let wrong = (got_hi ne want_hi) or (got_lo ne want_lo)
      let decisions = decisions + 1
      let errors = errors + wrong
      let t_us = t_edge*1e6
      let e_mv = e_sample*1e3
      echo "decision at $&t_us us: code $&code, e $&e_mv mV, bits $&got_hi $&got_lo, expected $&want_hi $&want_lo"
    end
    let was_valid = is_valid
    let t_edge = t_edge + period
  end
  echo "decisions = $&decisions"
  * two normal bursts, the burst 3 mV above and the two lp bursts take at least seven decisions
  if decisions lt 7
    echo "duty: $&decisions decisions, at least 7 expected"
  else
    echo "burst_errors = $&errors"
  end

  * RESTART AFTER A WAKE
  * The wake is the fall of idle before the judged normal burst and the last lp burst. The comparator
  * outputs (hi ahead of the pd hold) must be settled at the first sample, 1.5 us after the wake in
  * normal mode and 5.5 us in lp. Lines are compared with their levels just before the idle time.
  foreach mode normal lp
    strcmp not_lp "$mode" "lp"
    set first_sample = 1.5e-6
    let k_wake = 1
    if $not_lp eq 0
      set first_sample = 5.5e-6
      let k_wake = 4
    end
    meas tran t_wake when v(idle)=v(half) fall=$&k_wake
    meas tran t_idle when v(idle)=v(half) rise=$&k_wake
    let t_pre = t_idle - 20e-9
    let t_first = t_wake + $first_sample
    meas tran vbp_pre find v(xafe.xsig.vbp) at=$&t_pre
    meas tran vbc_pre find v(xafe.xsig.vbc) at=$&t_pre
    meas tran vbu_pre find v(xafe.xsig.vbu) at=$&t_pre
    meas tran vbc_first find v(xafe.xsig.vbc) at=$&t_first
    meas tran vbu_first find v(xafe.xsig.vbu) at=$&t_first
    meas tran hi_first find v(xafe.xsig.chi) at=$&t_first
    meas tran lo_first find v(out_lo) at=$&t_first
    let in_wake = (time ge t_wake) and (time le t_first)
    let vbp_away = in_wake and (abs(v(xafe.xsig.vbp) - vbp_pre) gt 5e-3)
    let hi_away = in_wake and ((v(xafe.xsig.chi) gt v(half)) ne (hi_first gt $dv/2))
    let lo_away = in_wake and ((v(out_lo) gt v(half)) ne (lo_first gt $dv/2))
    let vbp_ns = (vecmax(vbp_away*time) - t_wake)*1e9
    let bits_ns = (vecmax(hi_away*time) - t_wake)*1e9
    let bits_lo_ns = (vecmax(lo_away*time) - t_wake)*1e9
    if bits_lo_ns gt bits_ns
      let bits_ns = bits_lo_ns
    end
    let vbc_mv = (vbc_first - vbc_pre)*1e3
    let vbu_mv = (vbu_first - vbu_pre)*1e3
    echo "{$mode}_vbp_restart_ns = $&vbp_ns"
    echo "{$mode}_bits_restart_ns = $&bits_ns"
    echo "{$mode}_vbc_first_mv = $&vbc_mv"
    echo "{$mode}_vbu_first_mv = $&vbu_mv"
  end
  rusage totiter traniter
else
  echo "duty: the edge search at code 0 found no crossing of out_hi or out_lo"
end
.endc
.end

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
let code_zero = 0
if ok eq 0
  echo "duty: the sleep edges do not fall in the normal and lp windows of the run"
else

  * CODE 0 AT BOTH ENDS OF EACH PERIOD
  * A failed meas leaves its vector as it was and ngspice goes on, so every read below starts
  * from a value that no node of the run can take.
  let code_zero = 1
  foreach t_end_index 0 1 3 4
    let t_read = t_sleep[$t_end_index] + 20e-9
    foreach bit 0 1 2 3 4 5 6
      let cb = -1
      meas tran cb find v(code$bit) at=$&t_read
      let code_zero = code_zero and (cb gt -0.5) and (cb lt $dv/2)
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
let unread = 0
let was_valid = 0
let since_rise = 0
let t_edge = $t_clock + period
while t_edge lt ($t_end - 0.1e-6)
  let t_after = t_edge + 30e-9
  let t_before = t_edge - 20e-9
  let t_sample = t_edge - period
  let valid_after = -1
  let lp_level = -1
  meas tran valid_after find v(valid) at=$&t_after
  meas tran lp_level find v(mlp) at=$&t_sample
  let unread = unread + ((valid_after lt -0.5) or (lp_level lt -0.5))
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
    let b_hi = -1
    let b_lo = -1
    let e_sample = 1
    meas tran b_hi find v(bit_hi) at=$&t_before
    meas tran b_lo find v(bit_lo) at=$&t_before
    meas tran e_sample find v(epin) at=$&t_sample
    let t_code = t_sample - 20e-9
    let code = 0
    foreach bit 0 1 2 3 4 5 6
      let cb = -1
      meas tran cb find v(code$bit) at=$&t_code
      let unread = unread + (cb lt -0.5)
      let weight = 2^$bit
      if $bit = 6
        let weight = -64
      end
      let code = code + weight*(cb gt $dv/2)
    end
    * without the found edges the window cannot be computed and the wanted bits stay at -1
    let want_hi = -1
    let want_lo = -1
    let want_hi = e_sample gt (edge_hi + code*width)
    let want_lo = e_sample gt (edge_lo + code*width)
    let unread = unread + ((b_hi lt -0.5) or (b_lo lt -0.5) or (e_sample gt 0.5) or (want_hi lt 0) or (want_lo lt 0))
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
end
if unread gt 0
  echo "duty: $&unread reads of valid, mlp, a bit, e or the code failed, or the found edges are missing"
end
* The bursts are judged only when the sleep edges and the code at the period ends show the
* planned run, because a duty cycle that never sleeps would otherwise pass as continuous tracking.
if (decisions ge 7) and (unread eq 0) and ok and code_zero
  echo "burst_errors = $&errors"
end

* POWER FIGURES
* printed only for a run that took its bursts as planned
if (decisions ge 7) and ok and code_zero
  echo "normal_period_us = $&normal_period_us"
  echo "lp_period_us = $&lp_period_us"
  echo "normal_uw = $&normal_uw"
  echo "lp_uw = $&lp_uw"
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
  let t_wake = 0
  let t_idle = 0
  meas tran t_wake when v(idle)=v(half) fall=$&k_wake
  meas tran t_idle when v(idle)=v(half) rise=$&k_wake
  if (t_idle gt 0) and (t_wake gt t_idle)
    let t_pre = t_idle - 20e-9
    let t_first = t_wake + $first_sample
    meas tran vbp_pre find v(xafe.xsig.vbp) at=$&t_pre
    meas tran vbt_pre find v(xafe.xsig.vbt) at=$&t_pre
    meas tran vbu_pre find v(xafe.xsig.vbu) at=$&t_pre
    meas tran vbt_first find v(xafe.xsig.vbt) at=$&t_first
    meas tran vbu_first find v(xafe.xsig.vbu) at=$&t_first
    meas tran hi_first find v(xafe.xsig.chi) at=$&t_first
    meas tran lo_first find v(out_lo) at=$&t_first
    let in_wake = (time ge t_wake) and (time le t_first)
    let vbp_away = in_wake and (abs(v(xafe.xsig.vbp) - vbp_pre) gt 5e-3)
    let hi_away = in_wake and ((v(xafe.xsig.chi) gt v(half)) ne (hi_first gt $dv/2))
    let lo_away = in_wake and ((v(out_lo) gt v(half)) ne (lo_first gt $dv/2))
    let vbp_ns = vecmax(vbp_away*(time - t_wake))*1e9
    let bits_ns = vecmax((hi_away or lo_away)*(time - t_wake))*1e9
    let vbt_mv = (vbt_first - vbt_pre)*1e3
    let vbu_mv = (vbu_first - vbu_pre)*1e3
    echo "{$mode}_vbp_restart_ns = $&vbp_ns"
    echo "{$mode}_bits_restart_ns = $&bits_ns"
    echo "{$mode}_vbt_first_mv = $&vbt_mv"
    echo "{$mode}_vbu_first_mv = $&vbu_mv"
  else
    echo "duty: no idle time ends at the $mode wake"
  end
end

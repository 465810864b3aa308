rovtrack wake from power-down, normal mode, afe with the control in co-simulation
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

.control
set num_threads=1

.include "$ROOT/benches/lib/solver.ctl"

save dvdd epin half estep mpd out_hi out_lo valid locked bit_hi bit_lo
+ code0 code1 code2 code3 code4 code5 code6 xafe.xsig.chi
+ dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6

* TIMING
* Clock rising edges fall on multiples of 500 ns. pd is released 10 ns after a rising edge, as a
* flop on the same clock would drive it; a release later in the cycle reads shorter. A case that
* has no valid with the right bits within its window reads as the window, which is over the limit.
* t_end leaves room for both windows in full.
set t_search = 4.55e-6
set t_clock = 5.5e-6
set t_first_pd = 5.05e-6
set t_end = 15.6e-6
set window = 3.05e-6
set hold = 1.96e-6
set overdrive = 3e-3
let dv = @vvdvdd[dc]
set dv = "$&dv"
let valid_trip = dv/2
set valid_trip = "$&valid_trip"

* RESET AND CLOCK
* rst_n is pulsed low at the start, so the control holds the DAC lines at code 0 in reset through
* the edge search, where it has nothing to do. The clock starts after the search: its first two
* rising edges end the reset and the next two see pd before the first release. Running from zero,
* its edges made up half the time steps of the search.
alter @vrst[pwl] = [ 0 $dv 10n $dv 12n 0 1.1u 0 1.102u $dv ]
let clock = @vclock[pulse]
let clock[2] = $t_clock
alter @vclock[pulse] = [ $&clock ]
let period = clock[6]

.include "$ROOT/benches/lib/wake_edge.ctl"

* CODE 0 THROUGH THE SEARCH
* hi sits at k + 1, so dhr0 is the only DAC line that is high at code 0
let line_level = 0
meas tran line_level min v(dhr0) from=0.5u to=$t_search
let code_held = line_level gt dv/2
foreach line_name dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6 dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6
  let line_level = dv
  meas tran line_level max v($line_name) from=0.5u to=$t_search
  let code_held = code_held and (line_level lt dv/2)
end
if code_held eq 0
  echo "wake: the DAC lines left code 0 during the edge search"
  let found = 0
end

if found

  * WAKE SEQUENCE
  * e goes to the found centre after the search, and the comparators settle there before pd goes
  * high for the inside case. Every pd is held for the same time and released at the next release
  * slot. A case ends 3 ns after valid rises, or at the end of its window, because nothing later
  * is measured. pd then goes high again, and e moves during pd to 3 mV above the found hi edge.
  set step_pwl = "0 -4m 0.5u -4m 2.5u 10m 4.5u -4m 4.55u -4m 4.65u $&step_centre"
  set pd_pwl = "0 0"
  let t_free = $t_first_pd
  foreach n 1 2
    * a sum that lands on a slot keeps it, with 0.5 ps to spare for rounding
    let t_release = ceil((t_free + $hold - 10e-9)/period - 1e-3)*period + 10e-9
    let t_pd = t_release - $hold
    let t_pd_high = t_pd + 2e-9
    let t_pd_low = t_release + 2e-9
    set pd_pwl = "$pd_pwl $&t_pd 0 $&t_pd_high $dv $&t_release $dv $&t_pd_low 0"
    if $n = 1
      set t_wake_inside = "$&t_release"
    else
      set t_wake_above = "$&t_release"
      let t_move = t_pd + 0.4e-6
      let t_moved = t_pd + 0.5e-6
      set step_pwl = "$step_pwl $&t_move $&step_centre $&t_moved $&step_above"
    end
    alter @vmpd[pwl] = [ $pd_pwl ]
    alter @vstep[pwl] = [ $step_pwl ]
    delete all

    * RUN TO VALID
    let t_window_end = t_release + $window
    stop when time > $&t_release
    resume
    delete all
    stop when v(valid) > $valid_trip
    stop when time > $&t_window_end
    resume
    delete all
    let t_free = time[length(time) - 1] + 3e-9
    stop when time > $&t_free
    resume
    delete all
  end

  set worst = 0
  foreach n 1 2
    if $n = 1
      set case = inside
      set t_rel = $t_wake_inside
      set want_hi = 0
    else
      set case = above
      set t_rel = $t_wake_above
      set want_hi = 1
    end
    set want_lo = 1

    * PIN EDGE AND VALID
    * valid must be low when pd is released, and a valid that never rises leaves tv at 0
    let t0 = 0
    let tv = 0
    let t_from = $t_rel - 0.1e-6
    let t_to = $t_rel + 0.1e-6
    meas tran t0 when v(mpd)=v(half) fall=1 from=$&t_from to=$&t_to
    meas tran v_at_release find v(valid) at=$&t0
    meas tran e_case find v(epin) at=$&t0
    meas tran tv when v(valid)=v(half) rise=1 from=$&t0
    set t0 = "$&t0"
    set tv = "$&tv"
    let e_case_mv = e_case*1e3
    echo "e_{$case}_mv = $&e_case_mv"
    if $want_hi = 1
      let overdrive_mv = (e_case - $edge_hi)*1e3
      echo "overdrive_mv = $&overdrive_mv"
    end

    * BITS AND CODE WHEN VALID RISES
    * code is read just before the rising edge that raises valid, which also moves it in the above case
    let t_bits = $tv + 2e-9
    let t_code = $tv - 20e-9
    meas tran b_hi find v(bit_hi) at=$&t_bits
    meas tran b_lo find v(bit_lo) at=$&t_bits
    meas tran dvv find v(dvdd) at=$&t_code
    let code = 0
    foreach bit 0 1 2 3 4 5 6
      meas tran cb find v(code$bit) at=$&t_code
      let code = code + (cb gt 0.5*dvv)
    end
    let t_limit = $t0 + $window
    let ok = ($tv gt $t0) and ($tv lt t_limit) and (v_at_release lt 0.5*dvv) and (code eq 0)
    let ok = ok and ((b_hi gt 0.5*dvv) eq $want_hi) and ((b_lo gt 0.5*dvv) eq $want_lo)

    * SETTLING OF THE BITS
    * the last sample between the pd edge and valid where a bit differs from its final value
    let in_window = (time ge $t0) and (time le $tv)
    let wrong_hi = in_window and ((v(bit_hi) gt v(half)) ne $want_hi)
    let wrong_lo = in_window and ((v(bit_lo) gt v(half)) ne $want_lo)
    let t_last = vecmax(wrong_hi*time)
    let t_last_lo = vecmax(wrong_lo*time)
    if t_last_lo gt t_last
      let t_last = t_last_lo
    end
    if t_last lt $tv
      let t_last = $tv
    end

    * ANALOG WAKE
    * the comparator outputs at the last sample where they differ from their final values
    let wrong_chi = in_window and ((v(xafe.xsig.chi) gt v(half)) ne $want_hi)
    let wrong_out_lo = in_window and ((v(out_lo) gt v(half)) ne $want_lo)
    let t_analog = vecmax(wrong_chi*time)
    let t_analog_lo = vecmax(wrong_out_lo*time)
    if t_analog_lo gt t_analog
      let t_analog = t_analog_lo
    end
    let analog_ns = (t_analog - $t0)*1e9
    if t_analog lt $t0
      let analog_ns = 0
    end
    echo "t_analog_{$case}_ns = $&analog_ns"

    let t_case = $window*1e9
    if ok
      let t_case = (t_last - $t0)*1e9
    else
      echo "wake: $case case has no valid with the right bits at code 0 within the window"
    end
    echo "t_{$case}_ns = $&t_case"
    if t_case gt $worst
      set worst = "$&t_case"
    end
  end

  echo "t_ns = $worst"
else
  if code_held
    echo "wake: the edge search at code 0 found no crossing of out_hi or out_lo"
  end
end
.endc
.end

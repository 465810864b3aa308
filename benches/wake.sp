rovtrack wake from power-down, normal and low-power mode, afe with the control in co-simulation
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
* flop on the same clock would drive it, which gives the longest wake. The early case releases pd
* 10 ns before a rising edge, which puts the first sample of the bits at its earliest after the pd
* edge. The window is longer than the lp blanking, so that a wake that misses the limit reads as its
* own time, and a case ends once valid rises. t_end leaves room for every window in full.
set t_search = 4.55e-6
set t_clock = 5.5e-6
set t_first_pd = 5.05e-6
set t_end = 50e-6
set window = 6.55e-6
set hold = 1.96e-6
set overdrive = 3e-3
let dv = @vvdvdd[dc]
set dv = "$&dv"
let valid_trip = dv/2
set valid_trip = "$&valid_trip"

* RESET, CLOCK AND LP
* rst_n is pulsed low at the start, so the control holds the DAC lines at code 0 in reset through
* the edge search, where it has nothing to do. The clock starts after the search: its first two
* rising edges end the reset and the next two see pd before the first release. Running from zero,
* its edges made up half the time steps of the search. lp rises at the end of the search and stays
* high through the lp cases.
set rst_pwl = "0 $dv 10n $dv 12n 0 1.1u 0 1.102u $dv"
alter @vrst[pwl] = [ $rst_pwl ]
let clock = @vclock[pulse]
let clock[2] = $t_clock
alter @vclock[pulse] = [ $&clock ]
let period = clock[6]
set lp_pwl = "0 0 4.55u 0 4.552u $dv"
alter @vmlp[pwl] = [ $lp_pwl ]

* EDGE SEARCH
* The lp cases take the edges found in normal mode. A ramp in lp reads its edges about 1 mV low,
* because the lp comparator falls about 250 ns slower than it rises, and at tt the lp edges of the
* response_lp search lie 0.15 mV below the normal ones, which moves the lp overdrive to 3.15 mV.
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
  * The lp cases come first, with lp high from the end of the search: inside with the early
  * release, because the inside case restarts slowest, then above. lp falls during the pd of the
  * normal inside case, and the normal above case ends the run. e moves during pd, 0.4 us after it
  * rises, to the found centre for an inside case and to 3 mV above the found hi edge for an above
  * case. Every pd is held for the same time and released at the case's release slot. A case ends
  * 3 ns after valid rises, or at the end of its window, because nothing later is measured. The
  * decision that raises valid in an above case moves the code to 1, so the control is reset during
  * the next pd. The reset ends 0.2 us after pd rises, and pd is still high at the third and fourth
  * rising edges after it, once the reset synchroniser has let go, as the datasheet's sequencing asks.
  set step_pwl = "0 -4m 0.5u -4m 2.5u 10m 4.5u -4m"
  set pd_pwl = "0 0"
  let level_before = -4e-3
  let t_free = $t_first_pd
  set after_above = 0
  let t_wakes = vector(5)
  foreach n 1 2 3 4
    let level = step_centre
    let phase = 10e-9
    if $n = 1
      let phase = -10e-9
    end
    if $n = 2
      let level = step_above
    end
    if $n = 4
      let level = step_above
    end

    * a sum that lands on a slot keeps it, with 0.5 ps to spare for rounding
    let t_release = ceil((t_free + $hold - phase)/period - 1e-3)*period + phase
    let t_pd = t_release - $hold
    let t_pd_high = t_pd + 2e-9
    let t_pd_low = t_release + 2e-9
    set pd_pwl = "$pd_pwl $&t_pd 0 $&t_pd_high $dv $&t_release $dv $&t_pd_low 0"
    let t_wakes[$n] = t_release
    let t_move = t_pd + 0.4e-6
    let t_moved = t_pd + 0.5e-6
    set step_pwl = "$step_pwl $&t_move $&level_before $&t_moved $&level"
    let level_before = level
    let t_edge_end = t_pd_high + 2e-9
    if $after_above = 1
      let t_reset_end = t_pd + 0.2e-6
      let t_reset_high = t_reset_end + 2e-9
      set rst_pwl = "$rst_pwl $&t_pd_high $dv $&t_edge_end 0 $&t_reset_end 0 $&t_reset_high $dv"
      alter @vrst[pwl] = [ $rst_pwl ]
    end
    if $n = 3
      set lp_pwl = "$lp_pwl $&t_pd_high $dv $&t_edge_end 0"
      alter @vmlp[pwl] = [ $lp_pwl ]
    end
    set after_above = 0
    if $n = 2
      set after_above = 1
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

  * CASES
  set worst = 0
  set worst_normal = 0
  set worst_lp = 0
  set hi_node = xafe.xsig.chi
  foreach n 1 2 3 4
    let t_rel_n = t_wakes[$n]
    set t_rel = "$&t_rel_n"
    set want_lo = 1
    if $n = 1
      set case = lp_inside_early
      set lp_case = 1
      set want_hi = 0
    end
    if $n = 2
      set case = lp_above
      set lp_case = 1
      set want_hi = 1
      let edge_case = edge_hi
    end
    if $n = 3
      set case = inside
      set lp_case = 0
      set want_hi = 0
    end
    if $n = 4
      set case = above
      set lp_case = 0
      set want_hi = 1
      let edge_case = edge_hi
    end
    .include "$ROOT/benches/lib/wake_judge.ctl"
  end

  echo "normal_ns = $worst_normal"
  echo "lp_ns = $worst_lp"
  echo "t_ns = $worst"
else
  if code_held
    echo "wake: the edge search at code 0 found no crossing of out_hi or out_lo"
  end
end
.endc
.end

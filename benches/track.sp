rovtrack tracking run, afe with the control in co-simulation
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

.control
set num_threads=1

.include "$ROOT/benches/lib/solver.ctl"

* RELATIVE TOLERANCE
* 3e-4 rather than the project's 1e-4: 555 s at tt and 387 s at ss_cold, each beside one other
* run, against 740 s and 542 s in the clean-clone CI run at 0928d28. At tt and ss_cold the code
* and locked at every decision edge and the LSB read matched the 1e-4 run, with e within 2 uV.
* At 1e-3 the tt run, 0.6 mV past an edge at the +37 mV step, stopped the hi comparator's
* refiring after a lock, so 1e-3 is too loose (doc/notes/track-timepoints.md)
option reltol=3e-4

save dvdd vfb vref code0 code1 code2 code3 code4 code5 code6 locked valid out_hi out_lo
+ xafe.xsig.inn_hi xafe.xsig.inp_hi xafe.xsig.inn_lo xafe.xsig.inp_lo xafe.xsig.vbu

* TEST-MODE READ OF THE LSB
* test_code +32 until 7.5 us, then -32 until 14 us; the DAC shift is read at the end of each hold
let supply = @vvdvdd[dc]
set dv = "$&supply"
alter @vmtest[pwl] = [ 0 $dv 14u $dv 14.002u 0 ]
alter @vtc5[pwl] = [ 0 $dv 14u $dv 14.002u 0 ]
alter @vtc6[pwl] = [ 0 0 7.5u 0 7.502u $dv 14u $dv 14.002u 0 ]

* INPUT STEPS
* e at the source: 0, then +37, -118, +242, -247 and +3 mV, 15 us each, then the two full-span
* moves, +300 mV from code 0 (the search doubles its step up to the clamp at +63) and -300 mV
* from there (down to the clamp at -64), 15 us each, since a full span takes up to 13 decisions of 1 us
alter @vstep[pwl] = [ 0 0 15u 0 15.002u 37m 30u 37m 30.002u -118m 45u -118m 45.002u 242m 60u 242m 60.002u -247m 75u -247m 75.002u 3m 90u 3m 90.002u 300m 105u 300m 105.002u -300m 120u -300m ]

tran 200n 120u

let shift_hi = (v(xafe.xsig.inn_hi) - v(vref)) - (v(xafe.xsig.inp_hi) - v(vfb))
let shift_lo = (v(xafe.xsig.inn_lo) - v(vref)) - (v(xafe.xsig.inp_lo) - v(vfb))
meas tran hi_p32 avg shift_hi from=6.5u to=7.5u
meas tran lo_p32 avg shift_lo from=6.5u to=7.5u
meas tran hi_m32 avg shift_hi from=13u to=14u
meas tran lo_m32 avg shift_lo from=13u to=14u
let upper = (hi_p32 + lo_p32) / 2
let lower = (hi_m32 + lo_m32) / 2
echo "$&upper $&lower" > track_lsb.txt

* CHECKPOINTS
* the last instant of each step: e at the pins and the code bits against half of dvdd
let e_pins = v(vfb) - v(vref)
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) - 64*v(code6)) / v(dvdd)
echo "# e code0 .. code6" > track_points.txt
foreach tend 29.98u 44.98u 59.98u 74.98u 89.98u
  meas tran ec find e_pins at=$tend
  meas tran dv find v(dvdd) at=$tend
  meas tran c0 find v(code0) at=$tend
  meas tran c1 find v(code1) at=$tend
  meas tran c2 find v(code2) at=$tend
  meas tran c3 find v(code3) at=$tend
  meas tran c4 find v(code4) at=$tend
  meas tran c5 find v(code5) at=$tend
  meas tran c6 find v(code6) at=$tend
  let b0 = c0 gt 0.5 * dv
  let b1 = c1 gt 0.5 * dv
  let b2 = c2 gt 0.5 * dv
  let b3 = c3 gt 0.5 * dv
  let b4 = c4 gt 0.5 * dv
  let b5 = c5 gt 0.5 * dv
  let b6 = c6 gt 0.5 * dv
  echo "$&ec $&b0 $&b1 $&b2 $&b3 $&b4 $&b5 $&b6" >> track_points.txt
end

* UNIT-LINE KICK
* the code and e at the first rise of locked after the step to +300 mV
meas tran t_lock when v(locked)=0.6 rise=1 from=90.1u
let t_read = t_lock + 20n
meas tran ek find e_pins at=$&t_read
meas tran dk find v(dvdd) at=$&t_read
echo "# e code0 .. code6" > track_kick.txt
set bits = ""
foreach bit 0 1 2 3 4 5 6
  meas tran ck find v(code$bit) at=$&t_read
  let bk = ck gt 0.5 * dk
  set bits = "$bits $&bk"
end
echo "$&ek$bits" >> track_kick.txt

* CODE TRACE
* one line a microsecond from the first step on, read by the post script
echo "# time e code locked" > track_trace.txt
let tnow = 15e-6
while tnow < 119.5e-6
  meas tran cc find code at=$&tnow
  meas tran ee find e_pins at=$&tnow
  meas tran ll find v(locked) at=$&tnow
  echo "$&tnow $&ee $&cc $&ll" >> track_trace.txt
  let tnow = tnow + 1e-6
end

* DECISION EDGES
* every rising clock edge after the test-mode exit: e at the edge, code and locked 20 ns later
let locked_bit = v(locked) gt 0.5*v(dvdd)
echo "# t e code locked" > track_edges.txt
let tedge = 14.5e-6
while tedge < 119.9e-6
  let tread = tedge + 20e-9
  meas tran ee find e_pins at=$&tedge
  meas tran cc find code at=$&tread
  meas tran ll find locked_bit at=$&tread
  let cr = floor(cc + 0.5)
  let lr = floor(ll + 0.5)
  echo "$&tedge $&ee $&cr $&lr" >> track_edges.txt
  let tedge = tedge + 0.5e-6
end

* JUDGED STEPS
echo "# t_start t_end" > track_steps.txt
echo "15e-6 30e-6" >> track_steps.txt
echo "30e-6 45e-6" >> track_steps.txt
echo "45e-6 60e-6" >> track_steps.txt
echo "60e-6 75e-6" >> track_steps.txt
echo "75e-6 90e-6" >> track_steps.txt
echo "90e-6 105e-6" >> track_steps.txt
echo "105e-6 120e-6" >> track_steps.txt
.endc
.end

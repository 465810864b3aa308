rovtrack window DAC DNL, both comparators' thresholds stepped on the DACs and their strings
.include "$ROOT/spice/afe.spice"

* LINEAR SOLVER
* KLU at every corner. Sparse 1.3 gave the same edges but took four times the CPU at ss_cold,
* and no less at tt and ff_hot.
.option klu

* SUPPLIES, BENCH CURRENT AND PINS
.param vref0=0.75 vfb0=0.75
.include "$ROOT/benches/lib/pins.spice"

* SIGNAL PATH
* afe_signal without the level shifters. Their outputs swing rail to rail, so the DC shift does
* not see them, and their latches flip in one Newton step that no continuation can split. The
* lines are driven from vdda instead: pd, lp, short and idle low, trim 0 on both cores, and the DAC
* lines of hi and lo from the decode below.
xsig vdda dvdd 0 vfb vref ibias 0 0 vdda 0 vdda 0 vdda 0 vdda r0 r0b r1 r1b r2 r2b r3 r3b r4 r4b r5 r5b
+ r6 r6b f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b f5 f5b f6 f6b r0 r0b r1 r1b r2 r2b r3 r3b r4 r4b r5 r5b
+ r6 r6b f0 f0b f1 f1b f2 f2b f3 f3b f4 f4b f5 f5b f6 f6b 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda 0 vdda 0 vdda out_hi out_lo afe_signal

* OUTPUT LOADS
xloadhi qhi out_hi dvdd 0 sg13g2_buf_1
xloadlo qlo out_lo dvdd 0 sg13g2_buf_1

* THRESHOLD DECODE
* The code source carries the threshold t in volts. Both comparators take t, on the R DACs for
* t > 0 and on the F DACs for t < 0, and 64 is binary 63 plus the extra unit. A line releases its
* bit's hold and the complement closes the bit's switch. Between two codes a bit that turns on
* releases its hold in the first sixteenth of the step (one sweep point), the switches of the bits
* that turn on and off then cross over linearly, and a bit that turns off takes its hold in the
* last sixteenth. A hold and a switch that conduct together tie the string to vdda, and a step
* through zero DAC current flips the comparator twice. Either throws the string node so far in
* one .dc point that Newton falls back to gmin stepping.
.func bit(m, b) {b > 5.5 ? (m > 63.5) : floor(min(m, 63)/pow(2, b) + 1e-6) - 2*floor(min(m, 63)/pow(2, b + 1) + 1e-6)}
.func base(m) {floor(m + 1e-9)}
.func rising(m, b) {max(bit(base(m) + 1, b) - bit(base(m), b), 0)}
.func falling(m, b) {max(bit(base(m), b) - bit(base(m) + 1, b), 0)}
.func kept(m, b) {bit(base(m), b)*bit(base(m) + 1, b)}
.func ramp(x) {min(max(x, 0), 1)}
.func released(m, b) {kept(m, b) + rising(m, b)*ramp(16*(m - base(m))) + falling(m, b)*ramp(16*(base(m) + 1 - m))}
.func closed(m, b) {kept(m, b) + rising(m, b)*ramp((16*(m - base(m)) - 1)/14) + falling(m, b)*ramp((15 - 16*(m - base(m)))/14)}
vcode code 0 dc 0
br0 r0 0 v={v(vdda)*released(max(v(code), 0), 0)}
br1 r1 0 v={v(vdda)*released(max(v(code), 0), 1)}
br2 r2 0 v={v(vdda)*released(max(v(code), 0), 2)}
br3 r3 0 v={v(vdda)*released(max(v(code), 0), 3)}
br4 r4 0 v={v(vdda)*released(max(v(code), 0), 4)}
br5 r5 0 v={v(vdda)*released(max(v(code), 0), 5)}
br6 r6 0 v={v(vdda)*released(max(v(code), 0), 6)}
bf0 f0 0 v={v(vdda)*released(max(-v(code), 0), 0)}
bf1 f1 0 v={v(vdda)*released(max(-v(code), 0), 1)}
bf2 f2 0 v={v(vdda)*released(max(-v(code), 0), 2)}
bf3 f3 0 v={v(vdda)*released(max(-v(code), 0), 3)}
bf4 f4 0 v={v(vdda)*released(max(-v(code), 0), 4)}
bf5 f5 0 v={v(vdda)*released(max(-v(code), 0), 5)}
bf6 f6 0 v={v(vdda)*released(max(-v(code), 0), 6)}
br0b r0b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 0))}
br1b r1b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 1))}
br2b r2b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 2))}
br3b r3b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 3))}
br4b r4b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 4))}
br5b r5b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 5))}
br6b r6b 0 v={v(vdda)*(1 - closed(max(v(code), 0), 6))}
bf0b f0b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 0))}
bf1b f1b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 1))}
bf2b f2b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 2))}
bf3b f3b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 3))}
bf4b f4b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 4))}
bf5b f5b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 5))}
bf6b f6b 0 v={v(vdda)*(1 - closed(max(-v(code), 0), 6))}

.control
set num_threads=1
save code vfb vref xsig.inn_hi xsig.inp_hi xsig.inn_lo xsig.inp_lo

* THRESHOLD SWEEP
* With 8 points a code the switches cross over in 0.55 V steps, and the tt run fell back 124 times.
let substeps = 16
let step = 1/substeps
dc vcode -64 64 $&step

* EDGES AT THE CODES
* the edge is the R string's shift less the F string's, referred to the pins
let edge_hi_all = (v(xsig.inn_hi) - v(vref)) - (v(xsig.inp_hi) - v(vfb))
let edge_lo_all = (v(xsig.inn_lo) - v(vref)) - (v(xsig.inp_lo) - v(vfb))
echo "# code edge_hi edge_lo" > dnl_edges.txt
let index = 0
while index < 129
  let point = index*substeps
  let at = code[point]
  if abs(at - (index - 64)) > 1e-6
    echo "dnl: sweep point $&point is at code $&at, not at a whole code"
    quit 1
  end
  let hi = edge_hi_all[point]
  let lo = edge_lo_all[point]
  echo "$&at $&hi $&lo" >> dnl_edges.txt
  let index = index + 1
end
.endc
.end

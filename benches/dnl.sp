rovtrack window DAC DNL, both comparators' thresholds stepped on the DACs and their strings

* LINEAR SOLVER
* KLU at every corner: on this deck it ran the nominal part at tt, ss_cold and ff_hot and ten
* mismatch samples at tt, 2.5 times faster than Sparse 1.3 at tt (doc/notes/bench-cpu.md)
.option klu

* SUPPLIES, BENCH CURRENT AND PINS
vvdda vdda 0 {vdd}
vvdvdd dvdd 0 {dvdd}
iibias vdda ibias 1u
vsfb sfb 0 dc 0.75
rsfb sfb vfb 1k
vsref sref 0 dc 0.75
rsref sref vref 1k

* DAC PATH OF AFE
* The blocks of afe that carry the DC shift, wired as in afe. The level shifters are left out and
* their outputs are driven from vdda. They swing rail to rail, so the DC shift does not see them,
* and their latches flip in one Newton step that no continuation can split.
xbias vdda 0 ibias 0 vdda vbp vbu vbc bias
xdhr vdda inn_hi vbu vbc r0 r1 r2 r3 r4 r5 r6 r0b r1b r2b r3b r4b r5b r6b idac
xdhf vdda inp_hi vbu vbc f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b idac
xdlr vdda inn_lo vbu vbc r0 r1 r2 r3 r4 r5 r6 r0b r1b r2b r3b r4b r5b r6b idac
xdlf vdda inp_lo vbu vbc f0 f1 f2 f3 f4 f5 f6 f0b f1b f2b f3b f4b f5b f6b idac
xchi vdda dvdd 0 vfb vref inp_hi inn_hi chi 0 vdda vbp vbu vbc 0 0 0 0
+ vdda vdda vdda vdda 0 vdda cmp_core
xclo vdda dvdd 0 vfb vref inp_lo inn_lo clo 0 vdda vbp vbu vbc 0 0 0 0
+ vdda vdda vdda vdda 0 vdda cmp_core
xsh vfb vref 0 vdda vdda 0 inshort
xloadhi qhi chi dvdd 0 sg13g2_buf_1
xloadlo qlo clo dvdd 0 sg13g2_buf_1

* THRESHOLD DECODE
* The code source carries the threshold t in volts. Both comparators take t, on the R DACs for
* t > 0 and on the F DACs for t < 0, and 64 is binary 63 plus the extra unit. Between two codes
* every bit that differs moves its gate linearly, so that each .dc point is a small step from the
* last: a full-swing gate step makes Newton throw the string node and fall back to gmin stepping.
.func bit(m, b) {b > 5.5 ? (m > 63.5) : floor(min(m, 63)/pow(2, b) + 1e-6) - 2*floor(min(m, 63)/pow(2, b + 1) + 1e-6)}
.func level(m, b) {(1 - (m - floor(m + 1e-9)))*bit(floor(m + 1e-9), b) + (m - floor(m + 1e-9))*bit(floor(m + 1e-9) + 1, b)}
vcode code 0 dc 0
br0 r0 0 v={v(vdda)*level(max(v(code), 0), 0)}
br1 r1 0 v={v(vdda)*level(max(v(code), 0), 1)}
br2 r2 0 v={v(vdda)*level(max(v(code), 0), 2)}
br3 r3 0 v={v(vdda)*level(max(v(code), 0), 3)}
br4 r4 0 v={v(vdda)*level(max(v(code), 0), 4)}
br5 r5 0 v={v(vdda)*level(max(v(code), 0), 5)}
br6 r6 0 v={v(vdda)*level(max(v(code), 0), 6)}
bf0 f0 0 v={v(vdda)*level(max(-v(code), 0), 0)}
bf1 f1 0 v={v(vdda)*level(max(-v(code), 0), 1)}
bf2 f2 0 v={v(vdda)*level(max(-v(code), 0), 2)}
bf3 f3 0 v={v(vdda)*level(max(-v(code), 0), 3)}
bf4 f4 0 v={v(vdda)*level(max(-v(code), 0), 4)}
bf5 f5 0 v={v(vdda)*level(max(-v(code), 0), 5)}
bf6 f6 0 v={v(vdda)*level(max(-v(code), 0), 6)}
br0b r0b 0 v={v(vdda) - v(r0)}
br1b r1b 0 v={v(vdda) - v(r1)}
br2b r2b 0 v={v(vdda) - v(r2)}
br3b r3b 0 v={v(vdda) - v(r3)}
br4b r4b 0 v={v(vdda) - v(r4)}
br5b r5b 0 v={v(vdda) - v(r5)}
br6b r6b 0 v={v(vdda) - v(r6)}
bf0b f0b 0 v={v(vdda) - v(f0)}
bf1b f1b 0 v={v(vdda) - v(f1)}
bf2b f2b 0 v={v(vdda) - v(f2)}
bf3b f3b 0 v={v(vdda) - v(f3)}
bf4b f4b 0 v={v(vdda) - v(f4)}
bf5b f5b 0 v={v(vdda) - v(f5)}
bf6b f6b 0 v={v(vdda) - v(f6)}

.control
set num_threads=1
save code vfb vref inn_hi inp_hi inn_lo inp_lo

* THRESHOLD SWEEP
let substeps = 32
let step = 1/substeps
dc vcode -64 64 $&step

* EDGES AT THE CODES
* the edge is the R string's shift less the F string's, referred to the pins
let edge_hi_all = (v(inn_hi) - v(vref)) - (v(inp_hi) - v(vfb))
let edge_lo_all = (v(inn_lo) - v(vref)) - (v(inp_lo) - v(vfb))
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

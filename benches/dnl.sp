rovtrack window DAC DNL, DC sweep of both comparators' thresholds
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=0 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"

* DIGITAL LINES
* both comparators take the swept threshold
vthi thi 0 dc 0
xdrv dvdd 0 thi thi pd lp short dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4
+ drive vlogic={dvdd}
xloadhi qhi out_hi dvdd 0 sg13g2_buf_1
xloadlo qlo out_lo dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save vfb vref xafe.inn_hi xafe.inp_hi xafe.inn_lo xafe.inp_lo

* SOLVER AIDS
* Every code toggles a DAC switch, Newton overshoots the string node and each point falls back to gmin stepping.
* The 1 TOhm shunts (under 1 pA a node) keep those fallbacks converging, without them the sweep stops near -51.
option rshunt=1e12 klu

* THRESHOLD SWEEP
* the edge is the R string's shift less the F string's, referred to the pins
dc vthi -64 64 1
let edge_hi = (v(xafe.inn_hi) - v(vref)) - (v(xafe.inp_hi) - v(vfb))
let edge_lo = (v(xafe.inn_lo) - v(vref)) - (v(xafe.inp_lo) - v(vfb))
set wr_singlescale
wrdata dnl_edges.txt edge_hi edge_lo
.endc
.end

rovtrack trim search on a behavioural comparator pair with a known trim step
.param off_hi=-5m off_lo=3.7m step_hi=0.8m step_lo=0.8m

* SUPPLY AND PINS
* the short is closed, so e at the pins is 0
vvdvdd dvdd 0 1.2
vsref sref 0 dc 0.75
rsref sref vref 1k
rshort vref vfb 1
btemp tcorner 0 v=temper
rtemp tcorner 0 1meg

* TRIM LINES
* the sources carry the names the trim search alters, inside xdrv
.subckt trim_lines th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4
vt0h th0 0 dc 0
vt1h th1 0 dc 0
vt2h th2 0 dc 0
vt3h th3 0 dc 0
vt4h th4 0 dc 0
vt0l tl0 0 dc 0
vt1l tl1 0 dc 0
vt2l tl2 0 dc 0
vt3l tl3 0 dc 0
vt4l tl4 0 dc 0
.ends trim_lines
xdrv th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 trim_lines

* SIGN AND MAGNITUDE DECODE
bcode_hi code_hi 0 v=(1 - 2*(v(th4) > 0.6))*(v(th0) + 2*v(th1) + 4*v(th2) + 8*v(th3))/1.2
bcode_lo code_lo 0 v=(1 - 2*(v(tl4) > 0.6))*(v(tl0) + 2*v(tl1) + 4*v(tl2) + 8*v(tl3))/1.2

* COMPARATORS
* each trip moves by its step a trim code, and a comparator fires when e is above its trip
btrip_hi trip_hi 0 v={off_hi} + {step_hi}*v(code_hi)
btrip_lo trip_lo 0 v={off_lo} + {step_lo}*v(code_lo)
bcmp_hi out_hi 0 v=0.6*(1 + tanh((v(vfb) - v(vref) - v(trip_hi))/10u))
bcmp_lo out_lo 0 v=0.6*(1 + tanh((v(vfb) - v(vref) - v(trip_lo))/10u))

.control
set num_threads=1
option temp=27
set corner_dvdd = 1.2
.include "$ROOT/benches/lib/trim_search.ctl"
echo "trim_hi_code = $code_h"
echo "trim_lo_code = $code_l"

* HELD CODE
* the lines must still hold the reported codes after the search
op
let held_hi_code = code_hi
let held_lo_code = code_lo
echo "held_hi_code = $&held_hi_code"
echo "held_lo_code = $&held_lo_code"
.endc
.end

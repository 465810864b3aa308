rovtrack window DAC DNL, DC sweep of both comparators' thresholds
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=0 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/static.spice"

.control
set num_threads=1
op
let vl = v(dvdd)
set vlogic = "$&vl"
echo "# threshold, hi edge, lo edge (V), DAC shift at the comparator inputs referred to the pins" > dnl_edges.txt

* THRESHOLD SWEEP
* both comparators take the same threshold; the edge is the R shift less the F shift
* every op opens a new plot, so the loop state lives in variables
set t = -64
while $t le 64
  let vlogic = $vlogic
  let tv = $t
  let mhr = (tv + abs(tv))/2
  let mhf = (abs(tv) - tv)/2
  let mlr = mhr
  let mlf = mhf
  foreach d hr hf lr lf
    let mag = m$d
    let base = mag - (mag gt 63.5)
    foreach i 0 1 2 3 4 5
      let level = vlogic*(floor(base/2^$i) - 2*floor(base/2^($i+1)))
      alter v.xdrv.vb$i$d dc = $&level
    end
    let level = vlogic*(mag gt 63.5)
    alter v.xdrv.vb6$d dc = $&level
  end
  op
  let edge_hi = (v(xafe.inn_hi) - v(vref)) - (v(xafe.inp_hi) - v(vfb))
  let edge_lo = (v(xafe.inn_lo) - v(vref)) - (v(xafe.inp_lo) - v(vfb))
  echo "$t $&edge_hi $&edge_lo" >> dnl_edges.txt
  let next = $t + 1
  set t = "$&next"
end
.endc
.end

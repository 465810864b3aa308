rovtrack operating points of afe at codes 0, +63 and -64
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=1 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/static.spice"

* Every op below starts from zero, as ngspice starts each analysis. run.log shows each fallback as
* "Note: Starting dynamic gmin stepping" and the running Newton count as "Total iterations".
.control
set num_threads=1

.include "$ROOT/benches/lib/solver.ctl"

save vfb vref xafe.xsig.inn_hi xafe.xsig.inp_hi xafe.xsig.vbu

foreach code 0 63 -64
  let hi = $code + 1
  if $code = 63
    let hi = 64
  end
  alter vthi dc = $&hi
  alter vtlo dc = $code
  op
  rusage totiter
  let shift = 1e3*((v(xafe.xsig.inn_hi) - v(vref)) - (v(xafe.xsig.inp_hi) - v(vfb)))
  let mag = abs($code)
  set tag = "c0"
  if $code > 0
    set tag = "p$&mag"
  end
  if $code < 0
    set tag = "m$&mag"
  end
  echo "shift_hi_{$tag}_mv = $&shift"
end
.endc
.end

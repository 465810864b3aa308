rovtrack drawn comparator core: response of the extracted core from 2.5 mV short of its found edge to 3 mV past it
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/lshift.spice"

* SUPPLIES AND BIAS
* the bias block stays schematic; the core is the extracted netlist that signoff supplies
vvdda vdda 0 {vdd}
vvdvdd dvdd 0 {dvdd}
iibias vdda ibias 1u
xbias vdda 0 ibias lp_a lpb_a 0 vdda vbp vbu vbc vbt bias

* CONVERTER SOURCES, 1 KOHM EACH
* vstep rides on the vfb source, so a step keeps the DC level that the search set
vsfb sfb0 0 dc 0.75
vstep sfb sfb0 dc 0 pwl(0 0 1 0)
rsfb sfb vfb 1k
vsref sref 0 dc 0.75
rsref sref vref 1k

* STATIC LINES
* kit buffers into the level shifters, all low: pd released (its shifter's safe state is pd asserted),
* normal mode, trim code 0 with the steering on string R
vlow low 0 0
xbpd pd_d low dvdd 0 sg13g2_buf_1
xlpd vdda dvdd 0 pd_d pd_a pdb_a lshift_set
xblp lp_d low dvdd 0 sg13g2_buf_1
xllp vdda dvdd 0 lp_d lp_a lpb_a lshift
xbt0 t0_d low dvdd 0 sg13g2_buf_1
xlt0 vdda dvdd 0 t0_d t0_a t0b_a lshift
xbt1 t1_d low dvdd 0 sg13g2_buf_1
xlt1 vdda dvdd 0 t1_d t1_a t1b_a lshift
xbt2 t2_d low dvdd 0 sg13g2_buf_1
xlt2 vdda dvdd 0 t2_d t2_a t2b_a lshift
xbt3 t3_d low dvdd 0 sg13g2_buf_1
xlt3 vdda dvdd 0 t3_d t3_a t3b_a lshift
xbt4 t4_d low dvdd 0 sg13g2_buf_1
xlt4 vdda dvdd 0 t4_d sel_a selb_a lshift

* CORE AND ITS LOAD
xcore vdda dvdd 0 vfb vref inp inn out pd_a pdb_a vbp vbu vbt t0_a t1_a t2_a t3_a t0b_a t1b_a t2b_a t3b_a
+ selb_a sel_a cmp_core
xload q out dvdd 0 sg13g2_buf_1

* PROBES
bepin epin 0 v=v(vfb)-v(vref)
bhalf half 0 v=v(dvdd)/2

.control
set num_threads=1
save sfb0 epin half out

* EDGE SEARCH
* A coarse sweep of the vfb source, then a fine one each way, in the direction of its step,
* so any hysteresis counts against the overdrive.
dc vsfb 0.73 0.77 0.5e-3
meas dc sc find v(sfb0) when v(out)=v(half) cross=1
let sa = sc - 0.6e-3
let sb = sc + 0.6e-3
set sa = "$&sa"
set sb = "$&sb"
dc vsfb $sa $sb 40e-6
meas dc erise find v(epin) when v(out)=v(half) cross=1
meas dc srise find v(sfb0) when v(out)=v(half) cross=1
let edge_rise_mv = erise*1e3
echo "edge_rise_mv = $&edge_rise_mv"
set erise = "$&erise"
set srise = "$&srise"
dc vsfb $sb $sa -40e-6
meas dc efall find v(epin) when v(out)=v(half) cross=1
meas dc sfall find v(sfb0) when v(out)=v(half) cross=1
let edge_fall_mv = efall*1e3
echo "edge_fall_mv = $&edge_fall_mv"
set efall = "$&efall"
set sfall = "$&sfall"

* STEPS
* 2.5 mV short of the edge to 3 mV past it, with a 2 ns edge. The hold is twice the limit, and a bit
* already in its final state before the step, or never reaching it, reads as the whole hold.
set settle = 300e-9
set hold = 600e-9
set worst = 0
foreach sign 1 -1
  set side = rise
  set edge = $erise
  set start = $srise
  if $sign < 0
    set side = fall
    set edge = $efall
    set start = $sfall
  end
  let s0 = $start - $sign*2.5e-3
  let amp = $sign*5.5e-3
  let mid = $edge + $sign*0.25e-3
  let t1 = $settle
  let t2 = t1 + 2e-9
  let t3 = t1 + $hold
  set mid = "$&mid"
  set t1 = "$&t1"
  set t3 = "$&t3"
  alter vsfb dc = $&s0
  alter @vstep[pwl] = [ 0 0 $&t1 0 $&t2 $&amp $&t3 $&amp ]
  tran 1e-9 $t3
  meas tran hv find v(half) at=$t1
  meas tran before find v(out) at=$t1
  meas tran after find v(out) at=$t3
  meas tran tin when v(epin)=$mid $side=1 from=$t1 to=$t3
  let t_side = $hold*1e9
  if ((before - hv)*$sign lt 0) and ((after - hv)*$sign gt 0)
    meas tran tout when v(out)=v(half) $side=last from=$t1 to=$t3
    let t_side = (tout - tin)*1e9
  else
    echo "core: the bit did not move on the $side step"
  end
  echo "t_{$side}_ns = $&t_side"
  if t_side gt $worst
    set worst = "$&t_side"
  end
end
echo "t_ns = $worst"
.endc
.end

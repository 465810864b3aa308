rovtrack trim search at 3.3 V and 27 C, offset held at the corner
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=0 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/harness.spice"
.include "$ROOT/benches/lib/static.spice"

* VFB PATH ON VREF
* The harness path from vsfb is opened at the start of the run and vfb is fed from vsref plus
* vdiff instead, so a nested .dc holds e on vdiff while it steps vref.
vdiff sdiff sref dc 0
rdiff sdiff vfb 1k

.control
set num_threads=1
save vfb vref sdiff sref out_hi out_lo dvdd tcorner

* RESULTS
* const vectors outlive the plots: signed trips in mV, index mode*6 + vref*2 + side
setplot const
let held_mv = vector(12)*0
let untrimmed_trip_mv = vector(2)*0

* CORNER CONDITIONS
let corner_vdd = @vvdda[dc]
let corner_dvdd = @vvdvdd[dc]
set corner_vdd = "$&corner_vdd"
set corner_dvdd = "$&corner_dvdd"
set corner_temp = unknown
alter rsfb = 1e12

* CASES
* The untrimmed case runs first, at the corner as the deck starts, and gives the corner temperature.
foreach case untrimmed normal lp
  strcmp not_untrimmed "$case" "untrimmed"
  strcmp not_normal "$case" "normal"
  strcmp not_lp "$case" "lp"

  if $not_normal = 0

    * TRIM SEARCH
    * Sign-only as on the tester: vref alone drives both pins through the closed short and both
    * thresholds are 0. Each step is its own op, because a .dc step that flips the level
    * shifters falls back to gmin stepping or fails.
    * The vfb path is opened to 1 MOhm rather than removed, which keeps a DC path on the pin and
    * carries under 1 nA with vsref and vdiff at the same level.
    option temp=27
    alter vvdda dc = 3.3
    alter vvdvdd dc = 1.2
    alter rdiff = 1meg
    alter v.xdrv.vshort dc = $corner_dvdd

    * Bisection over -15 to +15, both comparators at once. Each side keeps a code at which it
    * fires and one at which it does not, starting from the virtual codes -16 and +16.
    set fire_h = -16
    set quiet_h = 16
    set fire_l = -16
    set quiet_l = 16
    set step = 0
    while $step lt 6
      if $step lt 5
        let code = floor(($fire_h + $quiet_h)/2)
        set code_h = "$&code"
        let code = floor(($fire_l + $quiet_l)/2)
        set code_l = "$&code"
      else

        * hi keeps the first code from below at which it stops firing, so its edge sits at or
        * above 0, and lo the first code from above at which it fires, so its edge sits at or below 0
        let code = $quiet_h - ($quiet_h gt 15)
        set code_h = "$&code"
        let code = $fire_l + ($fire_l lt -15)
        set code_l = "$&code"
      end
      foreach side h l
        strcmp not_hi "$side" "h"
        set code = $code_l
        if $not_hi = 0
          set code = $code_h
        end
        let magnitude = abs($code)
        let level = $corner_dvdd*(floor(magnitude/1) - 2*floor(magnitude/2))
        alter v.xdrv.vt0{$side} dc = $&level
        let level = $corner_dvdd*(floor(magnitude/2) - 2*floor(magnitude/4))
        alter v.xdrv.vt1{$side} dc = $&level
        let level = $corner_dvdd*(floor(magnitude/4) - 2*floor(magnitude/8))
        alter v.xdrv.vt2{$side} dc = $&level
        let level = $corner_dvdd*(floor(magnitude/8) - 2*floor(magnitude/16))
        alter v.xdrv.vt3{$side} dc = $&level
        let level = $corner_dvdd*($code lt -0.5)
        alter v.xdrv.vt4{$side} dc = $&level
      end
      if $step lt 5
        op
        let search_temp = tcorner
        if abs(search_temp - 27) gt 0.01
          echo "trim search ran at $&search_temp C, not 27 C"
          quit 1
        end
        if out_hi gt dvdd/2
          set fire_h = $code_h
        else
          set quiet_h = $code_h
        end
        if out_lo gt dvdd/2
          set fire_l = $code_l
        else
          set quiet_l = $code_l
        end
      end
      let next = $step + 1
      set step = "$&next"
    end

    * BACK TO THE CORNER
    option temp=$corner_temp
    alter vvdda dc = $corner_vdd
    alter vvdvdd dc = $corner_dvdd
    alter rdiff = 1k
    alter v.xdrv.vshort dc = 0
  end

  if $not_lp = 0
    alter v.xdrv.vlp dc = $corner_dvdd
  end

  if $not_untrimmed = 0
    set vref_from = 0.75
    set vref_to = 0.75
    set blocks = 1
    set coarse_from = -24e-3
    set coarse_to = 24e-3
  else
    set vref_from = 0.5
    set vref_to = 1.0
    set blocks = 3
    set coarse_from = -8e-3
    set coarse_to = 8e-3
  end

  * COARSE SWEEP
  * e is held on vdiff while vsref steps vref through 0.5, 0.75 and 1.0 V
  dc vdiff $coarse_from $coarse_to 1e-3 vsref $vref_from $vref_to 0.25
  if $not_untrimmed = 0
    let temp_read = tcorner[0]
    set corner_temp = "$&temp_read"
  end
  let held_temp = tcorner[0]
  if abs(held_temp - $corner_temp) gt 0.01
    echo "held offset ran at $&held_temp C, not at the corner's $corner_temp C"
    quit 1
  end
  let e = v(vfb) - v(vref)
  let swept = v(sdiff) - v(sref)
  let half = dvdd[0]/2
  let size = length(e)/$blocks
  let swept_low = 1
  let swept_high = -1
  foreach side hi lo
    let bit = out_{$side}
    let block = 0
    while block lt $blocks
      let index = block*size + 1
      let found = 0
      while index lt (block + 1)*size
        if (bit[index - 1] lt half) & (bit[index] ge half)
          let found = 1
          break
        end
        let index = index + 1
      end
      if found eq 0
        echo "no trip of $side between $coarse_from and $coarse_to V in case $case"
        quit 1
      end
      if swept[index - 1] lt swept_low
        let swept_low = swept[index - 1]
      end
      if swept[index] gt swept_high
        let swept_high = swept[index]
      end
      let block = block + 1
    end
  end

  * FINE SWEEP
  * one sweep spans every bracket the coarse sweep found, in 30 steps of at least 25 uV
  let fine_step = (swept_high - swept_low)/30
  if fine_step lt 25e-6
    let fine_step = 25e-6
  end
  let fine_from = swept_low - 2*fine_step
  let fine_to = swept_high + 2*fine_step
  dc vdiff $&fine_from $&fine_to $&fine_step vsref $vref_from $vref_to 0.25
  let e = v(vfb) - v(vref)
  let half = dvdd[0]/2
  let size = length(e)/$blocks
  let side_index = 0
  foreach side hi lo
    let bit = out_{$side}
    let block = 0
    while block lt $blocks
      let index = block*size + 1
      let found = 0
      while index lt (block + 1)*size
        if (bit[index - 1] lt half) & (bit[index] ge half)
          let found = 1
          break
        end
        let index = index + 1
      end
      if found eq 0
        echo "no trip of $side in the fine sweep of case $case"
        quit 1
      end
      let trip_mv = 1e3*(e[index - 1] + (half - bit[index - 1])*(e[index] - e[index - 1])/(bit[index] - bit[index - 1]))
      if $not_untrimmed = 0
        let untrimmed_trip_mv[side_index] = trip_mv
      else
        let mode = 0
        if $not_lp = 0
          let mode = 1
        end
        let held_mv[mode*6 + block*2 + side_index] = trip_mv
      end
      let block = block + 1
    end
    let side_index = side_index + 1
  end
end

* FIGURES
let untrimmed_mv = vecmax(abs(untrimmed_trip_mv))
let offset_normal_mv = vecmax(abs(held_mv[0,5]))
let offset_lp_mv = vecmax(abs(held_mv[6,11]))
let offset_vref050_mv = max(vecmax(abs(held_mv[0,1])), vecmax(abs(held_mv[6,7])))
let offset_vref075_mv = max(vecmax(abs(held_mv[2,3])), vecmax(abs(held_mv[8,9])))
let offset_vref100_mv = max(vecmax(abs(held_mv[4,5])), vecmax(abs(held_mv[10,11])))
let offset_mv = max(offset_normal_mv, offset_lp_mv)
let trip_hi_mv = held_mv[2]
let trip_lo_mv = held_mv[3]
echo "trim_hi_code = $code_h"
echo "trim_lo_code = $code_l"
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
echo "offset_normal_mv = $&offset_normal_mv"
echo "offset_lp_mv = $&offset_lp_mv"
echo "offset_vref050_mv = $&offset_vref050_mv"
echo "offset_vref075_mv = $&offset_vref075_mv"
echo "offset_vref100_mv = $&offset_vref100_mv"
echo "offset_mv = $&offset_mv"
echo "untrimmed_mv = $&untrimmed_mv"
.endc
.end

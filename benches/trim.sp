rovtrack trim search at 3.3 V and 27 C, offset held at the corner
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/gates.spice"
.param vref0=0.75 vfb0=0.75 thr_hi=0 thr_lo=0 trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0
.include "$ROOT/benches/lib/pins.spice"

* SIGNAL PATH WITHOUT THE LEVEL SHIFTERS
* Every line is static here, and a shifter holds its output at a rail at DC, so the lines are
* driven at vdda levels; the 41 shifters and their buffers were two thirds of the deck's devices.
.include "$ROOT/benches/lib/signal.spice"

* VFB PATH ON VREF
* The harness path from vsfb is opened at the start of the run and vfb is fed from vsref plus
* vdiff instead, so the held search sets e on vdiff while it moves vref.
vdiff sdiff sref dc 0
rdiff sdiff vfb 1k

* POINT COUNTER
* the searches step a dc of vpoint, which drives nothing
vpoint point 0 dc 0

.control
set num_threads=1

* KLU for the held offsets at the cold corner only; the search at 27 C takes Sparse below
.include "$ROOT/benches/lib/solver.ctl"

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
    * Sparse at 27 C: with KLU through the whole run, 2 of 30 ss_cold samples ended on wrong
    * codes; with Sparse here and KLU for the held offsets, all 30 gave Sparse's codes and figures
    option sparse
    alter vvdda dc = 3.3
    alter vvdvdd dc = 1.2
    alter rdiff = 1meg
    alter v.xdrv.vshort dc = $corner_dvdd

    .include "$ROOT/benches/lib/trim_search.ctl"

    * the search's ops end the untrimmed case's dc, so the normal case starts a fresh one
    unset held_running

    * BACK TO THE CORNER
    option temp=$corner_temp
    .include "$ROOT/benches/lib/solver.ctl"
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

  .include "$ROOT/benches/lib/held_trip.ctl"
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

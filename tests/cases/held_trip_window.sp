rovtrack held trip search on a behavioural comparator pair with known trips
.param trip_hi=0.35m trip_lo=-0.18m gain_hi=1.2m gain_lo=-0.9m lp_hi=0.1m lp_lo=0.27m

* SOURCES
* vfb is fed from vsref plus vdiff, as in the trim bench
vvdvdd dvdd 0 1.2
vsref sref 0 dc 0.75
rsref sref vref 1k
vdiff sdiff sref dc 0
rdiff sdiff vfb 1k
vlp lp 0 dc 0
btemp tcorner 0 v=temper
rtemp tcorner 0 1meg

* POINT COUNTER
* the search steps a dc of vpoint, which drives nothing
vpoint point 0 dc 0

* COMPARATORS
* Each trip moves by its gain a volt of vref and by its lp shift in low-power mode. The bits
* rise linearly over 1 mV, so the fine sweep brackets each trip with points on the line.
bedge_hi edge_hi 0 v={trip_hi} + {gain_hi}*(v(vref) - 0.75) + {lp_hi}*(v(lp) > 0.6)
bedge_lo edge_lo 0 v={trip_lo} + {gain_lo}*(v(vref) - 0.75) + {lp_lo}*(v(lp) > 0.6)
bcmp_hi out_hi 0 v=1.2*min(max(0.5 + (v(vfb) - v(vref) - v(edge_hi))/1m, 0), 1)
bcmp_lo out_lo 0 v=1.2*min(max(0.5 + (v(vfb) - v(vref) - v(edge_lo))/1m, 0), 1)

.control
set num_threads=1
save vfb vref sdiff sref out_hi out_lo dvdd tcorner

* RESULTS
setplot const
let held_mv = vector(12)*0
let untrimmed_trip_mv = vector(2)*0

* CASES
* the same case settings as the trim bench
set corner_temp = unknown
foreach case untrimmed normal lp
  strcmp not_untrimmed "$case" "untrimmed"
  strcmp not_normal "$case" "normal"
  strcmp not_lp "$case" "lp"
  if $not_lp = 0
    alter vlp dc = 1.2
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

* TRIPS
let untrimmed_hi_mv = untrimmed_trip_mv[0]
let untrimmed_lo_mv = untrimmed_trip_mv[1]
echo "untrimmed_hi_mv = $&untrimmed_hi_mv"
echo "untrimmed_lo_mv = $&untrimmed_lo_mv"
let index = 0
foreach mode normal lp
  foreach vtag 050 075 100
    foreach side hi lo
      let trip = held_mv[index]
      echo "held_{$mode}_vref{$vtag}_{$side}_mv = $&trip"
      let index = index + 1
    end
  end
end
.endc
.end

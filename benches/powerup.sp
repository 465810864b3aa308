rovtrack power-up in both supply orders, shifter states and supply currents at the end of each ramp
.include "$ROOT/spice/afe.spice"
.include "$ROOT/benches/lib/drive.spice"
.param vref0=0.75 vfb0=0.7525 thr_hi=1 thr_lo=0
.param dvdd_first=0
.param ta0={1u + 15u*dvdd_first} td0={16u - 15u*dvdd_first}

* KLU solves the unpowered afe at -40 C about 16 times faster than the default solver, which took
* over 30 minutes for the ss_cold run.
.option klu

* SUPPLIES AND BENCH CURRENT
* Each supply ramps over 10 us, the second one 5 us after the first has settled. The bench current
* comes from a generator on vdda, so it ramps with vdda.
vvdda vdda 0 pwl(0 0 {ta0} 0 {ta0 + 10u} {vdd})
vvdvdd dvdd 0 pwl(0 0 {td0} 0 {td0 + 10u} {dvdd})
iibias vdda ibias pwl(0 0 {ta0} 0 {ta0 + 10u} 1u)

* CONVERTER SOURCES, 1 KOHM EACH
* They stay at their levels from the start, so the pins are driven while the IP has no supply.
vsfb sfb 0 dc {vfb0}
rsfb sfb vfb 1k
vsref sref 0 dc {vref0}
rsref sref vref 1k

* ANALOG TOP
xafe vdda dvdd 0 vfb vref ibias pd lp short idle dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1
+ dhf2 dhf3 dhf4 dhf5 dhf6 dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0
+ th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 out_hi out_lo afe

* DIGITAL LINES
* Code 0, trim 0 and idle low, as the control leaves them after reset. pd is asserted through both
* ramps at the level of dvdd as it rises, and released at 100 us, after the unit line has settled
* (see below).
vthi thi 0 dc {thr_hi}
vtlo tlo 0 dc {thr_lo}
xdrv dvdd 0 thi tlo pd_drive lp short dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4
+ drive trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0 vlogic={dvdd}
vmpd mpd 0 pwl(0 1 100u 1 100.002u 0)
bpd a_pd 0 v=v(dvdd)*v(mpd)
xbpd pd a_pd dvdd 0 sg13g2_buf_1
xbidle idle 0 dvdd 0 sg13g2_buf_1

* OUTPUT LOADS
xloadhi qhi out_hi dvdd 0 sg13g2_buf_1
xloadlo qlo out_lo dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save vdda dvdd out_hi out_lo xafe.xsig.vbu i(vvdda) i(vvdvdd) i(vsfb) i(vsref)
set lines = ( pd lp sh idle hr0 hr1 hr2 hr3 hr4 hr5 hr6 hf0 hf1 hf2 hf3 hf4 hf5 hf6 lr0 lr1 lr2 lr3 lr4 lr5 lr6 lf0 lf1 lf2 lf3 lf4 lf5 lf6 th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 )
foreach line $lines
  save xafe.{$line}_a xafe.{$line}b_a
end

foreach order vdda_first dvdd_first
  strcmp vdda_order "$order" "vdda_first"
  if $vdda_order ne 0
    alterparam dvdd_first=1
    reset
  end
  tran 20n 110u

  * PINS WITHOUT SUPPLIES
  * current that the converter sources push into the unpowered pins
  meas tran i_fb_off avg i(vsfb) from=0.5u to=0.9u
  meas tran i_ref_off avg i(vsref) from=0.5u to=0.9u
  let i_pins_off_ua = -(i_fb_off + i_ref_off)*1e6
  echo "{$order}_pins_off_ua = $&i_pins_off_ua"

  * AFTER THE FIRST RAMP, AND AFTER BOTH
  * A shifter is wrong when out or outb is more than 5% of vdda from its level: with vdda alone the
  * safe state (pd_a and idle_a high, every other out low), with both supplies its input (pd and hr0 high).
  * With dvdd first, vdda is still 0 after the first ramp and only the currents are read.
  foreach phase alone both
    strcmp alone "$phase" "alone"
    set at = 15u
    set from = 13u
    if $alone ne 0
      set at = 30u
      set from = 28u
    end
    meas tran va find v(vdda) at=$at
    meas tran i_a avg i(vvdda) from=$from to=$at
    meas tran i_d avg i(vvdvdd) from=$from to=$at
    let i_vdda_ua = -i_a*1e6
    let i_dvdd_ua = -i_d*1e6
    echo "{$order}_{$phase}_i_vdda_ua = $&i_vdda_ua"
    echo "{$order}_{$phase}_i_dvdd_ua = $&i_dvdd_ua"
    if va gt 1
      let wrong = 0
      foreach line $lines
        strcmp not_pd "$line" "pd"
        strcmp not_hr0 "$line" "hr0"
        strcmp not_idle "$line" "idle"
        let level = 0
        if ($not_pd eq 0) or (($not_hr0 eq 0) and ($alone ne 0)) or (($not_idle eq 0) and ($alone eq 0))
          let level = 1
        end
        meas tran vo find v(xafe.{$line}_a) at=$at
        meas tran vob find v(xafe.{$line}b_a) at=$at
        if (abs(vo - level*va) gt 0.05*va) or (abs(vob - (1 - level)*va) gt 0.05*va)
          let wrong = wrong + 1
          echo "powerup: $line wrong after the $phase ramp ($order), out $&vo V, outb $&vob V"
        end
      end
      meas tran pd_a find v(xafe.pd_a) at=$at
      meas tran sh_a find v(xafe.sh_a) at=$at
      echo "{$order}_{$phase}_pd_a_v = $&pd_a"
      echo "{$order}_{$phase}_sh_a_v = $&sh_a"
      echo "{$order}_{$phase}_wrong = $&wrong"
    end
  end

  * PEAK CURRENT DURING THE RAMPS
  meas tran i_a_min min i(vvdda) from=1u to=30u
  meas tran i_d_min min i(vvdvdd) from=1u to=30u
  let i_vdda_peak_ua = -i_a_min*1e6
  let i_dvdd_peak_ua = -i_d_min*1e6
  echo "{$order}_i_vdda_peak_ua = $&i_vdda_peak_ua"
  echo "{$order}_i_dvdd_peak_ua = $&i_dvdd_peak_ua"

  * UNIT LINE START-UP
  * The MIM plates between the unit line and vdda lift the line with vdda, and the 1 uA diode then
  * pulls it down to its level. Settled is the last time the line is more than 1 mV from its end value,
  * counted from the end of the vdda ramp.
  meas tran vbu_end avg v(xafe.xsig.vbu) from=95u to=100u
  let vdda_up = 11u + 15u*($vdda_order ne 0)
  let away = (abs(v(xafe.xsig.vbu) - vbu_end) gt 1m)*(time lt 100u)
  let t_vbu_us = (vecmax(time*away) - vdda_up)*1e6
  echo "{$order}_t_vbu_us = $&t_vbu_us"

  * BITS AFTER PD RELEASE
  * e at the window centre of code 0, so hi reads 0 and lo reads 1
  meas tran dv find v(dvdd) at=108u
  meas tran hi find v(out_hi) at=108u
  meas tran lo find v(out_lo) at=108u
  let bit_hi = hi gt dv/2
  let bit_lo = lo gt dv/2
  echo "{$order}_bit_hi = $&bit_hi"
  echo "{$order}_bit_lo = $&bit_lo"
end
.endc
.end

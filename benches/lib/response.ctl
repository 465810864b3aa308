set overdrive = 3e-3
* The outer vrefs take code 0 alone, because all nine codes cost about 2.5 times the run's CPU budget.
set codes_mid = ( 0 40 -40 )
set codes_edge = ( 0 )
set worst = 0

foreach vtag 075 050 100
  let vr = $vtag/100
  alter vsref dc = $&vr
  set vr = "$&vr"
  set sfx = "_vref{$vtag}"
  set codes = ( $codes_edge )
  if $vtag = 75
    set sfx = ""
    set codes = ( $codes_mid )
  end
  set vworst = 0

  foreach code $codes
    let mag = abs($code)
    set tag = "m$&mag"
    if $code > 0
      set tag = "p$&mag"
    end
    if $code = 0
      set tag = c0
    end
    let thr = $code + 1
    alter vthi dc = $&thr
    alter vtlo dc = $code

    * COARSE EDGE SEARCH
    * The range allows the LSB from 4.4 to 5.6 mV, untrimmed offsets and the source shift.
    let sa = $vr + $code*5e-3 - abs($code)*0.6e-3 - 12e-3
    let sb = $vr + ($code + 1)*5e-3 + abs($code + 1)*0.6e-3 + 12e-3
    dc vsfb $&sa $&sb 1e-3
    meas dc shc find v(sfb0) when v(out_hi)=v(half) cross=1
    meas dc slc find v(sfb0) when v(out_lo)=v(half) cross=1
    set shc = "$&shc"
    set slc = "$&slc"

    * FINE EDGE SEARCH
    * Each edge is swept in the direction of its step, so any hysteresis counts against the overdrive.
    let sa = $shc - 0.6e-3
    let sb = $shc + 0.6e-3
    dc vsfb $&sa $&sb 40e-6
    meas dc ehi find v(epin) when v(out_hi)=v(half) cross=1
    meas dc shi find v(sfb0) when v(out_hi)=v(half) cross=1
    set ehi = "$&ehi"
    set shi = "$&shi"
    let sa = $slc + 0.6e-3
    let sb = $slc - 0.6e-3
    dc vsfb $&sa $&sb -40e-6
    meas dc elo find v(epin) when v(out_lo)=v(half) cross=1
    meas dc slo find v(sfb0) when v(out_lo)=v(half) cross=1
    set elo = "$&elo"
    set slo = "$&slo"
    let edge_hi_mv = $ehi*1e3
    let edge_lo_mv = $elo*1e3
    echo "edge_hi_{$tag}{$sfx}_mv = $&edge_hi_mv"
    echo "edge_lo_{$tag}{$sfx}_mv = $&edge_lo_mv"

    * STEPS FROM THE CENTRE
    let sc = ($shi + $slo)/2
    let ec = ($ehi + $elo)/2
    set ec = "$&ec"
    alter vsfb dc = $&sc
    foreach sign 1 -1
      set side = hi
      set dir = rise
      let amp = $ehi + $overdrive - $ec
      if $sign < 0
        set side = lo
        set dir = fall
        let amp = $elo - $overdrive - $ec
      end
      set out = out_{$side}
      let mid = $ec + amp/2
      let t1 = $settle
      let t2 = t1 + 2e-9
      let t3 = t1 + $hold
      set mid = "$&mid"
      set t1 = "$&t1"
      set t3 = "$&t3"
      alter @vstep[pwl] = [ 0 0 $&t1 0 $&t2 $&amp $&t3 $&amp ]
      tran $tstep $t3

      * BIT CHECK
      * A bit already in its final state before the step, or never reaching it, reads as the whole hold.
      meas tran hv find v(half) at=$t1
      meas tran before find v($out) at=$t1
      meas tran after find v($out) at=$t3
      meas tran tin when v(epin)=$mid $dir=1 from=$t1 to=$t3
      let t_side = $hold*1e9
      if ((before - hv)*$sign lt 0) and ((after - hv)*$sign gt 0)
        meas tran tout when v($out)=v(half) $dir=last from=$t1 to=$t3
        let t_side = (tout - tin)*1e9
      else
        echo "response: $out did not move at code $code, vref $vr"
      end
      echo "t_{$side}_{$tag}{$sfx}_ns = $&t_side"
      if t_side gt $vworst
        set vworst = "$&t_side"
      end
    end
  end

  echo "t_vref{$vtag}_ns = $vworst"
  if $vworst gt $worst
    set worst = "$vworst"
  end
end

echo "t_ns = $worst"

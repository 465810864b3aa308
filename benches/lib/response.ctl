set overdrive = 3e-3
if $?fine_step
else
  echo "the deck sets no fine_step for the fine edge search"
  quit 1
end
* The outer vrefs take code 0 alone, because all nine codes cost about 2.5 times the run's CPU budget.
set codes_mid = ( 0 40 -40 )
set codes_edge = ( 0 )
set worst = 0
set c0_found = 0
set mirror_code = 0
let hold_ns = $hold*1e9
set hold_ns = "$&hold_ns"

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
    set edge_hi = ""
    set edge_lo = ""
    set t_hi = $hold_ns
    set t_lo = $hold_ns
    set found = 0

    * WINDOW GUESS
    * Code -40 mirrors code +40 about code 0, and the outer vrefs move code 0 by their own step, so
    * those cases take a fine search around the guess first. A guess that misses an edge falls back
    * to the coarse search.
    set guess = 0
    if $vtag = 75
      if $code < 0
        if $mirror_code = $&mag
          let ghi = 2*$c0_shi - $mirror_shi
          let glo = 2*$c0_slo - $mirror_slo
          set guess = 1
        end
      end
    else
      if $c0_found = 1
        let ghi = $c0_shi + $vr - 0.75
        let glo = $c0_slo + $vr - 0.75
        set guess = 1
      end
    end
    if $guess = 1
      set ghi = "$&ghi"
      set glo = "$&glo"
    end

    foreach pass 1 2
      if $found = 0
        set bounds = 0
        if $pass = 1
          if $guess = 1
            set bounds = 1
            let sa = $glo - 1.5e-3
            let sb = $ghi + 1.5e-3
            if $ghi lt $glo
              let sa = $ghi - 1.5e-3
              let sb = $glo + 1.5e-3
            end
          end
        else

          * COARSE EDGE SEARCH
          * The range allows the LSB from 4.4 to 5.6 mV, untrimmed offsets and the source shift.
          * A failed meas leaves the -1 in place, which no source level can reach.
          let sa = $vr + $code*5e-3 - abs($code)*0.6e-3 - 12e-3
          let sb = $vr + ($code + 1)*5e-3 + abs($code + 1)*0.6e-3 + 12e-3
          dc vsfb $&sa $&sb 1e-3
          let shc = -1
          let slc = -1
          meas dc shc find v(sfb0) when v(out_hi)=v(half) cross=1
          meas dc slc find v(sfb0) when v(out_lo)=v(half) cross=1
          if (shc gt 0) and (slc gt 0)
            set bounds = 1
            let sa = slc - 0.6e-3
            let sb = shc + 0.6e-3
            if shc lt slc
              let sa = shc - 0.6e-3
              let sb = slc + 0.6e-3
            end
          end
        end

        * FINE EDGE SEARCH
        * In steps of fine_step, set by the deck: the bit crosses half of dvdd within one step, so
        * an edge is found to within about half a step. One rising sweep takes both edges. A lo
        * edge found rising sits above the falling one by any hysteresis, so the lo step loses that
        * much of its overdrive and the error counts against it.
        if $bounds = 1
          dc vsfb $&sa $&sb $fine_step
          let ehi = -1
          let elo = -1
          let shi = -1
          let slo = -1
          meas dc ehi find v(epin) when v(out_hi)=v(half) cross=1
          meas dc shi find v(sfb0) when v(out_hi)=v(half) cross=1
          meas dc elo find v(epin) when v(out_lo)=v(half) cross=1
          meas dc slo find v(sfb0) when v(out_lo)=v(half) cross=1
          if (shi gt 0) and (slo gt 0)
            set found = 1
          end
        end
      end
    end

    if $found = 1
      let edge_hi_mv = ehi*1e3
      let edge_lo_mv = elo*1e3
      set edge_hi = "$&edge_hi_mv"
      set edge_lo = "$&edge_lo_mv"
      set ehi = "$&ehi"
      set elo = "$&elo"
      set shi = "$&shi"
      set slo = "$&slo"
      let sc = ($shi + $slo)/2
      set sc = "$&sc"
      if $vtag = 75
        if $code = 0
          set c0_found = 1
          set c0_shi = $shi
          set c0_slo = $slo
        end
        if $code > 0
          set mirror_code = $code
          set mirror_shi = $shi
          set mirror_slo = $slo
        end
      end
    end
    echo "edge_hi_{$tag}{$sfx}_mv = $edge_hi"
    echo "edge_lo_{$tag}{$sfx}_mv = $edge_lo"

    * STEPS FROM THE CENTRE
    * One transient takes the hi step, a hold back at the centre, then the lo step, so a case needs
    * one operating point. The lo comparator sees the hi step only as more of its own drive.
    if $found = 1
      let ec = ($ehi + $elo)/2
      let amp_hi = $ehi + $overdrive - ec
      let amp_lo = $elo - $overdrive - ec
      let t1 = $settle
      let t2 = t1 + 2e-9
      let t3 = t1 + $hold
      let t4 = t3 + 2e-9
      let t5 = t3 + $hold
      let t6 = t5 + 2e-9
      let t7 = t5 + $hold
      let t8 = t7 + $tstep
      let mid_hi = ec + amp_hi/2
      let mid_lo = ec + amp_lo/2
      alter vsfb dc = $sc
      alter @vstep[pwl] = [ 0 0 $&t1 0 $&t2 $&amp_hi $&t3 $&amp_hi $&t4 0 $&t5 0 $&t6 $&amp_lo $&t7 $&amp_lo ]
      set t1 = "$&t1"
      set t3 = "$&t3"
      set t5 = "$&t5"
      set t7 = "$&t7"
      set t8 = "$&t8"
      set mid_hi = "$&mid_hi"
      set mid_lo = "$&mid_lo"
      tran $tstep $t8 0 $tstep

      * BIT CHECK
      * A bit already in its final state before the step, or never reaching it, reads as the whole hold.
      foreach sign 1 -1
        set side = hi
        set dir = rise
        set mid = $mid_hi
        set ta = $t1
        set tb = $t3
        if $sign < 0
          set side = lo
          set dir = fall
          set mid = $mid_lo
          set ta = $t5
          set tb = $t7
        end
        set out = out_{$side}
        meas tran hv find v(half) at=$ta
        meas tran before find v($out) at=$ta
        meas tran after find v($out) at=$tb
        meas tran tin when v(epin)=$mid $dir=1 from=$ta to=$tb
        let t_side = $hold_ns
        if ((before - hv)*$sign lt 0) and ((after - hv)*$sign gt 0)
          meas tran tout when v($out)=v(half) $dir=last from=$ta to=$tb
          let t_side = (tout - tin)*1e9
        else
          echo "response: $out did not move at code $code, vref $vr"
        end
        set t_{$side} = "$&t_side"
      end
    else
      echo "response: no window edges at code $code, vref $vr"
    end
    echo "t_hi_{$tag}{$sfx}_ns = $t_hi"
    echo "t_lo_{$tag}{$sfx}_ns = $t_lo"
    if $t_hi gt $vworst
      set vworst = "$t_hi"
    end
    if $t_lo gt $vworst
      set vworst = "$t_lo"
    end
  end

  echo "t_vref{$vtag}_ns = $vworst"
  if $vworst gt $worst
    set worst = "$vworst"
  end
end

echo "t_ns = $worst"

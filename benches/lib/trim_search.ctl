* CODE SEARCH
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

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

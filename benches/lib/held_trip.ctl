* POINT SEARCH
* The trips are found on one dc of vpoint, which only counts the points: vsref and vdiff are
* altered between them, so every point starts from the last solution. The path crosses a trip
* only in fine steps and moves vref with e held clear of both trips, because a larger step
* falls back to gmin stepping. A case continues the running search when there is one, so only
* its mode or code change falls back. The first point is repeated, because ngspice cannot
* index a vector of one point.
set coarse_step = 1e-3
set clear_margin = 1e-3
set ramp_points = 5
set vref_set = $vref_from
set e_set = $coarse_from
set coarse = 1
if $?held_running
  let guess = $held_guess - $clear_margin
  set e_set = "$&guess"
  set coarse = 0
end
alter vsref dc = $vref_set
alter vdiff dc = $e_set
if $?held_running
  step
else
  delete all
  stop after 2
  dc vpoint 0 100000 1
  delete all
  set held_running
end
let last = length(out_hi) - 1
if $not_untrimmed = 0
  let temp_read = tcorner[last]
  set corner_temp = "$&temp_read"
end
let held_temp = tcorner[last]
if abs(held_temp - $corner_temp) gt 0.01
  echo "held offset ran at $&held_temp C, not at the corner's $corner_temp C"
  quit 1
end
let half = dvdd[last]/2
let vref_step = 0
if $blocks gt 1
  let vref_step = ($vref_to - $vref_from)/($blocks - 1)
end
let e_set = $e_set
let vref_set = $vref_set
let hi_now = out_hi[last]
let lo_now = out_lo[last]
let e_now = vfb[last] - vref[last]
let fine_step = 25e-6
if $coarse = 0
  let fine_step = $held_fine_step
end
let direction = 1
let trip_low = 0
let trip_high = 0
let mode = 0
if $not_lp = 0
  let mode = 1
end

let block = 0
while block lt $blocks

  * CLEAR OF THE TRIPS
  * e moves away from the last trips by the margin in steps that double from the fine step,
  * then vref ramps to the block's value. Next to a trip a single move of 1 mV away fell back
  * at ss_cold, as did 0.17 mV together with a vref step.
  if block gt 0
    let e_to = trip_high + $clear_margin
    if direction gt 0
      let e_to = trip_low - $clear_margin
    end
    let move = fine_step
    while direction*(e_set - e_to) gt 0
      let e_set = e_set - direction*move
      if direction*(e_set - e_to) lt 0
        let e_set = e_to
      end
      alter vdiff dc = $&e_set
      step
      let move = 2*move
    end
    let ramp = 1
    while ramp le $ramp_points
      let vref_set = $vref_from + vref_step*(block - 1 + ramp/$ramp_points)
      alter vsref dc = $&vref_set
      step
      let ramp = ramp + 1
    end
  end
  let last = length(out_hi) - 1
  let hi_now = out_hi[last]
  let lo_now = out_lo[last]
  let e_now = vfb[last] - vref[last]

  * COARSE RISE
  * only for the first block of a fresh search: e rises from the range's start until both bits
  * have risen, and the brackets set the fine step
  if $coarse = 1
    let rose_hi = 0
    let rose_lo = 0
    let bracket_low = 1
    let bracket_high = -1
    while (rose_hi eq 0) | (rose_lo eq 0)
      let e_set = e_set + $coarse_step
      if e_set gt $coarse_to + $coarse_step/2
        echo "no trip between $coarse_from and $coarse_to V in case $case"
        quit 1
      end
      let hi_was = hi_now
      let lo_was = lo_now
      alter vdiff dc = $&e_set
      step
      let last = length(out_hi) - 1
      let hi_now = out_hi[last]
      let lo_now = out_lo[last]
      if (rose_hi eq 0) & (hi_was lt half) & (hi_now ge half)
        let rose_hi = 1
        let bracket_low = min(bracket_low, e_set - $coarse_step)
        let bracket_high = max(bracket_high, e_set)
      end
      if (rose_lo eq 0) & (lo_was lt half) & (lo_now ge half)
        let rose_lo = 1
        let bracket_low = min(bracket_low, e_set - $coarse_step)
        let bracket_high = max(bracket_high, e_set)
      end
    end
    let fine_step = max((bracket_high - bracket_low)/30, 25e-6)
    let e_set = bracket_high + 2*fine_step
    alter vdiff dc = $&e_set
    step
    let last = length(out_hi) - 1
    let hi_now = out_hi[last]
    let lo_now = out_lo[last]
    let e_now = vfb[last] - vref[last]
    let direction = -1
    set coarse = 0
  end

  * START SIDE
  * Both bits must start on the side the pass leaves: low for a rising pass, high for a falling
  * one. If a trip has moved past e, e steps further away within the range.
  let wrong = 1
  while wrong gt 0
    let wrong = 0
    if direction gt 0
      let wrong = (hi_now ge half) | (lo_now ge half)
    else
      let wrong = (hi_now lt half) | (lo_now lt half)
    end
    if wrong gt 0
      let e_set = e_set - direction*$clear_margin
      if (e_set lt $coarse_from - $coarse_step/2) | (e_set gt $coarse_to + $coarse_step/2)
        echo "no trip between $coarse_from and $coarse_to V in case $case"
        quit 1
      end
      alter vdiff dc = $&e_set
      step
      let last = length(out_hi) - 1
      let hi_now = out_hi[last]
      let lo_now = out_lo[last]
      let e_now = vfb[last] - vref[last]
    end
  end

  * FINE PASS
  * e moves in fine steps until both trips are crossed, each found as a rise of its bit with e
  let crossed_hi = 0
  let crossed_lo = 0
  while (crossed_hi eq 0) | (crossed_lo eq 0)
    let e_set = e_set + direction*fine_step
    if (e_set lt $coarse_from - fine_step/2) | (e_set gt $coarse_to + fine_step/2)
      echo "no trip in the fine pass of case $case"
      quit 1
    end
    let hi_was = hi_now
    let lo_was = lo_now
    let e_was = e_now
    alter vdiff dc = $&e_set
    step
    let last = length(out_hi) - 1
    let hi_now = out_hi[last]
    let lo_now = out_lo[last]
    let e_now = vfb[last] - vref[last]
    if direction gt 0
      let e_below = e_was
      let e_above = e_now
      let hi_below = hi_was
      let hi_above = hi_now
      let lo_below = lo_was
      let lo_above = lo_now
    else
      let e_below = e_now
      let e_above = e_was
      let hi_below = hi_now
      let hi_above = hi_was
      let lo_below = lo_now
      let lo_above = lo_was
    end
    if (crossed_hi eq 0) & (hi_below lt half) & (hi_above ge half)
      let crossed_hi = 1
      let trip_hi_mv = 1e3*(e_below + (half - hi_below)*(e_above - e_below)/(hi_above - hi_below))
    end
    if (crossed_lo eq 0) & (lo_below lt half) & (lo_above ge half)
      let crossed_lo = 1
      let trip_lo_mv = 1e3*(e_below + (half - lo_below)*(e_above - e_below)/(lo_above - lo_below))
    end
  end
  let trip_low = 1e-3*min(trip_hi_mv, trip_lo_mv)
  let trip_high = 1e-3*max(trip_hi_mv, trip_lo_mv)
  if block eq 0
    let guess = trip_low
    set held_guess = "$&guess"
    set held_fine_step = "$&fine_step"
  end

  * RESULTS
  if $not_untrimmed = 0
    let untrimmed_trip_mv[0] = trip_hi_mv
    let untrimmed_trip_mv[1] = trip_lo_mv
  else
    let held_mv[mode*6 + block*2] = trip_hi_mv
    let held_mv[mode*6 + block*2 + 1] = trip_lo_mv
  end
  let direction = -direction
  let block = block + 1
end

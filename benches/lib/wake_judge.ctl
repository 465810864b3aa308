* WAKE CASE
* Judges the case $case, whose pd release slot is $t_rel, with the wanted bits $want_hi and
* $want_lo at code 0, and takes its time into the worst of its mode ($lp_case 1 for lp) and of all.
* $hi_node is the hi comparator's output ahead of its pd hold. A case that has no valid with the
* right bits at code 0 within $window of its pd edge reads as the window, which is over the limit,
* and so does a case whose pd edge, valid, bits, code or supply cannot be read.

* PIN EDGE AND VALID
* valid must be low when pd is released, and every value starts where it fails
let t0 = -1
let tv = -1
let v_at_release = 1e3
let e_case = 1
let t_from = $t_rel - 0.1e-6
let t_to = $t_rel + 0.1e-6
meas tran t0 when v(mpd)=v(half) fall=1 from=$&t_from to=$&t_to
let t_read = t0
if t0 lt 0
  let t_read = t_from
end
meas tran v_at_release find v(valid) at=$&t_read
meas tran e_case find v(epin) at=$&t_read
meas tran tv when v(valid)=v(half) rise=1 from=$&t_read
let e_case_mv = e_case*1e3
echo "e_{$case}_mv = $&e_case_mv"
if $want_hi = 1
  let overdrive_mv = (e_case - edge_case)*1e3
  echo "overdrive_{$case}_mv = $&overdrive_mv"
end

* BITS AND CODE WHEN VALID RISES
* code is read just before the rising edge that raises valid, which also moves it in the above cases
let t_bits = tv + 2e-9
let t_code = tv - 20e-9
if tv lt 0
  let t_bits = t_read
  let t_code = t_read
end
let b_hi = -1
let b_lo = -1
let dvv = -1
meas tran b_hi find v(bit_hi) at=$&t_bits
meas tran b_lo find v(bit_lo) at=$&t_bits
meas tran dvv find v(dvdd) at=$&t_code
let code = 0
foreach bit 0 1 2 3 4 5 6
  let cb = 1e3
  meas tran cb find v(code$bit) at=$&t_code
  let code = code + (cb gt 0.5*dvv)
end
let t_limit = t0 + $window
let ok = (t0 gt 0) and (tv gt t0) and (tv lt t_limit) and (dvv gt 0) and (v_at_release lt 0.5*dvv)
let ok = ok and (code eq 0) and (b_hi ge 0) and (b_lo ge 0)
let ok = ok and ((b_hi gt 0.5*dvv) eq $want_hi) and ((b_lo gt 0.5*dvv) eq $want_lo)

* SETTLING OF THE BITS
* the last sample between the pd edge and valid where a bit differs from its final value
let in_window = (time ge t0) and (time le tv)
let wrong_hi = in_window and ((v(bit_hi) gt v(half)) ne $want_hi)
let wrong_lo = in_window and ((v(bit_lo) gt v(half)) ne $want_lo)
let t_last = vecmax(wrong_hi*time)
let t_last_lo = vecmax(wrong_lo*time)
if t_last_lo gt t_last
  let t_last = t_last_lo
end
if t_last lt tv
  let t_last = tv
end

* ANALOG WAKE
* the comparator outputs at the last sample where they differ from their final values
let wrong_chi = in_window and ((v($hi_node) gt v(half)) ne $want_hi)
let wrong_out_lo = in_window and ((v(out_lo) gt v(half)) ne $want_lo)
let t_analog = vecmax(wrong_chi*time)
let t_analog_lo = vecmax(wrong_out_lo*time)
if t_analog_lo gt t_analog
  let t_analog = t_analog_lo
end
let analog_ns = (t_analog - t0)*1e9
if t_analog lt t0
  let analog_ns = 0
end
if ok
  echo "t_analog_{$case}_ns = $&analog_ns"
end

* CASE TIME AND WORST
let t_case = $window*1e9
if ok
  let t_case = (t_last - t0)*1e9
else
  echo "wake: $case case has no valid with the right bits at code 0 within the window"
end
echo "t_{$case}_ns = $&t_case"
if t_case gt $worst
  set worst = "$&t_case"
end
if $lp_case = 1
  if t_case gt $worst_lp
    set worst_lp = "$&t_case"
  end
else
  if t_case gt $worst_normal
    set worst_normal = "$&t_case"
  end
end

lshift and inshort bench

* SUPPLIES
* The shifters have their own sources, so their static current is read alone.
vvdda vdda 0 {vdd}
vvls vls 0 {vdd}
vdls dls 0 {dvdd}
vdbuf dbuf 0 {dvdd}

* STIMULUS
vin vin 0 pulse(0 {dvdd} 50n 1n 1n 249n 500n)
xbuf din vin dbuf 0 sg13g2_buf_1

* LEVEL SHIFTERS
xdut vls dls 0 din out outb lshift
xset vls dls 0 din outs outbs lshift_set
cout out 0 20f
coutb outb 0 20f
couts outs 0 20f
coutbs outbs 0 20f

* INPUT SHORT
vsa sa 0 0.5
vsb sb 0 0.499
xsw sa sb vdda 0 vdda 0 inshort

.control
set num_threads=1
save din out outb outs outbs i(vvls) i(vdls) i(vsa) vdda dls

* EDGES
* The second rise and fall are measured, away from the start-up of the latches.
tran 0.1n 1.1u
let vin_half = dls[0] / 2
let vout_half = vdda[0] / 2
meas tran rise_lshift trig v(din) val=$&vin_half rise=2 targ v(out) val=$&vout_half rise=2
meas tran rise_set trig v(din) val=$&vin_half rise=2 targ v(outs) val=$&vout_half rise=2
meas tran fall_lshift trig v(din) val=$&vin_half fall=2 targ v(out) val=$&vout_half fall=2
meas tran fall_set trig v(din) val=$&vin_half fall=2 targ v(outs) val=$&vout_half fall=2
let t_rise_ns = 1e9 * max(vecmax(rise_lshift), vecmax(rise_set))
let t_fall_ns = 1e9 * max(vecmax(fall_lshift), vecmax(fall_set))

* STATIC CURRENT
let i_supply = i(vvls) + i(vdls)
meas tran i_high avg i_supply from=700n to=790n
meas tran i_low avg i_supply from=950n to=1040n
let i_static_na = 1e9 * max(abs(i_high), abs(i_low))

* OUTPUT LEVELS
meas tran out_high min v(out) from=700n to=790n
meas tran outb_low max v(outb) from=700n to=790n
meas tran out_low max v(out) from=950n to=1040n
meas tran outs_low max v(outs) from=950n to=1040n
meas tran outbs_high min v(outbs) from=950n to=1040n
let swing_error_mv = 1e3 * max(max(vdda[0] - out_high, outb_low), max(max(out_low, outs_low), vdda[0] - outbs_high))

echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "i_static_na = $&i_static_na"
echo "swing_error_mv = $&swing_error_mv"

* ON-RESISTANCE
op
let r_low = 1e-3 / abs(i(vsa))
set r_on_low = $&r_low
alter vsa dc=1.0
alter vsb dc=0.999
op
let r_high = 1e-3 / abs(i(vsa))
echo "r_on_ohm_0v5 = $r_on_low"
echo "r_on_ohm_1v0 = $&r_high"
.endc
.end

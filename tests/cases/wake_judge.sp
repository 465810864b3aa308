rovtrack wake case judging on two behavioural wakes with known times
.param wake_a=1.99u wake_b=2.49u settle_a=0.5u settle_b=0.6u analog_a=0.2u analog_b=0.35u
.param lp_a=0 lp_b=1 code_a=0 valid_at_release_b=0

* Each case releases pd at its slot. Its bits reach the inside bits (hi 0, lo 1) settle_a or
* settle_b after the pd edge, its comparator outputs analog_a or analog_b after it, and valid rises
* wake_a or wake_b after it. In pd the bits read hi 1 and lo 0.
.option reltol=1e-4 method=gear
vvdvdd dvdd 0 1.2
bhalf half 0 v=v(dvdd)/2
vpin epin 0 dc 2.5m
vmpd mpd 0 pwl(0 1.2 1.01u 1.2 1.012u 0 5u 0 5.002u 1.2 9.01u 1.2 9.012u 0)
vvalid valid 0 pwl(0 0 {1.01u+wake_a} 0 {1.012u+wake_a} 1.2 5u 1.2 5.002u {1.2*valid_at_release_b}
+ {9.01u+wake_b} {1.2*valid_at_release_b} {9.012u+wake_b} 1.2)
vbit_hi bit_hi 0 pwl(0 1.2 {1.01u+settle_a} 1.2 {1.012u+settle_a} 0 5.5u 0 5.502u 1.2
+ {9.01u+settle_b} 1.2 {9.012u+settle_b} 0)
vbit_lo bit_lo 0 pwl(0 0 {1.01u+settle_a} 0 {1.012u+settle_a} 1.2 5.5u 1.2 5.502u 0
+ {9.01u+settle_b} 0 {9.012u+settle_b} 1.2)
vchi chi 0 pwl(0 1.2 {1.01u+analog_a} 1.2 {1.012u+analog_a} 0 5.5u 0 5.502u 1.2
+ {9.01u+analog_b} 1.2 {9.012u+analog_b} 0)
vout_lo out_lo 0 pwl(0 0 {1.01u+analog_a} 0 {1.012u+analog_a} 1.2 5.5u 1.2 5.502u 0
+ {9.01u+analog_b} 0 {9.012u+analog_b} 1.2)
vcode0 code0 0 pwl(0 0 2u 0 2.002u {1.2*code_a} 4u {1.2*code_a} 4.002u 0)
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0
vlp_a lp_a 0 dc {lp_a}
vlp_b lp_b 0 dc {lp_b}

.control
set num_threads=1
tran 10n 14u
let lp_flags = vector(3)
let lp_flags[1] = @vlp_a[dc]
let lp_flags[2] = @vlp_b[dc]

set window = 4e-6
set worst = 0
set worst_normal = 0
set worst_lp = 0
set hi_node = chi
set want_hi = 0
set want_lo = 1
foreach n 1 2
  if $n = 1
    set case = a
    set t_rel = 1.01e-6
  else
    set case = b
    set t_rel = 9.01e-6
  end
  let lp_flag = lp_flags[$n]
  set lp_case = "$&lp_flag"
  .include "$ROOT/benches/lib/wake_judge.ctl"
end
echo "normal_ns = $worst_normal"
echo "lp_ns = $worst_lp"
echo "t_ns = $worst"
.endc
.end

rovtrack duty judging on behavioural waveforms with known sleep edges, powers, decisions and restarts
.param s1=13u s2=32u s3=52u s4=66.5u s5=140u  ; sleep edges, valid falls and idle rises
.param w1=29u w2=48u w3=53.5u w4=130.5u  ; wakes, idle falls
.param d1=12u d2=31u d3=50u d4=59.5u d5=136.5u  ; first decision of each burst, valid rises
.param p_normal=40u p_normal_idle=6u p_lp=15u p_lp_idle=5u
.param e_centre=2.8m e_above=8.3m code_up=50u code_down=59.5u
.param hi_wrong_at=0 lo_wrong_at=0
.param vbp_normal=100n hi_normal=160n lo_normal=120n vbt_normal=-124m vbu_normal=-0.9m
.param vbp_lp=630n hi_lp=380n lo_lp=420n vbt_lp=-44m vbu_lp=-0.4m
.param dv=1.2

* Every control output changes 5 ns after its clock edge with a 2 ns ramp, so a level crosses
* half of dvdd, and a power step takes effect, 6 ns after the edge.

* SUPPLY AND MODE
vvdvdd dvdd 0 {dv}
bhalf half 0 v=v(dvdd)/2
vmlp mlp 0 pwl(0 0 53.01u 0 53.012u {dv})

* BURSTS
* valid rises at the first decision of a burst and falls at its sleep edge, when idle rises
vvalid valid 0 pwl(0 0 {d1+5n} 0 {d1+7n} {dv} {s1+5n} {dv} {s1+7n} 0
+ {d2+5n} 0 {d2+7n} {dv} {s2+5n} {dv} {s2+7n} 0 {d3+5n} 0 {d3+7n} {dv} {s3+5n} {dv} {s3+7n} 0
+ {d4+5n} 0 {d4+7n} {dv} {s4+5n} {dv} {s4+7n} 0 {d5+5n} 0 {d5+7n} {dv} {s5+5n} {dv} {s5+7n} 0)
vidle idle 0 pwl(0 0 {s1+5n} 0 {s1+7n} {dv} {w1+5n} {dv} {w1+7n} 0 {s2+5n} 0 {s2+7n} {dv}
+ {w2+5n} {dv} {w2+7n} 0 {s3+5n} 0 {s3+7n} {dv} {w3+5n} {dv} {w3+7n} 0 {s4+5n} 0 {s4+7n} {dv}
+ {w4+5n} {dv} {w4+7n} 0 {s5+5n} 0 {s5+7n} {dv})

* VDDA POWER
* awake and idle levels of each mode, with the idle time from s3 to w3 still at the normal level
vpower pvdda 0 pwl(0 {p_normal} {s1+5n} {p_normal} {s1+7n} {p_normal_idle} {w1+5n} {p_normal_idle}
+ {w1+7n} {p_normal} {s2+5n} {p_normal} {s2+7n} {p_normal_idle} {w2+5n} {p_normal_idle} {w2+7n} {p_normal}
+ {s3+5n} {p_normal} {s3+7n} {p_normal_idle} {w3+5n} {p_normal_idle} {w3+7n} {p_lp} {s4+5n} {p_lp}
+ {s4+7n} {p_lp_idle} {w4+5n} {p_lp_idle} {w4+7n} {p_lp} {s5+5n} {p_lp} {s5+7n} {p_lp_idle})

* INPUT AND CODE
* e steps 3 mV above the window during the second idle time and back during the third. The burst
* after it moves the code to 1 and the first lp burst back to 0.
vpin epin 0 pwl(0 {e_centre} 34u {e_centre} 34.002u {e_above} 52.5u {e_above} 52.502u {e_centre})
vcode0 code0 0 pwl(0 0 {code_up+5n} 0 {code_up+7n} {dv} {code_down+5n} {dv} {code_down+7n} 0)
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0

* SYNCHRONISED BITS
* The bits of a decision pass the second flop on the falling edge before it. bit_hi is 1 only at
* the decision above the window at code 0, bit_lo 0 only at the first lp decision, at code 1 with e
* at the centre. A planted wrong bit inverts one bit around the decision edge at hi_wrong_at or
* lo_wrong_at.
vbase_hi base_hi 0 pwl(0 0 {d3-245n} 0 {d3-243n} 1 {d3+255n} 1 {d3+257n} 0)
vbase_lo base_lo 0 pwl(0 1 {d4-245n} 1 {d4-243n} 0 {d4+255n} 0 {d4+257n} 1)
vwrong_hi wrong_hi 0 pulse(0 {hi_wrong_at > 0} {abs(hi_wrong_at - 245n)} 2n 2n 498n 1)
vwrong_lo wrong_lo 0 pulse(0 {lo_wrong_at > 0} {abs(lo_wrong_at - 245n)} 2n 2n 498n 1)
bbit_hi bit_hi 0 v={dv}*abs(v(base_hi) - v(wrong_hi))
bbit_lo bit_lo 0 v={dv}*abs(v(base_lo) - v(wrong_lo))

* RESTART AFTER A WAKE
* In idle the comparator outputs read hi 1 and lo 0, vbp sits 0.2 V above its bias and vbt at
* vdda. From the wake crossing each settles a known time later. vbt and vbu then hold a known step
* until after the first sample and return to their levels before the next idle time.
.subckt restart_signals
vchi chi 0 pwl(0 0 {s1+5n} 0 {s1+7n} {dv} {w1+6n+hi_normal} {dv} {w1+7n+hi_normal} 0
+ {s2+5n} 0 {s2+7n} {dv} {w2+6n+hi_normal} {dv} {w2+7n+hi_normal} 0
+ {s3+5n} 0 {s3+7n} {dv} {w3+6n+hi_lp} {dv} {w3+7n+hi_lp} 0
+ {s4+5n} 0 {s4+7n} {dv} {w4+6n+hi_lp} {dv} {w4+7n+hi_lp} 0 {s5+5n} 0 {s5+7n} {dv})
vvbp vbp 0 pwl(0 2.1 {s1+5n} 2.1 {s1+7n} 2.3 {w1+6n+vbp_normal} 2.3 {w1+7n+vbp_normal} 2.1
+ {s2+5n} 2.1 {s2+7n} 2.3 {w2+6n+vbp_normal} 2.3 {w2+7n+vbp_normal} 2.1
+ {s3+5n} 2.1 {s3+7n} 2.3 {w3+6n+vbp_lp} 2.3 {w3+7n+vbp_lp} 2.1
+ {s4+5n} 2.1 {s4+7n} 2.3 {w4+6n+vbp_lp} 2.3 {w4+7n+vbp_lp} 2.1 {s5+5n} 2.1 {s5+7n} 2.3)
vvbt vbt 0 pwl(0 1.9 {s1+5n} 1.9 {s1+7n} 3.3 {w1+5n} 3.3 {w1+7n} {1.9+vbt_normal} {w1+2u} {1.9+vbt_normal} {w1+2.002u} 1.9
+ {s2+5n} 1.9 {s2+7n} 3.3 {w2+5n} 3.3 {w2+7n} {1.9+vbt_normal} {w2+2u} {1.9+vbt_normal} {w2+2.002u} 1.9
+ {s3+5n} 1.9 {s3+7n} 3.3 {w3+5n} 3.3 {w3+7n} {1.9+vbt_lp} {w3+6u} {1.9+vbt_lp} {w3+6.002u} 1.9
+ {s4+5n} 1.9 {s4+7n} 3.3 {w4+5n} 3.3 {w4+7n} {1.9+vbt_lp} {w4+6u} {1.9+vbt_lp} {w4+6.002u} 1.9
+ {s5+5n} 1.9 {s5+7n} 3.3)
vvbu vbu 0 pwl(0 2.5 {w1+5n} 2.5 {w1+7n} {2.5+vbu_normal} {w1+2u} {2.5+vbu_normal} {w1+2.002u} 2.5
+ {w2+5n} 2.5 {w2+7n} {2.5+vbu_normal} {w2+2u} {2.5+vbu_normal} {w2+2.002u} 2.5
+ {w3+5n} 2.5 {w3+7n} {2.5+vbu_lp} {w3+6u} {2.5+vbu_lp} {w3+6.002u} 2.5
+ {w4+5n} 2.5 {w4+7n} {2.5+vbu_lp} {w4+6u} {2.5+vbu_lp} {w4+6.002u} 2.5)
.ends
.subckt afe_signals
xsig restart_signals
.ends
xafe afe_signals
vout_lo out_lo 0 pwl(0 {dv} {s1+5n} {dv} {s1+7n} 0 {w1+6n+lo_normal} 0 {w1+7n+lo_normal} {dv}
+ {s2+5n} {dv} {s2+7n} 0 {w2+6n+lo_normal} 0 {w2+7n+lo_normal} {dv}
+ {s3+5n} {dv} {s3+7n} 0 {w3+6n+lo_lp} 0 {w3+7n+lo_lp} {dv}
+ {s4+5n} {dv} {s4+7n} 0 {w4+6n+lo_lp} 0 {w4+7n+lo_lp} {dv} {s5+5n} {dv} {s5+7n} 0)

.control
set num_threads=1
save dvdd epin half pvdda mlp out_lo valid bit_hi bit_lo idle
+ code0 code1 code2 code3 code4 code5 code6 xafe.xsig.chi xafe.xsig.vbp xafe.xsig.vbt xafe.xsig.vbu

* TIMING AND FOUND EDGES
* as the duty bench sets them, with the edges of code 0 that its edge search would find
set t_clock = 5.5e-6
set t_end = 141e-6
set t_above = 34e-6
set t_lp = 53.01e-6
let dv = @vvdvdd[dc]
set dv = "$&dv"
let period = 500e-9
let edge_hi = 5.4e-3
let edge_lo = 0.3e-3

tran 10n $t_end
.include "$ROOT/benches/lib/duty_judge.ctl"
.endc
.end

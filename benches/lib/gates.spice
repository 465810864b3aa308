* Static lines of the signal path of afe, at the levels the level shifters hold them at DC:
* each line and its complement at vdda or 0. For DC benches that take afe_signal without the
* shifters; the names of the logic-level sources match benches/lib/drive.spice, so the same
* control code (trim search, pd, lp, short) alters them.

* bit b of magnitude m, with 64 as binary 63 plus the extra unit (b = 6)
.func linebit(m, b) {b > 5.5 ? (m > 63.5) : floor(min(m, 63)/pow(2, b) + 1e-3) - 2*floor(min(m, 63)/pow(2, b + 1) + 1e-3)}

.subckt gates vdda dvdd vss thi tlo pd pd_a pdb_a lp_a lpb_a sh_a shb_a hr0_a hr0b_a hr1_a hr1b_a
+ hr2_a hr2b_a hr3_a hr3b_a hr4_a hr4b_a hr5_a hr5b_a hr6_a hr6b_a hf0_a hf0b_a hf1_a hf1b_a hf2_a
+ hf2b_a hf3_a hf3b_a hf4_a hf4b_a hf5_a hf5b_a hf6_a hf6b_a lr0_a lr0b_a lr1_a lr1b_a lr2_a lr2b_a
+ lr3_a lr3b_a lr4_a lr4b_a lr5_a lr5b_a lr6_a lr6b_a lf0_a lf0b_a lf1_a lf1b_a lf2_a lf2b_a lf3_a
+ lf3b_a lf4_a lf4b_a lf5_a lf5b_a lf6_a lf6b_a th0_a th0b_a th1_a th1b_a th2_a th2b_a th3_a th3b_a
+ th4_a th4b_a tl0_a tl0b_a tl1_a tl1b_a tl2_a tl2b_a tl3_a tl3b_a tl4_a tl4b_a
+ trim_hi=0 trim_lo=0 pd_on=0 lp_on=0 short_on=0 vlogic=1.2

* LOGIC-LEVEL SOURCES
* a line is set when its source is above dvdd/2, as a stdcell input reads it
vpd a_pd vss dc {vlogic*(pd_on)}
vlp a_lp vss dc {vlogic*(lp_on)}
vshort a_sh vss dc {vlogic*(short_on)}
.param mth={abs(trim_hi)} mtl={abs(trim_lo)}
vt0h a_th0 vss dc {vlogic*(floor(mth/1) - 2*floor(mth/2))}
vt1h a_th1 vss dc {vlogic*(floor(mth/2) - 2*floor(mth/4))}
vt2h a_th2 vss dc {vlogic*(floor(mth/4) - 2*floor(mth/8))}
vt3h a_th3 vss dc {vlogic*(floor(mth/8) - 2*floor(mth/16))}
vt4h a_th4 vss dc {vlogic*(trim_hi < -0.5)}
vt0l a_tl0 vss dc {vlogic*(floor(mtl/1) - 2*floor(mtl/2))}
vt1l a_tl1 vss dc {vlogic*(floor(mtl/2) - 2*floor(mtl/4))}
vt2l a_tl2 vss dc {vlogic*(floor(mtl/4) - 2*floor(mtl/8))}
vt3l a_tl3 vss dc {vlogic*(floor(mtl/8) - 2*floor(mtl/16))}
vt4l a_tl4 vss dc {vlogic*(trim_lo < -0.5)}

* DVDD-LEVEL PD
* the pd hold on hi reads pd at dvdd level
bpdd pd vss v={v(dvdd)*(v(a_pd) > 0.5*v(dvdd))}

* MODE, SHORT AND TRIM LINES AT VDDA LEVEL
bpd pd_a vss v={v(vdda)*(v(a_pd) > 0.5*v(dvdd))}
bpdb pdb_a vss v={v(vdda) - v(pd_a)}
blp lp_a vss v={v(vdda)*(v(a_lp) > 0.5*v(dvdd))}
blpb lpb_a vss v={v(vdda) - v(lp_a)}
bsh sh_a vss v={v(vdda)*(v(a_sh) > 0.5*v(dvdd))}
bshb shb_a vss v={v(vdda) - v(sh_a)}
bth0 th0_a vss v={v(vdda)*(v(a_th0) > 0.5*v(dvdd))}
bth0b th0b_a vss v={v(vdda) - v(th0_a)}
bth1 th1_a vss v={v(vdda)*(v(a_th1) > 0.5*v(dvdd))}
bth1b th1b_a vss v={v(vdda) - v(th1_a)}
bth2 th2_a vss v={v(vdda)*(v(a_th2) > 0.5*v(dvdd))}
bth2b th2b_a vss v={v(vdda) - v(th2_a)}
bth3 th3_a vss v={v(vdda)*(v(a_th3) > 0.5*v(dvdd))}
bth3b th3b_a vss v={v(vdda) - v(th3_a)}
bth4 th4_a vss v={v(vdda)*(v(a_th4) > 0.5*v(dvdd))}
bth4b th4b_a vss v={v(vdda) - v(th4_a)}
btl0 tl0_a vss v={v(vdda)*(v(a_tl0) > 0.5*v(dvdd))}
btl0b tl0b_a vss v={v(vdda) - v(tl0_a)}
btl1 tl1_a vss v={v(vdda)*(v(a_tl1) > 0.5*v(dvdd))}
btl1b tl1b_a vss v={v(vdda) - v(tl1_a)}
btl2 tl2_a vss v={v(vdda)*(v(a_tl2) > 0.5*v(dvdd))}
btl2b tl2b_a vss v={v(vdda) - v(tl2_a)}
btl3 tl3_a vss v={v(vdda)*(v(a_tl3) > 0.5*v(dvdd))}
btl3b tl3b_a vss v={v(vdda) - v(tl3_a)}
btl4 tl4_a vss v={v(vdda)*(v(a_tl4) > 0.5*v(dvdd))}
btl4b tl4b_a vss v={v(vdda) - v(tl4_a)}

* DAC LINES AT VDDA LEVEL
* thi and tlo carry the thresholds in units; t > 0 sits on the R DAC, t < 0 on the F DAC
bmhr mhr vss v={max(floor(+v(thi) + 0.5), 0)}
rmhr mhr vss 1meg
bhr0 hr0_a vss v={v(vdda)*linebit(v(mhr), 0)}
bhr0b hr0b_a vss v={v(vdda) - v(hr0_a)}
bhr1 hr1_a vss v={v(vdda)*linebit(v(mhr), 1)}
bhr1b hr1b_a vss v={v(vdda) - v(hr1_a)}
bhr2 hr2_a vss v={v(vdda)*linebit(v(mhr), 2)}
bhr2b hr2b_a vss v={v(vdda) - v(hr2_a)}
bhr3 hr3_a vss v={v(vdda)*linebit(v(mhr), 3)}
bhr3b hr3b_a vss v={v(vdda) - v(hr3_a)}
bhr4 hr4_a vss v={v(vdda)*linebit(v(mhr), 4)}
bhr4b hr4b_a vss v={v(vdda) - v(hr4_a)}
bhr5 hr5_a vss v={v(vdda)*linebit(v(mhr), 5)}
bhr5b hr5b_a vss v={v(vdda) - v(hr5_a)}
bhr6 hr6_a vss v={v(vdda)*linebit(v(mhr), 6)}
bhr6b hr6b_a vss v={v(vdda) - v(hr6_a)}
bmhf mhf vss v={max(floor(-v(thi) + 0.5), 0)}
rmhf mhf vss 1meg
bhf0 hf0_a vss v={v(vdda)*linebit(v(mhf), 0)}
bhf0b hf0b_a vss v={v(vdda) - v(hf0_a)}
bhf1 hf1_a vss v={v(vdda)*linebit(v(mhf), 1)}
bhf1b hf1b_a vss v={v(vdda) - v(hf1_a)}
bhf2 hf2_a vss v={v(vdda)*linebit(v(mhf), 2)}
bhf2b hf2b_a vss v={v(vdda) - v(hf2_a)}
bhf3 hf3_a vss v={v(vdda)*linebit(v(mhf), 3)}
bhf3b hf3b_a vss v={v(vdda) - v(hf3_a)}
bhf4 hf4_a vss v={v(vdda)*linebit(v(mhf), 4)}
bhf4b hf4b_a vss v={v(vdda) - v(hf4_a)}
bhf5 hf5_a vss v={v(vdda)*linebit(v(mhf), 5)}
bhf5b hf5b_a vss v={v(vdda) - v(hf5_a)}
bhf6 hf6_a vss v={v(vdda)*linebit(v(mhf), 6)}
bhf6b hf6b_a vss v={v(vdda) - v(hf6_a)}
bmlr mlr vss v={max(floor(+v(tlo) + 0.5), 0)}
rmlr mlr vss 1meg
blr0 lr0_a vss v={v(vdda)*linebit(v(mlr), 0)}
blr0b lr0b_a vss v={v(vdda) - v(lr0_a)}
blr1 lr1_a vss v={v(vdda)*linebit(v(mlr), 1)}
blr1b lr1b_a vss v={v(vdda) - v(lr1_a)}
blr2 lr2_a vss v={v(vdda)*linebit(v(mlr), 2)}
blr2b lr2b_a vss v={v(vdda) - v(lr2_a)}
blr3 lr3_a vss v={v(vdda)*linebit(v(mlr), 3)}
blr3b lr3b_a vss v={v(vdda) - v(lr3_a)}
blr4 lr4_a vss v={v(vdda)*linebit(v(mlr), 4)}
blr4b lr4b_a vss v={v(vdda) - v(lr4_a)}
blr5 lr5_a vss v={v(vdda)*linebit(v(mlr), 5)}
blr5b lr5b_a vss v={v(vdda) - v(lr5_a)}
blr6 lr6_a vss v={v(vdda)*linebit(v(mlr), 6)}
blr6b lr6b_a vss v={v(vdda) - v(lr6_a)}
bmlf mlf vss v={max(floor(-v(tlo) + 0.5), 0)}
rmlf mlf vss 1meg
blf0 lf0_a vss v={v(vdda)*linebit(v(mlf), 0)}
blf0b lf0b_a vss v={v(vdda) - v(lf0_a)}
blf1 lf1_a vss v={v(vdda)*linebit(v(mlf), 1)}
blf1b lf1b_a vss v={v(vdda) - v(lf1_a)}
blf2 lf2_a vss v={v(vdda)*linebit(v(mlf), 2)}
blf2b lf2b_a vss v={v(vdda) - v(lf2_a)}
blf3 lf3_a vss v={v(vdda)*linebit(v(mlf), 3)}
blf3b lf3b_a vss v={v(vdda) - v(lf3_a)}
blf4 lf4_a vss v={v(vdda)*linebit(v(mlf), 4)}
blf4b lf4b_a vss v={v(vdda) - v(lf4_a)}
blf5 lf5_a vss v={v(vdda)*linebit(v(mlf), 5)}
blf5b lf5b_a vss v={v(vdda) - v(lf5_a)}
blf6 lf6_a vss v={v(vdda)*linebit(v(mlf), 6)}
blf6b lf6b_a vss v={v(vdda) - v(lf6_a)}

.ends gates

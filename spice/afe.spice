* rovtrack signal path: bias, window DACs, comparator cores, input short and the pd hold on hi,
* driven by the vdda-level outputs of the level shifters (<line>_a and its complement <line>b_a)
.subckt afe_signal vdda dvdd vss vfb vref ibias pd pd_a pdb_a lp_a lpb_a sh_a shb_a idle_a idleb_a
+ hr0_a hr0b_a hr1_a hr1b_a hr2_a hr2b_a hr3_a hr3b_a hr4_a hr4b_a hr5_a hr5b_a hr6_a hr6b_a hf0_a
+ hf0b_a hf1_a hf1b_a hf2_a hf2b_a hf3_a hf3b_a hf4_a hf4b_a hf5_a hf5b_a hf6_a hf6b_a lr0_a lr0b_a lr1_a lr1b_a
+ lr2_a lr2b_a lr3_a lr3b_a lr4_a lr4b_a lr5_a lr5b_a lr6_a lr6b_a lf0_a lf0b_a lf1_a lf1b_a lf2_a
+ lf2b_a lf3_a lf3b_a lf4_a lf4b_a lf5_a lf5b_a lf6_a lf6b_a th0_a th0b_a th1_a th1b_a th2_a th2b_a
+ th3_a th3b_a th4_a th4b_a tl0_a tl0b_a tl1_a tl1b_a tl2_a tl2b_a tl3_a tl3b_a tl4_a tl4b_a out_hi
+ out_lo

* BIAS
xbias vdda vss ibias lp_a lpb_a idle_a idleb_a vbp vbu vbc vbt bias

* WINDOW DACS
xdhr vdda inn_hi vbu vbc hr0_a hr1_a hr2_a hr3_a hr4_a hr5_a hr6_a hr0b_a hr1b_a hr2b_a hr3b_a hr4b_a hr5b_a hr6b_a idac
xdhf vdda inp_hi vbu vbc hf0_a hf1_a hf2_a hf3_a hf4_a hf5_a hf6_a hf0b_a hf1b_a hf2b_a hf3b_a hf4b_a hf5b_a hf6b_a idac
xdlr vdda inn_lo vbu vbc lr0_a lr1_a lr2_a lr3_a lr4_a lr5_a lr6_a lr0b_a lr1b_a lr2b_a lr3b_a lr4b_a lr5b_a lr6b_a idac
xdlf vdda inp_lo vbu vbc lf0_a lf1_a lf2_a lf3_a lf4_a lf5_a lf6_a lf0b_a lf1b_a lf2b_a lf3b_a lf4b_a lf5b_a lf6b_a idac

* COMPARATOR CORES
* trim bit 4 picks the string: clear steers to R, set to F; the cores' cascode pin serves only their
* trim cells, so it takes the trim line
xchi vdda dvdd vss vfb vref inp_hi inn_hi chi pd_a pdb_a vbp vbu vbt th0_a th1_a th2_a th3_a
+ th0b_a th1b_a th2b_a th3b_a th4b_a th4_a cmp_core
xclo vdda dvdd vss vfb vref inp_lo inn_lo out_lo pd_a pdb_a vbp vbu vbt tl0_a tl1_a tl2_a tl3_a
+ tl0b_a tl1b_a tl2b_a tl3b_a tl4b_a tl4_a cmp_core

* PD HOLD ON THE HI OUTPUT
* cmp reads 0 in pd, and hi must read 1 so that pd decodes as hold
* a NOR and an inverter at the kit's logic sizes, driving one stdcell input
xnp1 nor1 chi mid dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnp2 mid pd dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnn1 nor1 chi vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xnn2 nor1 pd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xip out_hi nor1 dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xin out_hi nor1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1

* INPUT SHORT
xsh vfb vref sh_a shb_a vdda vss inshort

* WIRE LOADS
* estimates for the nets between blocks, about 0.1 fF/um; the drawn cores carry their own
cw_vbu vbu vss 200f
cw_vbc vbc vss 200f
cw_vbt vbt vss 100f
cw_vbp vbp vss 100f
cw_vfb vfb vss 100f
cw_vref vref vss 100f
cw_pd pd_a vss 50f
cw_pdb pdb_a vss 50f
cw_idle idle_a vss 50f
cw_idleb idleb_a vss 50f

.ends afe_signal

* rovtrack analog top: the level shifters and the signal path they drive
.subckt afe vdda dvdd vss vfb vref ibias pd lp short idle dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1
+ dhf2 dhf3 dhf4 dhf5 dhf6 dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0
+ th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 out_hi out_lo

* LEVEL SHIFTERS
* pd uses the set variant, so a missing dvdd powers the analog side down
xlpd vdda dvdd vss pd pd_a pdb_a lshift_set
xllp vdda dvdd vss lp lp_a lpb_a lshift
xlsh vdda dvdd vss short sh_a shb_a lshift
* idle uses the set variant as pd does, so a missing dvdd leaves the analog side in its lowest-current state
xlid vdda dvdd vss idle idle_a idleb_a lshift_set
xlhr0 vdda dvdd vss dhr0 hr0_a hr0b_a lshift
xlhr1 vdda dvdd vss dhr1 hr1_a hr1b_a lshift
xlhr2 vdda dvdd vss dhr2 hr2_a hr2b_a lshift
xlhr3 vdda dvdd vss dhr3 hr3_a hr3b_a lshift
xlhr4 vdda dvdd vss dhr4 hr4_a hr4b_a lshift
xlhr5 vdda dvdd vss dhr5 hr5_a hr5b_a lshift
xlhr6 vdda dvdd vss dhr6 hr6_a hr6b_a lshift
xlhf0 vdda dvdd vss dhf0 hf0_a hf0b_a lshift
xlhf1 vdda dvdd vss dhf1 hf1_a hf1b_a lshift
xlhf2 vdda dvdd vss dhf2 hf2_a hf2b_a lshift
xlhf3 vdda dvdd vss dhf3 hf3_a hf3b_a lshift
xlhf4 vdda dvdd vss dhf4 hf4_a hf4b_a lshift
xlhf5 vdda dvdd vss dhf5 hf5_a hf5b_a lshift
xlhf6 vdda dvdd vss dhf6 hf6_a hf6b_a lshift
xllr0 vdda dvdd vss dlr0 lr0_a lr0b_a lshift
xllr1 vdda dvdd vss dlr1 lr1_a lr1b_a lshift
xllr2 vdda dvdd vss dlr2 lr2_a lr2b_a lshift
xllr3 vdda dvdd vss dlr3 lr3_a lr3b_a lshift
xllr4 vdda dvdd vss dlr4 lr4_a lr4b_a lshift
xllr5 vdda dvdd vss dlr5 lr5_a lr5b_a lshift
xllr6 vdda dvdd vss dlr6 lr6_a lr6b_a lshift
xllf0 vdda dvdd vss dlf0 lf0_a lf0b_a lshift
xllf1 vdda dvdd vss dlf1 lf1_a lf1b_a lshift
xllf2 vdda dvdd vss dlf2 lf2_a lf2b_a lshift
xllf3 vdda dvdd vss dlf3 lf3_a lf3b_a lshift
xllf4 vdda dvdd vss dlf4 lf4_a lf4b_a lshift
xllf5 vdda dvdd vss dlf5 lf5_a lf5b_a lshift
xllf6 vdda dvdd vss dlf6 lf6_a lf6b_a lshift
xlth0 vdda dvdd vss th0 th0_a th0b_a lshift
xlth1 vdda dvdd vss th1 th1_a th1b_a lshift
xlth2 vdda dvdd vss th2 th2_a th2b_a lshift
xlth3 vdda dvdd vss th3 th3_a th3b_a lshift
xlth4 vdda dvdd vss th4 th4_a th4b_a lshift
xltl0 vdda dvdd vss tl0 tl0_a tl0b_a lshift
xltl1 vdda dvdd vss tl1 tl1_a tl1b_a lshift
xltl2 vdda dvdd vss tl2 tl2_a tl2b_a lshift
xltl3 vdda dvdd vss tl3 tl3_a tl3b_a lshift
xltl4 vdda dvdd vss tl4 tl4_a tl4b_a lshift

* SIGNAL PATH
xsig vdda dvdd vss vfb vref ibias pd pd_a pdb_a lp_a lpb_a sh_a shb_a idle_a idleb_a hr0_a hr0b_a
+ hr1_a hr1b_a hr2_a hr2b_a hr3_a hr3b_a hr4_a hr4b_a hr5_a hr5b_a hr6_a hr6b_a hf0_a hf0b_a hf1_a hf1b_a hf2_a
+ hf2b_a hf3_a hf3b_a hf4_a hf4b_a hf5_a hf5b_a hf6_a hf6b_a lr0_a lr0b_a lr1_a lr1b_a lr2_a lr2b_a
+ lr3_a lr3b_a lr4_a lr4b_a lr5_a lr5b_a lr6_a lr6b_a lf0_a lf0b_a lf1_a lf1b_a lf2_a lf2b_a lf3_a
+ lf3b_a lf4_a lf4b_a lf5_a lf5b_a lf6_a lf6b_a th0_a th0b_a th1_a th1b_a th2_a th2b_a th3_a th3b_a
+ th4_a th4b_a tl0_a tl0b_a tl1_a tl1b_a tl2_a tl2b_a tl3_a tl3b_a tl4_a tl4b_a out_hi out_lo
+ afe_signal

.ends afe

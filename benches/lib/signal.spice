* SIGNAL PATH WITH STATIC LINES
* afe_signal, the part of afe behind the level shifters, with its lines held at vdda levels by
* benches/lib/gates.spice. vthi and vtlo set the two thresholds in units, as in static.spice.
vthi thi 0 dc {thr_hi}
vtlo tlo 0 dc {thr_lo}
xsig vdda dvdd 0 vfb vref ibias pd pd_a pdb_a lp_a lpb_a sh_a shb_a 0 vdda hr0_a hr0b_a hr1_a hr1b_a
+ hr2_a hr2b_a hr3_a hr3b_a hr4_a hr4b_a hr5_a hr5b_a hr6_a hr6b_a hf0_a hf0b_a hf1_a hf1b_a hf2_a
+ hf2b_a hf3_a hf3b_a hf4_a hf4b_a hf5_a hf5b_a hf6_a hf6b_a lr0_a lr0b_a lr1_a lr1b_a lr2_a lr2b_a
+ lr3_a lr3b_a lr4_a lr4b_a lr5_a lr5b_a lr6_a lr6b_a lf0_a lf0b_a lf1_a lf1b_a lf2_a lf2b_a lf3_a
+ lf3b_a lf4_a lf4b_a lf5_a lf5b_a lf6_a lf6b_a th0_a th0b_a th1_a th1b_a th2_a th2b_a th3_a th3b_a
+ th4_a th4b_a tl0_a tl0b_a tl1_a tl1b_a tl2_a tl2b_a tl3_a tl3b_a tl4_a tl4b_a out_hi out_lo
+ afe_signal
xdrv vdda dvdd 0 thi tlo pd pd_a pdb_a lp_a lpb_a sh_a shb_a hr0_a hr0b_a hr1_a hr1b_a
+ hr2_a hr2b_a hr3_a hr3b_a hr4_a hr4b_a hr5_a hr5b_a hr6_a hr6b_a hf0_a hf0b_a hf1_a hf1b_a hf2_a
+ hf2b_a hf3_a hf3b_a hf4_a hf4b_a hf5_a hf5b_a hf6_a hf6b_a lr0_a lr0b_a lr1_a lr1b_a lr2_a lr2b_a
+ lr3_a lr3b_a lr4_a lr4b_a lr5_a lr5b_a lr6_a lr6b_a lf0_a lf0b_a lf1_a lf1b_a lf2_a lf2b_a lf3_a
+ lf3b_a lf4_a lf4b_a lf5_a lf5b_a lf6_a lf6b_a th0_a th0b_a th1_a th1b_a th2_a th2b_a th3_a th3b_a
+ th4_a th4b_a tl0_a tl0b_a tl1_a tl1b_a tl2_a tl2b_a tl3_a tl3b_a tl4_a tl4b_a
+ gates trim_hi={trim_hi} trim_lo={trim_lo} pd_on={pd_on} lp_on={lp_on} short_on={short_on} vlogic={dvdd}

* OUTPUT LOADS
xloadhi qhi out_hi dvdd 0 sg13g2_buf_1
xloadlo qlo out_lo dvdd 0 sg13g2_buf_1

* STATIC DIGITAL LINES
* vthi and vtlo set the two thresholds in units
vthi thi 0 dc {thr_hi}
vtlo tlo 0 dc {thr_lo}
xdrv dvdd 0 thi tlo pd lp short dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1 dhf2 dhf3 dhf4 dhf5 dhf6
+ dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0 th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4
+ drive trim_hi={trim_hi} trim_lo={trim_lo} pd_on={pd_on} lp_on={lp_on} short_on={short_on} vlogic={dvdd}

* IDLE
* low, as the control holds it outside duty mode
vidle a_idle 0 dc 0
xbidle idle a_idle dvdd 0 sg13g2_buf_1

* OUTPUT LOADS
xloadhi qhi out_hi dvdd 0 sg13g2_buf_1
xloadlo qlo out_lo dvdd 0 sg13g2_buf_1

* the supplies, bench current, pin sources and temperature probe, then afe
.include "pins.spice"

* ANALOG TOP
xafe vdda dvdd 0 vfb vref ibias pd lp short idle dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1
+ dhf2 dhf3 dhf4 dhf5 dhf6 dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0
+ th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 out_hi out_lo afe

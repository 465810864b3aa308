* SUPPLIES AND BENCH CURRENT
* ibias is fed from vdda, so the vdda current counts it
vvdda vdda 0 {vdd}
vvdvdd dvdd 0 {dvdd}
iibias vdda ibias 1u

* CONVERTER SOURCES, 1 KOHM EACH
* vstep rides on the vfb source, so a step keeps the found DC level
vsfb sfb0 0 dc {vfb0}
vstep sfb sfb0 dc 0 pulse(0 0 1u 2n 2n 100u 200u)
rsfb sfb vfb 1k
vsref sref 0 dc {vref0}
rsref sref vref 1k

* TEMPERATURE PROBE
* temper is the circuit temperature; the trim search reads it back after running at 27 C
btemp tcorner 0 v=temper
rtemp tcorner 0 1meg

* ANALOG TOP
xafe vdda dvdd 0 vfb vref ibias pd lp short dhr0 dhr1 dhr2 dhr3 dhr4 dhr5 dhr6 dhf0 dhf1
+ dhf2 dhf3 dhf4 dhf5 dhf6 dlr0 dlr1 dlr2 dlr3 dlr4 dlr5 dlr6 dlf0 dlf1 dlf2 dlf3 dlf4 dlf5 dlf6 th0
+ th1 th2 th3 th4 tl0 tl1 tl2 tl3 tl4 out_hi out_lo afe

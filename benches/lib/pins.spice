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


* rovtrack bias mirror
.subckt bias vdda vss ibias lp lpb idle idleb vbp vbu vbc vbt

* BENCH CURRENT DIODE
* W 2.5 L 10 per 0.1 uA finger puts the diode in moderate inversion (gm/ID near 15).
* The long L keeps the sinks, whose drains sit near 2.4 V, within 2% of the diode.
xnd ibias ibias vss vss sg13_hv_nmos w=25u l=10u ng=10

* UNIT LINE
xnu vbu ibias vss vss sg13_hv_nmos w=25u l=10u ng=10  ; 1 uA, copy of the diode
xpu vbu vbu vdda vdda sg13_hv_pmos w=10u l=10u ng=20  ; twenty DAC unit devices at 50 nA each

* Four MIM plates of 70 um x 70 um (29 pF) hold the unit line against the charge kick of many DAC cells switching at once.
xcu1 vbu vdda cap_cmim w=70u l=70u
xcu2 vbu vdda cap_cmim w=70u l=70u
xcu3 vbu vdda cap_cmim w=70u l=70u
xcu4 vbu vdda cap_cmim w=70u l=70u

* COMPARATOR LINE
* The diode takes 0.5 uA in normal mode and 0.1 uA in lp, so every comparator source on vbp scales by 1/5 at once.
xnp0 vbp ibias vss vss sg13_hv_nmos w=2.5u l=10u ng=1  ; 0.1 uA, always on
xnp1 np1 ibias vss vss sg13_hv_nmos w=10u l=10u ng=4  ; 0.4 uA, normal mode only
xsp1 vbp lpb np1 vss sg13_hv_nmos w=1u l=0.45u ng=1  ; switch on the drain side keeps the sink source at vss
xpp vbp vbp vdda vdda sg13_hv_pmos w=5u l=4u ng=5  ; W 1 L 4 per 0.1 uA finger, the unit of every comparator source
* The line stays biased in idle as in pd. Pulled to vss in idle, it let every comparator source run far above
* its current while the diode brought the line back after the wake, about 33 uA more for 2 us at each wake
* at tt, and pulled to vdda it would leave the source drains floating and take microseconds to restart.

* CASCODE LINE
* xpcb has the density of a DAC cascode (W 0.5 L 2 per 50 nA), so a cell cascode source sits at nca.
* The stacked xpca1 and xpca2 (W 0.375, L 30 together) set the unit device VSD to 0.39 V at ss_cold
* and 0.54 V at ff_hot, about 0.2 V above its saturation knee at both.
* The line stays biased in idle, where the control switches every DAC cell off through its own switch.
* Pulled to vdda in idle, its swing at the wake coupled through the cell stacks into the unit line,
* which stood 0.9 mV low at the first sample, about 0.8 LSB at code 59.
xnc vbc ibias vss vss sg13_hv_nmos w=2.5u l=10u ng=1  ; 0.1 uA, which holds the normal duty power under 15 uW
xpcb vbc vbc nca vdda sg13_hv_pmos w=1u l=2u ng=2
xpca2 nca vbc nca1 vdda sg13_hv_pmos w=0.375u l=15u ng=1  ; sets the unit device VSD, above
xpca1 nca1 vbc vdda vdda sg13_hv_pmos w=0.375u l=15u ng=1  ; as xpca2, the two stacked for L 30 at 0.1 uA

* TRIM CASCODE LINE
* The trim cells take their own copy of the cascode line at half its current, so that it alone goes
* to vdda in idle and turns the trim cells off. The sink keeps its current in idle through the pull-up xut,
* so that neither its drain nor ibias takes a step at the wake. Each stack node gets its own pull-up,
* because with vbt at vdda all three stack devices are off and would leave nta and nta1 floating.
xnt vbt ibias vss vss sg13_hv_nmos w=1.25u l=10u ng=1  ; 50 nA
xptb vbt vbt nta vdda sg13_hv_pmos w=0.5u l=2u ng=1  ; one DAC cascode
xpta2 nta vbt nta1 vdda sg13_hv_pmos w=0.375u l=30u ng=1  ; L twice xpca2 at half its current
xpta1 nta1 vbt vdda vdda sg13_hv_pmos w=0.375u l=30u ng=1  ; as xpta2
xut vbt idleb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1  ; HV minimum, carries the 50 nA in idle
xuta nta idleb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1  ; HV minimum, carries no static current
xutb nta1 idleb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as xuta

* TRIM LINE RESTART
* The 50 nA sink alone would take several microseconds to pull the trim cascode gates back down from vdda.
* xcr is emptied in idle and joined to the line at the wake, so the line shares its charge and lands a little
* below its bias at once (265 mV at the first sample at tt), where it only widens the trim cells' VSD.
xcr vbr vss cap_cmim w=7u l=7u  ; 0.07 pF, about the line's own capacitance
xjr vbr idleb vbt vss sg13_hv_nmos w=1u l=0.45u ng=1  ; joins xcr to the line out of idle
xer vbr idle vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; empties xcr in idle

.ends bias

* rovtrack bias mirror
.subckt bias vdda vss ibias lp lpb idle idleb vbp vbu vbc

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
* The stacked xpca1 and xpca2 (W 0.375, L 20 together) set the unit device VSD to 0.39 V at ss_cold
* and 0.53 V at ff_hot, about 0.2 V above its saturation knee at both.
xnc ncs ibias vss vss sg13_hv_nmos w=3.75u l=10u ng=1  ; 0.15 uA, holds the lp total under 2.3 uA
xsc vbc idleb ncs vss sg13_hv_nmos w=1u l=0.45u ng=1  ; drain-side switch as xsp1
xpcb vbc vbc nca vdda sg13_hv_pmos w=1.5u l=2u ng=3
xpca2 nca vbc nca1 vdda sg13_hv_pmos w=0.375u l=10u ng=1
xpca1 nca1 vbc vdda vdda sg13_hv_pmos w=0.375u l=10u ng=1

* CASCODE LINE IN IDLE
* The line goes to vdda, which turns off every DAC and trim cascode. Each stack node gets its own pull-up,
* because with vbc at vdda all three stack devices are off and would leave nca and nca1 floating.
xuc vbc idleb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1  ; HV minimum, carries no static current
xua nca idleb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as xuc
xub nca1 idleb vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1  ; as xuc

* CASCODE LINE RESTART
* The 0.15 uA sink alone would take about 10 us to pull the cascode gates of every cell back down from vdda.
* xcr is emptied in idle and joined to the line at the wake, so the line shares its charge and lands below
* its bias at once. Below its bias the line only widens the unit device's VSD, which moved a cell's current
* by about 1% a volt at tt, and the stack then lifts the line from below.
xcr vbr vss cap_cmim w=25u l=25u  ; 0.93 pF, lands vbc 124 mV below its bias at the first sample at tt (79 mV at ss_cold)
xjr vbr idleb vbc vss sg13_hv_nmos w=1u l=0.45u ng=1  ; joins xcr to the line out of idle
xer vbr idle vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; empties xcr in idle

.ends bias

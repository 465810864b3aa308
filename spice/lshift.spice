* LEVEL SHIFTER, SAFE LOW
* Sized at sf, -40 C, dvdd 1.08 V, vdda 3.6 V. There a pull-down at vgs 1.08 V sinks 39 uA at vds 1.8 V
* and a latch pull-up at vsg 3.6 V sources 11.7 uA, a ratio of 3.4.
.subckt lshift vdda dvdd vss in out outb
xinp inb in dvdd dvdd sg13_lv_pmos w=0.45u l=0.13u ng=1 $ LV: only dvdd reaches it, full overdrive at 1.08 V
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives one HV gate

* LATCH
xpb xb x vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 $ long and narrow, 1/3.4 of a pull-down at the sizing crossing
xpx x xb vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 $ same as xpb
xnb xb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ 2x margin holds with half this width
xnx x inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ same as xnb
* The keeper sits on x alone, so while dvdd is absent x has a pull-down and xb has none, and a vdda ramp
* settles at x low. The latch nodes see only the output inverters, so the loads cannot tip the power-up race.
xkeep x xb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as strong as xnx, off whenever xb is low

* OUTPUTS
xop out xb vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 $ 20 fF load in a few ns
xon out xb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xobp outb x vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1
xobn outb x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends lshift

* LEVEL SHIFTER, SAFE HIGH
.subckt lshift_set vdda dvdd vss in out outb
xinp inb in dvdd dvdd sg13_lv_pmos w=0.45u l=0.13u ng=1 $ as in lshift
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as in lshift

* LATCH
xpb xb x vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 $ as in lshift
xpx x xb vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 $ as in lshift
xnb xb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as in lshift
xnx x inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as in lshift
* The keeper sits on xb here, so a vdda ramp without dvdd settles at out high.
xkeep xb x vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as strong as xnb, off whenever x is low

* OUTPUTS
xop out xb vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as in lshift
xon out xb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xobp outb x vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1
xobn outb x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends lshift_set

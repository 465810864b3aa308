* rovtrack comparator
.subckt cmp vdda dvdd vss inp inn out pd pdb vbp

* CURRENT SOURCES
* W 1 L 4 per finger as in the bias diode, 0.1 uA a finger (gm/ID near 9.5) in normal mode and 20 nA in lp.
* The tail and starved pd switches sit on the drain side, so those sources keep the diode VSG.
* The load switch sits on the source side and is wide (2 mV drop): on the drain side the charge
* held on its 25 um source drain in pd kicks n2 high at wake and gives a false 1.
xpt st vbp vdda vdda sg13_hv_pmos w=25u l=4u ng=25  ; tail 2.5 uA
xst tail pd st vdda sg13_hv_pmos w=2u l=0.45u ng=1
xsl sl pd vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
xpl n2 vbp sl vdda sg13_hv_pmos w=25u l=4u ng=25  ; common-source load 2.5 uA
xps ss vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=2  ; starved load 0.2 uA
xss n3 pd ss vdda sg13_hv_pmos w=1u l=0.45u ng=1

* INPUT PAIR
* W/L near 50 puts 1.25 uA (39 nA/um) in weak inversion, gm/ID near 21, and WL 20 um2 gives 1.0 mV sigma.
* inp drives the n1 side, so n1 falls and n2 rises when inp is above inn.
* At wake the tail charges the small n1 ahead of the mirror gates, so n1 overshoots and holds n2 low,
* the bit's pd state. At ss_cold the load can lift n2 first, which gives a false 1 of about 50 ns.
xp1 na inn tail vdda sg13_hv_pmos w=32u l=0.63u ng=4
xp2 n1 inp tail vdda sg13_hv_pmos w=32u l=0.63u ng=4

* MIRROR LOAD
* About 1 uA per square keeps gm/ID near 10 and VGS near 0.72 V, which leaves the pair 0.85 V of VSD
* at 0.5 V in. WL 30 um2 gives 1.3 mV sigma, 0.64 mV at the input through gm/ID 10 against 21.
xn1 na na vss vss sg13_hv_nmos w=6u l=5u ng=1
xn2 n1 na vss vss sg13_hv_nmos w=6u l=5u ng=1

* CLAMPED COMMON-SOURCE STAGE
* Twelve fingers of W 0.5 L 1, the same finger as the starved inverter input, so its trip tracks the clamp centre.
xn5 n2 n1 vss vss sg13_hv_nmos w=6u l=1u ng=12
xc1 n2 n2 n1 vss sg13_hv_nmos w=0.5u l=1u ng=1  ; clamp high, n2 near n1 plus one VGS
xc2 n1 n1 n2 vss sg13_hv_nmos w=0.5u l=1u ng=1  ; clamp low

* STARVED INVERTER
* A bit at 1 enters pd with n2 at the high clamp, and only leakage pulls it down, so the foot switch
* xnf cuts xn6 from vss in pd. Otherwise xn6 conducts against xp7 for most of every duty idle time.
xn6 n3 n2 foot vss sg13_hv_nmos w=0.5u l=1u ng=1  ; 0.2 uA at the centre of the clamps
xnf foot pdb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  ; 0.6 mV at 0.2 uA (tt) against n2's trip of 0.66 V
xp7 n3 pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1  ; holds the bit at 0 in pd

* FULL-SWING INVERTERS
* The first is skewed to trip near 0.96 V, so the slow starved rise reaches it early.
xn8 n4 n3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xp8 n4 n3 vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1
xn9 n5 n4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp9 n5 n4 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1

* OUTPUT STAGE
* HV devices on dvdd take the vdda-level n5 on their gates.
xn10 out n5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp10 out n5 dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1

.ends cmp

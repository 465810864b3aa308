.subckt trim vdda vss vbu vbc en0 en1 en2 en3 en0b en1b en2b en3b selr self r10 r20 r40 r80 f10 f20 f40 f80

* FOUR UNIT CELLS, ONE PER TAP
* source and cascode as the DAC unit, so one 50 nA unit at 10 kOhm is 0.5 mV
* a bit switch, then an NMOS steering pair: selr high picks string R, self high picks F
* the hold ties an off cell's cascode drain to vdda, and the selected steering device, with its
* gate at vdda and its source on the tap, holds the switch drain on the tap while the cell is off;
* a PMOS pair with its gate at 0 sat in weak inversion there and left that node floating
* switch, hold and steering devices at the HV minimum length, 0.3 to 0.5 um wide: each carries at
* most one 50 nA unit, so only their leakage and capacitance count; the on steering NMOS, 2.5 V
* above its tap, drops well under 1 mV, which only moves the cascode drain

xs0 s0 vbu vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
xc0 c0 vbc s0 vdda sg13_hv_pmos w=0.5u l=2u ng=1
xw0 d0 en0b c0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xh0 c0 en0 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xr0 d0 selr r10 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xf0 d0 self f10 vss sg13_hv_nmos w=0.5u l=0.45u ng=1

xs1 s1 vbu vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
xc1 c1 vbc s1 vdda sg13_hv_pmos w=0.5u l=2u ng=1
xw1 d1 en1b c1 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xh1 c1 en1 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xr1 d1 selr r20 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xf1 d1 self f20 vss sg13_hv_nmos w=0.5u l=0.45u ng=1

xs2 s2 vbu vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
xc2 c2 vbc s2 vdda sg13_hv_pmos w=0.5u l=2u ng=1
xw2 d2 en2b c2 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xh2 c2 en2 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xr2 d2 selr r40 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xf2 d2 self f40 vss sg13_hv_nmos w=0.5u l=0.45u ng=1

xs3 s3 vbu vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
xc3 c3 vbc s3 vdda sg13_hv_pmos w=0.5u l=2u ng=1
xw3 d3 en3b c3 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xh3 c3 en3 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xr3 d3 selr r80 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xf3 d3 self f80 vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends trim

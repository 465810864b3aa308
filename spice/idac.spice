.subckt idac vdda out vbu vbc en0 en1 en2 en3 en4 en5 en6 en0b en1b en2b en3b en4b en5b en6b

* UNIT CELL STACK, N UNITS AS N FINGERS OF ONE GEOMETRY
* source W 0.5 L 10 per finger: 50 nA in moderate inversion with sigma(I)/I near 2%
* cascode W 0.5 L 2 per finger: holds the source drain within 0.2% over the string swing
* switch W 0.5 L 0.45 per finger: off at vdda on its gate, on at 0 V
* hold W 0.3 L 0.45 for the whole bit: ties an off bit's cascode drain to vdda, so no node of it floats
* kick dummy, W 0.3 L 4 per unit on the unit line, source and drain on the bit's enable: a cell that
* turns on gives up part of its source channel charge to the line, and the dummy's channel forms at the
* same edge and takes it back

* bit 0, 1 unit
xs0 s0 vbu vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
xc0 c0 vbc s0 vdda sg13_hv_pmos w=0.5u l=2u ng=1
xw0 out en0b c0 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xh0 c0 en0 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk0 en0 vbu en0 vdda sg13_hv_pmos w=0.3u l=4u ng=1

* bit 1, 2 units
xs1 s1 vbu vdda vdda sg13_hv_pmos w=1u l=10u ng=2
xc1 c1 vbc s1 vdda sg13_hv_pmos w=1u l=2u ng=2
xw1 out en1b c1 vdda sg13_hv_pmos w=1u l=0.45u ng=2
xh1 c1 en1 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk1 en1 vbu en1 vdda sg13_hv_pmos w=0.6u l=4u ng=2

* bit 2, 4 units
xs2 s2 vbu vdda vdda sg13_hv_pmos w=2u l=10u ng=4
xc2 c2 vbc s2 vdda sg13_hv_pmos w=2u l=2u ng=4
xw2 out en2b c2 vdda sg13_hv_pmos w=2u l=0.45u ng=4
xh2 c2 en2 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk2 en2 vbu en2 vdda sg13_hv_pmos w=1.2u l=4u ng=4

* bit 3, 8 units
xs3 s3 vbu vdda vdda sg13_hv_pmos w=4u l=10u ng=8
xc3 c3 vbc s3 vdda sg13_hv_pmos w=4u l=2u ng=8
xw3 out en3b c3 vdda sg13_hv_pmos w=4u l=0.45u ng=8
xh3 c3 en3 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk3 en3 vbu en3 vdda sg13_hv_pmos w=2.4u l=4u ng=8

* bit 4, 16 units
xs4 s4 vbu vdda vdda sg13_hv_pmos w=8u l=10u ng=16
xc4 c4 vbc s4 vdda sg13_hv_pmos w=8u l=2u ng=16
xw4 out en4b c4 vdda sg13_hv_pmos w=8u l=0.45u ng=16
xh4 c4 en4 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk4 en4 vbu en4 vdda sg13_hv_pmos w=4.8u l=4u ng=16

* bit 5, 32 units
xs5 s5 vbu vdda vdda sg13_hv_pmos w=16u l=10u ng=32
xc5 c5 vbc s5 vdda sg13_hv_pmos w=16u l=2u ng=32
xw5 out en5b c5 vdda sg13_hv_pmos w=16u l=0.45u ng=32
xh5 c5 en5 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk5 en5 vbu en5 vdda sg13_hv_pmos w=9.6u l=4u ng=32

* extra unit, used only for |t| = 64
xs6 s6 vbu vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
xc6 c6 vbc s6 vdda sg13_hv_pmos w=0.5u l=2u ng=1
xw6 out en6b c6 vdda sg13_hv_pmos w=0.5u l=0.45u ng=1
xh6 c6 en6 vdda vdda sg13_hv_pmos w=0.3u l=0.45u ng=1
xk6 en6 vbu en6 vdda sg13_hv_pmos w=0.3u l=4u ng=1

.ends idac

.subckt string pin top t10 t20 t40 t80 vss

* TEN 10 KOHM SEGMENTS FROM THE PIN END
* rppd at 1 um width: 38.7 um gives 10.0 kOhm with the heads at tt, and the
* width keeps the 1.5% sheet mismatch and the 0.01 um edge spread near 1%
xr1 pin t10 vss rppd w=1e-6 l=38.7e-6
xr2 t10 t20 vss rppd w=1e-6 l=38.7e-6
xr3 t20 n30 vss rppd w=1e-6 l=38.7e-6
xr4 n30 t40 vss rppd w=1e-6 l=38.7e-6
xr5 t40 n50 vss rppd w=1e-6 l=38.7e-6
xr6 n50 n60 vss rppd w=1e-6 l=38.7e-6
xr7 n60 n70 vss rppd w=1e-6 l=38.7e-6
xr8 n70 t80 vss rppd w=1e-6 l=38.7e-6
xr9 t80 n90 vss rppd w=1e-6 l=38.7e-6
xr10 n90 top vss rppd w=1e-6 l=38.7e-6

.ends string

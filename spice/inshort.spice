* INPUT SHORT
* On-resistance at tt, 27 C, vdda 3.3 V: 406 ohm at 0.5 V and 503 ohm at 1.0 V (benches/lshift.sp).
.subckt inshort a b on onb vdda vss
xn a on b vss sg13_hv_nmos w=4u l=0.45u ng=1 $ carries the current, vgs 2 V or more at the signal levels
xp a onb b vdda sg13_hv_pmos w=4u l=0.45u ng=1 $ weak below 1 V, its opposite gate edge cancels part of the NMOS feedthrough
.ends inshort

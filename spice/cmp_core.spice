* rovtrack comparator core: one comparator with its two input strings and its trim injector
.include "cmp.spice"
.include "string.spice"
.include "trim.spice"

.subckt cmp_core vdda dvdd vss vfb vref inp inn out pd pdb vbp vbu vbc t0 t1 t2 t3 t0b t1b t2b t3b selr self

* INPUT STRINGS
* F hangs from vfb and R from vref, the comparator and the DAC at the far end
xsf vfb inp f10 f20 f40 f80 vss string
xsr vref inn r10 r20 r40 r80 vss string

* TRIM INJECTOR
* selr high steers to string R, self high to string F
xtrim vdda vss vbu vbc t0 t1 t2 t3 t0b t1b t2b t3b selr self r10 r20 r40 r80 f10 f20 f40 f80 trim

* COMPARATOR
xcmp vdda dvdd vss inp inn out pd pdb vbp cmp

.ends cmp_core

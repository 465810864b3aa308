rovtrack model parameters: one extracted comparator core with its window DACs and the bias block
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLIES AND BIAS
vvdda vdda 0 {vdd}
vvdvdd dvdd 0 {dvdd}
iibias vdda ibias 1u
xbias vdda 0 ibias lp_a lpb_a idle_a idleb_a vbp vbu vbc vbt bias

* CONVERTER SOURCES, 1 KOHM EACH
vsfb sfb0 0 dc 0.75
vstep sfb sfb0 dc 0 pwl(0 0 1 0)
rsfb sfb vfb 1k
vsref sref 0 dc 0.75
rsref sref vref 1k

* MODE LINES
* The DC analyses take the sources' dc values (pd released, no step). Each transient's operating
* point is taken in pd at its first level, and pd is released at 22 ns (the wake).
vpd pd_d0 0 dc 0 pwl(0 @DVDD@ 20n @DVDD@ 22n 0)
xbpd pd_d pd_d0 dvdd 0 sg13g2_buf_1
xlpd vdda dvdd 0 pd_d pd_a pdb_a lshift_set
vlp lp_d0 0 dc 0
xblp lp_d lp_d0 dvdd 0 sg13g2_buf_1
xllp vdda dvdd 0 lp_d lp_a lpb_a lshift
vidle idle_d0 0 dc 0 pwl(0 0 1 0)
xbidle idle_d idle_d0 dvdd 0 sg13g2_buf_1
xlidle vdda dvdd 0 idle_d idle_a idleb_a lshift_set

* STATIC LINES
* trim code 0 on string R and the F DAC off, at the levels their shifters hold; the lines that
* switch (pd, lp and the R DAC) go through kit buffers and level shifters as in afe
vtoff toff 0 0
vton ton 0 {vdd}

* R DAC LINES
* each bit from a logic source through a kit buffer and a level shifter, as in afe
vr0 r0_s 0 dc 0 pwl(0 0 1 0)
xbr0 r0_d r0_s dvdd 0 sg13g2_buf_1
xlr0 vdda dvdd 0 r0_d r0_a r0b_a lshift
vr1 r1_s 0 dc 0 pwl(0 0 1 0)
xbr1 r1_d r1_s dvdd 0 sg13g2_buf_1
xlr1 vdda dvdd 0 r1_d r1_a r1b_a lshift
vr2 r2_s 0 dc 0 pwl(0 0 1 0)
xbr2 r2_d r2_s dvdd 0 sg13g2_buf_1
xlr2 vdda dvdd 0 r2_d r2_a r2b_a lshift
vr3 r3_s 0 dc 0 pwl(0 0 1 0)
xbr3 r3_d r3_s dvdd 0 sg13g2_buf_1
xlr3 vdda dvdd 0 r3_d r3_a r3b_a lshift
vr4 r4_s 0 dc 0 pwl(0 0 1 0)
xbr4 r4_d r4_s dvdd 0 sg13g2_buf_1
xlr4 vdda dvdd 0 r4_d r4_a r4b_a lshift
vr5 r5_s 0 dc 0 pwl(0 0 1 0)
xbr5 r5_d r5_s dvdd 0 sg13g2_buf_1
xlr5 vdda dvdd 0 r5_d r5_a r5b_a lshift
vr6 r6_s 0 dc 0 pwl(0 0 1 0)
xbr6 r6_d r6_s dvdd 0 sg13g2_buf_1
xlr6 vdda dvdd 0 r6_d r6_a r6b_a lshift

* DACS AND CORE
xdr vdda inn vbu vbc r0_a r1_a r2_a r3_a r4_a r5_a r6_a r0b_a r1b_a r2b_a r3b_a r4b_a r5b_a r6b_a idac
xdf vdda inp vbu vbc toff toff toff toff toff toff toff ton ton ton ton ton ton ton idac
xcore vdda dvdd 0 vfb vref inp inn out pd_a pdb_a vbp vbu vbt toff toff toff toff ton ton ton ton
+ ton toff cmp_core
xload q out dvdd 0 sg13g2_buf_1

* WIRE LOADS
* as afe carries them between its blocks
cw_vbu vbu 0 200f
cw_vbc vbc 0 200f
cw_vbt vbt 0 100f
cw_vbp vbp 0 100f
cw_vfb vfb 0 100f
cw_vref vref 0 100f

* PROBES
bepin epin 0 v=v(vfb)-v(vref)
bshift shift 0 v=v(inn)-v(vref)
bhalf half 0 v=v(dvdd)/2

.control
set num_threads=1
.include "@ROOT@/benches/lib/solver.ctl"
set wr_singlescale
set wr_vecnames
option numdgt=7

* EDGE SEARCH, CODE 0
* pd released (the pd source ends low), then a coarse sweep and a fine one each way
dc vsfb 0.73 0.77 0.5e-3
meas dc sc find v(sfb0) when v(out)=v(half) cross=1
let sa = sc - 0.6e-3
let sb = sc + 0.6e-3
set sa = "$&sa"
set sb = "$&sb"
dc vsfb $sa $sb 20e-6
meas dc erise find v(epin) when v(out)=v(half) cross=1
meas dc srise find v(sfb0) when v(out)=v(half) cross=1
echo "edge_rise_v = $&erise"
set srise = "$&srise"
dc vsfb $sb $sa -20e-6
meas dc efall find v(epin) when v(out)=v(half) cross=1
meas dc sfall find v(sfb0) when v(out)=v(half) cross=1
echo "edge_fall_v = $&efall"
let scentre = ($srise + sfall)/2
echo "centre_normal_v = $&scentre"
set scentre = "$&scentre"

* DAC CELL WEIGHTS
* the R DAC's shift of inn against the vref pin, each bit alone, with e near the edge
alter vsfb dc = $scentre
op
echo "shift_code0_v = $&v(shift)"
foreach bit 0 1 2 3 4 5 6
  alter vr$bit dc = @DVDD@
  op
  echo "shift_bit{$bit}_v = $&v(shift)"
  alter vr$bit dc = 0
end
alter vr0 dc = @DVDD@
alter vr1 dc = @DVDD@
alter vr2 dc = @DVDD@
alter vr3 dc = @DVDD@
alter vr4 dc = @DVDD@
alter vr5 dc = @DVDD@
op
echo "shift_code63_v = $&v(shift)"
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = 0

* COMPARATOR STEPS
* levels against the centre of the edges found in the same mode
alter vsfb dc = $scentre
alter vpd dc = @DVDD@
alter vstep dc = @LEVEL0@
alter @vstep[pwl] = [ @PWL_NORMAL@ ]
tran @TSTEP_NORMAL@ @TSTOP_NORMAL@ 0 @TSTEP_NORMAL@
wrdata @OUT@/steps_normal.txt v(epin) v(out)

alter vpd dc = 0
alter vstep dc = 0
alter vlp dc = @DVDD@
dc vsfb $sa $sb 20e-6
meas dc erise_lp find v(epin) when v(out)=v(half) cross=1
meas dc srise_lp find v(sfb0) when v(out)=v(half) cross=1
echo "edge_rise_lp_v = $&erise_lp"
set srise_lp = "$&srise_lp"
dc vsfb $sb $sa -20e-6
meas dc efall_lp find v(epin) when v(out)=v(half) cross=1
meas dc sfall_lp find v(sfb0) when v(out)=v(half) cross=1
echo "edge_fall_lp_v = $&efall_lp"
let scentre_lp = ($srise_lp + sfall_lp)/2
set scentre_lp = "$&scentre_lp"
alter vsfb dc = $scentre_lp
alter vpd dc = @DVDD@
alter vstep dc = @LEVEL0@
alter @vstep[pwl] = [ @PWL_LP@ ]
tran @TSTEP_LP@ @TSTOP_LP@ 0 @TSTEP_LP@
wrdata @OUT@/steps_lp.txt v(epin) v(out)
alter vlp dc = 0

* RESTART FROM IDLE
* the control holds pd with idle, so both are released together at 22 ns, with e at the wake level
alter vsfb dc = $scentre
alter vstep dc = @LEVEL0@
alter @vstep[pwl] = [ 0 @LEVEL0@ 1 @LEVEL0@ ]
alter vidle dc = @DVDD@
alter @vidle[pwl] = [ 0 @DVDD@ 20n @DVDD@ 22n 0 ]
tran @TSTEP_NORMAL@ @TSTOP_RESTART_NORMAL@ 0 @TSTEP_NORMAL@
wrdata @OUT@/restart_normal.txt v(epin) v(out)
alter vsfb dc = $scentre_lp
alter vlp dc = @DVDD@
tran @TSTEP_LP@ @TSTOP_RESTART_LP@ 0 @TSTEP_LP@
wrdata @OUT@/restart_lp.txt v(epin) v(out)
alter vlp dc = 0
alter vidle dc = 0
alter @vidle[pwl] = [ 0 0 1 0 ]

* UNIT-LINE KICK
* code 0 to 63 in one move, with the comparator far from its edge, and the shift of inn read
* until the unit line has recovered
alter vsfb dc = 0.70
alter vstep dc = 0
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vr0[pwl] = [ 0 0 @KICK_AT@ 0 @KICK_EDGE@ @DVDD@ ]
alter @vr1[pwl] = [ 0 0 @KICK_AT@ 0 @KICK_EDGE@ @DVDD@ ]
alter @vr2[pwl] = [ 0 0 @KICK_AT@ 0 @KICK_EDGE@ @DVDD@ ]
alter @vr3[pwl] = [ 0 0 @KICK_AT@ 0 @KICK_EDGE@ @DVDD@ ]
alter @vr4[pwl] = [ 0 0 @KICK_AT@ 0 @KICK_EDGE@ @DVDD@ ]
alter @vr5[pwl] = [ 0 0 @KICK_AT@ 0 @KICK_EDGE@ @DVDD@ ]
tran @TSTEP_KICK@ @TSTOP_KICK@ 0 @TSTEP_KICK@
wrdata @OUT@/kick.txt v(shift)
echo "blocks done"
.endc
.end

rovtrack comparator input-referred noise, an estimate from .noise on the extracted core at its trip point
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/lshift.spice"

* SUPPLIES AND BIAS
* the bias block stays schematic; the core is the extracted netlist that signoff supplies
vvdda vdda 0 {vdd}
vvdvdd dvdd 0 {dvdd}
iibias vdda ibias 1u
xbias vdda 0 ibias lp_a lpb_a 0 vdda vbp vbu vbc vbt bias

* CONVERTER SOURCES, 1 KOHM EACH
* The source resistors are noiseless, so the figure is the IP's own noise and not the converter's.
vsfb sfb 0 dc 0.75 ac 1
rsfb sfb vfb 1k noisy=0
vsref sref 0 dc 0.75
rsref sref vref 1k noisy=0

* STATIC LINES
* as in the core bench: pd released, normal mode, trim code 0 with the steering on string R
vlow low 0 0
xbpd pd_d low dvdd 0 sg13g2_buf_1
xlpd vdda dvdd 0 pd_d pd_a pdb_a lshift_set
xblp lp_d low dvdd 0 sg13g2_buf_1
xllp vdda dvdd 0 lp_d lp_a lpb_a lshift
xbt0 t0_d low dvdd 0 sg13g2_buf_1
xlt0 vdda dvdd 0 t0_d t0_a t0b_a lshift
xbt1 t1_d low dvdd 0 sg13g2_buf_1
xlt1 vdda dvdd 0 t1_d t1_a t1b_a lshift
xbt2 t2_d low dvdd 0 sg13g2_buf_1
xlt2 vdda dvdd 0 t2_d t2_a t2b_a lshift
xbt3 t3_d low dvdd 0 sg13g2_buf_1
xlt3 vdda dvdd 0 t3_d t3_a t3b_a lshift
xbt4 t4_d low dvdd 0 sg13g2_buf_1
xlt4 vdda dvdd 0 t4_d sel_a selb_a lshift

* CORE AND ITS LOAD
xcore vdda dvdd 0 vfb vref inp inn out pd_a pdb_a vbp vbu vbt t0_a t1_a t2_a t3_a t0b_a t1b_a t2b_a t3b_a
+ selb_a sel_a cmp_core
xload q out dvdd 0 sg13g2_buf_1

* PROBES
bepin epin 0 v=v(vfb)-v(vref)
bhalf half 0 v=v(dvdd)/2

.control
set num_threads=1

* TRIP SEARCH
* A coarse sweep, then sweeps narrowed around each crossing of the output. The chain's gain
* is near 1e8, so out leaves its rails within one 75 nV point of the last sweep. The check
* below takes the starved inverter's output instead (gain near 1e6, linear over about 1.5 uV),
* so the first stage, read below, is well inside its linear range.
dc vsfb 0.73 0.77 0.5e-3
meas dc trip find v(sfb) when v(out)=v(half) cross=1
set span = 0.6e-3
foreach pass 1 2 3
  let from = trip - $span
  let to = trip + $span
  let step = $span/20
  set from = "$&from"
  set to = "$&to"
  set span = "$&step"
  dc vsfb $from $to $span
  meas dc trip find v(sfb) when v(out)=v(half) cross=1
end
alter vsfb dc = $&trip
op
let n3_share = v(xcore.xcmp.n3)/v(vdda)
let trip_mv = v(epin)*1e3
echo "trip_mv = $&trip_mv"
echo "n3_share = $&n3_share"
if (n3_share lt 0.1) or (n3_share gt 0.9)
  echo "noise: the starved inverter sits at a rail after the trip search, so the point is not a trip point"
  quit 1
end

* FIRST STAGE
* gain and -3 dB frequency from the vfb source to the first stage's output
ac dec 20 1k 1g
let gain_n1 = vm(xcore.xcmp.n1)
meas ac gain0 find gain_n1 at=1e3
let corner_level = gain0/sqrt(2)
meas ac f1 when gain_n1=corner_level fall=1
let f1_khz = f1/1e3
echo "first_stage_gain = $&gain0"
echo "first_stage_khz = $&f1_khz"
set gain0 = "$&gain0"

* NOISE
* The noise at the first stage's output, over its DC gain, is the input noise of the string,
* the pair, the mirror and the bias, each weighted by the first stage's own response. That
* response sets what reaches the bit: at the trip it has one pole near 70 kHz and falls more
* slowly above a few hundred kHz, so a brick wall at pi/2 f1 would read about 20% low. The
* stages after it add their noise divided by its gain near 160. The lower bound is 1 kHz,
* because slower flicker noise moves the threshold over milliseconds, as the offset's drift does.
noise v(xcore.xcmp.n1) vsfb dec 20 1k 1g 1

* The analysis leaves the integrated plot current, with rms totals, and the spectra in the
* plot before it. noise_totals.txt keeps every device's total, where a negative one would show
* the kit's negative thermal noise of a fully-on switch.
let input_noise_uv = onoise_total/$gain0*1e6
print all > noise_totals.txt
set input_noise_uv = "$&input_noise_uv"
destroy $curplot
let density_nv = inoise_spectrum[20]*1e9
let density_at = frequency[20]
echo "density_at_hz = $&density_at"
echo "density_nv = $&density_nv"
echo "input_noise_uv = $input_noise_uv"
.endc
.end

# Crossings

The locked corners pair slow transistors with cold, low supply and high rppd, and fast transistors with hot, high supply and low rppd. The crossings take each block's shortest bench to the other combinations that the specification's ranges allow: skewed transistors, fast and hot at the low supply, rppd against the transistors, and a power-up in both supply orders. They run once outside CI, and every result below is kept, failures too.

## How they were run

The circuits are those of commit f7342e9. spice/ and the existing benches did not change from it up to 018d70a, while the runs went on. The response at sf_cold_3v0 and the second kick runs at tt, ss_cold and ss_bcs_cold ran later on the same circuits, the kick runs with the AC measure of tau. Every case is one `signoff sim benches/crossings.toml BENCH --corner C --samples 0`, and `make -j2 -k crossings` runs the whole set into build/crossings, prints each case's figures and fails when a run fails. benches/crossings.toml sits outside signoff/ and includes no limits file, because `signoff sim` runs without one, so the figures below are set against the rows of signoff/rovtrack.limits.toml in the tables here, not by signoff. The trim injector's steering pair has since become NMOS (commit 23e23f6), and the crossings were not run again with it.

All figures come from ngspice with the kit's models. The blocks are schematics except cmp_core, which is the C-only extraction of build/gds/cmp_core.gds in every bench that holds it (core, response, trim, power, kick, powerup). cmp.sp drives the schematic comparator spice/cmp.spice alone. There are no mismatch samples, so the trim runs show the search and the held offset of the nominal part only.

| crossing | transistors | vdda (V) | dvdd (V) | temp (°C) | rppd, MIM |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 1.2 | 27 | typ |
| ss_cold | ss | 3.0 | 1.08 | -40 | wcs |
| ff_hot_3v0 | ff | 3.0 | 1.08 | 105 | bcs |
| sf_cold_3v0, sf_hot_3v0 | sf | 3.0 | 1.08 | -40, 105 | typ |
| fs_cold_3v0, fs_hot_3v0 | fs | 3.0 | 1.08 | -40, 105 | typ |
| sf_cold_3v6, sf_hot_3v6 | sf | 3.6 | 1.08 | -40, 105 | typ |
| fs_cold_3v6, fs_hot_3v6 | fs | 3.6 | 1.08 | -40, 105 | typ |
| ff_wcs_27, ff_wcs_hot | ff | 3.0 | 1.08 | 27, 105 | wcs |
| ss_bcs_27, ss_bcs_cold | ss | 3.0 | 1.08 | 27, -40 | bcs |

ss_cold is the locked corner of that name. At the skewed corners each block runs at the supply we judged worst for it:

- comparator, core, response and trim at 3.0 V, where the tail of the input pair has the least headroom over an input of 1.0 V plus the DAC shift;
- level shifter at 3.6 V, where the latch PMOS is strongest against the pull-downs driven from 1.08 V;
- kick at 3.6 V, because the DAC switch gates and the kick dummies swing the whole of vdda, so the charge moved on the unit line is largest;
- power at 3.6 V, the highest supply.

The rppd crossings run at 3.0 V for every block. ff with wcs is taken hot, where rppd is highest (+170 ppm/K), so the string drop and the DAC output voltage are largest. ss with bcs is taken cold, where the transistors are slowest and the LSB smallest.

## Comparator (cmp.sp)

Schematic comparator with the bias block and its 100 kΩ strings, input at 0.75 V, steps from 2.5 mV on one side of the found trip to 3 mV on the other.

| crossing | trip (mV) | clamp hi, lo (V) | t_rise, t_fall (ns) | lp t_rise, t_fall (ns) | i_vdda (µA) | t_wake (ns) | wake glitch (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.338 | 1.42, 0.058 | 58.7, 71.9 | 146, 245 | 7.79 | 134 | 0.00003 |
| ss_cold | 0.334 | 1.62, 0.045 | 54.5, 68.5 | 129, 224 | 7.72 | 132 | 1.19 |
| ff_hot_3v0 | 0.338 | 1.16, 0.073 | 63.5, 71.2 | 162, 244 | 7.78 | 137 | 0.00003 |
| sf_cold_3v0 | 0.338 | 1.57, 0.045 | 52.6, 67.5 | 126, 224 | 7.78 | 124 | 0.00003 |
| sf_hot_3v0 | 0.334 | 1.32, 0.074 | 66.7, 75.6 | 170, 257 | 7.76 | 141 | 0.00003 |
| fs_cold_3v0 | 0.334 | 1.46, 0.044 | 51.9, 65.1 | 124, 215 | 7.76 | 129 | 1.18 |
| fs_hot_3v0 | 0.338 | 1.21, 0.073 | 65.6, 72.5 | 167, 245 | 7.74 | 142 | 0.00003 |
| ff_wcs_27 | 0.318 | 1.31, 0.057 | 59.1, 70.0 | 143, 233 | 7.79 | 133 | 0.00003 |
| ff_wcs_hot | 0.338 | 1.16, 0.073 | 66.2, 73.4 | 165, 246 | 7.78 | 140 | 0.00003 |
| ss_bcs_27 | 0.314 | 1.52, 0.058 | 58.6, 70.5 | 150, 240 | 7.71 | 136 | 0.00003 |
| ss_bcs_cold | 0.334 | 1.62, 0.045 | 51.8, 66.3 | 127, 222 | 7.72 | 128 | 1.20 |

The comparator works at every crossing. The slowest normal response is 75.6 ns (sf_hot_3v0) and the slowest lp response 257 ns, against 300 ns and 2.5 µs for the whole path. The clamps stay on either side of the starved inverter's trip, and the wake is within 142 ns.

At ss_cold, fs_cold_3v0 and ss_bcs_cold, the cases with slow PMOS at -40 °C, the output rises to 1.19 V for about 50 ns after pd is released while the input sits 3 mV below the trip (t_wake_lo_ns 48 to 50). It settles to the right level long before the control samples the bit at 1.5 µs, so the wake row is not at risk, but the glitch is a full-swing wrong bit and is not seen at any other crossing.

## Drawn core (core.sp)

Extracted cmp_core alone, 1 kΩ sources, schematic bias, stdcell load. The row core_response allows 300 ns.

| crossing | t_rise (ns) | t_fall (ns) | t_ns |
|---|---|---|---|
| tt | 115 | 156 | 156 |
| ss_cold | 106 | 151 | 151 |
| ff_hot_3v0 | 124 | 150 | 150 |
| sf_cold_3v0 | 101 | 147 | 147 |
| sf_hot_3v0 | 131 | 162 | 162 |
| fs_cold_3v0 | 99.4 | 141 | 141 |
| fs_hot_3v0 | 129 | 155 | 155 |
| ff_wcs_27 | 112 | 149 | 149 |
| ff_wcs_hot | 128 | 154 | 154 |
| ss_bcs_27 | 116 | 156 | 156 |
| ss_bcs_cold | 101 | 147 | 147 |

Met at every crossing, worst 162 ns at sf_hot_3v0. The found edge is 0.35 mV at every crossing.

## Response on afe (response.sp, R2)

afe with the extracted cores, normal mode, codes 0, +40 and -40 at vref 0.75 V and code 0 at vref 0.5 and 1.0 V. The row resp_normal allows 300 ns.

| crossing | vref 0.5 V (ns) | vref 0.75 V (ns) | vref 1.0 V (ns) | t_ns | edges at code 0, hi and lo (mV) |
|---|---|---|---|---|---|
| tt | 161 | 161 | 162 | 162 | 5.47, 0.35 |
| sf_cold_3v0 | 153 | 153 | 153 | 153 | 5.39, 0.35 |
| sf_hot_3v0 | 168 | 168 | 168 | 168 | 5.51, 0.35 |
| fs_cold_3v0 | 147 | 147 | 147 | 147 | 5.43, 0.35 |
| fs_hot_3v0 | 160 | 161 | 161 | 161 | 5.51, 0.35 |

Met at every skewed crossing. vref 0.5 V with slow NMOS and fast PMOS (the R2 case) is within 1 ns of vref 0.75 V at both temperatures, so the pair keeps enough VSD there.

## Level shifter and input short (lshift.sp)

Delays from the buffered input at dvdd/2 to out at vdda/2 with 20 fF on each output, worst of lshift and lshift_set. The static current is that of both shifters.

| crossing | t_rise (ns) | t_fall (ns) | i_static (nA) | r_on at 0.5 V, 1.0 V (Ω) |
|---|---|---|---|---|
| tt | 0.823 | 4.05 | 0.047 | 406, 503 |
| ss_cold | 1.19 | 4.48 | 0.0018 | 360, 480 |
| ff_hot_3v0 | 0.978 | 5.23 | 7.65 | 543, 722 |
| sf_cold_3v6 | 1.11 | 3.61 | 0.011 | 306, 353 |
| sf_hot_3v6 | 1.50 | 5.36 | 2.95 | 511, 616 |
| fs_cold_3v6 | 0.879 | 3.17 | 0.0042 | 287, 329 |
| fs_hot_3v6 | 1.23 | 4.82 | 1.00 | 476, 570 |
| ff_wcs_27 | 0.827 | 4.21 | 0.478 | 412, 538 |
| ff_wcs_hot | 0.978 | 5.23 | 7.65 | 543, 722 |
| ss_bcs_27 | 1.40 | 5.51 | 0.0032 | 475, 648 |
| ss_bcs_cold | 1.19 | 4.48 | 0.0018 | 360, 480 |

Full swing at every crossing (swing error below 0.3 µV) and every delay under 6 ns. The sizing crossing sf_cold_3v6 repeats the bare ngspice run of level-shifter.md (1.11 and 3.61 ns). The short's on-resistance is highest hot (722 Ω at 1.0 V), which is still well below the 1 kΩ of the sources.

## DAC, bias and unit line (kick.sp)

The run of moves from code 0 to +63, one decision apart. The residual is read at the sample after the last move, and the budget is 0.25 LSB.

| crossing | LSB (mV) | kick hi, lo (LSB) | unit line up, down (mV) | tau (µs) | tau from |
|---|---|---|---|---|---|
| tt | 5.11 | 0.087, 0.086 | 1.90, -1.24 | 4.99 | pole |
| ss_cold | 5.54 | 0.040, 0.039 | 1.50, -0.97 | 4.68 | pole |
| ff_hot_3v0 | 4.65 | 0.222, 0.219 | 2.13, -1.91 | 3.43 | fit |
| sf_cold_3v6 | 5.10 | -0.069, -0.068 | 1.92, -0.73 | 7.94 | fit |
| sf_hot_3v6 | 5.19 | 0.141, 0.139 | 2.08, -1.51 | 2.73 | fit |
| fs_cold_3v6 | 5.10 | -0.052, -0.052 | 1.72, -0.83 | 9.13 | fit |
| fs_hot_3v6 | 5.20 | 0.146, 0.144 | 1.89, -1.59 | 2.98 | fit |
| ff_wcs_27 | 5.61 | 0.112, 0.111 | 1.77, -1.21 | 2.00 | fit |
| ff_wcs_hot | 5.68 | 0.197, 0.194 | 1.79, -1.61 | 3.96 | fit |
| ss_bcs_27 | 4.58 | 0.141, 0.139 | 1.85, -1.54 | 2.21 | fit |
| ss_bcs_cold | 4.54 | 0.041, 0.040 | 1.78, -1.16 | 3.97 | pole |

The kick stays within 0.25 LSB at every crossing. The worst is 0.222 LSB at ff_hot_3v0, fast and hot at 3.0 V, which is 11% below the budget and the largest of all runs. It is larger there than at the rppd crossing ff_wcs_hot (0.197 LSB), because the LSB is smallest with bcs rppd.

The first runs at tt, ss_cold and ss_bcs_cold failed in the bench, not in the block. tau_us was fitted as 4/ln((vbu at 11 µs - end)/(vbu at 15 µs - end)), and with the kick dummies the line had crossed its end value between the two reads (at tt -94 µV at 11 µs and +10 µV at 15 µs), so the logarithm had no argument. kick.sp now takes tau from the unit line's pole in an AC run, and those three cases were run again with it: their figures above come from the second runs, and the kick and LSB figures matched the first runs. The rows marked "fit" keep the old two-point fit, whose residual is a few µV, so their tau is not a time constant of the line. The LSB spans 4.54 mV (ss_bcs_cold) to 5.68 mV (ff_wcs_hot).

## Strings, trim and power (power.sp, trim.sp)

| crossing | normal (µW) | lp (µW) |
|---|---|---|
| tt | 42.7 | 14.6 |
| ss_cold | 38.4 | 13.2 |
| ff_hot_3v0 | 38.8 | 13.3 |
| sf_cold_3v6 | 47.0 | 16.0 |
| sf_hot_3v6 | 46.8 | 16.0 |
| fs_cold_3v6 | 46.9 | 16.0 |
| fs_hot_3v6 | 46.7 | 16.0 |
| ff_wcs_27 | 38.9 | 13.2 |
| ff_wcs_hot | 38.8 | 13.3 |
| ss_bcs_27 | 38.4 | 13.2 |
| ss_bcs_cold | 38.4 | 13.2 |

Every current is mirrored from the 1 µA bench current, so the power follows the supply alone (12.9 µA normal, 4.4 µA lp). The rows power_normal and power_lp are set at typical, and even at 3.6 V the crossings stay below their 70 and 20 µW.

| crossing | untrimmed (mV) | held, normal (mV) | held, lp (mV) | offset_mv |
|---|---|---|---|---|
| tt | 0.350 | 0.351 | 0.449 | 0.449 |
| ss_cold | 0.350 | 0.351 | 0.449 | 0.449 |
| ff_hot_3v0 | 0.383 | 0.418 | 0.382 | 0.418 |
| sf_cold_3v0 | 0.350 | 0.351 | 0.449 | 0.449 |
| sf_hot_3v0 | 0.350 | 0.351 | 0.449 | 0.449 |
| fs_cold_3v0 | 0.350 | 0.351 | 0.449 | 0.449 |
| fs_hot_3v0 | 0.350 | 0.351 | 0.449 | 0.449 |
| ff_wcs_27 | 0.350 | 0.351 | 0.516 | 0.516 |
| ff_wcs_hot | 0.383 | 0.418 | 0.516 | 0.516 |
| ss_bcs_27 | 0.317 | 0.351 | 0.383 | 0.383 |
| ss_bcs_cold | 0.350 | 0.351 | 0.382 | 0.382 |

The trim search found hi 0 and lo -1 at every crossing, and the held offset of the nominal part is at most 0.52 mV against 2 mV. The held trips fall on the grid of the fine sweep (steps of about 33 µV), so equal values at different crossings mean a drift below one step, not a missing run.

## Power-up (powerup.sp)

afe with code 0 and pd asserted at the dvdd level. vdda ramps from 0 in 10 µs while dvdd is 0, then dvdd ramps in 10 µs, or the reverse. The bench current ramps with vdda, and vfb and vref are driven at 0.7525 and 0.75 V through 1 kΩ from the start. pd is released at 100 µs and the bits are read 8 µs later. A shifter counts as wrong when out or outb is more than 5% of vdda from its level: the safe state with vdda alone (pd_a high, short open, every DAC and trim cell off), its input with both supplies.

| corner | order | wrong with vdda alone | wrong with both | i_vdda, i_dvdd with both (µA) | peak i_vdda, i_dvdd (µA) | unit line settled (µs) | bits hi, lo |
|---|---|---|---|---|---|---|---|
| tt | vdda first | 0 of 41 | 0 of 41 | 2.70, 0.005 | 46.8, 0.21 | 46.2 | 0, 1 |
| tt | dvdd first | | 0 of 41 | 2.70, 0.005 | 3.2, 24.9 | 46.2 | 0, 1 |
| ss_cold | vdda first | 0 of 41 | 0 of 41 | 2.69, 0.0005 | 34.5, 0.23 | 49.8 | 0, 1 |
| ss_cold | dvdd first | | 0 of 41 | 2.69, 0.0004 | 7.9, 5.0 | 49.8 | 0, 1 |
| sf_cold_3v6 | vdda first | 0 of 41 | 0 of 41 | 2.70, 0.001 | 66.3, 0.25 | 41.7 | 0, 1 |
| sf_cold_3v6 | dvdd first | | 0 of 41 | 2.71, 0.001 | 9.9, 8.6 | 41.7 | 0, 1 |

All 41 shifters powered up in the safe state with dvdd at 0, and all followed their inputs once both supplies were up, in both orders, at tt and at the two cold corners where the shifters are weakest. With both supplies up and pd asserted, vdda draws 2.7 µA, the pd current of the bias lines. After pd release both bits read e inside the window.

Two things showed up that no row covers:

- The unit line needs 42 to 50 µs after vdda reaches its level to come within 1 mV of its final value. Its MIM plates sit between the line and vdda, so the line rises with vdda, and the 1 µA diode then pulls 29 pF down by about 0.9 V. An earlier version of the same deck released pd 5 µs after the vdda ramp of the dvdd-first order at tt, and both bits then read 1 (e above the window) for the whole 8 µs read window. A window edge is only right once the line has settled, so pd must stay asserted for about 50 µs after vdda comes up, or the first decisions will be taken against a wrong LSB.
- With both supplies at 0, the converter sources push 18.7 µA (tt), 11.9 µA (ss_cold) or 17.5 µA (sf_cold_3v6) into the pins, and it returns through the vdda net. That is a drop of about 9 mV on each 1 kΩ source while the IP is unpowered. The junction that carries it was not traced.

## Run times

Wall-clock seconds of each case, measured while other simulations kept the 8 cores loaded at about 10, so CPU times are shorter. The block benches (cmp, lshift, core) took 3 to 18 s at every crossing.

| crossing | kick | power | trim | response | powerup |
|---|---|---|---|---|---|
| tt | 121 | 19 | 118 | 292 | 222 |
| ss_cold | 701 | 70 | 682 | | 244 |
| ff_hot_3v0 | 146 | 15 | 110 | | |
| sf_cold_3v0 | | | 1181 | 2359 | |
| sf_hot_3v0 | | | 102 | 254 | |
| fs_cold_3v0 | | | 716 | 1915 | |
| fs_hot_3v0 | | | 84 | 212 | |
| sf_cold_3v6 | 853 | 115 | | | 278 |
| sf_hot_3v6 | 116 | 15 | | | |
| fs_cold_3v6 | 655 | 99 | | | |
| fs_hot_3v6 | 107 | 14 | | | |
| ff_wcs_27 | 117 | 13 | 102 | | |
| ff_wcs_hot | 113 | 16 | 76 | | |
| ss_bcs_27 | 131 | 17 | 79 | | |
| ss_bcs_cold | 621 | 92 | 513 | | |

Every run at -40 °C is five to ten times slower than at 27 or 105 °C. The response and trim benches have a limit of 90 minutes in benches/crossings.toml, because the first sf_cold_3v0 response stopped at the 30-minute default.

The first power-up run at ss_cold also stopped at 30 minutes, before the end of its first transient. With both supplies at 0 and the pins driven at -40 °C every time step took about 1 s with the default sparse solver. powerup.sp therefore sets `.option klu`, which ran the first 6 µs of that case 16 times faster (25 s against 406 s). At tt the figures with and without KLU agree within 0.3%.

## Not run

- No mismatch samples at any crossing, so the trim table shows no offset sign-off.
- response_lp, wake, dnl and track were not run at the crossings. The comparator's lp response and wake in cmp.sp stand in for the first two.
- The response was run at the skewed crossings and tt only, as planned, and the trim only with `--samples 0`.
- The power-up was not run at ff or fs corners, with a loss of dvdd while vdda stays up, or with the pins undriven.

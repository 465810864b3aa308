# Duty-mode idle state

## Design

In duty mode the control raises afe_idle for the idle time of each burst cycle and drives afe_pd = pd | idle with it, so idle always comes with pd. The afe pin `idle` follows `short` and has its own level shifter. It is the set variant (lshift_set), as for pd, so a missing dvdd leaves the analog side in its lowest-current state.

| line | pd | idle |
|---|---|---|
| ibias diode, unit line (vbu) | biased | biased |
| comparator line (vbp) | biased | biased |
| comparator branches | off (core pd switches and foot switch) | off (core pd switches and foot switch) |
| DAC cascode line (vbc) | biased | biased |
| DAC cells | as coded | off through their own switches (every DAC line cleared by the control) |
| trim cascode line (vbt) | biased | at vdda, its sink still drawing through the pull-up |
| trim cells | as coded | off (cascodes at vdda) |

The control clears every DAC line for the idle time and sets the lines of k again at the wake, so the DAC cells come back through their own switches. Their kick dummies on the enable lines then take back the charge that the cells give to the unit line, as at any code change. k itself is held inside the control.

The trim cells take their own cascode line, vbt, a copy of the DAC line vbc at half its current (spice/bias.spice). Only vbt goes to vdda in idle:

- vbt, nta and nta1 each have a small PMOS pull-up to vdda. With vbt at vdda all three stack devices are off, so each stack node needs its own pull-up to avoid a floating node. The 50 nA sink keeps drawing through the pull-up of vbt, so neither its drain nor ibias takes a step at the wake.
- With vbt at vdda every trim cascode is off. A cell's source drain is then held at vdda by its unit device and its cascode drain by the hold (off bit) or the string tap (on bit), so no cell node floats.
- The sink alone would need several microseconds to bring the line back from vdda. A 0.07 pF MIM (xcr) is emptied to vss in idle and joined to vbt at the wake, so the line shares its charge and lands below its bias at once (265 mV below at the first sample at tt). Below the bias the line only widens the trim cells' VSD.
- The cores' cascode pin serves only their trim cells, so afe ties it to vbt, and the drawn core is unchanged apart from its routing below.

In the drawn core a foot switch (xnf, gate on pdb) sits under the starved inverter's input device xn6. A comparator whose bit is 1 enters pd with n2 at the high clamp, and only leakage pulls n2 down, so without the foot xn6 conducts against the pd hold xp7 for most of every idle time (Failures below). The core's unit-line spine and track now lie beside vdda and the string taps: beside the cascode pin they coupled 13.2 fF per core (0.35 fF now, from the extracted netlist), and the pin's swing at each wake stood the unit line 0.9 mV low at the first sample.

We kept the comparator line biased in idle, which the architecture has off. That costs 0.5 µA in normal mode and 0.1 µA in lp. Pulling vbp to vss in idle, the first version, lets every comparator source run far above its current while the diode restores the line after the wake. At tt this drew about 33 µA more for 2 µs at each wake and gave 35.3 µW in normal duty. Pulling vbp to vdda would leave the source drains of the core (tail, load and starved sources) floating and take microseconds to restart on 0.5 µA or 0.1 µA.

A scratch run with idle and pd held from the start (tt, code 0, the comparator line still off) drew 2.02 µA from vdda. With the line biased the idle state adds its 0.5 µA (0.1 µA in lp), which was not measured on its own.

## Restart after the wake

The duty bench prints these for the wake before its judged normal burst and before its last lp burst, against the levels just before the idle time. The first bit sample is 1.5 µs after the wake in normal mode and 5.5 µs in lp. Runs `signoff sim signoff/rovtrack.toml duty --corner C --samples 0` at ac1bf26, with the buffered clock, extracted core with the foot switch, the other blocks schematic, code 0 (the last row code 59), trim 0.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| comparator outputs settled after the wake, normal | 157 ns | 137 ns | 185 ns |
| comparator outputs settled after the wake, lp | 385 ns | 314 ns | 446 ns |
| vbp back within 5 mV, normal | 89 ns | 76 ns | 118 ns |
| vbp back within 5 mV, lp | 591 ns | 350 ns | 1079 ns |
| vbt at the first sample against its bias, normal | -266 mV | -133 mV | -419 mV |
| vbt at the first sample against its bias, lp | -49 mV | -22 mV | -86 mV |
| vbu at the first sample against its level, normal | -0.007 mV | -0.006 mV | -0.009 mV |
| vbu at the first sample against its level, lp | -0.033 mV | -0.024 mV | -0.048 mV |
| vbu at the first sample after the wake at code 59, normal | 0.009 mV | 0.043 mV | -0.043 mV |

At code 0 and at code 59 (Failures) this is well inside the blanking.

## Figures

Duty bench at ac1bf26, extracted core with the foot switch, the other blocks schematic, the control clearing the DAC lines in idle, the buffered clock and the high-code wake at the end (`signoff sim signoff/rovtrack.toml duty --corner C --samples 0`, three runs beside a clean-clone CI run on the eight cores). The bench now ends at 141 µs with the direct clock; its rows in the clean-clone CI run are in the README.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| duty.normal_uw | 15 µW at tt | 14.75 | 13.24 (not judged) | 16.39 (not judged) |
| duty.lp_uw | 10 µW at tt | 8.60 | 7.79 (not judged) | 9.55 (not judged) |
| duty.burst_errors | 0 | 0 of 7 decisions | 0 of 7 decisions | 0 of 7 decisions |
| duty.high_code, duty.high_vbu_first_mv | | 59, 0.009 mV | 59, 0.043 mV | 59, -0.043 mV |
| CPU, one thread | | 784 s | 646 s | 787 s |

The trim line and the DAC cascode line at 0.1 µA cost 0.2 µW in normal duty and 0.4 µW in lp duty against one switched line of 0.15 µA (14.48 and 8.19 µW at tt). Without the foot switch the rows read 21.04 and 11.33 µW at tt, and 39.10 and 27.59 µW at ss_cold. The attempts are listed under Failures.

The short benches at tt before and after the idle pin, without the n2 hold (`signoff sim ... BENCH --corner tt --samples 0`):

| bench | before | after |
|---|---|---|
| power | 42.7137 µW, 14.5664 µW | 42.7143 µW, 14.5665 µW |
| wake | 1990 ns (analog 150.86 and 129.04 ns) | 1990 ns (analog 150.79 and 129.08 ns) |
| cmp | t_rise 58.73 ns, t_fall 71.90 ns, wake 133.70 ns | t_rise 58.74 ns, t_fall 71.92 ns, wake 133.69 ns |
| opcheck | shifts 5.1066, 326.82, -321.72 mV | the same |
| opcheck Newton iterations (code 0, +63, -64) | 385, 896, 605 | 482, 824, 749 |

## Failures

**Duty power over its rows.** At tt the normal duty period averages 6.4 µA. Taking the continuous 13.2 µA for its 3 µs burst, the idle time averages about 5.1 µA against 2.5 µA of bias. The excess is in the drawn comparator core. A comparator whose bit is 1 enters pd with its common-source output n2 at the high clamp (1.45 V). In pd nothing pulls n2 down but subthreshold leakage, and the starved-inverter input (xn6) conducts against the pd hold (xp7) on n3 until n2 has fallen. In the scratch idle run with vbp at vss, n2 of lo fell only to 0.93 V in 2 µs and 0.75 V in 20 µs, with n3 held at 3.27 to 3.29 V. The same decay follows every plain pd: a pd from an active state at tt drew 7.5 µA on average from 0.5 to 2 µs after it and still 4.1 µA after 20 µs (scratch runs with static lines, trim ±7, not kept). In continuous operation this is a short transient, but in duty mode it covers most of every idle time.

Attempts on the duty power rows, each a run of the duty bench at tt:

1. Comparator line pulled to vss in idle: 35.3 µW in normal duty. The comparator sources ran far above their current while the line came back, about 33 µA more for 2 µs at each wake.
2. Comparator line biased in idle (kept): 21.04 µW and 11.33 µW.
3. An NMOS (W 0.5 L 0.45) holding n2 at vss in pd, drawn at the start of the core's NMOS inverter chain: 14.44 µW and 8.18 µW, both rows met, with no burst error, DRC and LVS clean and core_response 155.25 ns at the worst corner. It was taken out again, because in the clean-clone CI run with it 12 of the 30 trim samples at ss_cold took 79 to 1235 s against about 20 s. Their held offsets at -40 °C under KLU failed dynamic and true gmin stepping and source stepping (singular matrices at the trim source node xtrim_s2 and at PSP noise nodes) and fell back to the transient operating point. Sample 6 took 22 s with the same deck and that one device removed. The trim bench alone would then have cost about 3 CPU hours.
4. A foot switch under the starved inverter: an NMOS (xnf, W 0.5 L 0.45, gate on pdb) between xn6's source and vss, so the crowbar through xn6 is cut in pd and no off device sits on n2 in normal operation. On, it drops 0.6 mV at xn6's 0.2 µA (cmp bench, tt) against n2's trip of 0.66 V. It was drawn as its own device beside xn6 at the start of the NMOS inverter chain, because the drawing script places every transistor as a separate PCell and shares no diffusion. DRC and LVS were clean, and both rows were met. The trim bench's held offsets at ss_cold then failed on 4 of 8 samples, for the cause and with the fix below, and the switch is in the design.

The table gives the figures of attempt 4 against the design without the switch. The duty, wake, opcheck and trim runs use the extracted core, core.t_ns the extracted core alone (`signoff run signoff/cmp_core.toml`), and the cmp bench the schematic comparator. The runs are `signoff sim signoff/rovtrack.toml BENCH --corner C`, with `--samples 0` for duty and wake and `--samples 8` for trim.

| figure | without the switch | with the switch |
|---|---|---|
| duty.normal_uw, duty.lp_uw (tt) | 21.04, 11.33 | 14.47, 8.18 |
| duty.burst_errors (tt) | 0 of 7 decisions | 0 of 7 decisions |
| outputs settled after the wake, normal and lp (tt) | 161 ns, 388 ns | 160 ns, 379 ns |
| vbp back within 5 mV, normal and lp (tt) | 103 ns, 622 ns | 101 ns, 630 ns |
| vbc and vbu at the first sample, normal (tt) | -124 mV, -0.92 mV | -124 mV, -0.92 mV |
| duty bench CPU (tt) | 470 s | 462 s |
| cmp t_rise, t_fall, wake (tt) | 58.74, 71.92, 133.69 ns | 59.02, 71.88, 134 ns |
| wake.t_ns, analog inside and above (tt) | 1990 ns, 150.79 and 129.08 ns | 1990 ns, 149.22 and 129.05 ns |
| core.t_ns at tt, ss_cold, ff_hot | 156.27, 152.03, 158.58 ns | 155.79, 151.49, 158.21 ns |
| cmp_core.area_um2 | 22642 | 22753 |
| opcheck Newton iterations, code 0, +63, -64 (tt) | 479, 564, 928 | 565, 593, 721 |
| trim at ss_cold, samples 1 to 8 | 8 converged, 18 to 25 s each (wall, 8 cores shared) | 4 failed, 2 converged after fallbacks in 49 and 51 s, 2 converged in 20 s |

The trim column without the switch is from the clean-clone CI run at d63d066. The opcheck counts without the switch come from a run on a copy of the checkout at the same commit, not from the table above (482, 824, 749). We did not find why the two differ.

Of the failed samples, 2, 7 and 8 fell back to the transient operating point, which stopped with "timestep too small", and the search then found no trip. Sample 5 fell back 8 times and was stopped at 150 s. KLU met singular matrices mostly at a PSP noise node of the bias block's xnc and at vbu, and once at a cell node of the DAC xdlr. The run without the switch met them too (at xtrim_d2, out_lo, vbu and PSP noise nodes), but dynamic gmin stepping always recovered there.

The failures follow the device order of the extracted core, not the switch. Magic numbers the devices of the new layout in another order, which moves every device's mismatch draw and changes the matrix that KLU factors for the held offsets at -40 °C. Scratch runs of the same decks (ngspice on copies of the run folders, samples at ss_cold) separate the two:

- The new netlist with the foot node tied to vss, which is the circuit without the switch in the new order: sample 7 fell back 10 times and was stopped at 150 s.
- The switch in the old order (the old extraction with xn6's source on the foot node and the switch appended): samples 2, 5, 7 and 8 converged in 17 to 21 s with no fallback. Hi's trim code matched the run without the switch on 3 of the 4, with its trip within 0.03 mV, and moved by one code on sample 8.
- The old order with the new layout's capacitors converged on sample 7, and the new order with the old capacitors failed on it.
- The new netlist with Sparse in place of KLU for the held offsets: samples 2 and 7 converged with no fallback, in 62 and 52 s.
- Another draw (`--seed 2`, samples 20001 to 20008): the old layout converged on all 8 in 17 to 22 s, and the new layout failed on 5 of 8.
- The old netlist with its devices in reverse order converged on all 8 samples in 15 to 21 s.

So KLU at the cold corner converges for some device orders of the core and not for others, whatever the draw. Attempt 3 changed the order as well, and its check of sample 6 with the device removed also restored the old order, so that check did not separate the device from the order.

Sparse in place of KLU converged on the two samples tried, at 2.5 to 3 times the CPU time, about 18 CPU minutes more for 30 samples. Instead, 1 TOhm goes from every node to ground (`option rshunt=1e12`), which gives the PSP noise nodes of off devices a conductance that KLU can pivot on. It first went into the trim bench alone. The clean-clone CI run at c4e9519 then failed twice on the final circuit: the response bench's operating point at ss_cold (singular matrices at a trim cell's source node, xtrim_s2, then the transient operating point failed) and the tracking run at tt (a time step too small at 86.0 µs, at the level-shifted pd line). With the shunt in the options of every rovtrack deck (signoff/rovtrack.toml) both converged: response at ss_cold 158.67 ns, track at tt 0.6141 LSB. With it, `signoff sim signoff/rovtrack.toml trim --corner ss_cold --samples 8` converged on all 8 samples with no fallback for the three device orders tried: the switch drawn at the end of the NMOS chain (139 s of CPU for 8 samples, 4 at a time), the switch drawn first as in the design (188 s, 2 at a time), and in the first of these the samples that converged without the shunt gave the same codes and offsets within 5 nV. The tt and ff_hot runs of 4 samples converged with no fallback in 24 to 26 s a sample.

**Restart error at high codes.** With the DAC lines held through idle, the cells switched back on through their cascodes, which their kick dummies do not see, so the unit line took the whole kick of every cell that was on. In a scratch run at code +63 (thresholds 64 and 63, with the earlier comparator line pulled to vss) vbu fell 6.0 mV at the wake and the hi threshold read 11.5 mV high 1.5 µs later, about 2.2 LSB. The duty rows are at code 0 and do not see it.

The control now clears the DAC lines in idle (Design). Two scratch copies of the duty deck at tt (schematic core without the foot switch, the clock straight from its source) took e to 60 windows above code 0, let the bursts search up and judged the burst after the next wake, on code 59. At the first sample, 1.5 µs after that wake, vbu stood 3.76 mV below its level before the idle time with the lines held, and 0.91 mV below it with the lines cleared, the same as at code 0 (0.92 mV). A third copy with the cascode line left biased in idle read 0 mV at code 0, so the rest came from the cascode line's swing. On the extracted core the same swing also reached vbu through the 13.2 fF between their routes in each core.

With the trim cells on their own line, the DAC cascode line biased through idle and the core's unit-line route moved (Design), the same scratch deck (extracted core with the foot switch, `build/lead/duty_high.sp`, not kept) read vbu at the first sample 8 µV low at code 0 and 27 µV low at code 59, against 0.83 and 0.80 mV with only the line split. At code 59, 27 µV is about 0.12 mV on the thresholds, 0.02 LSB. Between the wake and the first sample vbu dips by up to 2.5 mV at code 59 while the cells come back on, and it has recovered at the first sample. The first decision of that burst, on code 59 with e 2.0 mV above the predicted lower edge, read bits 0 1 as expected (e 303.70 mV); in the three earlier scratch runs the same decision read 0 0, with e at 303.16 to 303.66 mV. The decisions near e do not measure the restart error on their own, because the bench predicts the edges at code 59 from the code-0 window only to within about 1.5 mV. The duty bench at ac1bf26 ended with such a wake: at 141 µs lp fell and e moved 60 windows up, and the bench printed the code at the next wake and the unit line at its first sample against its level before that idle time (high_code and high_vbu_first_mv: code 59 and 0.009, 0.043 and -0.043 mV at tt, ss_cold and ff_hot, `signoff sim signoff/rovtrack.toml duty --corner C --samples 0`). With the buffered clock that version made the clean-clone CI run take 154.3 CPU minutes, so the wake at a high code was taken out of the bench again, and no committed bench runs it (pending row duty_restart_kick).

**Idle without pd.** With idle raised and pd low (a scratch deck that missed the pd source) the first version drew 1 mA, because the comparator sources were fully on with vbp at vss. The comparator line is now biased in idle, but idle still relies on the control to assert pd with it.

**Bench CPU.** The duty run took 470 s at tt against 3 minutes. The run covers 141 µs, 74 µs of which is the lp period, at about 107 timepoints a microsecond in idle, where only the clock and its kit buffer switch. With the clock driving the control's input bridge straight from a source with 2 ns ramps, the run took 199 s at tt beside two other runs, against 446 s for the same deck with the buffered clock beside the same runs, with every decision the same and the power within 0.03 µW, and the wake bench 67 s against 82 s. The clean-clone CI run at 42c632f, with the high-code wake added, then stopped the duty run at ss_cold with a time step too small at 172.508 µs, 8 ns after a clock edge, as the tracking run had stopped at tt with that clock (doc/notes/track-timepoints.md). The cause was not found. With the buffered clock and the high-code wake the clean-clone CI run at ac1bf26 passed but took 154.3 CPU minutes, 650 to 760 s a duty run. The duty bench therefore ends at 141 µs again and keeps the direct clock, with which that run reached its end at every corner in the runs at c4e9519 and 42c632f; the wake bench keeps the buffered clock.
# Duty-mode idle state

## Design

In duty mode the control raises afe_idle for the idle time of each burst cycle and drives afe_pd = pd | idle with it, so idle always comes with pd. The afe pin `idle` follows `short` and has its own level shifter. It is the set variant (lshift_set), as for pd, so a missing dvdd leaves the analog side in its lowest-current state.

| line | pd | idle |
|---|---|---|
| ibias diode, unit line (vbu) | biased | biased |
| comparator line (vbp) | biased | biased |
| comparator branches | off (core pd switches) | off (core pd switches) |
| cascode line (vbc) | biased | at vdda, sink off |
| DAC and trim cells | as coded | off (cascodes at vdda) |

The switches are in spice/bias.spice, so the DAC, the trim and the drawn core are unchanged:

- The cascode sink has a drain-side switch, and vbc, nca and nca1 each have a small PMOS pull-up to vdda. With vbc at vdda all three stack devices are off, so each stack node needs its own pull-up to avoid a floating node.
- With vbc at vdda every DAC and trim cascode is off. A cell's source drain is then held at vdda by its unit device and its cascode drain by the hold (off bit) or the string (on bit), so no cell node floats.
- The 0.15 µA sink alone would need about 10 µs to bring the cascode gates of every cell back from vdda. A 0.93 pF MIM (xcr) is emptied to vss in idle and joined to vbc at the wake, so the line shares its charge and lands below its bias at once. Below the bias the line only widens the unit device's VSD, and the stack lifts it back slowly.

We kept the comparator line biased in idle, which the architecture has off. That costs 0.5 µA in normal mode and 0.1 µA in lp. Pulling vbp to vss in idle, the first version, lets every comparator source run far above its current while the diode restores the line after the wake. At tt this drew about 33 µA more for 2 µs at each wake and gave 35.3 µW in normal duty. Pulling vbp to vdda would leave the source drains of the core (tail, load and starved sources) floating and take microseconds to restart on 0.5 µA or 0.1 µA.

A scratch run with idle and pd held from the start (tt, code 0, the comparator line still off) drew 2.02 µA from vdda. With the line biased the idle state adds its 0.5 µA (0.1 µA in lp), which was not measured on its own.

## Restart after the wake

The duty bench prints these for the wake before its judged normal burst and before its last lp burst, against the levels just before the idle time. The first bit sample is 1.5 µs after the wake in normal mode and 5.5 µs in lp. Runs `signoff sim signoff/rovtrack.toml duty --corner C --samples 0`, extracted core, the other blocks schematic, code 0, trim 0.

| figure | tt | ss_cold |
|---|---|---|
| comparator outputs settled after the wake, normal | 161 ns | 141 ns |
| comparator outputs settled after the wake, lp | 388 ns | 318 ns |
| vbp back within 5 mV, normal | 103 ns | 108 ns |
| vbp back within 5 mV, lp | 622 ns | 352 ns |
| vbc at the first sample against its bias, normal | -124 mV | -79 mV |
| vbc at the first sample against its bias, lp | -44 mV | -28 mV |
| vbu at the first sample against its level, normal | -0.92 mV | -0.83 mV |
| vbu at the first sample against its level, lp | -0.40 mV | -0.34 mV |

At code 0 this is well inside the blanking. The vbu dip comes from the cells switching back on through their cascodes. At a gm/ID near 15 it raises every unit current by about 1.4%, which at code 0 is about 0.07 mV on the hi threshold, and it recovers with the line's 5 µs time constant.

## Figures

Duty bench, extracted core, the other blocks schematic (`signoff sim signoff/rovtrack.toml duty --corner C --samples 0`):

| figure | limit | tt | ss_cold |
|---|---|---|---|
| duty.normal_uw | 15 µW at tt | 21.04 | 39.10 (not judged) |
| duty.lp_uw | 10 µW at tt | 11.33 | 27.59 (not judged) |
| duty.burst_errors | 0 | 0 of 7 decisions | 0 of 7 decisions |
| CPU, one thread | | 470 s | 381 s |

Both power rows are missed and stay in signoff/pending. The attempts are listed under Failures.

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
2. Comparator line biased in idle (the present design): 21.04 µW and 11.33 µW.
3. An NMOS (W 0.5 L 0.45) holding n2 at vss in pd, drawn at the start of the core's NMOS inverter chain: 14.44 µW and 8.18 µW, both rows met, with no burst error, DRC and LVS clean and core_response 155.25 ns at the worst corner. It was taken out again, because in the clean-clone CI run with it 12 of the 30 trim samples at ss_cold took 79 to 1235 s against about 20 s. Their held offsets at -40 °C under KLU failed dynamic and true gmin stepping and source stepping (singular matrices at the trim source node xtrim_s2 and at PSP noise nodes) and fell back to the transient operating point. Sample 6 took 22 s with the same deck and that one device removed. The trim bench alone would then have cost about 3 CPU hours.

The next step is a pd hold that leaves no off device on n2 in normal operation, for example a switch in series with xn6's source that is on outside pd, or a trim bench whose held offsets at the cold corner converge with the hold in place. A control that raises the window by one step for the cycle before it sleeps, so both comparators enter pd reading 0, would avoid a layout change.

**Restart error at high codes.** The cells switch back on through their cascodes, which their kick dummies do not see, so the unit line takes the whole kick of every cell that is on. In a scratch run at code +63 (thresholds 64 and 63, with the earlier comparator line pulled to vss) vbu fell 6.0 mV at the wake and the hi threshold read 11.5 mV high 1.5 µs later, about 2.2 LSB. The duty rows are at code 0 and do not see it. Switching the DAC cells off through their enables instead would let the per-bit dummies cancel the kick, at the cost of gating 28 enable lines.

**Idle without pd.** With idle raised and pd low (a scratch deck that missed the pd source) the first version drew 1 mA, because the comparator sources were fully on with vbp at vss. The comparator line is now biased in idle, but idle still relies on the control to assert pd with it.

**Bench CPU.** The duty run takes 470 s at tt against 3 minutes. The run covers 141 µs, 74 µs of which is the lp period, at about 107 timepoints a microsecond in idle, where only the clock and its kit buffer switch.

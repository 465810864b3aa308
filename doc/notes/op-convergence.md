# Operating points of afe

## Failure

Every `op` on afe, and every point of a `.dc` sweep that switches a DAC bit, falls back to dynamic gmin stepping. An `op` then costs 400 to 1100 Newton iterations instead of a few tens, at about 4.4 ms of device evaluation each on afe (1100 PSP devices, 5800 equations), so 2 to 5 s. This is most of the CPU time of the dnl, trim and response benches (bench-cpu.md).

The opcheck bench shows it at codes 0, +63 and -64. We counted the fallbacks as the "Note: Starting dynamic gmin stepping" lines in its run.log and the Newton iterations of each `op` as the difference of `rusage totiter` (a running total) before and after it:

| code | PMOS trim steering (earlier design) | NMOS trim steering (in the design) |
|---|---|---|
| 0 | gmin stepping, 591 | gmin stepping, 385 |
| +63 | gmin stepping, 927 | gmin stepping, 896 |
| -64 | gmin stepping, 782 | gmin stepping, 605 |

Extracted-core runs of the opcheck bench at tt (`signoff sim signoff/rovtrack.toml opcheck --corner tt --samples 0`). No `op` converged without a fallback, and none needed source stepping.

## Cause in the kit's models

A lone kit diode falls back too. The deck below (one HV NMOS of the bias block's size fed by the ideal 1 µA bench current, nothing else) was run in plain ngspice 45 with the kit's corner libraries, counting as above:

```
vdd vdda 0 3.3
ib 0 ibias 1u
xnd ibias ibias 0 0 sg13_hv_nmos w=25u l=10u ng=10
```

| device | tt, 27 °C | ss, -40 °C | ff, 105 °C |
|---|---|---|---|
| W 25 L 10, ng 10 (bias diode) | 133, gmin stepping | 134, gmin stepping | 67 |
| W 2.5 L 10, ng 1 | 60 | 132, gmin stepping | 52 |
| W 25 L 10, ng 1 | 55 | 83 | 29 |
| ngspice level 1 NMOS, W 25 L 10 | 11 | | |

The same diode with ngspice's built-in level 1 model converges in 11 iterations. The kit's PSP103 and r3_cmc are Verilog-A compiled to OSDI, and their sources in libs.tech/verilog-a contain no `$limit`, so ngspice applies no junction or FET voltage limiting to them. Every analysis starts with all nodes at 0 V. There a diode-connected device has VDS = 0, no current and only a leakage conductance, so the first Newton step is set by that leakage and is very large. With the diode's voltage forced, its current was 8.7 A at 10 kV and 42 A at 100 kV, growing more slowly than linearly, and on such a curve a Newton step from above overshoots past zero. We did not trace the iterates themselves. Whether it settles within the 100 iterations allowed before the fallback depends on the corner and even on the finger count, as the table shows.

No block of afe can avoid this, because the bias diode with its ideal bench current is already such a case, and so is every node that only an off device touches at the start. The off-cell holds below remove the floating nodes the circuit did have, but the fallback itself comes from the models. We did not compile a limited copy of the kit's models, because sign-off runs the kit's own.

## What the blocks add

Without limiting, a Newton step that throws a node past a rail is evaluated there, and the rppd model then reports "V(i1,c) voltage is greater than specified by vmax" and a singular matrix on a string node. Small decks (bias, one DAC, one string, one level shifter) narrowed the triggers down:

- Every analysis starts from zero. At that point vbu, vbc and vbp are at 0 V, so every unit source and cascode is fully on and drives its current into a 100 kΩ string, and a node fed by an on device whose only other devices are off (the middle of the stacked cascode reference in the bias block, a DAC cell's source drain) has nearly no conductance. Newton throws such nodes by tens of volts in its first step.
- The ideal bench current into the ibias diode leaves that node with no conductance of its own. With any finite source resistance (10 GΩ was enough) a single DAC bit step on a small deck converged. On afe it did not change the count, so the bench keeps its ideal source.
- A `.dc` step that turns a DAC bit on through its level shifter needs gmin stepping even from the previous point. An off cell's source drain sits at vdda, so in the first iterate its cascode sees vdda less vbc of drive and pushes tens of µA into the string. With an ideal gate step and ideal bias lines the same step converges.

## What was changed

- Every DAC bit and trim cell has a hold (HV PMOS W 0.3 L 0.45, gate on the bit's enable) that ties its cascode drain to vdda while it is off, so an off cell has no floating node. On the small deck of one level shifter, one DAC and one string, the Newton count of an `op` and a two-point bit step fell from 1728 to 715 with it, but the bit step still needs gmin stepping.
- An NMOS hold on the switch gate (never on together with the switch) was tried and made a single ideal bit step fail where the PMOS hold converged, so it was dropped.
- A single device in place of the stacked cascode reference let the bias block alone converge from zero, but not afe, so the stack (which sets the unit device's VSD) was kept.

## Block by block

We then took the `op` at code 0 of the opcheck deck (tt, schematic core) and replaced every block but one by an ideal stand-in: behavioural level shifters and stdcell buffers, fixed bias lines, an empty DAC, linear 10 kΩ string segments, a comparator that is a resistor and a behavioural output. With every block ideal the `op` takes 10 Newton iterations. We counted as before, and kept none of these scratch decks in the repository. With one real block:

| real block | gmin stepping | Newton iterations |
|---|---|---|
| none | no | 10 |
| trim injector | yes | 194 |
| trim injector, NMOS steering pair | no | 24 |
| bias | yes | 194 |
| comparator | yes | 452 |
| DAC (four) | yes | 387 |
| level shifters (41) | yes | 205 |

Every block fails on its own, each for its own reason:

- Trim: an off cell's node between its bit switch and the steering pair floats. The steering PMOS has its gate at 0 V and its source at the string tap (0.5 to 1.35 V), so with no current it sits in weak inversion and holds nothing. A 1 GΩ resistor from the node to its tap did not help. A steering pair of NMOS with the gate at vdda and the source on the tap holds that node on the tap whether the cell is on or off (the trim cell alone, below). It was drawn too (each cell's PMOS in an n-well island and the NMOS pair on the substrate beside its taps), and the core passed DRC, LVS and core_response with it (156.3, 152.0 and 158.6 ns). In the clean-clone CI run at 65fc6a8, however, the track run at tt stopped with "Timestep too small" at 58.1 µs, during the +242 mV step, where it had passed with the PMOS pair, so the PMOS pair was restored for a round. The track deck now runs at a relative tolerance of 3e-4 instead of 1e-4 (track-timepoints.md), and with the NMOS pair it then ran through at tt (`signoff sim ... track --corner tt`: the code and `locked` at every decision edge as with the PMOS pair at 1e-4 in the clean-clone CI run at d17b38c, e within 1 µV) and at ss_cold, and at ff_hot at a tolerance of 1e-3. The NMOS pair is therefore back in the design (commit 23e23f6). Why the 1e-4 run stopped at tt was not found.
- Bias: the lone diode fed by the ideal 1 µA bench source needs 131 plain Newton iterations from zero, which exceeds the 100 allowed before the fallback (the kit diode above). A source resistance of 100 MΩ or 10 GΩ changed nothing.
- Level shifters: lshift_set with its input low fails alone (164 iterations), lshift with its input low needs 43 and either with its input high 13 to 15. From zero both latch PMOS are fully on and the keeper is off, so Newton starts at the latch's balance point.
- DAC: one unit cell into 100 kΩ with ideal lines turns on in 131 Newton iterations without a fallback, and the 32-unit bit falls back in both directions (529 and 495 iterations). Without the hold the 32-unit bit converged (159 and 57), and with the switch moved to the source side it was worse (about 1400). A `.dc` of the code from 0 to 63 on one DAC with ideal lines fell back at every point with and without the holds. With NMOS bit switches (gate on the true enable), whose diffusions cannot be forward biased into vdda when Newton throws the string node high, the same sweep fell back at 27 of 64 points with a quarter of the Newton iterations (11778 against 49583). It moved the edge at code 63 by 0.4 mV on the rppd string, so it needs its own characterization before it can replace the PMOS switch, and it was not taken.

## The trim cell alone

The trim injector with ideal bias lines (vbu 2.402 V and vbc 1.916 V, read from the bias block at tt), its two strings from 0.75 V through 1 kΩ, and ideal enables at vdda levels, `op` at tt in plain ngspice:

| trim code on string R | PMOS steering | NMOS steering | shift at inn |
|---|---|---|---|
| 0 | gmin stepping, 179 | 16 | 0.0 mV |
| 5 | gmin stepping, 289 | 20 | 2.553 mV |
| 15 | gmin stepping, 313 | 20 | 7.660 mV |

Both versions give the same shift to 1 µV. The trim bench at tt gave the same figures with either steering pair on the schematic and on the extracted core, and with the NMOS pair its 30 mismatch samples at tt stayed within the offset_trimmed row (worst 1.04 mV).

## What remains

The fallbacks remain on afe. With the NMOS steering pair our blocks leave no floating node that we know of. The bias diode, the level shifters, the comparator and the DAC each still fall back alone, because of the kit's unlimited models rather than a floating node: the diode alone shows it, and an off DAC cell has its cascode drain held at vdda and its switch off with gate and source at vdda. op_convergence stays in signoff/pending with this reason. The benches were rebuilt so that they start few analyses from zero and carry no device they do not need (bench-cpu.md).

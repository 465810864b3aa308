# Operating points of afe

## Failure

Every `op` on afe, and every point of a `.dc` sweep that switches a DAC bit, falls back to dynamic gmin stepping. An `op` then costs 400 to 1100 Newton iterations instead of a few tens, at about 4.4 ms of device evaluation each on afe (1100 PSP devices, 5800 equations), so 2 to 5 s. This is most of the CPU time of the dnl, trim and response benches (bench-cpu.md).

The opcheck bench shows it at codes 0, +63 and -64. We counted the fallbacks as the "Note: Starting dynamic gmin stepping" lines in its run.log and the iterations from `rusage totiter` after each `op`:

| code | gmin stepping | Newton iterations |
|---|---|---|
| 0 | yes | 724 |
| +63 | yes | 847 |
| -64 | yes | 948 |

Schematic run of the opcheck bench at tt (`signoff sim signoff/rovtrack.toml opcheck --corner tt --samples 0`). No `op` converged without a fallback, and none needed source stepping.

## What we found

The kit's MOS and rppd models are compiled Verilog-A (OSDI). They do no voltage limiting, so a Newton step that throws a node past a rail is evaluated there, and the rppd model then reports "V(i1,c) voltage is greater than specified by vmax" and a singular matrix on a string node. Small decks (bias, one DAC, one string, one level shifter) narrowed the triggers down:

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

- Trim: an off cell's node between its bit switch and the steering pair floats. The steering PMOS has its gate at 0 V and its source at the string tap (0.5 to 1.35 V), so with no current it sits in weak inversion and holds nothing. A steering pair of NMOS with the gate at vdda and the source on the tap holds that node on the tap whether the cell is on or off, and the `op` converged in 24 iterations. A 1 GΩ resistor from the node to its tap did not help. The change is not taken yet, because the trim cells are drawn in the comparator core's PMOS well row and the NMOS pair needs its own well and guard ring there, and because it does not remove the fallback on afe while the other blocks still fail.
- Bias: the lone diode fed by the ideal 1 µA bench source needs 131 plain Newton iterations from zero, a slow climb out of weak inversion, which exceeds the 100 allowed before the fallback. A source resistance of 100 MΩ or 10 GΩ changed nothing.
- Level shifters: lshift_set with its input low fails alone (164 iterations), lshift with its input low needs 43 and either with its input high 13 to 15. From zero both latch PMOS are fully on and the keeper is off, so Newton starts at the latch's balance point.
- DAC: one unit cell into 100 kΩ with ideal lines turns on in 131 Newton iterations without a fallback, and the 32-unit bit falls back in both directions (529 and 495 iterations). Without the hold the 32-unit bit converged (159 and 57), and with the switch moved to the source side it was worse (about 1400). A `.dc` of the code from 0 to 63 on one DAC with ideal lines fell back at every point with and without the holds. With NMOS bit switches (gate on the true enable), whose diffusions cannot be forward biased into vdda when Newton throws the string node high, the same sweep fell back at 27 of 64 points with a quarter of the Newton iterations (11778 against 49583). It moved the edge at code 63 by 0.4 mV on the rppd string, so it needs its own characterization before it can replace the PMOS switch, and it was not taken.

## What remains

The fallbacks remain. Each of the five blocks needs its own change, and only the trim's is found. The DAC's would need an off cell whose cascode source sits at its working level, which needs current in the off state (the dump paths the plan rejects for power). The benches were therefore rebuilt so that they start few analyses from zero (bench-cpu.md), and op_convergence stays in signoff/pending.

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

## What remains

The fallbacks remain. A fix at the cause would need an off cell whose source drain sits at its working level, which needs current in the off state (the dump paths the plan rejects for power), or models with voltage limiting. bench_cpu and op_convergence stay in signoff/pending.

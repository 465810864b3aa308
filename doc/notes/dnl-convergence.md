# DNL sweep convergence

## Failure

The first DNL bench stepped the threshold with `.dc vthi -64 64 1` on afe. It stopped near threshold -51 at tt ("source stepping failed", then "Transient op failed, timestep too small") after about 3 minutes. A loop of `op`, one a code, worked (tt: 0.126 LSB, LSB 5.106 mV) but took about 9 minutes a run.

## Cause

Small decks of one DAC cell on a string showed the trigger. A full-swing step on the gate of a DAC switch makes plain Newton fail whenever another cell on the same string node is off. The string node overshoots in the first iterations and the off cell's switch then sees a large reverse bias. Gate steps of 0.1 V converge, 0.5 V steps fail. A level shifter alone flips cleanly in DC, and the switch gate always moves rail to rail because it comes from a shifter latch, so smoothing the decoded bits upstream does not help. Every code therefore falls back to dynamic gmin stepping, at 380 to 770 iterations of about 3.5 ms each on the 5370 equations of afe.

## Fix

`option rshunt=1e12 klu` in the deck. The 1 TΩ shunts (under 1 pA a node, far below the 50 nA unit) keep the gmin-stepping fallbacks converging through the whole sweep, and KLU cuts the time from about 7.3 to 5.75 minutes. Options that did not help: itl1 and itl2 up to 1000, gmin 1e-10, abstol, pivtol and pivrel, gminsteps 3, gminfactor 100, rshunt down to 10 MΩ, and noopiter (10 times slower).

## Result and what remains

Schematic runs of the dnl bench: dnl_lsb 0.0003 with lsb_mv 5.107, 5.544 and 4.687 at tt, ss_cold and ff_hot (no mismatch), and 0.178 and 0.179 LSB on two tt mismatch samples. A run takes about 5.5 minutes against the 60 s planned, so the dnl bench costs about 180 CPU minutes of CI instead of 33. A DAC cell whose off switch cannot be reverse biased by the string node during Newton iterations would remove the cause. It has not been tried.

## The DAC-path deck

The held cascode drains of a later round did not remove the fallbacks, and a transient staircase on afe cost as much as the fallbacks, because every code fired the kit buffers, the level shifters and the DAC switches at the transistor level (about 100 time steps and 490 Newton iterations a code).

The dnl bench now drives only the blocks that carry the DC shift: the bias, the four DACs, the two comparator cores with their strings and trim, and the input short, wired as in afe. The level shifters are left out and their outputs are driven from vdda through behavioural sources. Between two codes each bit that differs moves its gate linearly over 32 points of the `.dc`, so a point changes a gate by about 0.1 V, the step that converged on the small decks. The edges are read at the whole codes only. `rshunt` is gone, and KLU stays at every corner (bench-cpu.md).

| corner | gmin fallbacks | CPU (s) | dnl_lsb | lsb_mv |
|---|---|---|---|---|
| tt | 42 of 4097 points | 60 | 0.0005 | 5.1066 |
| ss_cold | 74 | 170 | 0.0002 | 5.5439 |
| ff_hot | not counted | 44 | 0.0039 | 4.6871 |

Runs of `signoff sim signoff/rovtrack.toml dnl --corner C --samples 0`, schematic blocks with the extracted core, on a machine loaded with other runs. With 8 points a code the tt run fell back at 322 points and took 260 s. The edges did not depend on the path: at ff_hot the runs with 8 and 32 points a code agreed to 1 µV at every code. The LSB at tt is 5.1066 mV against 5.1074 mV of the old deck, whose 1 TΩ shunts raised it by 0.015%. The nominal part has no mismatch, so its DNL shows the numerical floor of the bench: 0.0005 LSB at tt with KLU and 0.0066 LSB with Sparse 1.3, and 0.0039 LSB at ff_hot against 0.0035 LSB of the old deck on the same circuits, well below the 0.2 LSB of a mismatch sample. Ten mismatch samples at tt gave 0.108 to 0.207 LSB. In the clean-clone CI run at ss_cold, 10 points of the sweep converged only through ngspice's transient operating point after gmin and source stepping had failed, which signoff notes for the bench. That run gives only the LSB at the corner (5.5439 mV, against 5.5446 mV of the old deck with its shunts); the DNL row is judged on the 30 tt samples, whose runs had no such point.

The level shifters drive the switch gates rail to rail (full swing to within 0.3 µV at every crossing, crossings.md), so the DC shift does not depend on them. They are covered by every other afe bench of CI that moves a line, and by the lshift bench, which runs outside CI.

## Hold and switch in order

The deck now instantiates afe_signal, the part of spice/afe.spice behind the level shifters, so it no longer repeats afe's wiring. Stepping each code as its own short sweep located the remaining fallbacks. Nearly all sat where three or more bits change (5 to 6, 7 to 8, 15 to 16, 31 to 32 and their like on the F side), and there were two causes:

- A line and its complement moved together, so every changing bit had its hold and its switch half on at once. That ties the string to vdda through the cell, and at 31 to 32 the string node went from 0.91 V to 3.18 V and back within one step.
- With the holds fixed, the F-side steps from -32, -16, -8, -4 and -2 still fell back. Mid-step every changing switch was open, so the DAC current passed through zero and out_hi flipped twice.

The decode now moves the lines in order. A bit that turns on releases its hold in the first sixteenth of the step, the switches of the bits that turn on and off then cross over linearly, so the current never passes through zero, and a bit that turns off takes its hold in the last sixteenth. The sweep takes 16 points a code, and the edges are still read at whole codes, where every line is at a rail.

| corner | gmin fallbacks | CPU (s) | dnl_lsb | lsb_mv | largest edge change |
|---|---|---|---|---|---|
| tt | 2 | 19 | 0.0001 | 5.1066 | 3 µV |
| ss_cold | 1 | 17 to 19 | 0.0002 | 5.5439 | 0 |
| ff_hot | 2 | 18 to 23 | 0.0039 | 4.6871 | 1 µV |

Runs of `signoff sim signoff/rovtrack.toml dnl --corner C --samples 0` on a loaded machine. The edge change is against the deck of the section above at the same corner. The remaining fallbacks are the opening point from zero and, at tt and ff_hot, the step from -1 to 0, where the comparator crosses its trip. With KLU the ss_cold run took 18.6 s against 81.9 s with Sparse 1.3, with the same edges to 1 µV, so KLU stays at every corner.

Paths tried on the way, at tt:

- A Gray-code order, one line a step: 80 s and 76 fallbacks, because each line still shorted its cell.
- Holds released before the switches closed, all bits together, 32 points: 32 s and 9 fallbacks.
- The cross-over with 32 points a code: 28.5 s and 2 fallbacks. With 8 points a code it fell back 124 times.

# DNL sweep convergence

## Failure

The first DNL bench stepped the threshold with `.dc vthi -64 64 1` on afe. It stopped near threshold -51 at tt ("source stepping failed", then "Transient op failed, timestep too small") after about 3 minutes. A loop of `op`, one a code, worked (tt: 0.126 LSB, LSB 5.106 mV) but took about 9 minutes a run.

## Cause

Small decks of one DAC cell on a string showed the trigger. A full-swing step on the gate of a DAC switch makes plain Newton fail whenever another cell on the same string node is off. The string node overshoots in the first iterations and the off cell's switch then sees a large reverse bias. Gate steps of 0.1 V converge, 0.5 V steps fail. A level shifter alone flips cleanly in DC, and the switch gate always moves rail to rail because it comes from a shifter latch, so smoothing the decoded bits upstream does not help. Every code therefore falls back to dynamic gmin stepping, at 380 to 770 iterations of about 3.5 ms each on the 5370 equations of afe.

## Fix

`option rshunt=1e12 klu` in the deck. The 1 TΩ shunts (under 1 pA a node, far below the 50 nA unit) keep the gmin-stepping fallbacks converging through the whole sweep, and KLU cuts the time from about 7.3 to 5.75 minutes. Options that did not help: itl1 and itl2 up to 1000, gmin 1e-10, abstol, pivtol and pivrel, gminsteps 3, gminfactor 100, rshunt down to 10 MΩ, and noopiter (10 times slower).

## Result and what remains

Schematic runs of the dnl bench: dnl_lsb 0.0003 with lsb_mv 5.107, 5.544 and 4.687 at tt, ss_cold and ff_hot (no mismatch), and 0.178 and 0.179 LSB on two tt mismatch samples. A run takes about 5.5 minutes against the 60 s planned, so the dnl bench costs about 180 CPU minutes of CI instead of 33. A DAC cell whose off switch cannot be reverse biased by the string node during Newton iterations would remove the cause. It has not been tried.

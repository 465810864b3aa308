# Unit-line kick

## Failure

The track bench ends with a step from code 0 to e = +305 mV at the source, a move of about 60 units on both comparators' R DACs. When `locked` first rose the code was one below the window that holds e, and it moved up one code two decisions later.

| corner | e at first lock (LSB) | code at first lock | code at the end | kick_err_lsb |
|---|---|---|---|---|
| tt | 58.34 | 57 | 58 | 0.84 |
| ff_hot | 63.41 | 62 | 63 | 0.91 |

Both are schematic runs of the track bench (`signoff sim signoff/rovtrack.toml track --corner C --samples 0`). The search overshoots to +63 and comes back down, and the code read at each decision follows the unit line as it recovers.

## Cause

Each DAC cell that turns on draws charge from the shared unit gate line through the gate of its source device, and the line holds it on 29 pF of MIM against a 1 µA diode. The move from code 0 to +63 turns on about 126 units at once, and the line then needs several microseconds to recover, longer than one decision of 1 µs. The +242 to -247 mV move of the tracking checkpoints turns on about as many units as it turns off, so its kick largely cancels, and its code is read 15 µs later. That move alone did not show the fault.

## Fix

Not made yet. Either dummy gates on the unit line switched in antiphase with every cell, so the net charge is zero for any code change, or a decoupling sized for the charge of a full move. The kick is within the 1 LSB of the tracking rows at both corners, but `locked` rises on a wrong code. The own row unit_kick keeps the figure, and the fix is listed in signoff/pending.

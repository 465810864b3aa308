# Unit-line kick

## Failure

The first cut raised `locked` one code low after a move from code 0 to near +60 (tt: code 57 with e at 58.3 LSB; ff_hot: 62 at 63.4 LSB), and the code moved up one step two decisions later. The track run's step of +305 mV showed it; the +242 to -247 mV checkpoint move did not, because it turns on about as many units as it turns off.

## Cause

A DAC cell that turns on takes its source device from the triode region at zero VSD (off) to saturation, so the device gives up part of its channel charge, and its drain falls by about 0.4 V under its gate. Both pull the shared unit gate line (vbu) down. The line sits on 29 pF of MIM against the 1 µA diode. Once vbu is low, every cell that is on sources more than its unit, so the thresholds read high and the window locks low.

The control doubles its step, so a move from 0 to +63 switches 2, 4, 8 up to 64 units one decision apart. The kick bench runs exactly that sequence (k = 0, 1, 3, 7, 15, 31, 63, one decision of 1 µs apart, hi at k+1 and lo at k) on afe without the control, and compares each comparator's threshold at the sample of the next decision (0.5 µs after the last move) with its value 30 µs later.

## Recovery of the line

Measured on the kick bench with the dummies removed from the DAC (schematic runs of the `kick` deck):

| corner | residual at the next sample | vbu dip | recovery time constant |
|---|---|---|---|
| tt | 1.60 LSB (hi), 1.57 LSB (lo) | 4.9 mV | 4.7 µs |
| ss_cold | 1.45 LSB (hi), 1.43 LSB (lo) | 3.9 mV | 4.5 µs |
| ff_hot | 1.76 LSB (hi), 1.73 LSB (lo) | 6.2 mV | 5.0 µs |

At tt the dip is about 39 µV a unit turned on (126 units in the run), so about 1.1 fC a unit on 29 pF. The time constant is the line's 29 pF against the conductance of its diode at 1 µA. The model carries both: a charge per unit switched on (and the same with the opposite sign per unit switched off) into 29 pF, and an exponential recovery with this time constant.

## Fix

Each DAC bit has a kick dummy: an HV PMOS with its gate on vbu and its source and drain on the bit's enable, W 0.3 µm and L 4 µm per unit (as fingers). When the bit turns on, the enable rises to vdda and the dummy's channel forms, which takes charge from vbu with the opposite sign to the cell's loss. The length was found by simulation at tt, with an earlier hold on the switch gate: the residual was +0.55, -0.49 and -1.24 LSB for L of 2, 6 and 9 µm, so 4 µm was taken. Same device type and the same gate-to-source voltage as the unit source, so the match holds over the corners.

| corner | residual with the dummies, schematic core | residual with the dummies, extracted core | line time constant, extracted core |
|---|---|---|---|
| tt | 0.044 LSB | 0.087 LSB | 4.99 µs |
| ss_cold | 0.005 LSB | 0.040 LSB | 4.68 µs |
| ff_hot | 0.097 LSB | 0.147 LSB | 5.34 µs |

Runs of the kick bench (`signoff sim signoff/rovtrack.toml kick --corner C --samples 0`, and at ss_cold the crossing run of the same deck). The schematic-core runs came first. The extracted-core runs are the present ones, with the comparator cores (strings and trim cells on vbu among them) extracted from the layout, and they take the time constant from the line's pole in an AC run. The budget is 0.25 LSB. The dummies add no static current. What remains is a short bipolar glitch on vbu (about +1.9 and -1.6 mV at tt), because the dummy's enable edge and the cell's own transition do not coincide exactly.

The track run checks it end to end with both full-span moves (rows kick_code, lock_window and unit_kick).

# Comparator: clamped stage and starved inverter

## Design

The clamped common-source stage (xn5 with the diode clamps xc1 and xc2) swings its drain n2 between two clamp levels about one VGS either side of n1. A plain HV inverter on vdda trips near 1.4 V, above the high clamp at ff_hot, so n2 drives a current-starved inverter instead: an NMOS input of the same finger as xn5 (W 0.5 µm, L 1 µm) against a 0.2 µA PMOS load from the comparator line. Its trip is the VGS at which that finger sinks 0.2 µA, which moves with the NMOS threshold just as the clamp centre does. A full-swing inverter skewed to trip near 0.96 V follows, then the output inverter on dvdd.

## Results

Schematic runs of the comparator bench (`signoff sim signoff/rovtrack.toml cmp --corner C`), one comparator with its bias block, 100 kΩ rppd input strings, a stdcell load, input common mode 0.75 V.

| corner | clamp low (V) | clamp high (V) | clamp centre (V) | starved trip (V) | trip below centre (mV) |
|---|---|---|---|---|---|
| tt | 0.058 | 1.418 | 0.738 | 0.658 | 80 |
| ss_cold | 0.045 | 1.620 | 0.832 | 0.727 | 105 |
| ff_hot | 0.073 | 1.160 | 0.617 | 0.538 | 79 |

The trip stays 80 to 105 mV below the clamp centre at all three corners, so n2 crosses it with at least 0.46 V of swing on either side. The same runs printed the response to 3 mV of overdrive from 2.5 mV on the other side:

| corner | rise (ns) | fall (ns) | rise lp (ns) | fall lp (ns) | vdda current (µA) | lp (µA) | pd (µA) |
|---|---|---|---|---|---|---|---|
| tt | 58.7 | 71.9 | 146 | 245 | 7.79 | 3.32 | 2.69 |
| ss_cold | 54.5 | 68.5 | 129 | 224 | 7.72 | 3.31 | 2.69 |
| ff_hot | 63.5 | 74.6 | 161 | 260 | 7.85 | 3.34 | 2.70 |

The vdda current includes the bias block and the 1 µA bench current.

## Failure met: false 1 at wake

At ss_cold the bit shows a false 1 of about 50 ns after pd is released with the input 3 mV below the trip (wake_glitch_v 1.19 V, t_wake_lo_ns 49.7 in the same run). The tail charges the small n1 ahead of the mirror gates, and at ss_cold the load on n2 restarts first. The control does not sample the bits until 4 cycles after the release, so the glitch is hidden from `valid`. The common-source load switch was moved from the drain side to the source side, because on the drain side the charge held on its source kicked n2 high at every wake and gave a false 1.

# Wake in low-power mode

## Failure

The wake row holds in both modes, but the wake bench woke the converter in normal mode only. With lp high, the control held `valid` low for the 12-cycle lp blanking after a release of pd, so the bits were valid 5.5 to 6 µs after the pd edge, against 3 µs.

We first made the bench show it. `signoff sim signoff/rovtrack.toml wake --corner C` on the bench of a9083ff with the control of 20f5352 gave these figures, each the pd edge to `valid` with both bits right at code 0:

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| lp, inside, pd 10 ns before a rising edge | 5509.96 | 5509.77 | 5510.03 |
| lp, 3 mV above, pd 10 ns after a rising edge | 5990.29 | 5990.28 | 5990.32 |
| normal, worst of inside and above | 1990.29 | 1990.28 | 1990.32 |

## Cause

The control loaded the same blanking after pd as after a change into lp and at the start of a duty burst. pd keeps every gate line biased, so its release is only a restart of the comparator branches, which needs far less than 12 cycles even at one fifth of their current.

## Fix

A release of pd in lp now waits 5 cycles (BLANK_PD_LP in rtl/rovtrack_ctrl.sv), which met the limit at the first attempt. A change of lp or test and the start of a burst keep the 12-cycle lp blanking, so the duty bursts and the flush at a mode change are unchanged. The same runs with the mended control (a9083ff):

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| lp, inside, pd 10 ns before a rising edge | 2009.96 | 2009.77 | 2010.03 |
| lp, 3 mV above, pd 10 ns after a rising edge | 2489.96 | 2489.76 | 2490.03 |
| normal, inside and above | 1989.96 | 1989.78 | 1990.03 |
| lp comparator outputs right after the pd edge, slowest case | 250.5 | 228.6 | 351.5 |

With pd released just after a rising edge, `valid` rises 4.5 cycles after the pd edge, 2.5 µs. With pd released just before one, the bits are sampled 3 cycles after the pd edge, 1.5 µs, which still leaves over 1.1 µs after the slowest lp restart in the table.

## Bench

- The lp cases take the edges of the normal-mode search. A second ramp search in lp, tried first, read its edges 1.2 mV below the normal-mode ones at every corner, and at tt its hi edge read 4.12 mV against 5.19 mV from the response_lp search, because the lp comparator falls much more slowly than it rises (fitted delays 165 and 411 ns at tt in the model bench) and the mean of the two crossings no longer cancels the lag. At tt the lp edges of the response_lp search lie 0.15 mV below the normal ones, so the lp above case sees about 3.15 mV.
- lp rises at the end of the search, 2.9 µs before the first lp release. The comparator line (vbp) came within 3 mV of its lp level 1.5 µs after lp rose in a scratch run at tt.
- The decision that raises `valid` in an above case moves the code to 1, so the control is reset during the pd after it.
- The window is 6.55 µs, so that a wake that misses the limit reads as its own time. A case still ends 3 ns after `valid` rises.

## Model

The model's built-in lp wake time went from 1500 to 300 ns. With 1500 ns its lo bit was not yet right at the first sample of the logic bench's new case (pd raised in an lp burst), and the model bench fits 0 ns at tt, as it did at ss_cold before.

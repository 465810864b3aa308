# Real-number model

model/rovtrack_afe.sv has the ports of afe, with vdda, dvdd, vss, vfb, vref and ibias as reals (volts and amperes). It carries long records that the transistors cannot: the logic bench, the full-span convergence and the datasheet's tracking record.

## Equations

- Thresholds. A DAC sources units into the comparator end of its string, so a comparator trips at e = LSB (ibias / 1 µA)(1 + line error) (r - f + trim) + offset, with r and f the sums of the cell weights whose bits are set and trim the tap fractions 0.1, 0.2, 0.4 and 0.8 of the trim bits set (negative when bit 4 steers into string F).
- Comparator. The first stage is one pole with time constant tau whose state follows e minus the trip but never goes beyond an input-referred clamp, then a fixed delay (rise or fall). A step from p beyond the edge on one side to an overdrive ov on the other takes delay + tau ln((ov + min(p, clamp)) / ov).
- pd and idle. Both force out_hi to 1 and out_lo to 0 (hold). After a release of pd the comparator stays quiet for the wake time, and after idle for the restart time, then starts from the clamp.
- Unit line. A change of the DAC codes adds kick_per_unit times the units switched on (less those switched off) to the line error, which then decays with the time constant line_tau.
- Short. With short closed the comparators see short_ratio (vfb - vref), 0 by default.

The state is stepped by forward Euler every 1 ns (0.5 ns in the response run, 2 ns in the convergence run, `+afe_time_step=`). The model's built-in values are round typical numbers. `+afe_params=FILE` loads a fitted set, and an unknown name or a line without a value stops the run.

## Parameters from block runs

The command bench `model` (benches/model.py) runs at each corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the comparator is the extracted cmp_core. Three ngspice runs go in parallel, one thread each:

- benches/model/blocks.sp: the bias block, one extracted core with its R and F DACs, the pd, lp, idle and R DAC lines through kit buffers and level shifters, and the static lines at their held levels. It finds the comparator's edge rising and falling at code 0 in normal mode and in lp, reads the R DAC's shift at inn for each bit alone and at code 63, and runs one transient in each mode through 14 steps of the input (overdrives of 0.8 to 20 mV, priors of 0.8 mV to well past the clamp, both directions), opened by a release of pd. Two short transients release idle, and a last one switches the R DAC from 0 to 63 and records the shift until the unit line has settled.
- The response decks (benches/response.sp and response_lp.sp) with their control code cut to code 0 at vref 0.75 V. These give the transistor times that the model is compared with, and nothing of them goes into the fit.

benches/model/fit.py turns the block records into parameters. LSB is the code-63 shift over 63, each weight the bit's shift over LSB, and the offset the mid-point of the two edges. The comparator fit takes a grid of clamp levels and, for each, a linear least-squares fit of delay_rise, delay_fall and tau, keeping the clamp with the least residual. The wake and restart times are the first output rise after the release less the fitted delay at that overdrive. The kick is fitted as an exponential over a grid of time constants from 0.3 µs after the move. The response's own step (2.5 mV before the edge, 3 mV past it) is left out of the step schedule.

The fitted set is written to afe_params.txt in the run folder, and the model then runs benches/model/response_tb.sv (bisection for both edges, then the centre to 3 mV past each) and benches/model/converge_tb.sv (the control RTL around the model, steps from -64, 0 and +63 to 14 targets across the span, cycles from the step to `locked` with the target code).

## Results

Model bench in the clean-clone CI run at d63d066 (extracted core):

| corner | t_hi normal, transistor / model (ns) | t_lo normal | t_hi lp | t_lo lp | resp_err_pct | conv_cycles |
|---|---|---|---|---|---|---|
| tt | 117.9 / 125.6 | 161.7 / 161.2 | 323.0 / 348.3 | 594.2 / 591.1 | 7.82 (hi, lp) | 29 |
| ss_cold | 110.6 / 118.6 | 159.0 / 159.6 | 290.6 / 322.2 | 570.4 / 575.7 | 10.89 (hi, lp) | 29 |
| ff_hot | 125.9 / 135.7 | 162.1 / 162.4 | 353.3 / 377.9 | 600.6 / 592.1 | 7.77 (hi, normal) | 29 |

`time` around `signoff sim signoff/rovtrack.toml model --corner C --samples 0` on the working tree before that commit, with a normal-mode hold of 0.6 µs instead of 1.2 µs, gave the same figures within 0.5 ns in 131, 159 and 135 CPU seconds at tt, ss_cold and ff_hot. The longer hold has not been timed alone.

The fit's rms residual over the 14 steps is 10 to 13 ns in normal mode and 17 to 35 ns in lp in that run. The model is slow on the rising (hi) edge by 7 to 11% at every corner, because rise and fall share one tau and one clamp and the falling steps weigh as much in the fit. A tau for each direction would close most of it, and we have not needed it against the 15% limit.

At ss_cold the fitted wake and restart times are 0: the comparator restarts faster than its delay from the clamp, so the model's wake there is its delay alone.

The convergence is 29 cycles at each corner (13 decisions of 2 cycles, plus the cycles from the input step to the first sample and from the last decision to the count), within the stretch of 40.

## The planted fault

tests/faults/bias_lp_switch.patch puts the gate of the comparator line's normal-mode switch (xsp1 in spice/bias.spice) on lp instead of lpb, so the comparators run at the lp current in normal mode and at the normal current in lp. The fault entry bias_lp_switch is caught by power_lp (42.71 µW against 20 at tt, `signoff sim ... power --corner tt` on a patched copy). On the same copy, which then also had the pd hold on n2 in the drawn core (taken out since, doc/notes/duty-idle.md), the model bench at tt fitted normal-mode delays of 153 and 410 ns with tau 449 ns (64, 99 and 151 ns without the fault), and printed resp_err_pct 4.53 (6.81 without) and conv_cycles 35 (29 without). The step holds of the block run are long enough for a comparator at the lp current, so the fit follows the slip instead of stopping.

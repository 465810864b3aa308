# rovtrack

rovtrack is a window-tracking ADC, hard IP on IHP SG13G2, for the digitally controlled buck converter of a processor core. It reports e = vfb - vref as a signed 7-bit code k, the index of a 5 mV window [k, k+1] LSB, over ±320 mV. Two continuous-time comparators sit on the window edges. Their thresholds come from PMOS cascoded current DACs that source 50 nA units into 100 kΩ rppd strings, one DAC on each comparator input, and a 5-bit resistor-ladder trim sets each comparator's offset. A synthesisable SystemVerilog control moves the window with a growing step while the same comparator keeps firing and reports `locked` once e is caught.

```
 vfb --1k--+--[ string F, 100k ]--+-- inp  +------------+
           |        ^ trim taps   ^ dac F  | comparator |-- out_hi / out_lo --+
 vref -1k--+--[ string R, 100k ]--+-- inn  +------------+                     |
           (short switch)         ^ dac R        (two of each, hi and lo)     |
                                  |                                           v
 code[6:0], locked, valid  <---  rovtrack_ctrl (2 MHz, synchronisers, step rule, DAC code mapping)
```

## Results

The figures below come from ngspice with the kit's models, from the real-number model and from the OpenROAD flow. The comparator core (one comparator, its two strings and its trim injector) is drawn by layout/cmp_core.py and extracted (C only), and every afe bench runs on that extracted core; the other blocks are schematics with estimated wire loads between them. Unless the run column says otherwise, a figure is from the clean-clone CI run at commit 71be875, `signoff run signoff/rovtrack.toml` and `signoff run signoff/cmp_core.toml`. The datasheet (doc/datasheet.md) has the electrical table with its conditions and the plots.

| row | figure | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| func_tt, func | track.err_lsb | 1 LSB | 0.61 | 0.41 | 0.23 | extracted core | track |
| resp_normal | response.t_ns | 300 ns | 161.4 | 158.7 | 161.8 | extracted core | response |
| resp_lp | response_lp.t_ns | 2500 ns | 593 | 570 | 600 | extracted core | response_lp |
| power_normal | power.normal_uw | 70 µW | 42.7 | | | extracted core | power |
| power_lp | power.lp_uw | 20 µW | 14.6 | | | extracted core | power |
| offset_trimmed | trim.offset_mv | 2 mV | 1.47 | 1.27 | 1.74 | extracted core | trim (afe_signal, lines held at vdda levels), worst of 30 samples |
| offset_untrimmed (reported) | trim.untrimmed_mv | | 5.18 | | | extracted core | trim (afe_signal), worst of 30 samples |
| wake | wake.t_ns | 3000 ns | 2489.96 | 2489.76 | 2490.03 | extracted core | wake, worst of normal and lp, `signoff sim` at a9083ff |
| dnl | dnl.dnl_lsb | 0.9 LSB | 0.31 | | | extracted core | dnl (afe_signal, without the level shifters), worst of 30 samples |
| lsb_temp (reported) | dnl.lsb_mv | | 5.107 | 5.544 | 4.688 | extracted core | dnl |
| core_response | core.t_ns | 300 ns | 155.8 | 151.5 | 158.2 | extracted (the drawn core alone) | core |
| model_agreement | model.resp_err_pct | 15% | 7.36 | 14.45 | 7.39 | model against extracted core | model |
| convergence (stretch) | model.conv_cycles | 40 cycles | 29 | 29 | 29 | model with the control RTL | model |
| logic_bench | logic.failures | 0 | 0 | | | model with the control RTL | logic |
| logic_reset | reset.x_outputs | 0 | 0 | | | RTL | reset |
| flow_violations | flow.violations | 0 | 0 | | | routed control | flow (15 global density markers printed and waived, see signoff/pending) |
| slack_slow, slack_fast | flow.slack_slow_ns, flow.slack_fast_ns | at least 0 | 0.2905, 0.1224 | | | routed control, OpenRCX | flow, `signoff sim` at a9083ff |
| unit_kick (own row) | track.kick_err_lsb | 1 LSB | 0.09 | 0.37 | 0.12 | extracted core | track |
| kick_code (own row) | track.kick_code_diff | 0 | 0 | 0 | 0 | extracted core | track |
| lock_window (own row) | track.lock_excess_lsb | 0.25 LSB | 0.11 | 0 | 0 | extracted core | track |
| wake_lp (own row) | wake.lp_ns | 3000 ns | 2489.96 | 2489.76 | 2490.03 | extracted core | wake, `signoff sim` at a9083ff |
| duty_power_normal (own row) | duty.normal_uw | 15 µW | 14.72 | | | extracted core | duty |
| duty_power_lp (own row) | duty.lp_uw | 10 µW | 8.60 | | | extracted core | duty |
| duty_burst (own row) | duty.burst_errors | 0 | 0 | 0 | 0 | extracted core | duty |
| input_noise (stretch, own row) | noise.input_noise_uv | | 28.3 | 24.8 | 32.7 | extracted core, estimate from .noise | noise |

The control takes 9728.8 µm² in 676 cells (fill cells not counted) in the flow run at a9083ff. signoff's own table calls every rovtrack row "met on the schematic", while the cells.spice of each of its runs holds the extracted cmp_core with its wiring capacitors. The wake time is set by the control's blanking after pd, 4 cycles in normal mode and 5 in lp, and with pd released just after a rising clock edge it is 1990 ns in normal mode (wake.normal_ns, 1989.78 to 1990.03 ns) and 2490 ns in lp. The model's response agreement at ss_cold (14.45% against 15%) has the least margin of any row; it moved from 10.89% with the foot switch and the bias changes, and the cause was not traced. The offset and DNL figures of the mismatch samples moved from those of the run at d63d066, because the new devices change each device's draw. Every rovtrack row is met; what stays on the pending list, which CI prints, is the project's own (doc/notes/duty-idle.md for the duty rows, met at the fourth recorded attempt).

The LSB is the unit current times the rppd string, so it follows the kit's resistor corner.

![cmp_core layout](doc/cmp_core.png)

The drawn core has the input pair in common centroid, the mirror interdigitated, dummies at the row ends, the F and R string segments interleaved between dummy segments, and the trim cells beside their taps, their PMOS in n-well islands and the NMOS steering pairs on the substrate between them (`make layout`, `make layout-png`).

## Commands

The project needs the sign-off command `signoff`, which is installed on the build machine, and ngspice with XSPICE d_cosim, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, python3 and pytest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make track` | the tracking run at typical: afe on transistors with the control in co-simulation, printing the code trace and the checkpoints |
| `make test` | the short tests (measurements, bench searches, gm/ID tables, the control in Icarus and in co-simulation), as CI runs them |
| `make layout` | draws the comparator core into build/gds/cmp_core.gds |
| `make crossings` | the block benches at the crossings of the supply, temperature and process ranges, outside CI (doc/notes/crossings.md) |
| `make flow` | the control through the stock OpenROAD flow for ihp-sg13g2, into build/flow (doc/notes/flow.md) |
| `make model-record` | a long tracking record of the control around the real-number model, into build/model_record |
| `python3 doc/plots.py build/signoff --record build/model_record/record.txt` | the datasheet's plots from a finished `signoff run` (needs matplotlib) |

CI (`.ci/run`) installs what it uses, builds the control and the layout, runs `make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. On a clean clone at commit 47640ac it took 38 min 21 s of wall time and 257.8 CPU minutes on an 8-core machine with 2.0 GHz cores, over the budget of 150 CPU minutes and 30 minutes, and ended with SIGNOFF PASS for cmp_core and for rovtrack, every row met. Every bench ran 1.7 to 1.9 times as long as in the run at 71be875 on another machine (136.8 CPU minutes and 20 min 41 s), and the wake bench, which now wakes the converter in lp too, about 2.9 times. Two later runs on the same machine that changed no bench took 281.0 CPU minutes (959ab6c) and 296.9 CPU minutes and 43 min 47 s (0bd5d18), both SIGNOFF PASS (doc/notes/bench-cpu.md).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: bias, cmp, string, idac, trim, cmp_core, lshift, inshort and the analog top afe |
| model/ | the real-number model of afe |
| flow/ | the OpenROAD flow script of the control, its configuration and its report parser |
| layout/ | the drawing script of the comparator core and its picture script |
| rtl/ | the tracking control |
| benches/ | ngspice decks, one for every row, the model bench (benches/model.py, benches/model/), the logic bench (benches/logic.sh, benches/logic/) and the shared bench parts in benches/lib |
| tools/ | the gm/ID table maker |
| signoff/ | the sign-off configurations (rovtrack of kind models, cmp_core of kind analog), the copy of the locked limits, the pending list |
| doc/ | the datasheet with its plots and their script, the design review table and the design notes |
| tests/ | short tests, with their cases in tests/cases and the planted faults in tests/faults |

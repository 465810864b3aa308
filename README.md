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

The figures below come from ngspice with the kit's models. The comparator core (one comparator, its two strings and its trim injector) is drawn by layout/cmp_core.py and extracted (C only), and every afe bench runs on that extracted core; the other blocks are schematics with estimated wire loads between them. The real-number model is not built. Unless the run column says otherwise, a figure is from the clean-clone CI run at commit 9a01f44, `signoff run signoff/rovtrack.toml` and `signoff run signoff/cmp_core.toml`.

| row | figure | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| func_tt, func | track.err_lsb | 1 LSB | 0.62 | 0.41 | 0.23 | extracted core | track |
| resp_normal | response.t_ns | 300 ns | 161.7 | 159.1 | 162.3 | extracted core | response |
| resp_lp | response_lp.t_ns | 2500 ns | 596 | 572 | 602 | extracted core | response_lp |
| power_normal | power.normal_uw | 70 µW | 42.7 | | | extracted core | power |
| power_lp | power.lp_uw | 20 µW | 14.6 | | | extracted core | power |
| offset_trimmed | trim.offset_mv | 2 mV | 1.04 | 1.01 | 1.05 | extracted core | trim (afe_signal, lines held at vdda levels), worst of 30 samples |
| offset_untrimmed (reported) | trim.untrimmed_mv | | 4.70 | | | extracted core | trim (afe_signal), worst of 30 samples |
| wake | wake.t_ns | 3000 ns | 1990.0 | 1989.8 | 1990.0 | extracted core | wake |
| dnl | dnl.dnl_lsb | 0.9 LSB | 0.36 | | | extracted core | dnl (afe_signal, without the level shifters), worst of 30 samples |
| lsb_temp (reported) | dnl.lsb_mv | | 5.107 | 5.544 | 4.687 | extracted core | dnl |
| core_response | core.t_ns | 300 ns | 156.3 | 152.0 | 158.6 | extracted (the drawn core alone) | core |
| unit_kick (own row) | track.kick_err_lsb | 1 LSB | 0.10 | 0.36 | 0.13 | extracted core | track |
| kick_code (own row) | track.kick_code_diff | 0 | 0 | 0 | 0 | extracted core | track |
| lock_window (own row) | track.lock_excess_lsb | 0.25 LSB | 0.12 | 0 | 0 | extracted core | track |
| kick residual (reported) | kick.kick_hi_lsb | | 0.087 | 0.040 | 0.147 | extracted core | kick, `signoff sim` before the NMOS trim steering pair went in (ss_cold: the crossing run) |

signoff's own table calls every rovtrack row "met on the schematic", while the cells.spice of each of its runs holds the extracted cmp_core with its 618 wiring capacitors. The wake time is set by the control's 4-cycle blanking. What is still unmet or not built is listed in signoff/pending, which CI prints.

The LSB is the unit current times the rppd string, so it follows the kit's resistor corner.

![cmp_core layout](doc/cmp_core.png)

The drawn core (184.5 µm by 122.7 µm) has the input pair in common centroid, the mirror interdigitated, dummies at the row ends, the F and R string segments interleaved between dummy segments, and the trim cells beside their taps, their PMOS in n-well islands and the NMOS steering pairs on the substrate between them (`make layout`, `make layout-png`).

## Commands

The project needs the sign-off command `signoff`, which is installed on the build machine, and ngspice with XSPICE d_cosim, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, python3 and pytest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make track` | the tracking run at typical: afe on transistors with the control in co-simulation, printing the code trace and the checkpoints |
| `make test` | the short tests (measurements, bench searches, gm/ID tables, the control in Icarus and in co-simulation), as CI runs them |
| `make layout` | draws the comparator core into build/gds/cmp_core.gds |
| `make crossings` | the block benches at the crossings of the supply, temperature and process ranges, outside CI (doc/notes/crossings.md) |

CI (`.ci/run`) installs what it uses, builds the control and the layout, runs `make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. On a clean clone at commit 9a01f44 it took 11 min 22 s of wall time and 84 CPU minutes on 8 cores, within the budget of 150 CPU minutes and 30 minutes, and ended with SIGNOFF PASS for cmp_core and SIGNOFF OPEN for rovtrack: 13 of its 18 rows were met, and the five that fail (the model, the logic bench and the flow) are on the pending list. Trim is still over its own budget a run at ss_cold (doc/notes/bench-cpu.md).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: bias, cmp, string, idac, trim, cmp_core, lshift, inshort and the analog top afe |
| layout/ | the drawing script of the comparator core and its picture script |
| rtl/ | the tracking control |
| benches/ | ngspice decks, one for every row, and the shared bench parts in benches/lib |
| tools/ | the gm/ID table maker |
| signoff/ | the sign-off configurations (rovtrack of kind models, cmp_core of kind analog), the copy of the locked limits, the pending list |
| doc/ | the design review table and the design notes |
| tests/ | short tests, with their cases in tests/cases and the planted faults in tests/faults |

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

Every figure below is from a schematic simulation in ngspice with the kit's models, estimated wire loads and junction areas; no block is drawn or extracted yet, and the real-number model is not built. The run column names the bench that printed the figure, in the sign-off run on a clean clone (`signoff run signoff/rovtrack.toml`) or in `signoff sim signoff/rovtrack.toml BENCH --corner C` of the same decks.

| row | figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| func_tt, func | track.err_lsb | 1 LSB | 0.43 | 0.34 | 0.20 | track |
| resp_normal | response.t_ns | 300 ns | 78.4 | 76.2 | 80.0 | response |
| resp_lp | response_lp.t_ns | 2500 ns | 260 | 243 | 272 | response_lp |
| power_normal | power.normal_uw | 70 µW | 42.7 | | | power |
| power_lp | power.lp_uw | 20 µW | 14.6 | | | power |
| offset_trimmed | trim.offset_mv | 2 mV | 1.30 | 1.25 | 1.35 | trim |
| wake | wake.t_ns | 3000 ns | 1990 | 1990 | 1990 | wake |
| dnl | dnl.dnl_lsb | 0.9 LSB | 0.23 | 0.0003 | 0.0003 | dnl |
| lsb_temp (reported) | dnl.lsb_mv | | 5.107 | 5.544 | 4.687 | dnl |
| unit_kick (own row) | track.kick_err_lsb | 1 LSB | 0.84 | 0.34 | 0.91 | track |

The offsets are the worst of 30 mismatch samples at each corner, and the DNL at tt the worst of 30 samples. The DNL at ss_cold and ff_hot and every other figure come from one run without mismatch. The wake time is set by the control's 4-cycle blanking; the comparators settle 80 to 130 ns after the pd edge. resp_normal is judged on the schematic until the comparator core is drawn and extracted. What is still unmet or not built is listed in signoff/pending, which CI prints.

The LSB is the unit current times the rppd string, so it follows the kit's resistor corner: the track run at tt read 5.127 mV from the DACs at +32 and -32.

## Commands

The project needs the sign-off command `signoff`, which is installed on the build machine, and ngspice with XSPICE d_cosim, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, python3 and pytest. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make track` | the tracking run at typical: afe on transistors with the control in co-simulation, printing the code trace and the checkpoints |
| `make test` | the short tests (measurements, gm/ID tables, the control in Icarus and in co-simulation), as CI runs them |

CI (`.ci/run`) installs what it uses, builds the control, runs `make test`, prints signoff/pending and runs `signoff run` on each configuration in signoff/. On a clean clone it took 59.5 minutes on 8 cores and ended SIGNOFF OPEN: every row that is not listed in signoff/pending was met, and the listed items (the model, the logic bench, the flow, the drawn comparator, the planted faults, duty mode, the unit-line kick and the bench CPU overruns) are still open.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file: bias, cmp, string, idac, trim, lshift, inshort and the analog top afe |
| rtl/ | the tracking control |
| benches/ | ngspice decks, one for every row, and the shared bench parts in benches/lib |
| tools/ | the gm/ID table maker |
| signoff/ | the sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | the design review table and the design notes |
| tests/ | short tests, with their cases in tests/cases |

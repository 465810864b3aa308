# rovtrack datasheet

rovtrack is a window-tracking ADC for the digitally controlled buck converter of a processor core, built as hard IP on IHP SG13G2. It reports the feedback error e = vfb - vref as a signed 7-bit code k, the index of a window [k, k+1] LSB with an LSB of about 5 mV. Codes run from -64 to +63, so the windows cover -64 to +64 LSB (about ±320 mV at typical). The converter's loop reads `code`, and `locked` tells it that e is inside the window.

## How it works

Two continuous-time comparators sit on the edges of the window: lo has its threshold at k LSB and hi at k+1 LSB. They only watch. Nothing is converted between decisions, and the control moves the window when one of them fires.

| bit_hi | bit_lo | e | control action |
|---|---|---|---|
| 0 | 1 | inside the window | hold, step back to 1, `locked` high |
| 1 | 1 | above the window | k up by the step |
| 0 | 0 | below the window | k down by the step |
| 1 | 0 | window inverted, or power-down | hold, step back to 1, `locked` low |

Each comparator has its own pair of 100 kΩ rppd strings, one from the vfb pin (F) and one from the vref pin (R), with the comparator inputs at their far ends. A PMOS cascoded current DAC sources 50 nA units into the comparator end of each string. The current returns through the string and the pin, so it raises that input by I R. A positive threshold is made by the DAC on string R and a negative one by the DAC on string F, and the other DAC of the pair stays off. Sourcing keeps the cascodes clear of the low input common mode. A DAC has six binary cells (1 to 32 units) and one extra unit, which is used only for |t| = 64.

The comparator is a PMOS differential pair with a mirror load, a common-source stage clamped by back-to-back diodes, a current-starved inverter whose trip tracks the clamp centre, a full-swing inverter and an output stage at dvdd levels. A 5-bit resistor-ladder trim injects unit currents at the 10, 20, 40 and 80 kΩ taps of one string of each comparator. All currents are mirrored from the 1 µA bench current at ibias.

```
           1k (source)       string F, 100k rppd
 vfb  ---/\/\---+----------[ taps 10 20 40 80k ]-----+---- inp -+
                |                    ^ trim F         ^ DAC F    |   comparator    out_hi / out_lo
             short switch                                        +-- pair, clamp, ------------------+
                |                    v trim R         v DAC R    |   inverters                      |
 vref ---/\/\---+----------[ taps 10 20 40 80k ]-----+---- inn -+                                   |
                             string R, 100k rppd       (one such core for hi, one for lo)           |
                                                                                                    v
 ibias --> bias mirror --> unit, cascode and comparator lines          rovtrack_ctrl, 2 MHz: synchronisers,
                                                                       step rule, DAC decode, modes, test
 code[6:0], locked, valid, bit_hi, bit_lo  <-------------------------------------------------------+
```

The control samples the asynchronous bits through two synchroniser flops. The step doubles while the same comparator keeps firing (1, 2, 4 up to 64), halves at the first reversal and then at every decision down to 1, and restarts at 1 once the window is caught. A decision that cannot move k (clamped at -64 or +63) sets the step to 1. With ideal bits a full-span move converges in at most 13 decisions (26 cycles).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdda, dvdd, vss | supply | | analog 3.0 to 3.6 V, logic 1.08 to 1.32 V, common ground |
| vfb, vref | in | 0.5 to 1.0 V | converter feedback and reference, source resistance up to 1 kΩ |
| ibias | in | | 1 µA bench current, flowing into the pin |
| clk | in | dvdd | 2 MHz |
| rst_n | in | dvdd | reset, asynchronous assert, synchronous release |
| pd | in | dvdd | power-down, synchronous to clk |
| lp | in | dvdd | low-power mode, synchronous to clk |
| duty | in | dvdd | duty-cycled operation, synchronous to clk |
| test, test_short, test_code[6:0] | in | dvdd | test mode, input short, forced window code, synchronous to clk |
| trim_hi[4:0], trim_lo[4:0] | in | dvdd | trim codes, static, straight to the analog side |
| code[6:0] | out | dvdd | window code k, two's complement |
| locked | out | dvdd | e inside the window (or a confirmed gap, below) |
| valid | out | dvdd | the outputs come from a decision and can be trusted |
| bit_hi, bit_lo | out | dvdd | synchronised comparator bits |

Every figure in this datasheet takes e at the IP pins, after the source resistance. The DAC and trim currents of both comparators return through the pins, up to 6.4 µA at full code, which gives a gain error of 2 Rs/R against the source (2% at 1 kΩ).

## Operating modes

| mode | pd | lp | duty | decision every | blanking after pd | blanking after a mode change or an idle time | idle between bursts |
|---|---|---|---|---|---|---|---|
| normal | 0 | 0 | 0 | 2 cycles (1 µs) | 4 cycles (2 µs) | 4 cycles (2 µs) | |
| low power | 0 | 1 | 0 | 7 cycles (3.5 µs) | 5 cycles (2.5 µs) | 12 cycles (6 µs) | |
| normal duty | 0 | 0 | 1 | 2 cycles, at most 16 a burst | 4 cycles | 4 cycles | 32 cycles |
| low-power duty | 0 | 1 | 1 | 7 cycles, at most 16 a burst | 5 cycles | 12 cycles | 128 cycles |
| power-down | 1 | x | x | none | | | |
| test | x | x | x | none, DACs at test_code | | | |

Normal mode. The bits are sampled one full cycle after the code moved, pass the second flop on the falling edge, and the next rising edge decides. A decision therefore acts on bits sampled one cycle earlier, and the comparator must settle within that cycle (500 ns) after a move of the window.

Low-power mode. The comparator currents drop to one fifth and a decision is taken every 7 cycles.

Power-down. pd switches off the comparator branches and keeps the gate lines biased, so the wake is a restart of branches and not a recharge of lines. In pd the analog side reads bit_hi 1 and bit_lo 0, which the control takes as hold. After pd is released, `valid` stays low and no decision is taken for 4 cycles in normal mode and 5 in lp. The lp blanking after pd is shorter than the 12 cycles after a change into lp or an idle time, because only the branches restart. The measured wake to valid bits is 1990 ns in normal mode and 2490 ns in lp with pd released just after a rising clock edge, and it is set by the blanking. With pd released just before a rising edge, the bits are sampled 1.5 µs after the pd edge, and in the wake bench the lp comparator outputs were right at most 352 ns after it at every corner (table below).

Mode changes. A change of lp or test flushes the synchroniser, sets the step to 1 and waits the blanking of the new mode.

Duty mode. The control runs bursts. A burst releases the idle state, waits the blanking of the mode and takes decisions until the window is caught or 16 decisions have passed. The analog side then goes idle for 32 cycles in normal mode or 128 in lp, and the next burst starts. The idle state is deeper than pd: the control clears every DAC line, so every DAC cell is off, and the trim cells' own cascode line goes to vdda, so every trim cell is off. The ibias diode, the unit line, the comparator line and the DAC cascode line stay biased. The comparator line is kept because switching it off cost more at each wake (about 33 µA for 2 µs at tt) than it saves, and the DAC cascode line because its swing at each wake disturbed the unit line into the first sample. At the wake the control sets the DAC lines of k again, so the cells come back through their own switches, where their kick dummies cancel their charge on the unit line. With both trim codes at 0 the blanking covers the restart: the unit line is within 0.05 mV of its level at the first sample at every corner at code 0, and within 0.05 mV after a wake at code 59 (a version of the duty deck with a wake at a high code, run with `signoff sim` at ac1bf26 and taken out of the bench for its CPU time). With the trim codes at full scale the unit line is further than 0.05 mV from its level at the first sample, because the trim cells come back on while their cascode line is still far from its bias. k is held through the idle time, `code` keeps the last reported code, and the step starts at 1 in every burst. A burst that never catches the window still ends after 16 decisions.

Test mode. Tracking stops, the DACs take test_code as k (lo at k, hi at k+1), test_short closes the switch between the vfb and vref pin nodes, and both bits stay readable on bit_hi and bit_lo. `code` follows test_code.

## valid and locked

- `valid` is low in reset, in pd and through the blanking after a wake or a mode change. In continuous operation it rises with the first decision and stays high. In duty mode it is high only from the first decision of a burst to the end of that burst, and a reader takes a result only while `valid` is high.
- `locked` is high after a decision that found e inside the window. In duty mode it is high only when that burst caught the window.
- A gap between two adjacent windows (left by the offsets) makes k hunt between two codes. A single reversal at step 1 is also what a moving input gives, because a decision acts on bits sampled one cycle earlier, so it leaves `locked` low and the step at 1. A gap counts as confirmed only after two reversals at step 1 in a row between the same two codes. `code` then holds the lower code with `locked` high while the window keeps probing, and in duty mode a confirmed gap ends the burst as a catch.
- Two figures bound what `locked` can report. The code at the first rise of `locked` after an input step equals the code settled at the end of that step, and at every decision that raises or keeps `locked`, e at the instant its bits were sampled lies within the window widened by 0.25 LSB (rows kick_code and lock_window below).

## Offset trim

The offset is trimmed once per part by the production tester at 3.3 V and 27 °C, then held at every corner. Each comparator has its own code.

| trim bit | effect |
|---|---|
| 3:0 | one 50 nA unit at each selected tap (80, 40, 20, 10 kΩ for bits 3 to 0), 0.5 mV a step |
| 4 | clear injects into string R and raises the trip, set injects into string F and lowers it |

The range is ±7.5 mV in 0.5 mV steps. The DAC current enters at 100 kΩ, past every tap, so the trim never changes the LSB.

The test program:

1. Assert test and test_short, and drive vref alone. The vfb source must be high-impedance, because the short's resistance would put half of any difference between two tester sources into the trim.
2. For hi, set test_code to -1, which puts hi's threshold at 0. Search trim_hi from below (from -15 towards +15) and keep the first code at which bit_hi stops firing, so hi's edge sits at or just above 0.
3. For lo, set test_code to 0, which puts lo's threshold at 0. Search trim_lo from above and keep the first code at which bit_lo fires, so lo's edge sits at or just below 0.
4. Store both codes and drive them on trim_hi and trim_lo in the application.

The sign-only search leaves up to one step, and searching hi from below and lo from above makes adjacent windows overlap by up to one step instead of leaving a gap. A bisection reaches the same codes in five reads a comparator, as the trim bench does.

## Power-up and sequencing

Either supply can come first. The level shifters hold their safe state while dvdd is absent (pd asserted, short open, every DAC and trim cell off), and every shifter followed its input once both supplies were up, in both orders.

| requirement | value | source |
|---|---|---|
| pd held asserted after vdda reaches its level | at least 50 µs | powerup bench: the unit line comes within 1 mV in 42 to 50 µs |
| ibias present | before pd is released | every current is mirrored from it |
| wake from pd release to valid bits, normal mode | 1990 ns | wake bench, below |
| wake from pd release to valid bits, low-power mode | 2490 ns | wake bench, below |
| vdda current with pd asserted, both supplies up | 2.7 µA | powerup bench at tt and ss_cold |
| peak vdda current while vdda ramps in 10 µs | 35 to 66 µA | powerup bench, ss_cold to sf_cold_3v6 |
| pin current with both supplies at 0, sources at 0.75 V through 1 kΩ, tt and ss_cold | 12 to 19 µA into the vdda net | powerup bench at tt and ss_cold |
| pd released | at least three rising clock edges after rst_n rises | control |

The unit line's MIM sits between the line and vdda, so the line rises with vdda and the 1 µA diode then pulls 29 pF down by about 0.9 V. A window edge is right only once the line has settled, and decisions taken earlier are made against a wrong LSB. With both supplies at 0 the converter's sources push current through the pins into the vdda net, a drop of about 9 mV on each 1 kΩ source at 0.75 V while the IP is unpowered, so the reference and feedback drivers must tolerate that load. The current flows from the pins through the input short's HV PMOS, whose diffusions sit on the two pin nodes, into its n-well on vdda. It rises steeply as the pins go toward 1.0 V and with temperature, so the figure at 0.75 V bounds nothing over the input range of 0.5 to 1.0 V, and the drivers must be sized for the highest pin voltage and temperature of the application. These figures come from the power-up bench, run once at the crossings on the circuits of commit f7342e9 (schematic blocks, extracted core, before the trim's NMOS steering pair), and are kept in doc/notes/crossings.md.

The control leaves reset with the low-power blanking of 12 cycles loaded, whatever lp is. Its reset synchroniser passes the rise of rst_n on at the second rising clock edge, and pd still asserted at the third edge loads the blanking of the mode. pd released earlier, together with rst_n or within the two cycles of the synchroniser, makes the first wake after reset wait the low-power blanking in either mode, and that wake misses the wake time.

## LSB and span

The LSB is the unit current times the rppd string, so with the fixed bench current it follows the resistor corner and +170 ppm/K. A bench current made as a bandgap voltage over an rppd resistor, as an SoC bias generator makes it, cancels the process part.

| corner | process, vdda, temperature, rppd | LSB (mV) | span, ±64 LSB (mV) |
|---|---|---|---|
| tt | tt, 3.3 V, 27 °C, typical | 5.107 | ±326.8 |
| ss_cold | ss, 3.0 V, -40 °C, wcs | 5.544 | ±354.8 |
| ff_hot | ff, 3.6 V, 105 °C, bcs | 4.688 | ±300.0 |

The LSB is dnl.lsb_mv, the mean step of both comparators' edges from -64 to +64, extracted core, clean-clone CI run at 71be875. The span is 64 times it.

## Electrical characteristics

Unless a row says otherwise, figures are from ngspice with the kit's models in the clean-clone CI run at commit 71be875 (`signoff run signoff/rovtrack.toml` and `signoff run signoff/cmp_core.toml`). In the view column, "extracted core" means that the comparator core (one comparator, its strings and its trim) is the C-only extraction of the drawn layout and every other block is a schematic with estimated wire loads. Min and max are taken over the three corners and, where the row has them, 30 fixed-seed mismatch samples a corner. Typical is tt. A blank cell was not measured.

| parameter | figure | conditions | min | typ | max | unit | limit | view | run |
|---|---|---|---|---|---|---|---|---|---|
| tracking error | track.err_lsb | worst \|k + 1/2 - e/LSB\| at the checkpoints, with the control | 0.23 | 0.61 | 0.61 | LSB | 1 | extracted core | track |
| response, normal | response.t_ns | from the window centre to 3 mV past a window edge, codes 0, ±40 | 158.7 | 161.4 | 161.8 | ns | 300 | extracted core | response |
| response, low power | response_lp.t_ns | as above, from the window centre, lp | 570 | 593 | 600 | ns | 2500 | extracted core | response_lp |
| response, drawn core alone | core.t_ns | 3 mV past its edge, bias as schematic | 151.5 | 155.8 | 158.2 | ns | 300 | extracted core | core (cmp_core) |
| wake, normal | wake.normal_ns | pd released to valid bits at code 0, e inside the window and 3 mV above it, pd 10 ns after a rising clock edge | 1989.78 | 1989.96 | 1990.03 | ns | 3000 | extracted core | wake, `signoff sim` at a9083ff |
| wake, low power | wake.lp_ns | as above in lp, and e inside the window with pd 10 ns before a rising edge; wake.t_ns is the worst of both modes | 2489.76 | 2489.96 | 2490.03 | ns | 3000 | extracted core | wake, `signoff sim` at a9083ff |
| analog power, normal | power.normal_uw | vdda, code 0, e at the window centre, tt only | | 42.7 | | µW | 70 | extracted core | power |
| analog power, low power | power.lp_uw | as above, lp | | 14.6 | | µW | 20 | extracted core | power |
| analog power, normal duty | duty.normal_uw | one duty period, code 0, trim 0, e steady, tt only | | 14.72 | | µW | 15 | extracted core | duty |
| analog power, low-power duty | duty.lp_uw | as above, lp | | 8.60 | | µW | 10 | extracted core | duty |
| unit line at the first sample after a wake | high_vbu_first_mv | code 59, both trim codes at 0, against its level before the idle time | -0.043 | 0.009 | 0.043 | mV | | extracted core | duty deck with a high-code wake, `signoff sim` at ac1bf26 |
| offset after trim | trim.offset_mv | worst of hi and lo and of 30 samples a corner, trimmed at 3.3 V and 27 °C, held at the corner (worst of each corner: 1.47, 1.27, 1.74) | 0.20 | | 1.74 | mV | 2 | extracted core | trim |
| offset before trim | trim.untrimmed_mv | worst of hi and lo, 30 samples at tt | 0.32 | | 5.18 | mV | | extracted core | trim |
| window DAC DNL | dnl.dnl_lsb | worst \|DNL\|, both comparators, threshold -64 to +64, 30 samples at tt | 0.09 | | 0.31 | LSB | 0.9 | extracted core | dnl |
| LSB | dnl.lsb_mv | mean step, nominal part | 4.688 | 5.107 | 5.544 | mV | | extracted core | dnl |
| lock after a full-span move | track.kick_err_lsb | code at the first rise of `locked` after 0 to +300 mV, against e | 0.09 | 0.09 | 0.37 | LSB | 1 | extracted core | track |
| code at first lock | track.kick_code_diff | against the code settled at the end of the step | 0 | 0 | 0 | codes | 0 | extracted core | track |
| e outside the window while locked | track.lock_excess_lsb | at every decision that raises or keeps `locked` | 0 | 0.11 | 0.11 | LSB | 0.25 | extracted core | track |
| input-referred noise | noise.input_noise_uv | one comparator at its trip point, from 1 kHz through the first stage's response, estimate from .noise | 24.8 | 28.3 | 32.7 | µV rms | | extracted core | noise |
| model response agreement | model.resp_err_pct | model against transistors at the same corner, code 0, both edges, normal and lp | 7.36 | 7.36 | 14.45 | % | 15 | model against extracted core | model |
| full-span convergence | model.conv_cycles | worst over starts at -64, 0, +63 and 14 targets, normal mode | 29 | 29 | 29 | cycles | 40 (goal) | model with the control RTL | model |
| control area | flow.area_um2 | stock OpenROAD flow on sg13g2_stdcell, fill cells not counted | | 9728.8 | | µm² | | routed layout | flow, `signoff sim` at a9083ff |
| control cells | flow.cells | as above | | 676 | | | | routed layout | flow, `signoff sim` at a9083ff |
| setup and hold slack, slow | flow.slack_slow_ns | slow Liberty (1.08 V, 125 °C), 5% derate, hold sets it | | 0.2905 | | ns | ≥ 0 | routed layout, OpenRCX | flow, `signoff sim` at a9083ff |
| setup and hold slack, fast | flow.slack_fast_ns | fast Liberty (1.32 V, -40 °C), 5% derate, hold sets it | | 0.1224 | | ns | ≥ 0 | routed layout, OpenRCX | flow, `signoff sim` at a9083ff |

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is an estimate from a small-signal .noise analysis. The noise bench (benches/noise.sp) biases one extracted comparator core, with the bias block as schematic, at its trip point found by a DC search in the same run. The 1 kΩ source resistors are made noiseless, so the figure is the IP's own, and the rppd string segments make noise.

The noise at the first stage's output, divided by the stage's DC gain from the vfb source, is taken as the input-referred noise. This weights the noise of the strings, the pair, the mirror and the bias by the first stage's own response, which sets what reaches the bit. At the trip that response has a pole at 81 to 86 kHz and falls more slowly than one pole above a few hundred kHz, so a brick wall at π/2 times the pole would read about 20% low. The later stages add their noise divided by the first stage's gain (140 to 190). The integration starts at 1 kHz, because slower flicker noise moves the threshold over milliseconds and counts with the offset's drift.

| corner | first-stage gain | first-stage -3 dB (kHz) | input density at 10 kHz (nV/√Hz) | rms from 1 kHz (µV) |
|---|---|---|---|---|
| tt | 164 | 81.3 | 81.0 | 28.3 |
| ss_cold | 189 | 80.9 | 72.1 | 24.8 |
| ff_hot | 143 | 85.6 | 90.0 | 32.7 |

These come from the noise bench in the clean-clone CI run at 71be875, extracted core. Two 100 kΩ strings alone give 58 nV/√Hz, so the strings are most of the noise, and at under 0.01 LSB rms the noise is far below the trimmed offset. In earlier runs of the same deck at the three corners (`signoff sim`), no device's noise total came out negative, so the kit's negative thermal noise of fully-on switches did not bias the figure. The CI runs write the same totals (noise_totals.txt) but nothing checks them.

## Plots

The plots are drawn by `python3 doc/plots.py build/signoff` from the tables that a finished `signoff run signoff/rovtrack.toml` leaves in build/signoff, and from the record of `make model-record` in build/model_record. The plots in doc/ were drawn from the clean-clone CI run at 71be875, with the record made on the model's parameters fitted at tt in that run (`make model-record AFE_PARAMS=.../spec/model/tt/afe_params.txt`).

![response against overdrive](response.png)

Response against overdrive at tt: the delay points of the model bench's block run on the extracted core (steps_normal.txt and steps_lp.txt), rising and falling, with the real-number model's fitted curve for a comparator coming from its clamp.

![DNL of the mismatch samples](dnl.png)

Window DAC DNL against the threshold code, both comparators, every mismatch sample of the dnl bench at tt (extracted core). The dashed lines are the ±0.9 LSB limit.

![offset before and after trim](offset.png)

Offset of each mismatch sample before trim (tt) and after trim held at each corner, worst of hi and lo, from the trim bench (extracted core). The dashed line is the 2 mV limit.

![tracking record](record.png)

A tracking record on the model (`make model-record`, rtl/rovtrack_ctrl.sv around model/rovtrack_afe.sv with its typical parameters unless AFE_PARAMS names a fitted set): e moves as a buck converter's output through a load step at 40 µs and its release at 240 µs, with a 1 mV switching ripple, and `code` + 1/2 follows it.

![LSB against temperature](lsb_temp.png)

LSB at the three corners from the dnl bench (extracted core). The corners also change the process and the rppd corner, which set most of the spread.

![power by mode](power.png)

vdda power at tt by mode, from the power bench (normal, lp) and the duty bench (normal duty, lp duty), extracted core.

![cmp_core layout](cmp_core.png)

The drawn comparator core, 184.5 µm by 123.3 µm, drawn by layout/cmp_core.py and pictured by layout/plot.py (`make layout-png`). The input pair is in common centroid, the mirror interdigitated, dummies close each row, the F and R string segments are interleaved between dummy segments, and the trim cells sit beside their taps.

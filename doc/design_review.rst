Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand (headroom, range, start-up, sequences, CPU time) and reported faults with their failing cases. A second review of the plan later added R1 to R4, and the review of the changed plan after the first cut added DR18 to DR22. Each finding, its fix and the run that covers it are kept below. A result names the run that made it; every result is from schematic simulation unless it says "extracted", which means the drawn comparator core was extracted (C only) and the rest stayed schematic, and "not run yet" means what it says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - A clamped common-source stage swings 0.1 to 0.9 V at ff_hot, below the 1.4 V trip of a plain HV inverter, and a skewed inverter draws 1.2 to 2.8 µA at the high clamp.
     - serious
     - A current-starved inverter (NMOS input of the clamp stage's finger, 0.2 µA PMOS load) whose trip tracks the clamp centre, then a full-swing inverter and the dvdd output stage.
     - Comparator bench at tt, ss_cold and ff_hot: trip 80 to 105 mV below the clamp centre at all three (doc/notes/comparator-dr1.md). power bench at tt: 42.7 µW normal, 14.6 µW lp. response bench: at most 80 ns over the three corners (schematic).
   * - DR2
     - A 7-cycle blanking puts `valid` at 3.5 µs after pd is released, over the 3 µs limit.
     - serious
     - pd keeps the gate lines biased and switches only the comparator branches, pd is synchronous, normal-mode blanking is 4 cycles, and the figure is taken on `valid` with the control in the run.
     - wake bench with the control: 1990 ns at tt, ss_cold and ff_hot with pd released 10 ns after a clock edge. The comparators settle 80 to 130 ns after the pd edge at the three corners; the 4-cycle blanking sets the figure.
   * - DR3
     - A transient trim search on afe costs about 78 s a run, and the whole CI set 29 to 50 minutes on 8 cores.
     - serious
     - The trim and DNL benches are DC only, the track run is 110 µs, faults aim at short benches. Off DAC and trim cells hold their cascode drains.
     - Partly met. Every `op` on afe still falls back to gmin stepping (opcheck bench). The cause is in the kit: its PSP103 and r3_cmc are compiled Verilog-A with no voltage limiting, and a lone kit diode on the 1 µA bench current falls back too (doc/notes/op-convergence.md). The trim cell's floating steering node is gone: the steering pair is NMOS (commit 23e23f6), which the track run takes at tt since its deck runs at reltol 3e-4. The trim and dnl benches run afe_signal without the level shifters, and the dnl decode moves holds and switches in order, so its sweep falls back only at its start and where a comparator crosses its trip (1 or 2 times a run instead of 42 to 74). Clean-clone CI at 9a01f44: 84 CPU minutes and 11 min 22 s on 8 cores, within 150 and 30 (doc/notes/bench-cpu.md). Listed as op_convergence and bench_cpu in signoff/pending.
   * - DR4
     - The shared 1 kΩ source moves the edges by (2k+1) x 0.05 mV, so a step to the nominal edge plus 3 mV at code +40 never trips hi.
     - moderate
     - Every figure takes e at the pins, and each bench finds its edges by a DC search in the same run.
     - response and response_lp find both edges of codes 0, +40 and -40 by DC sweeps; at +40 the hi edge sat at 209.7 mV at tt against 205 mV nominal. track reads e at the pins. The wake bench cannot run a DC analysis before its transient (the co-simulation refuses a second start), so it finds the edges from a slow ramp up and down in test mode, each edge the mean of its two crossings.
   * - DR5
     - With a gap between adjacent windows at e = 0 the control toggles between k = -1 and 0 and `locked` never rises.
     - moderate
     - The trim search overlaps the windows (hi trimmed from below, lo from above), and a gap confirmed by two reversals at step 1 in a row holds the lower code with `locked` high (see DR22).
     - tests/rtl/tb_step_rule.sv (pytest tests/test_rtl.py) has a gap case; the trim bench searches in that order. logic bench (the control around the model): gaps of ±1 mV approached from below, from above and in lp, and an overlap, with no failure.
   * - DR6
     - In lp the wake outlasts a 7-cycle blanking, and pd bits (0, 0) read as "below", so each duty burst moves k down.
     - moderate
     - Blanking of 12 cycles in lp, and in pd the bits read (1, 0), which holds.
     - The pd hold is on afe (out_hi forced to 1 in pd) and in the model. logic bench: duty bursts in normal mode and lp with their wake and blanking, no failure. duty bench at tt: 7 decisions of the bursts judged after the blanking, none wrong (duty.burst_errors 0).
   * - DR7
     - Leaving lp or test acts on stale bits and doubles the step into an overshoot of 24 LSB.
     - moderate
     - A change of lp or test flushes the synchroniser, sets the step to 1 and waits the new mode's blanking.
     - tests/rtl/tb_step_rule.sv. The logic bench around the model is not built yet.
   * - DR8
     - The step stays at 64 after k saturates, which gives a 160 mV false dip and 38 to 40 cycles of convergence.
     - moderate
     - A decision that cannot move k sets the step to 1.
     - tests/rtl/tb_step_rule.sv checks it and the full-span worst of at most 13 decisions.
   * - DR9
     - The hi threshold k+1 wraps to -64 at k = +63 in 7 bits, and the control sticks at +63.
     - moderate
     - Thresholds are computed in 8 bits.
     - tests/rtl/tb_step_rule.sv saturates at +63 and drops e to 0.
   * - DR10
     - A move of 98 units kicks the shared unit gate line, and the window locks two codes off.
     - moderate
     - The unit line is decoupled (29 pF of MIM) and its diode carries 1 µA.
     - track, with the +242 to -247 mV move: err_lsb 0.43, 0.34 and 0.20 at tt, ss_cold and ff_hot. See R1 for the larger move.
   * - DR11
     - With vdda up and dvdd at 0 the level shifters settle at random, so pd can be low, the short closed and DAC cells on.
     - moderate
     - Every shifter has a keeper that sets its safe state while dvdd is absent.
     - Power-up runs with vdda ramped and dvdd at 0: 90 of 90 in the safe state (doc/notes/level-shifter.md).
   * - DR12
     - The level shifters were sized at the wrong corner.
     - moderate
     - Sized at sf, -40 °C, dvdd 1.08 V, vdda 3.6 V with 2x margin.
     - lshift bench at that crossing: pull-down to latch ratio 3.4 (doc/notes/level-shifter.md).
   * - DR13
     - The LSB follows rppd, so the span is only ±292 mV at ff_hot.
     - moderate
     - LSB and span stated at every corner.
     - dnl.lsb_mv (lsb_temp): 5.107, 5.544 and 4.687 mV at tt, ss_cold and ff_hot (no mismatch).
   * - DR14
     - The offset budget left out the NMOS mirror and the search residue.
     - moderate
     - Budgets corrected; a larger mirror load if drift needs room.
     - trim bench, 30 mismatch samples a corner: trimmed worst 1.30, 1.25 and 1.35 mV at tt, ss_cold and ff_hot; untrimmed up to 4.88, 4.65 and 5.07 mV.
   * - DR15
     - The first unit device needed L near 15 µm, past the model's range.
     - minor
     - Unit device W 0.5 µm, L 10 µm.
     - dnl: worst 0.23 LSB over 30 mismatch samples at tt (clean-clone CI run).
   * - DR16
     - The track figure's LSB is 0/0 for a comparator at threshold 0.
     - minor
     - The LSB is the mean step from a read of the DACs at +32 and -32 in the same run.
     - track: test-mode holds at +32 and -32 before tracking read 5.127 mV at tt.
   * - DR17
     - The short switch's resistance puts half of any difference between the tester's sources into the trim.
     - minor
     - The trim search drives vref alone with the short closed.
     - trim: the search closes the short and opens the vfb path, and met the limit on every sample (see DR14).
   * - R1
     - A move of 126 net cells (k from -1 to 63) kicks the unit line by far more than the 0.25 LSB budget with about 100 pF, and the +242 to -247 mV test move cancels it, since it starts and ends with nearly equal cell counts.
     - serious
     - Every DAC bit has a kick dummy on the unit line (HV PMOS W 0.3 L 4 per unit, source and drain on the bit's enable) whose channel forms as the cell's source gives up charge, so the net charge of any code change is near zero.
     - kick bench (the run 0, 1, 3, 7, 15, 31, 63 one decision apart): residual at the next sample 1.58 LSB without the dummies at tt (schematic core), and with them 0.087, 0.040 and 0.147 LSB at tt, ss_cold and ff_hot (extracted core); the line's time constant is 4.7 to 5.3 µs (doc/notes/unit-line-kick.md). The track run's kick rows are in the results of DR19 and DR20.
   * - R2
     - No bench takes the comparator inputs below 0.75 V. At vref 0.5 V with slow NMOS and fast PMOS the pair has about 0.15 V of VSD.
     - moderate
     - The response benches and the held part of the trim figure also run at vref 0.5 V and 1.0 V, with the trim found once at 0.75 V.
     - response and response_lp at code 0 at vref 0.5 V and 1.0 V: within 3 ns of the figures at 0.75 V at every corner. trim: the held offset at vref 0.5 and 1.0 V met the limit on all samples. The crossings, sf and fs at vref 0.5 V and 1.0 V among them, are in doc/notes/crossings.md.
   * - R3
     - Duty mode has no burst length, end condition or idle time, so a reader can take an unfinished search as the result, or the ADC never sleeps.
     - moderate
     - The burst ends when the window is caught or after at most a fixed count of at least 13 decisions, with the idle cycles, the step after wake and `valid` and `locked` while idle stated, and checked in the logic bench.
     - rtl/rovtrack_ctrl.sv: bursts of at most 16 decisions, ended by a caught window or a confirmed gap, 32 or 128 idle cycles, the step at 1 after each wake, `valid` and `locked` per burst. tests/rtl/tb_duty.sv with ideal bits and the logic bench around the model: no failure.
   * - R4
     - The trim is found in normal mode but also serves lp, where the mirror's offset weighs more at the input, by about 0.8 mV for a 3 sigma part.
     - moderate
     - The held offset is measured in normal and lp at each corner, and the worst is taken.
     - trim: lp sets the worst held offset in most samples (1.25 mV against 0.75 mV normal at ss_cold), within the limit.
   * - DR18
     - The CPU table did not close: the benches alone came to 168 CPU minutes, with faults, DRC, LVS, extraction and the build left out, against 150 minutes for the whole CI.
     - serious
     - Every item has a budget in the CPU table, about 130 CPU minutes in all.
     - Met for the whole run. Clean-clone CI at 71be875: 136.8 CPU minutes and 20 min 41 s on 8 cores, within 150 CPU minutes; with the buffered clock and a high-code wake in the duty bench the run took 154.3 minutes, so that wake was taken out (doc/notes/bench-cpu.md). Earlier, at d63d066: 146.6 CPU minutes and 24 min 20 s. trim (20 to 29 s mean a sample in CI against 15 s) is over its line, and the duty bench (237 to 274 s a corner) has no line in the plan. At 9a01f44, before those parts, the run took 84 CPU minutes and 11 min 22 s.
   * - DR19
     - The kick budget named a lone 64-unit move, but the control doubles its step, so a move from 0 to +63 switches 2 to 64 units one decision apart and leaves about 95 unit kicks at the next decision.
     - serious
     - The budget applies to the worst run of moves in one direction, and the kick is cancelled at its source (R1).
     - track: two full-span moves (+300 mV from code 0, then -300 mV), code and `locked` at every decision; kick bench for the run alone (R1).
   * - DR20
     - The gap rule lets `locked` rise on a code the window does not hold, and a kick residual of 0.2 LSB can lock code 31 for e at 32.1 LSB.
     - serious
     - Two measured criteria: the code at the first rise of `locked` equals the code settled at the end of the same input step (track.kick_code_diff, at most 0), and at every decision that raises or keeps `locked`, e at its sample lies within the window widened by 0.25 LSB (track.lock_excess_lsb). Whether a reversal ends a duty burst belongs to duty mode.
     - track at every corner, own rows kick_code and lock_window. A reversal at step 1 ends a burst only as a confirmed gap (two in a row), checked in the logic bench with a gap in duty mode.
   * - DR21
     - Duty mode with pd as its idle state saves nothing in normal mode (15.5 µW against 14.6 µW continuous lp).
     - serious
     - A deeper idle state (comparator and cascode lines, DAC and trim cells off) with the blanking covering the restart.
     - afe gains an `idle` pin. In idle the control clears every DAC line, so every DAC cell is off through its own switch, and the trim cells' own cascode line goes to vdda; the ibias diode, the unit line, the comparator line and the DAC cascode line stay biased (the comparator line off in idle cost 33 µA at each wake, and the cascode line's swing disturbed the unit line into the first sample). A foot switch under each comparator's starved inverter cuts the path that a comparator sleeping at 1 drew against its pd hold (about 4 µA). duty bench at tt: both duty power rows met and no burst error at any corner, figures in the README; the unit line within 0.05 mV of its level at the first sample after a wake at code 0 at every corner, and within 0.03 mV at code 59 in a scratch run at tt. No committed bench runs a burst at a high code yet (pending row duty_restart_kick). Four recorded attempts (doc/notes/duty-idle.md).
   * - DR22
     - An input step that lands after a decision's bits were sampled gives a stale move and then a reversal at step 1, which the old rule took as a gap: `locked` high on code 0 with e 12.5 LSB below.
     - serious
     - A gap counts only after two reversals at step 1 in a row between the same two codes; a single one leaves `locked` low and the step at 1.
     - tests/rtl/tb_step_rule.sv: five set cases and a sweep of 9 windows by 12 jumps landing between a sample and its decision, no `locked` with e more than 1 LSB outside the window, first lock on the settled code; the old rule fails the same bench 555 times. track: lock_window row on transistors.
   * - W1
     - A pd release in lp waited the 12-cycle lp blanking, 5.5 to 6 µs.
     - serious
     - 5 cycles after pd in lp; mode changes and bursts keep 12.
     - wake bench lp cases, row wake_lp: 2490 ns at every corner (doc/notes/wake-lp.md).

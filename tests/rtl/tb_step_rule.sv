// Self-checking test of the rovtrack tracking control with ideal comparator bits.
`timescale 1ns / 1ps

module tb_step_rule;

  localparam bit RESTART = 1'b0;  // bits follow e at once after a release of pd
  `include "ideal_harness.svh"

  // DAC ENCODING
  // Every DAC word must follow the encoding, with only one DAC of a pair on.
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      if ((dac_hi_r != 0 && dac_hi_f != 0) || (dac_lo_r != 0 && dac_lo_f != 0))
        check(1'b0, "both DACs of a pair carry current");
      if ((dac_hi_r[6] && dac_hi_r[5:0] != 6'd63) || (dac_hi_f[6] && dac_hi_f[5:0] != 6'd63)
          || (dac_lo_r[6] && dac_lo_r[5:0] != 6'd63) || (dac_lo_f[6] && dac_lo_f[5:0] != 6'd63))
        check(1'b0, "extra unit used below 64");
      if (!test && t_hi != t_lo + 1) check(1'b0, "hi threshold is not lo + 1");
    end
  end

  // GAP RULE MONITOR
  // k is read from the lo threshold after every decision. A move of one code that
  // undoes a move of one code at the decision before is a reversal at step 1, and
  // two in a row confirm a gap: locked high and code on the lower of the two codes.
  // Any other move leaves locked low and code on k. Outside a confirmed gap, locked
  // may only be high with e at the sample edge inside the window widened by 0.25 LSB.
  real  e_edge = 0.0;             // e at the last rising edge
  int   k_last = 0;               // k after the last decision
  int   move_last = 0;            // 0 after a hold, a clamp or a restart
  int   reversal_run = 0;         // reversals at step 1 in a row, up to the last decision
  logic gap_confirmed = 1'b0;     // the last decision confirmed a gap

  always @(posedge clk) begin : gap_rule
    logic decision, restart, reversal;
    int   k_now, move_now, lower;
    real  e_sample;

    e_sample = e_edge;
    e_edge   = e;
    decision = dut.reset_n && dut.decide && !test;
    restart  = !dut.reset_n || pd || test || dut.mode_change;
    // Half a step ahead of the cases, which read reversal_run 1 ns after the edge.
    #0.5;
    if (decision) begin
      k_now    = t_lo;
      move_now = k_now - k_last;
      reversal = (move_now == 1 || move_now == -1) && move_now == -move_last;
      reversal_run  = reversal ? reversal_run + 1 : 0;
      gap_confirmed = reversal_run >= 2;
      lower = k_now < k_last ? k_now : k_last;
      if (move_now != 0) begin
        check(locked == gap_confirmed,
              $sformatf("locked %0b after a move %0d to %0d, %0d reversals at step 1 in a row",
                        locked, k_last, k_now, reversal_run));
        check(k_of(code) == (gap_confirmed ? lower : k_now),
              $sformatf("code %0d after a move %0d to %0d", k_of(code), k_last, k_now));
      end
      if (locked && !gap_confirmed)
        check(e_sample >= k_of(code) - 0.25 && e_sample <= k_of(code) + 1.25,
              $sformatf("locked on code %0d with e %.2f at the sample", k_of(code), e_sample));
      move_last = move_now;
      k_last    = k_now;
    end else begin
      if (restart) begin
        move_last     = 0;
        reversal_run  = 0;
        gap_confirmed = 1'b0;
      end
      if (!test) k_last = t_lo;
    end
  end

  // LOCK DISTANCE
  // Checked on every edge while enabled: locked high needs e within 1 LSB of the window.
  logic watch_lock = 1'b0;

  always @(posedge clk) begin
    #1;
    if (watch_lock && locked)
      check(e >= k_of(code) - 1.0 && e <= k_of(code) + 2.0,
            $sformatf("locked on code %0d with e at %.2f", k_of(code), e));
  end

  // STEERING
  task automatic decisions(input int count);
    repeat (count) next_decision();
  endtask

  int stale_worst = 0;  // decisions from a stale step to the first lock

  // Locks on `window` with e near the edge that e is about to leave, moves e just
  // across that edge before a sample, and steps e by `jump` LSB after that sample,
  // so the next decision acts on bits from before the step.
  task automatic stale_step(input int window, input real jump);
    int   target, taken, first_code, k_before;
    logic rose;

    e = window + 0.5;
    settle(window, 40, taken);
    check(taken > 0, $sformatf("locks on window %0d before the step", window));
    e = jump < 0 ? window + 0.9 : window + 0.1;
    decisions(2);
    check(locked && k_of(code) == window, $sformatf("holds window %0d near its edge", window));
    e = jump < 0 ? window + 1.05 : window - 0.05;
    @(posedge clk);
    #1 e = e + jump;
    target = $floor(e);

    rose = 1'b0;
    taken = -1;
    first_code = 0;
    for (int n = 1; n <= 40; n++) begin
      k_before = t_lo;
      next_decision();
      if (n == 1) begin
        check(!locked && k_of(code) == window + (jump < 0 ? 1 : -1),
              $sformatf("stale move from window %0d leaves locked low", window));
        watch_lock = 1'b1;
      end
      if (n == 2)
        check(!locked && k_of(code) == window && t_lo - k_before == (jump < 0 ? -1 : 1),
              $sformatf("single reversal at step 1 from window %0d leaves locked low", window));
      if (n == 3) check(t_lo - k_before == (jump < 0 ? -1 : 1), "step stays at 1 after a single reversal");
      if (locked && !rose) begin
        rose = 1'b1;
        first_code = k_of(code);
        taken = n;
      end
      if (rose && n >= taken + 4) break;
    end
    check(rose && first_code == target,
          $sformatf("first lock after a step of %.0f from window %0d on code %0d, settled %0d",
                    jump, window, first_code, target));
    check(locked && k_of(code) == target, $sformatf("settles on window %0d", target));
    // The stale move, its reversal, one more move of 1 before the step grows, a full
    // span of 13 and the hold that raises locked.
    check(taken <= 17, $sformatf("locks %0d decisions after the step", taken));
    if (taken > stale_worst) stale_worst = taken;
    watch_lock = 1'b0;
  endtask

  // CASES
  int taken, worst, lowest;
  int start;
  real jumps[] = '{-120.0, -64.0, -40.0, -17.0, -5.0, -2.0, 2.0, 5.0, 17.0, 40.0, 64.0, 120.0};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    case_name = "step rule";
    reset_dut();

    // Full span from both clamps to every window
    worst = 0;
    for (int side = 0; side < 2; side++) begin
      for (int window = -64; window <= 63; window++) begin
        start = side == 0 ? -64 : 63;
        e = side == 0 ? -80.0 : 80.0;
        reach(start, 40, taken);
        decisions(2);
        check(k_of(code) == start, $sformatf("clamp at %0d before window %0d", start, window));
        e = window + 0.5;
        reach(window, 40, taken);
        check(taken > 0 && taken <= 13,
              $sformatf("from %0d to window %0d in %0d decisions", start, window, taken));
        if (taken > worst) worst = taken;
        next_decision();
        check(locked && k_of(code) == window, $sformatf("locked in window %0d", window));
      end
    end
    $display("full span worst = %0d decisions", worst);

    // Saturation at +63 with e beyond the span, then back to the centre
    e = 90.0;
    reach(63, 40, taken);
    check(taken > 0, "saturates at +63");
    check(dac_hi_r == 7'b1111111 && dac_hi_f == 0, "hi threshold +64 as 63 plus the extra unit");
    lowest = 63;
    for (int n = 0; n < 10; n++) begin
      next_decision();
      if (k_of(code) < lowest) lowest = k_of(code);
    end
    check(lowest == 63 && !locked, "holds +63 while e is beyond the span");
    e = 62.5;
    lowest = 63;
    for (int n = 0; n < 6; n++) begin
      next_decision();
      if (k_of(code) < lowest) lowest = k_of(code);
    end
    check(lowest == 62 && k_of(code) == 62 && locked, "no dip after +63 when e falls to +62");
    e = 90.0;
    reach(63, 40, taken);
    decisions(4);
    e = 0.5;
    reach(0, 40, taken);
    check(taken > 0 && taken <= 13, $sformatf("back from +63 to 0 in %0d decisions", taken));
    next_decision();
    check(locked && k_of(code) == 0, "locked at 0 after saturation");

    // Saturation at -64
    e = -90.0;
    reach(-64, 40, taken);
    check(dac_lo_f == 7'b1111111 && dac_lo_r == 0, "lo threshold -64 as 63 plus the extra unit");
    e = 0.5;
    reach(0, 40, taken);
    check(taken > 0 && taken <= 13, $sformatf("back from -64 to 0 in %0d decisions", taken));

    // Gap between windows -1 and 0: hi trips early, lo late
    offset_hi = -0.2;
    offset_lo = 0.2;
    e = 30.5;
    reach(30, 40, taken);
    decisions(2);
    e = 0.0;
    settle(-1, 40, taken);
    check(taken > 0 && reversal_run == 2, "locks in the gap at the second reversal at step 1");
    for (int n = 0; n < 8; n++) begin
      next_decision();
      check(k_of(code) == -1 && locked, $sformatf("gap holds code -1 and locked, decision %0d", n));
    end
    check(t_lo == -1 || t_lo == 0, "window keeps probing across the gap");

    // Gap between windows 20 and 21, entered from the gap at 0
    e = 21.0;
    settle(20, 40, taken);
    check(taken > 0 && reversal_run == 2, "locks in the gap at the second reversal at step 1");
    for (int n = 0; n < 4; n++) begin
      next_decision();
      check(k_of(code) == 20 && locked, $sformatf("gap holds code 20 and locked, decision %0d", n));
    end

    // Gap between windows 20 and 21, entered from below after a lock
    offset_hi = 0.0;
    offset_lo = 0.0;
    e = 5.5;
    settle(5, 40, taken);
    offset_hi = -0.2;
    offset_lo = 0.2;
    e = 21.0;
    settle(20, 40, taken);
    check(taken > 0 && reversal_run == 2, "locks in the gap from below at the second reversal");
    offset_hi = 0.0;
    offset_lo = 0.0;

    // Input step between a sample and its decision
    stale_step(0, -16.0);
    stale_step(10, -40.0);
    stale_step(-20, 40.0);
    stale_step(30, -3.0);
    stale_step(-40, 2.0);
    for (int window = -60; window <= 60; window += 15)
      foreach (jumps[n])
        if (window + 1 + jumps[n] > -64 && window + jumps[n] < 63) stale_step(window, jumps[n]);
    $display("stale step worst = %0d decisions", stale_worst);

    // Slow ramp: the step restarts at 1 and the code follows
    e = 10.5;
    reach(10, 40, taken);
    decisions(2);
    for (int n = 0; n < 6; n++) begin
      e = e + 1.0;
      decisions(2);
      check(k_of(code) == 11 + n && locked, $sformatf("follows a ramp to %0d", 11 + n));
    end

    // Inverted bits hold with locked low
    force_bits = 1'b1;
    forced_hi = 1'b1;
    forced_lo = 1'b0;
    decisions(3);
    check(k_of(code) == 16 && !locked, "inverted bits hold, locked low");
    force_bits = 1'b0;

    // Power-down: hold, valid low, 4 cycles of blanking after release
    @(posedge clk);
    #1 pd = 1'b1;
    repeat (6) @(posedge clk);
    #1 check(!valid && !locked && afe_pd && k_of(code) == 16, "power-down holds with valid low");
    e = 40.5;
    pd = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(!valid && k_of(code) == 16, "no decision for 3 cycles after pd");
    @(posedge clk);
    #1 check(valid && k_of(code) == 17, "valid and the first move of 1 at cycle 4");
    reach(40, 20, taken);

    // Low power: a decision every 7 cycles, 12 cycles of blanking
    @(posedge clk);
    #1 lp = 1'b1;
    e = 10.5;
    repeat (11) @(posedge clk);
    #1 check(!valid && k_of(code) == 40, "lp entry blanks for 11 cycles");
    @(posedge clk);
    #1 check(valid && k_of(code) == 39, "lp entry decides at cycle 12 with step 1");
    repeat (6) @(posedge clk);
    #1 check(k_of(code) == 39, "no lp decision before 7 cycles");
    @(posedge clk);
    #1 check(k_of(code) == 37, "lp decision at 7 cycles with step 2");
    reach(10, 20, taken);
    check(taken > 0, "lp converges");
    decisions(1);

    // Power-down in lp: 5 cycles of blanking after release
    @(posedge clk);
    #1 pd = 1'b1;
    repeat (6) @(posedge clk);
    #1 check(!valid && !locked && afe_pd && k_of(code) == 10, "power-down in lp holds with valid low");
    pd = 1'b0;
    repeat (4) @(posedge clk);
    #1 check(!valid && k_of(code) == 10, "no decision for 4 cycles after pd in lp");
    @(posedge clk);
    #1 check(valid && k_of(code) == 10, "valid and a hold at cycle 5 after pd in lp");

    // Leaving lp after a move of 8 takes step 1 on fresh bits
    e = 40.5;
    decisions(4);
    check(k_of(code) == 25, "lp climbs 1, 2, 4, 8");
    @(posedge clk);
    #1 lp = 1'b0;
    repeat (3) @(posedge clk);
    #1 check(!valid && k_of(code) == 25, "lp exit blanks for 4 cycles");
    @(posedge clk);
    #1 check(valid && k_of(code) == 26, "lp exit restarts at step 1");
    reach(40, 20, taken);

    // Test mode: DACs take test_code, short follows test_short, k is kept
    @(posedge clk);
    #1 test = 1'b1;
    test_code = 7'b1110110;  // -10
    test_short = 1'b1;
    e = 0.5;
    repeat (2) @(posedge clk);
    #1 check(t_lo == -10 && t_hi == -9 && afe_short && k_of(code) == -10, "test code drives the DACs");
    repeat (6) @(posedge clk);
    #1 check(bit_hi && bit_lo && valid && !locked, "bits readable in test mode");
    check(k_of(dut.k) == 40, "tracking stops in test mode");
    @(posedge clk);
    #1 test = 1'b0;
    test_short = 1'b0;
    #1 check(!afe_short, "short opens with test low");
    repeat (3) @(posedge clk);
    #1 check(!valid && t_lo == 40, "test exit blanks with the kept code");
    @(posedge clk);
    #1 check(valid && k_of(code) == 39, "test exit restarts at step 1");

    // Reset in the middle of a search
    e = -50.5;
    decisions(3);
    #100 rst_n = 1'b0;
    #1 check(k_of(code) == 0 && !valid && !locked && t_lo == 0, "asynchronous reset");
    #400 rst_n = 1'b1;
    reach(-51, 40, taken);
    check(taken > 0, "tracks after reset");

    finish_test();
  end

  initial begin
    #50ms;
    $fatal(1, "step rule test timed out");
  end

endmodule

// Self-checking test of the rovtrack duty mode with ideal comparator bits.
`timescale 1ns / 1ps

module tb_duty;

  localparam bit RESTART = 1'b1;  // bits read below while the comparators restart
  `include "ideal_harness.svh"
  `include "mode_timing.svh"

  // LOCK MONITOR
  // At every decision that leaves locked high, e at the instant of its sample lies
  // within the window widened by 0.25 LSB, unless the offsets leave a gap.
  real e_edge = 0.0;
  logic decide_next = 1'b0;

  always @(negedge clk) decide_next = dut.decide;

  always @(posedge clk) begin : lock_monitor
    real e_sample;
    logic decision;
    e_sample = e_edge;
    e_edge   = e;
    decision = decide_next;
    #1;
    if (decision && locked && !test && offset_hi == 0.0 && offset_lo == 0.0)
      check(e_sample >= k_of(code) - 0.25 && e_sample <= k_of(code) + 1.25,
            $sformatf("locked on code %0d with e %.2f at the sample", k_of(code), e_sample));
  end

  // TRACE
  // One entry a rising edge, read 1 ns after it.
  localparam int TRACE_MAX = 4000;
  logic trace_idle[TRACE_MAX];
  logic trace_pd[TRACE_MAX];
  logic trace_valid[TRACE_MAX];
  logic trace_locked[TRACE_MAX];
  int   trace_code[TRACE_MAX];
  int   trace_k[TRACE_MAX];
  logic trace_off[TRACE_MAX];
  int   trace_length = 0;

  task automatic trace(input int cycles);
    trace_length = 0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      trace_idle[trace_length]   = afe_idle;
      trace_pd[trace_length]     = afe_pd;
      trace_valid[trace_length]  = valid;
      trace_locked[trace_length] = locked;
      trace_code[trace_length]   = k_of(code);
      trace_k[trace_length]      = t_lo;
      trace_off[trace_length]    = dacs_off;
      trace_length++;
    end
  endtask

  // BURST ANALYSIS
  // Every burst between two idle times of the trace is checked against the mode's
  // timing: the first decision a blanking after the wake, one decision a period,
  // the idle time one period after the last decision, valid from the first decision
  // to the end, locked only from the last decision, the first move of one code, and
  // the idle time of its full length with the analog side in power-down.
  int burst_decisions[$];
  int burst_code[$];
  int burst_first_move[$];
  logic burst_locked[$];
  int idle_lengths[$];

  task automatic analyse(input logic in_lp, input string label);
    int blank, period, idle, wake, sleep, awake, count, last, next_wake;
    blank  = in_lp ? BLANK_LP : BLANK_NORMAL;
    period = in_lp ? PERIOD_LP : PERIOD_NORMAL;
    idle   = in_lp ? IDLE_LP : IDLE_NORMAL;
    burst_decisions.delete();
    burst_code.delete();
    burst_first_move.delete();
    burst_locked.delete();
    idle_lengths.delete();

    for (int i = 1; i < trace_length; i++) begin
      if (!(trace_idle[i - 1] && !trace_idle[i])) continue;
      wake  = i;
      sleep = -1;
      for (int j = wake; j < trace_length; j++)
        if (trace_idle[j]) begin
          sleep = j;
          break;
        end
      if (sleep < 0) break;

      awake = sleep - wake;
      count = (awake - blank) / period;
      check(awake > blank && (awake - blank) % period == 0 && count >= 1 && count <= BURST_MAX,
            $sformatf("%s: burst awake %0d cycles", label, awake));
      last = sleep - period;

      for (int j = wake; j < sleep; j++) begin
        check(trace_valid[j] == (j >= wake + blank),
              $sformatf("%s: valid %0b at cycle %0d of a burst", label, trace_valid[j], j - wake));
        check(!trace_pd[j], $sformatf("%s: afe_pd high at cycle %0d of a burst", label, j - wake));
        if (j < last)
          check(!trace_locked[j], $sformatf("%s: locked before the last decision", label));
        if (j > last) check(trace_locked[j] == trace_locked[last], $sformatf("%s: locked changes after the last decision", label));
        if (j > wake && trace_k[j] != trace_k[j - 1])
          check(j >= wake + blank && (j - wake - blank) % period == 0,
                $sformatf("%s: k moves at cycle %0d of a burst", label, j - wake));
      end
      check(trace_locked[last] || count == BURST_MAX,
            $sformatf("%s: a burst of %0d decisions ends without the window", label, count));

      next_wake = -1;
      for (int j = sleep; j < trace_length; j++) begin
        if (!trace_idle[j]) begin
          next_wake = j;
          break;
        end
        check(trace_pd[j] && !trace_valid[j] && !trace_locked[j] && trace_code[j] == trace_code[sleep - 1]
              && trace_off[j],
              $sformatf("%s: idle cycle %0d holds the code with valid low and every DAC cell off", label,
                        j - sleep));
      end
      if (next_wake > 0) begin
        idle_lengths.push_back(next_wake - sleep);
        check(trace_k[next_wake] == trace_k[sleep - 1],
              $sformatf("%s: wakes on window %0d after sleeping on %0d", label, trace_k[next_wake],
                        trace_k[sleep - 1]));
      end

      burst_decisions.push_back(count);
      burst_code.push_back(trace_code[last]);
      burst_locked.push_back(trace_locked[last]);
      burst_first_move.push_back(trace_k[wake + blank] - trace_k[wake + blank - 1]);
    end

    foreach (idle_lengths[n])
      check(idle_lengths[n] == idle, $sformatf("%s: idle of %0d cycles", label, idle_lengths[n]));
    check(burst_decisions.size() > 0, $sformatf("%s: a whole burst in the trace", label));
  endtask

  // STEERING
  task automatic wait_idle(input logic level);
    do @(posedge clk); while (afe_idle != level);
    #1;
  endtask

  // Counts the rising edges after the present one up to the next decision.
  task automatic cycles_to_decision(output int cycles);
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (!dut.decide && cycles < 400);
    #1;
  endtask

  // CASES
  int taken, cycles, held;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    case_name = "duty";
    reset_dut();

    // At rest in window 0: one decision a burst, 6 cycles awake, 32 idle
    e = 0.5;
    settle(0, 40, taken);
    @(posedge clk);
    #1 duty = 1'b1;
    next_decision();
    check(locked && valid && k_of(code) == 0, "duty rise: the next decision holds window 0");
    repeat (2) @(posedge clk);
    #1 check(afe_idle && afe_pd && !valid && !locked, "duty rise: idle one period after the catch");
    trace(160);
    analyse(1'b0, "rest normal");
    foreach (burst_decisions[n])
      check(burst_decisions[n] == 1 && burst_locked[n] && burst_code[n] == 0,
            $sformatf("rest normal: burst %0d takes %0d decisions", n, burst_decisions[n]));
    check(idle_lengths.size() >= 3, "rest normal: three idle times traced");

    // Step of e during idle: step 1 at the wake, caught within one burst
    wait_idle(1'b1);
    e = 40.5;
    trace(200);
    analyse(1'b0, "step normal");
    check(burst_first_move[0] == 1 && burst_locked[0] && burst_code[0] == 40 && burst_decisions[0] <= 14,
          $sformatf("step normal: first burst moves %0d and ends on %0d after %0d decisions",
                    burst_first_move[0], burst_code[0], burst_decisions[0]));
    check(burst_decisions.size() >= 2 && burst_decisions[1] == 1 && burst_code[1] == 40,
          "step normal: the next burst holds window 40");

    // Beyond the span: a burst that never catches ends after 16 decisions
    wait_idle(1'b1);
    e = 90.0;
    trace(200);
    analyse(1'b0, "clamp normal");
    foreach (burst_decisions[n])
      check(burst_decisions[n] == BURST_MAX && !burst_locked[n],
            $sformatf("clamp normal: burst %0d takes %0d decisions", n, burst_decisions[n]));
    check(burst_code[burst_code.size() - 1] == 63, "clamp normal: code +63");

    // Inverted bits hold with locked low, so the burst runs out
    wait_idle(1'b1);
    force_bits = 1'b1;
    forced_hi = 1'b1;
    forced_lo = 1'b0;
    trace(120);
    analyse(1'b0, "inverted normal");
    foreach (burst_decisions[n])
      check(burst_decisions[n] == BURST_MAX && !burst_locked[n] && burst_code[n] == 63,
            $sformatf("inverted normal: burst %0d takes %0d decisions", n, burst_decisions[n]));
    force_bits = 1'b0;

    // Gap between windows -1 and 0: the burst ends on the lower code
    wait_idle(1'b1);
    offset_hi = -0.2;
    offset_lo = 0.2;
    e = 0.0;
    trace(300);
    analyse(1'b0, "gap normal");
    foreach (burst_decisions[n])
      if (n > 0)
        check(burst_decisions[n] == 3 && burst_locked[n] && burst_code[n] == -1,
              $sformatf("gap normal: burst %0d ends on %0d after %0d decisions", n, burst_code[n],
                        burst_decisions[n]));
    check(burst_locked[0] && burst_code[0] == -1, "gap normal: the first burst ends on the lower code");
    check(burst_decisions.size() >= 3, "gap normal: three bursts traced");
    offset_hi = 0.0;
    offset_lo = 0.0;

    // Input step between a sample and its decision at the start of a burst
    e = 0.5;
    wait_idle(1'b0);
    wait_idle(1'b1);
    e = 1.05;
    fork
      trace(200);
      begin
        wait_idle(1'b0);
        repeat (BLANK_NORMAL - 1) @(posedge clk);
        #1 e = -15.5;
      end
    join
    analyse(1'b0, "stale normal");
    check(burst_first_move[0] == 1, "stale normal: the first decision acts on the old bits");
    check(burst_locked[0] && burst_code[0] == -16 && burst_decisions[0] <= BURST_MAX,
          $sformatf("stale normal: the burst ends on %0d", burst_code[0]));

    // Low power at rest: 12 cycles of blanking, 7 a decision, 128 idle
    wait_idle(1'b1);
    @(posedge clk);
    #1 lp = 1'b1;
    e = -15.5;
    trace(450);
    analyse(1'b1, "rest lp");
    foreach (burst_decisions[n])
      check(burst_decisions[n] == 1 && burst_locked[n] && burst_code[n] == -16,
            $sformatf("rest lp: burst %0d takes %0d decisions", n, burst_decisions[n]));
    check(idle_lengths.size() >= 2, "rest lp: two idle times traced");

    // Step of e during an lp idle
    wait_idle(1'b1);
    e = 20.5;
    trace(600);
    analyse(1'b1, "step lp");
    check(burst_first_move[0] == 1 && burst_locked[0] && burst_code[0] == 20,
          $sformatf("step lp: first burst moves %0d and ends on %0d", burst_first_move[0], burst_code[0]));

    // lp left during idle: the wake comes at once with the normal blanking
    wait_idle(1'b1);
    repeat (10) @(posedge clk);
    #1 lp = 1'b0;
    e = 22.5;
    @(posedge clk);
    #1 check(!afe_idle && !afe_pd && !valid, "lp exit in idle wakes the analog side");
    cycles_to_decision(cycles);
    check(cycles == BLANK_NORMAL && k_of(code) == 21 && valid,
          $sformatf("lp exit in idle: first decision %0d cycles after the wake, code %0d", cycles, k_of(code)));

    // lp entered mid-search: lp blanking, step 1, a fresh count of decisions
    e = 60.5;
    next_decision();
    next_decision();
    check(k_of(code) == 27, "search climbs 2, 4 before lp");
    @(posedge clk);
    #1 lp = 1'b1;
    cycles_to_decision(cycles);
    check(cycles == BLANK_LP && k_of(code) == 28,
          $sformatf("lp entry mid-search: decision %0d cycles after the change, code %0d", cycles, k_of(code)));
    wait_idle(1'b1);
    check(k_of(code) == 60 && !valid, "lp entry mid-search: the burst catches 60");

    // pd during idle: pd overrides duty, and its release starts a burst
    repeat (5) @(posedge clk);
    #1 pd = 1'b1;
    e = 55.5;
    @(posedge clk);
    #1 check(!afe_idle && afe_pd && !valid && !locked && k_of(code) == 60, "pd in idle leaves idle for pd");
    repeat (20) @(posedge clk);
    check(!afe_idle && afe_pd, "pd holds the analog side out of idle");
    #1 pd = 1'b0;
    lp = 1'b0;
    cycles_to_decision(cycles);
    check(cycles == BLANK_NORMAL && k_of(code) == 59 && valid,
          $sformatf("pd release in duty: decision after %0d cycles, code %0d", cycles, k_of(code)));

    // pd during a search, released into a fresh burst
    e = 10.5;
    next_decision();
    next_decision();
    @(posedge clk);
    #1 pd = 1'b1;
    repeat (4) @(posedge clk);
    #1 check(afe_pd && !afe_idle && !valid && !locked, "pd mid-burst holds with valid low");
    held = k_of(code);
    pd = 1'b0;
    trace(12);
    check(trace_k[BLANK_NORMAL - 2] == held && trace_k[BLANK_NORMAL - 1] == held - 1,
          "pd mid-burst: step 1 after the release");
    settle(10, 20, taken);
    check(taken > 0, "pd mid-burst: the burst catches 10");
    wait_idle(1'b1);
    wait_idle(1'b0);
    trace(140);
    analyse(1'b0, "after pd");

    // duty left during idle: a wake at once, then continuous tracking
    wait_idle(1'b1);
    repeat (6) @(posedge clk);
    #1 duty = 1'b0;
    e = -30.5;
    @(posedge clk);
    #1 check(!afe_idle && !afe_pd, "duty exit in idle wakes the analog side");
    cycles_to_decision(cycles);
    check(cycles == BLANK_NORMAL && k_of(code) == 9, $sformatf("duty exit: first decision after %0d cycles", cycles));
    trace(100);
    for (int i = 0; i < trace_length; i++)
      check(!trace_idle[i] && trace_valid[i], "duty exit: no idle and valid stays high");
    check(trace_code[trace_length - 1] == -31 && trace_locked[trace_length - 1], "duty exit: continuous lock on -31");

    // duty left mid-burst: the search goes on with no new blanking
    duty = 1'b1;
    wait_idle(1'b1);
    e = 30.5;
    wait_idle(1'b0);
    repeat (BLANK_NORMAL + 2) @(posedge clk);
    #1 duty = 1'b0;
    trace(40);
    for (int i = 0; i < trace_length; i++)
      check(!trace_idle[i] && trace_valid[i], "duty exit mid-burst: valid stays high");
    check(trace_code[trace_length - 1] == 30 && trace_locked[trace_length - 1], "duty exit mid-burst: lock on 30");

    // Test mode entered during idle: bits readable, tracking stops
    duty = 1'b1;
    wait_idle(1'b1);
    repeat (3) @(posedge clk);
    #1 test = 1'b1;
    test_short = 1'b1;
    test_code = 7'd5;
    e = 5.5;
    repeat (3) @(posedge clk);
    #1 check(!afe_idle && !afe_pd && afe_short && t_lo == 5, "test in idle wakes the analog side");
    trace(60);
    for (int i = 0; i < trace_length; i++)
      check(!trace_idle[i] && trace_k[i] == 5 && trace_code[i] == 5, "test holds the forced code with no idle");
    check(!bit_hi && bit_lo, "test: both bits readable");

    // Test left in duty: blanking, then a burst from the kept k with step 1
    @(posedge clk);
    #1 test = 1'b0;
    test_short = 1'b0;
    e = 40.5;
    cycles_to_decision(cycles);
    check(cycles == BLANK_NORMAL && k_of(code) == 31, $sformatf("test exit: decision after %0d cycles, code %0d",
                                                                  cycles, k_of(code)));
    wait_idle(1'b1);
    check(k_of(code) == 40, "test exit: the burst catches 40");

    // Reset in idle
    repeat (4) @(posedge clk);
    #100 rst_n = 1'b0;
    #1 check(!afe_idle && !valid && k_of(code) == 0 && t_lo == 0, "reset clears idle");
    #400 rst_n = 1'b1;
    e = 0.5;
    wait_idle(1'b1);
    trace(120);
    analyse(1'b0, "after reset");

    finish_test();
  end

  initial begin
    #20ms;
    $fatal(1, "duty test timed out");
  end

endmodule

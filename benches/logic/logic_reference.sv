`timescale 1ns / 1ps

module logic_reference (
    input logic clk,
    input logic rst_n,
    input logic pd,
    input logic lp,
    input logic duty,
    input logic test,
    input logic raw_hi,  // comparator outputs, before the synchroniser
    input logic raw_lo
);

  `include "mode_timing.svh"

  // STEP AND RANGE
  localparam int STEP_MAX = 64;
  localparam int K_MAX = 63;
  localparam int K_MIN = -64;

  // EXPECTED STATE AFTER EACH RISING EDGE
  int k = 0;
  int code = 0;
  bit locked = 0;
  bit valid = 0;
  bit idle = 0;
  bit known = 0;          // a pd or a mode change has fixed the schedule since reset
  int flush_age = 2;      // edges since a change of lp or test

  // DECISION OF THE LAST EDGE
  bit decided = 0;
  bit gap = 0;            // the decision confirmed or kept a gap
  bit reversal = 0;       // the decision reversed a move of one
  int move = 0;           // signed move of k, 0 for a hold
  bit used_hi, used_lo;   // bits the decision acted on
  bit prior_hi = 1'b1;    // comparator outputs at the edge before
  bit prior_lo = 1'b0;

  // STEP STATE
  int last_direction = 0;  // 0 after a hold, a clamp or a restart
  int last_step = 0;
  bit searching = 0;
  bit reversed = 0;

  // SCHEDULE
  int countdown = 0;  // edges to the next decision
  int idle_left = 0;
  int burst_count = 0;
  bit burst_done = 0;
  bit lp_seen = 0;
  bit test_seen = 0;
  bit sampled_hi = 1'b1;
  bit sampled_lo = 1'b0;

  task automatic restart;
    last_direction = 0;
    last_step = 0;
    searching = 0;
    reversed = 0;
  endtask

  task automatic end_burst;
    burst_count = 0;
    burst_done = 0;
  endtask

  // BIT TABLE AND STEP RULE
  task automatic decide(input bit hi, input bit lo);
    int direction, step, target;
    bit caught;
    decided = 1;
    valid = 1;
    used_hi = hi;
    used_lo = lo;
    caught = 0;

    if (hi != lo) begin
      locked = !hi;
      caught = !hi;
      code = k;
      restart();
    end else begin
      direction = hi ? 1 : -1;
      reversal = last_direction != 0 && direction != last_direction && last_step == 1;
      if (last_direction == 0) begin
        step = 1;
        searching = 0;
      end else if (searching && direction == last_direction && last_step == 1) begin
        step = 1;
        searching = 0;
      end else if (searching || direction != last_direction) begin
        step = last_step > 1 ? last_step / 2 : 1;
        searching = 1;
      end else begin
        step = last_step < STEP_MAX ? 2 * last_step : STEP_MAX;
      end

      target = k + direction * step;
      if (target > K_MAX) target = K_MAX;
      if (target < K_MIN) target = K_MIN;

      if (target == k) begin
        reversal = 0;
        locked = 0;
        code = k;
        restart();
      end else begin
        gap = reversal && reversed;
        move = target - k;
        code = gap ? (k < target ? k : target) : target;
        locked = gap;
        caught = gap;
        k = target;
        last_direction = direction;
        last_step = step;
        reversed = reversal;
      end
    end

    if (duty) begin
      burst_count++;
      burst_done = caught || burst_count == BURST_MAX;
    end
  endtask

  // SCHEDULE
  task automatic clock_edge;
    bit hi, lo, change;
    int blank, period;
    hi = sampled_hi;
    lo = sampled_lo;
    prior_hi = sampled_hi;
    prior_lo = sampled_lo;
    sampled_hi = raw_hi;
    sampled_lo = raw_lo;
    change = lp != lp_seen || test != test_seen;
    lp_seen = lp;
    test_seen = test;
    blank = lp ? BLANK_LP : BLANK_NORMAL;
    period = lp ? PERIOD_LP : PERIOD_NORMAL;
    decided = 0;
    gap = 0;
    reversal = 0;
    move = 0;
    flush_age = change ? 0 : flush_age < 2 ? flush_age + 1 : 2;

    if (pd) begin
      known = 1;
      valid = 0;
      locked = 0;
      idle = 0;
      restart();
      end_burst();
      countdown = lp ? BLANK_PD_LP : BLANK_NORMAL;
    end else if (change) begin
      // The analog side changes mode as the pin changes, one edge before this one,
      // except out of idle, which it leaves at this edge.
      known = 1;
      valid = 0;
      locked = 0;
      restart();
      end_burst();
      countdown = idle ? blank : blank - 1;
      idle = 0;
    end else if (idle) begin
      if (!duty || idle_left == 0) begin
        idle = 0;
        countdown = blank;
      end else begin
        idle_left--;
      end
    end else if (known) begin
      if (countdown > 0) countdown--;
      if (countdown == 0) begin
        countdown = period;
        if (test) begin
          valid = 0;
        end else if (duty && burst_done) begin
          idle = 1;
          idle_left = (lp ? IDLE_LP : IDLE_NORMAL) - 1;
          valid = 0;
          locked = 0;
          restart();
          end_burst();
        end else begin
          decide(hi, lo);
        end
      end
    end

    if (!duty || test) end_burst();
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      k = 0;
      code = 0;
      locked = 0;
      valid = 0;
      idle = 0;
      known = 0;
      decided = 0;
      gap = 0;
      move = 0;
      countdown = 0;
      lp_seen = 0;
      test_seen = 0;
      flush_age = 2;
      restart();
      end_burst();
    end else begin
      clock_edge();
    end

  // RESYNCHRONISATION
  // After a counted mismatch the expectation takes the observed state, so the rest
  // of a case is still judged against the rules instead of repeating one miss.
  task automatic follow(input int seen_k, input int seen_code, input bit seen_locked, input bit seen_valid,
                        input bit seen_idle);
    int period;
    period = lp ? PERIOD_LP : PERIOD_NORMAL;
    if (seen_idle && !idle) begin
      idle_left = (lp ? IDLE_LP : IDLE_NORMAL) - 1;
      restart();
      end_burst();
    end
    if (!seen_idle && idle) countdown = lp ? BLANK_LP : BLANK_NORMAL;
    if (seen_k != k) begin
      if (!decided) countdown = period;
      last_direction = seen_k > k ? 1 : -1;
      last_step = seen_k > k ? seen_k - k : k - seen_k;
      searching = 0;
      reversed = 0;
    end
    if (seen_valid && !valid && !decided) countdown = period;
    idle = seen_idle;
    k = seen_k;
    code = seen_code;
    locked = seen_locked;
    valid = seen_valid;
  endtask

endmodule

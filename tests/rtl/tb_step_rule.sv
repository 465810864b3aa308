// Self-checking test of the rovtrack tracking control with ideal comparator bits.
`timescale 1ns / 1ps

module tb_step_rule;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       lp = 1'b0;
  logic       duty = 1'b0;
  logic       test = 1'b0;
  logic       test_short = 1'b0;
  logic [6:0] test_code = 7'd0;
  logic       cmp_hi, cmp_lo;
  logic [6:0] code;
  logic       locked, valid, bit_hi, bit_lo;
  logic       afe_pd, afe_lp, afe_short;
  logic [6:0] dac_hi_r, dac_hi_f, dac_lo_r, dac_lo_f;

  rovtrack_ctrl dut (.*);

  always #250 clk = ~clk;

  // IDEAL WINDOW
  // e and the offsets are in LSB; each comparator fires when e is above its threshold.
  real e = 0.0;
  real offset_hi = 0.0;
  real offset_lo = 0.0;
  logic force_bits = 1'b0;
  logic forced_hi, forced_lo;

  function automatic int threshold(input logic [6:0] r, input logic [6:0] f);
    int rise, fall;
    rise = r[6] + r[5:0];
    fall = f[6] + f[5:0];
    return rise - fall;
  endfunction

  int t_hi, t_lo;
  assign t_hi = threshold(dac_hi_r, dac_hi_f);
  assign t_lo = threshold(dac_lo_r, dac_lo_f);

  always_comb begin
    if (force_bits) begin
      cmp_hi = forced_hi;
      cmp_lo = forced_lo;
    end else if (afe_pd) begin
      cmp_hi = 1'b1;
      cmp_lo = 1'b0;
    end else begin
      cmp_hi = e > t_hi + offset_hi;
      cmp_lo = e > t_lo + offset_lo;
    end
  end

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("MISS %s at %0t", what, $time);
    end
  endtask

  function automatic int k_of(input logic [6:0] value);
    return $signed(value);
  endfunction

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

  // A decision is a rising edge with the control's decide term high.
  task automatic next_decision;
    do @(posedge clk); while (!dut.decide);
    #1;
  endtask

  task automatic decisions(input int count);
    repeat (count) next_decision();
  endtask

  // Returns the number of decisions until code reaches the window, or -1.
  task automatic converge(input int window, input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      next_decision();
      if (k_of(code) == window) begin
        taken = n;
        break;
      end
    end
  endtask

  task automatic settle(input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      next_decision();
      if (locked) begin
        taken = n;
        break;
      end
    end
  endtask

  task automatic reset_dut;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
  endtask

  // CASES
  int taken, worst, lowest;
  int start;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    reset_dut();

    // Full span from both clamps to every window
    worst = 0;
    for (int side = 0; side < 2; side++) begin
      for (int window = -64; window <= 63; window++) begin
        start = side == 0 ? -64 : 63;
        e = side == 0 ? -80.0 : 80.0;
        converge(start, 40, taken);
        decisions(2);
        check(k_of(code) == start, $sformatf("clamp at %0d before window %0d", start, window));
        e = window + 0.5;
        converge(window, 40, taken);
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
    converge(63, 40, taken);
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
    converge(63, 40, taken);
    decisions(4);
    e = 0.5;
    converge(0, 40, taken);
    check(taken > 0 && taken <= 13, $sformatf("back from +63 to 0 in %0d decisions", taken));
    next_decision();
    check(locked && k_of(code) == 0, "locked at 0 after saturation");

    // Saturation at -64
    e = -90.0;
    converge(-64, 40, taken);
    check(dac_lo_f == 7'b1111111 && dac_lo_r == 0, "lo threshold -64 as 63 plus the extra unit");
    e = 0.5;
    converge(0, 40, taken);
    check(taken > 0 && taken <= 13, $sformatf("back from -64 to 0 in %0d decisions", taken));

    // Gap between windows -1 and 0: hi trips early, lo late
    offset_hi = -0.2;
    offset_lo = 0.2;
    e = 30.5;
    converge(30, 40, taken);
    decisions(2);
    e = 0.0;
    settle(40, taken);
    check(taken > 0, "locks in the gap");
    for (int n = 0; n < 8; n++) begin
      next_decision();
      check(k_of(code) == -1 && locked, $sformatf("gap holds code -1 and locked, decision %0d", n));
    end
    check(t_lo == -1 || t_lo == 0, "window keeps probing across the gap");

    // Gap between windows 20 and 21
    e = 21.0;
    settle(40, taken);
    check(taken > 0, "locks in the gap");
    for (int n = 0; n < 4; n++) begin
      next_decision();
      check(k_of(code) == 20 && locked, $sformatf("gap holds code 20 and locked, decision %0d", n));
    end
    offset_hi = 0.0;
    offset_lo = 0.0;

    // Slow ramp: the step restarts at 1 and the code follows
    e = 10.5;
    converge(10, 40, taken);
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
    converge(40, 20, taken);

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
    converge(10, 20, taken);
    check(taken > 0, "lp converges");
    decisions(1);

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
    converge(40, 20, taken);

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
    converge(-51, 40, taken);
    check(taken > 0, "tracks after reset");

    $display("step rule: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "step rule test failed");
    $finish;
  end

  initial begin
    #50ms;
    $fatal(1, "step rule test timed out");
  end

endmodule

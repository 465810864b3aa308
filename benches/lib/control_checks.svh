  // CHECKS
  int    failures = 0;
  int    checks = 0;
  string case_name = "";

  // An unknown condition counts as a miss, because ok is a two-state bit.
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t %s: %s", $time, case_name, what);
    end
  endtask

  function automatic int k_of(input logic [6:0] value);
    return $signed(value);
  endfunction

  // WINDOW FROM THE DAC WORDS
  function automatic int threshold(input logic [6:0] r, input logic [6:0] f);
    return (r[6] + r[5:0]) - (f[6] + f[5:0]);
  endfunction

  int t_hi, t_lo;
  assign t_hi = threshold(dac_hi_r, dac_hi_f);
  assign t_lo = threshold(dac_lo_r, dac_lo_f);

  // In idle every DAC cell is off, and k is held inside the control until the wake.
  logic dacs_off;
  assign dacs_off = dac_hi_r == 7'd0 && dac_hi_f == 7'd0 && dac_lo_r == 7'd0 && dac_lo_f == 7'd0;

  // STEERING
  // Decisions until code reaches the window, or until locked is high on it, else -1.
  // next_decision is the including testbench's own, since the benches wait on different signals.
  task automatic reach(input int window, input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      next_decision();
      if (k_of(code) == window) begin
        taken = n;
        break;
      end
    end
  endtask

  task automatic settle(input int window, input int limit, output int taken);
    taken = -1;
    for (int n = 1; n <= limit; n++) begin
      next_decision();
      if (locked && k_of(code) == window) begin
        taken = n;
        break;
      end
    end
  endtask

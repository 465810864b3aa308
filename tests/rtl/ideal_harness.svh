  `include "control_pins.svh"
  `include "control_checks.svh"

  rovtrack_ctrl dut (.*);

  always #250 clk = ~clk;

  // IDEAL WINDOW
  // e and the offsets are in LSB. The including testbench sets RESTART before this file.
  real  e = 0.0;
  real  offset_hi = 0.0;
  real  offset_lo = 0.0;
  logic force_bits = 1'b0;
  logic forced_hi, forced_lo;

  ideal_window #(.RESTART(RESTART)) bits (.*);

  // STEERING
  // A decision is a rising edge with the control's decide term high.
  task automatic next_decision;
    do @(posedge clk); while (!dut.decide);
    #1;
  endtask

  task automatic reset_dut;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
  endtask

  // Prints the summary under case_name and fails the run on any miss.
  task automatic finish_test;
    $display("%s: %0d checks, %0d failures", case_name, checks, failures);
    if (failures != 0) $fatal(1, "%s test failed", case_name);
    $finish;
  endtask

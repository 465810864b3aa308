// Long tracking record of the control around the afe model through a converter's load step and release.
`timescale 1ns / 1ps

module record_tb;

  `include "tracking_loop.svh"

  always #250 clk = ~clk;

  // CONVERTER OUTPUT
  // A load step at STEP_AT pulls the output down and the converter's loop brings it back as a
  // damped ring; the release at RELEASE_AT does the same upward. The switching ripple rides on top.
  localparam real STEP_AT = 40_000.0;      // ns
  localparam real RELEASE_AT = 240_000.0;  // ns
  localparam real STOP_AT = 440_000.0;     // ns
  localparam real DROOP = 0.060;           // V, first dip of the load step
  localparam real OVERSHOOT = 0.045;       // V, first peak of the release
  localparam real RING = 25_000.0;         // ns, period of the loop's ring
  localparam real DAMPING = 20_000.0;      // ns, decay of the ring
  localparam real RIPPLE = 0.001;          // V, amplitude at the switching frequency
  localparam real SWITCHING = 1_300.0;     // ns, switching period, not a multiple of the clock
  localparam real PI = 3.141592653589793;

  // response of the loop to a unit load step, with its first extreme near 1
  function automatic real ring(input real since);
    if (since < 0.0) return 0.0;
    return 1.3 * $exp(-since / DAMPING) * $sin(2.0 * PI * since / RING);
  endfunction

  function automatic real error_at(input real now);
    return -DROOP * ring(now - STEP_AT) + OVERSHOOT * ring(now - RELEASE_AT)
           + RIPPLE * $sin(2.0 * PI * now / SWITCHING);
  endfunction

  always #10 vfb = vref + error_at($realtime);

  // RECORD
  // one row at every rising clock edge: time, e in LSB, code, locked, valid
  string path;
  int record_file, rows = 0;

  initial begin
    if (!$value$plusargs("record=%s", path)) path = "record.txt";
    record_file = $fopen(path, "w");
    if (record_file == 0) $fatal(1, "record_tb: cannot write %s", path);
    $fdisplay(record_file, "# time_us e_lsb code locked valid");
    vfb = vref;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    while ($realtime < STOP_AT) begin
      @(posedge clk);
      #1;
      $fdisplay(record_file, "%.3f %.4f %0d %0d %0d", $realtime / 1000.0, (vfb - vref) / afe.lsb,
                $signed(code), locked, valid);
      rows++;
    end
    $fclose(record_file);
    $display("record_rows = %0d", rows);
    $finish;
  end

endmodule

// Full-span convergence of the tracking control around the afe model, in normal mode.
`timescale 1ns / 1ps

module converge_tb;

  `include "tracking_loop.svh"

  always #250 clk = ~clk;

  localparam int LIMIT = 200;  // cycles before a step counts as never caught
  int starts[3] = '{-64, 0, 63};
  int targets[14] = '{-64, -50, -33, -17, -5, -1, 0, 1, 6, 18, 31, 32, 47, 63};
  int worst = 0, cycles, failures = 0;
  real centre;

  // e at the centre of window k, from the model's own LSB and lo offset
  function automatic real window_centre(input int k);
    return (k + 0.5) * afe.lsb + afe.offset_lo;
  endfunction

  // CYCLES TO LOCK
  // The step lands just after a rising edge, and the count ends at the first edge that shows
  // locked high with the target code.
  task automatic converge(input int target, output int count);
    @(posedge clk);
    #10 vfb = vref + window_centre(target);
    count = 0;
    do begin
      @(posedge clk);
      count++;
      #1;
    end while (!(locked && $signed(code) == target) && count < LIMIT);
  endtask

  initial begin
    vfb = vref + window_centre(0);
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (40) @(posedge clk);

    foreach (starts[s]) begin
      foreach (targets[t]) begin
        if (targets[t] == starts[s]) continue;
        converge(starts[s], cycles);
        if (cycles >= LIMIT) begin
          $display("converge: start %0d not reached", starts[s]);
          failures++;
          worst = LIMIT;
          continue;
        end
        repeat (4) @(posedge clk);
        converge(targets[t], cycles);
        $display("step %0d to %0d: %0d cycles", starts[s], targets[t], cycles);
        if (cycles >= LIMIT) failures++;
        if (cycles > worst) worst = cycles;
      end
    end

    $display("conv_failures = %0d", failures);
    $display("conv_cycles = %0d", worst);
    $finish;
  end

endmodule

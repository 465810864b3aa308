// Full-span convergence of the tracking control around the afe model, in normal mode.
`timescale 1ns / 1ps

module converge_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vfb, vref = 0.75;
  logic [6:0] code;
  logic locked, valid, bit_hi, bit_lo;
  logic afe_pd, afe_lp, afe_short, afe_idle;
  logic [6:0] dac_hi_r, dac_hi_f, dac_lo_r, dac_lo_f;
  logic out_hi, out_lo;

  always #250 clk = ~clk;

  rovtrack_ctrl ctrl (
      .clk(clk), .rst_n(rst_n), .pd(1'b0), .lp(1'b0), .duty(1'b0), .test(1'b0),
      .test_short(1'b0), .test_code(7'd0), .cmp_hi(out_hi), .cmp_lo(out_lo),
      .code(code), .locked(locked), .valid(valid), .bit_hi(bit_hi), .bit_lo(bit_lo),
      .afe_pd(afe_pd), .afe_lp(afe_lp), .afe_short(afe_short), .afe_idle(afe_idle),
      .dac_hi_r(dac_hi_r), .dac_hi_f(dac_hi_f), .dac_lo_r(dac_lo_r), .dac_lo_f(dac_lo_f));

  rovtrack_afe afe (
      .vdda(3.3), .dvdd(1.2), .vss(0.0), .vfb(vfb), .vref(vref), .ibias(1.0e-6),
      .pd(afe_pd), .lp(afe_lp), .short(afe_short), .idle(afe_idle),
      .dac_hi_r(dac_hi_r), .dac_hi_f(dac_hi_f), .dac_lo_r(dac_lo_r), .dac_lo_f(dac_lo_f),
      .trim_hi(5'd0), .trim_lo(5'd0), .out_hi(out_hi), .out_lo(out_lo));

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

// Reset test of the rovtrack tracking control: counts output bits left unknown.
`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       lp = 1'b1;
  logic       duty = 1'b1;
  logic       test = 1'b0;
  logic       test_short = 1'b1;
  logic [6:0] test_code = 7'b1010011;
  logic       cmp_hi = 1'b1;
  logic       cmp_lo = 1'b1;
  logic [6:0] code;
  logic       locked, valid, bit_hi, bit_lo;
  logic       afe_pd, afe_lp, afe_short, afe_idle;
  logic [6:0] dac_hi_r, dac_hi_f, dac_lo_r, dac_lo_f;

  rovtrack_ctrl dut (.*);

  always #250 clk = ~clk;

  logic [42:0] outputs;
  logic [42:0] unknown = '0;

  assign outputs = {code, locked, valid, bit_hi, bit_lo, afe_pd, afe_lp, afe_short,
                    afe_idle, dac_hi_r, dac_hi_f, dac_lo_r, dac_lo_f};

  // Every output bit that reads X or Z at any sample counts once.
  task automatic sample;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  // Reset is asserted before the first clock edge, so only the asynchronous path can clear the flops.
  initial begin
    #10 rst_n = 1'b0;
    #1 sample();
    #1100 sample();
    @(negedge clk) rst_n = 1'b1;
    repeat (6) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk);
      #1 sample();
    end
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

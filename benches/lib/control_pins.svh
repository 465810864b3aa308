  // CONTROL PINS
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
  logic       afe_pd, afe_lp, afe_short, afe_idle;
  logic [6:0] dac_hi_r, dac_hi_f, dac_lo_r, dac_lo_f;

  `include "control_pins.svh"

  // AFE PINS
  logic [4:0] trim_hi = 5'd0;
  logic [4:0] trim_lo = 5'd0;
  real        vref = 0.75;  // V, at the pin
  real        vfb = 0.75;

  // CONTROL AROUND THE AFE MODEL
  rovtrack_ctrl dut (.*);

  rovtrack_afe afe (
      .vdda(3.3),
      .dvdd(1.2),
      .vss(0.0),
      .vfb,
      .vref,
      .ibias(1.0e-6),
      .pd(afe_pd),
      .lp(afe_lp),
      .short(afe_short),
      .idle(afe_idle),
      .dac_hi_r,
      .dac_hi_f,
      .dac_lo_r,
      .dac_lo_f,
      .trim_hi,
      .trim_lo,
      .out_hi(cmp_hi),
      .out_lo(cmp_lo)
  );

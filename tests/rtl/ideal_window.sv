// Ideal comparator bits on the window thresholds, for the control's tests.
`timescale 1ns / 1ps

module ideal_window #(
    parameter bit  RESTART = 1'b0,
    parameter real RESTART_NORMAL = 1200.0,  // ns, inside the 1.5 us to the first sample
    parameter real RESTART_LP = 5000.0       // ns, inside the 5.5 us to the first sample
) (
    input  real  e,          // LSB at the pins
    input  real  offset_hi,  // LSB
    input  real  offset_lo,  // LSB
    input  int   t_hi,
    input  int   t_lo,
    input  logic force_bits,
    input  logic forced_hi,
    input  logic forced_lo,
    input  logic afe_pd,
    input  logic afe_lp,
    output logic cmp_hi,
    output logic cmp_lo
);

  // RESTART AFTER POWER-DOWN
  // With RESTART set, the bits read below (0, 0) for the restart time after a release
  // of afe_pd, the worst they can do, so a decision taken inside the blanking moves k down.
  logic restarting = 1'b0;

  if (RESTART) begin : restart
    always @(negedge afe_pd) begin
      restarting = 1'b1;
      #(afe_lp ? RESTART_LP : RESTART_NORMAL) restarting = 1'b0;
    end
  end

  // BITS
  // Each comparator fires when e is above its threshold plus its offset.
  always_comb begin
    if (force_bits) begin
      cmp_hi = forced_hi;
      cmp_lo = forced_lo;
    end else if (afe_pd) begin
      cmp_hi = 1'b1;
      cmp_lo = 1'b0;
    end else if (restarting) begin
      cmp_hi = 1'b0;
      cmp_lo = 1'b0;
    end else begin
      cmp_hi = e > t_hi + offset_hi;
      cmp_lo = e > t_lo + offset_lo;
    end
  end

endmodule

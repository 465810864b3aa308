// Response of the afe model at code 0, from the window centre to 3 mV past each found edge.
`timescale 1ns / 1ps

module response_tb;

  real vfb, vref = 0.75;
  logic lp = 1'b0;
  logic out_hi, out_lo;

  // Code 0: hi at +1 on its R DAC, lo at 0.
  rovtrack_afe afe (
      .vdda(3.3), .dvdd(1.2), .vss(0.0), .vfb(vfb), .vref(vref), .ibias(1.0e-6),
      .pd(1'b0), .lp(lp), .short(1'b0), .idle(1'b0),
      .dac_hi_r(7'd1), .dac_hi_f(7'd0), .dac_lo_r(7'd0), .dac_lo_f(7'd0),
      .trim_hi(5'd0), .trim_lo(5'd0), .out_hi(out_hi), .out_lo(out_lo));

  real settle, hold;
  real edge_hi, edge_lo, centre;
  real step_at, t_hi, t_lo;

  // EDGE SEARCH
  // Bisection on e, with the comparator settled at each level; 16 halvings of 20 mV leave 0.3 uV.
  task automatic find_edge(input logic upper, output real found);
    real below = -0.010, above = 0.015, e;
    for (int i = 0; i < 16; i++) begin
      e = (below + above) / 2;
      vfb = vref + e;
      #(settle);
      if (upper ? out_hi : out_lo) above = e;
      else below = e;
    end
    found = (below + above) / 2;
  endtask

  initial begin
    lp = $test$plusargs("lp");
    settle = lp ? 8000.0 : 2000.0;
    hold = lp ? 2600.0 : 600.0;
    vfb = vref - 0.02;
    #(settle);

    find_edge(1'b1, edge_hi);
    find_edge(1'b0, edge_lo);
    centre = (edge_hi + edge_lo) / 2;
    $display("edge_hi_mv = %.4f", edge_hi * 1e3);
    $display("edge_lo_mv = %.4f", edge_lo * 1e3);

    // STEPS FROM THE CENTRE
    // A bit already in its final state at the step, or never reaching it, reads as the whole hold.
    vfb = vref + centre;
    #(settle);
    t_hi = hold;
    if (!out_hi) begin
      vfb = vref + edge_hi + 3.0e-3;
      step_at = $realtime;
      fork
        begin
          @(posedge out_hi) t_hi = $realtime - step_at;
        end
        #(hold);
      join_any
      disable fork;
    end
    #(hold);

    vfb = vref + centre;
    #(settle);
    t_lo = hold;
    if (out_lo) begin
      vfb = vref + edge_lo - 3.0e-3;
      step_at = $realtime;
      fork
        begin
          @(negedge out_lo) t_lo = $realtime - step_at;
        end
        #(hold);
      join_any
      disable fork;
    end
    $display("t_hi_ns = %.3f", t_hi);
    $display("t_lo_ns = %.3f", t_lo);
    $finish;
  end

endmodule

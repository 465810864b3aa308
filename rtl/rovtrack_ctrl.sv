// Tracking control that moves the rovtrack window onto the feedback error.
`timescale 1ns / 1ps

module rovtrack_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       lp,
    input  logic       duty,        // duty-cycled mode
    input  logic       test,
    input  logic       test_short,
    input  logic [6:0] test_code,
    input  logic       cmp_hi,      // asynchronous, from out_hi
    input  logic       cmp_lo,      // asynchronous, from out_lo
    output logic [6:0] code,
    output logic       locked,
    output logic       valid,
    output logic       bit_hi,
    output logic       bit_lo,
    output logic       afe_pd,
    output logic       afe_lp,
    output logic       afe_short,
    output logic       afe_idle,    // duty-mode idle state of the analog side
    output logic [6:0] dac_hi_r,
    output logic [6:0] dac_hi_f,
    output logic [6:0] dac_lo_r,
    output logic [6:0] dac_lo_f
);

  // TIMING
  localparam logic [6:0] PERIOD_NORMAL = 7'd2;
  localparam logic [6:0] PERIOD_LP = 7'd7;
  localparam logic [6:0] BLANK_NORMAL = 7'd4;
  localparam logic [6:0] BLANK_LP = 7'd12;
  localparam logic [6:0] BLANK_PD_LP = 7'd5;   // after pd in lp, where only the branches restart
  localparam logic [6:0] IDLE_NORMAL = 7'd31;  // 32 cycles, counted down to 0
  localparam logic [6:0] IDLE_LP = 7'd127;     // 128 cycles
  localparam logic [3:0] BURST_LAST = 4'd15;   // 16 decisions a burst

  localparam logic [2:0] STEP_MAX = 3'd6;  // step 64 as a power of two
  localparam logic signed [6:0] K_MAX = 63;
  localparam logic signed [6:0] K_MIN = -64;

  localparam logic [1:0] REST = 2'd0;
  localparam logic [1:0] UP = 2'd1;
  localparam logic [1:0] DOWN = 2'd2;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ANALOG CONTROLS
  logic idle;

  assign afe_pd    = pd | idle;
  assign afe_lp    = lp;
  assign afe_short = test & test_short;
  assign afe_idle  = idle;

  // BIT SYNCHRONISER
  // The first flop samples on the rising edge and the second passes the bits
  // on the falling edge, so a decision acts on bits sampled one cycle before.
  logic hi_meta, lo_meta;
  logic mode_change;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hi_meta <= 1'b1;
      lo_meta <= 1'b0;
    end else if (mode_change) begin
      hi_meta <= 1'b1;
      lo_meta <= 1'b0;
    end else begin
      hi_meta <= cmp_hi;
      lo_meta <= cmp_lo;
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      bit_hi <= 1'b1;
      bit_lo <= 1'b0;
    end else begin
      bit_hi <= hi_meta;
      bit_lo <= lo_meta;
    end

  // MODE CHANGE, BLANKING AND DUTY CYCLE
  // delay counts down to the next decision, and in idle to the wake. A burst ends
  // where its next decision would fall, so its last result stays valid for one
  // decision period. A change of lp or test, or a fall of duty, ends an idle time
  // at once, and the wake waits the blanking of the new mode. pd keeps every line
  // biased, so its release in lp waits a shorter blanking than a wake from idle or
  // a change into lp, after which lines settle.
  logic       lp_seen, test_seen;
  logic [6:0] delay;
  logic [6:0] blank;
  logic [6:0] pd_blank;
  logic       ready;
  logic       decide;
  logic       sleep;       // the burst ends and idle starts
  logic       burst_done;  // the burst caught the window or took its last decision
  logic       going_idle;  // the analog side is idle after this edge

  assign mode_change = (lp != lp_seen) || (test != test_seen);
  assign blank       = lp ? BLANK_LP : BLANK_NORMAL;
  assign pd_blank    = lp ? BLANK_PD_LP : BLANK_NORMAL;
  assign ready       = !pd && !mode_change && !idle && delay == 7'd0;
  assign sleep       = ready && duty && !test && burst_done;
  assign decide      = ready && !sleep;
  assign going_idle  = !pd && !mode_change && (idle ? delay != 7'd0 && duty : sleep);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lp_seen   <= 1'b0;
      test_seen <= 1'b0;
      delay     <= BLANK_LP - 7'd1;
      valid     <= 1'b0;
      idle      <= 1'b0;
    end else begin
      lp_seen   <= lp;
      test_seen <= test;
      if (pd) begin
        delay <= pd_blank - 7'd1;
        valid <= 1'b0;
        idle  <= 1'b0;
      end else if (mode_change) begin
        // The change is seen one edge after it was driven, so one cycle less,
        // unless it wakes the analog side from idle at this edge.
        delay <= blank - (idle ? 7'd1 : 7'd2);
        valid <= 1'b0;
        idle  <= 1'b0;
      end else if (idle) begin
        if (delay == 7'd0 || !duty) begin
          delay <= blank - 7'd1;
          idle  <= 1'b0;
        end else begin
          delay <= delay - 7'd1;
        end
      end else if (sleep) begin
        delay <= lp ? IDLE_LP : IDLE_NORMAL;
        valid <= 1'b0;
        idle  <= 1'b1;
      end else if (decide) begin
        delay <= (lp ? PERIOD_LP : PERIOD_NORMAL) - 7'd1;
        valid <= 1'b1;
      end else begin
        delay <= delay - 7'd1;
      end
    end

  // STEP RULE
  logic signed [6:0] k;
  logic [2:0] step_log;  // log2 of the last step taken
  logic [1:0] last_move;
  logic       halving;
  logic       reversed;  // the last decision was a reversal at step 1

  logic       fire;
  logic [1:0] move;
  logic [2:0] next_step_log;
  logic       next_halving;
  logic signed [7:0] target;
  logic signed [6:0] k_moved;
  logic       clamped;
  logic       reversal;
  logic       gap;

  assign fire = bit_hi == bit_lo;
  assign move = bit_hi ? UP : DOWN;

  // GAP RULE
  // A lone reversal at step 1 is also what an input step gives when it lands
  // between a sample and its decision, so a gap needs two in a row. Back-to-back
  // reversals at step 1 always swap k between the same two codes, so one flag
  // is enough to remember the first.
  assign reversal = last_move != REST && move != last_move && step_log == 3'd0;
  assign gap      = reversal && reversed;

  always_comb begin
    next_halving = halving;
    if (last_move == REST) begin
      next_step_log = 3'd0;
      next_halving  = 1'b0;
    end else if (move != last_move || halving) begin
      next_step_log = step_log == 3'd0 ? 3'd0 : step_log - 3'd1;
      next_halving  = 1'b1;
      // Two moves of one the same way end the search and let the step grow.
      if (move == last_move && step_log == 3'd0) next_halving = 1'b0;
    end else begin
      next_step_log = step_log == STEP_MAX ? STEP_MAX : step_log + 3'd1;
    end
  end

  assign target  = move == UP ? 8'(k) + (8'sd1 <<< next_step_log) : 8'(k) - (8'sd1 <<< next_step_log);
  assign k_moved = target > 8'(K_MAX) ? K_MAX : target < 8'(K_MIN) ? K_MIN : 7'(target);
  assign clamped = k_moved == k;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      k         <= 7'sd0;
      step_log  <= 3'd0;
      last_move <= REST;
      halving   <= 1'b0;
      reversed  <= 1'b0;
      locked    <= 1'b0;
    end else if (pd || mode_change || test || sleep) begin
      step_log  <= 3'd0;
      last_move <= REST;
      halving   <= 1'b0;
      reversed  <= 1'b0;
      locked    <= 1'b0;
    end else if (decide) begin
      if (!fire || clamped) begin
        step_log  <= 3'd0;
        last_move <= REST;
        halving   <= 1'b0;
        reversed  <= 1'b0;
        locked    <= !fire && !bit_hi;
      end else begin
        k         <= k_moved;
        step_log  <= next_step_log;
        last_move <= move;
        halving   <= next_halving;
        reversed  <= reversal;
        locked    <= gap;
      end
    end

  // BURST
  // pd, a change of lp or test and every wake start a new count. The count stays
  // at 0 outside duty mode, so a rise of duty makes the search in progress the
  // first burst.
  logic [3:0] burst_count;
  logic       caught;

  assign caught = fire ? !clamped && gap : !bit_hi;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      burst_count <= 4'd0;
      burst_done  <= 1'b0;
    end else if (!duty || pd || mode_change || test || idle || sleep) begin
      burst_count <= 4'd0;
      burst_done  <= 1'b0;
    end else if (decide) begin
      burst_count <= burst_count + 4'd1;
      burst_done  <= caught || burst_count == BURST_LAST;
    end

  // CODE OUTPUT
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= 7'd0;
    else if (test) code <= test_code;
    else if (pd || mode_change) code <= k;
    else if (decide && fire && !clamped) begin
      if (gap) code <= move == UP ? k : k_moved;
      else code <= k_moved;
    end else if (decide) code <= k;

  // THRESHOLD DACS
  // Thresholds are 8 bits wide because hi sits at k + 1, which reaches +64.
  function automatic logic [6:0] magnitude(input logic signed [7:0] threshold, input logic positive);
    logic [7:0] size;
    size = threshold < 0 ? 8'(-threshold) : 8'(threshold);
    if (positive ? threshold <= 0 : threshold >= 0) return 7'd0;
    return {size == 8'd64, size == 8'd64 ? 6'd63 : size[5:0]};
  endfunction

  logic signed [6:0] k_next;
  logic signed [7:0] hi_next, lo_next;

  always_comb begin
    if (test) k_next = test_code;
    else if (decide && fire && !clamped && !pd && !mode_change) k_next = k_moved;
    else k_next = k;
    lo_next = 8'(k_next);
    hi_next = 8'(k_next) + 8'sd1;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dac_hi_r <= 7'd1;
      dac_hi_f <= 7'd0;
      dac_lo_r <= 7'd0;
      dac_lo_f <= 7'd0;
    end else if (going_idle) begin
      // Every cell is switched off through its own switch in idle, so at the wake it comes back at
      // the edge of its enable, where the kick dummies take back its charge from the unit line.
      dac_hi_r <= 7'd0;
      dac_hi_f <= 7'd0;
      dac_lo_r <= 7'd0;
      dac_lo_f <= 7'd0;
    end else begin
      dac_hi_r <= magnitude(hi_next, 1'b1);
      dac_hi_f <= magnitude(hi_next, 1'b0);
      dac_lo_r <= magnitude(lo_next, 1'b1);
      dac_lo_f <= magnitude(lo_next, 1'b0);
    end

endmodule

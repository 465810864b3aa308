`timescale 1ns / 1ps

module logic_tb;

  `include "tracking_loop.svh"
  `include "control_checks.svh"
  `include "mode_timing.svh"

  logic_reference expected (
      .clk,
      .rst_n,
      .pd,
      .lp,
      .duty,
      .test,
      .raw_hi(cmp_hi),
      .raw_lo(cmp_lo)
  );

  // The edges sit half a nanosecond off the model's 1 ns grid, so a comparator
  // output never changes at the instant the synchroniser samples it.
  initial begin
    #0.5;
    forever #250 clk = ~clk;
  end

  // LIMITS
  localparam int FULL_SPAN_DECISIONS = 13;
  localparam real TRIM_STEP = 0.1;  // LSB, one tap unit at 10 kOhm of 100 kOhm

  // INPUT
  real lsb = 5.0e-3;  // V, the model's step at 1 uA, read once its parameters are loaded
  real e = 0.0;       // LSB at the pins

  task automatic set_e(input real value);
    e = value;
    vfb = vref + value * lsb;
  endtask

  // DAC AND TRIM WORDS
  function automatic bit word_ok(input logic [6:0] r, input logic [6:0] f);
    if (r != 0 && f != 0) return 0;
    if (r[6] && r[5:0] != 6'd63) return 0;
    if (f[6] && f[5:0] != 6'd63) return 0;
    return 1;
  endfunction

  function automatic logic [4:0] trim_word(input int value);
    return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
  endfunction

  function automatic int abs_of(input int value);
    return value < 0 ? -value : value;
  endfunction

  // CASE BOOKKEEPING
  // Every traced signal counts once a case, at its first miss, so a case that
  // goes wrong early does not flood the log.
  localparam int TRACED = 11;
  localparam int DACS = 0;
  localparam int K = 1;
  localparam int CODE = 2;
  localparam int LOCKED = 3;
  localparam int VALID = 4;
  localparam int IDLE = 5;
  localparam int PD_PIN = 6;
  localparam int LP_PIN = 7;
  localparam int SHORT_PIN = 8;
  localparam int BITS = 9;
  localparam int LOCK_WINDOW = 10;
  bit [TRACED-1:0] missed = '0;

  task automatic trace_check(input bit ok, input int signal, input string what);
    if (ok || missed[signal]) return;
    missed[signal] = 1'b1;
    check(1'b0, what);
  endtask

  task automatic end_case;
    for (int i = 0; i < TRACED; i++)
      if (!missed[i]) checks++;
  endtask

  task automatic begin_case(input string name);
    end_case();
    case_name = name;
    missed = '0;
  endtask

  // TRACE AGAINST THE EXPECTATION
  // Read 2 ns after every rising edge. Inputs are driven 10 ns after an edge.
  real e_edge = 0.0;
  real e_sample = 0.0;  // e at the edge before, where the deciding bits were sampled
  bit  watch_error = 0;
  real worst_error = 0.0;
  realtime worst_time = 0;

  always @(posedge clk) begin
    e_sample = e_edge;
    e_edge = e;
    #2 monitor();
  end

  task automatic monitor;
    int shown;
    bit differs;
    real error;
    if (!rst_n) return;

    if (afe_idle)
      trace_check(dacs_off, DACS, $sformatf("DAC words hi %b/%b lo %b/%b in idle, where every cell is off",
                                            dac_hi_r, dac_hi_f, dac_lo_r, dac_lo_f));
    else
      trace_check(word_ok(dac_hi_r, dac_hi_f) && word_ok(dac_lo_r, dac_lo_f) && t_hi == t_lo + 1, DACS,
                  $sformatf("DAC words hi %b/%b lo %b/%b break the encoding", dac_hi_r, dac_hi_f, dac_lo_r,
                            dac_lo_f));
    if (!expected.known) return;

    shown = test ? k_of(test_code) : expected.k;
    if (!afe_idle)
      trace_check(t_lo == shown, K, $sformatf("window threshold %0d, expected %0d", t_lo, shown));
    if (!test) begin
      if (expected.valid || expected.idle)
        trace_check(k_of(code) == expected.code, CODE, $sformatf("code %0d, expected %0d", k_of(code),
                                                                  expected.code));
      trace_check(locked == expected.locked, LOCKED, $sformatf("locked %0b, expected %0b", locked,
                                                               expected.locked));
      trace_check(valid == expected.valid, VALID, $sformatf("valid %0b, expected %0b", valid, expected.valid));
    end
    trace_check(afe_idle == expected.idle, IDLE, $sformatf("afe_idle %0b, expected %0b", afe_idle, expected.idle));
    trace_check(afe_pd == (pd || expected.idle), PD_PIN, $sformatf("afe_pd %0b with pd %0b", afe_pd, pd));
    trace_check(afe_lp == lp, LP_PIN, $sformatf("afe_lp %0b with lp %0b", afe_lp, lp));
    trace_check(afe_short == (test && test_short), SHORT_PIN,
                $sformatf("afe_short %0b with test %0b and test_short %0b", afe_short, test, test_short));
    if (expected.flush_age != 1)
      trace_check(bit_hi == expected.prior_hi && bit_lo == expected.prior_lo, BITS,
                  $sformatf("bits %0b%0b, comparators gave %0b%0b a cycle before", bit_hi, bit_lo,
                            expected.prior_hi, expected.prior_lo));

    // A decision that leaves locked high must have sampled e inside its window. A gap
    // decision can only bound e on the side its bits show: a move up from the lower
    // window shows e above it, a move down from the upper one shows e below.
    if (expected.decided && locked && !test) begin
      if (expected.gap && expected.move > 0)
        trace_check(e_sample >= k_of(code) + 0.75, LOCK_WINDOW,
                    $sformatf("gap held on %0d with e %.3f at the sample", k_of(code), e_sample));
      else if (expected.gap)
        trace_check(e_sample <= k_of(code) + 1.25, LOCK_WINDOW,
                    $sformatf("gap held on %0d with e %.3f at the sample", k_of(code), e_sample));
      else
        trace_check(e_sample >= k_of(code) - 0.25 && e_sample <= k_of(code) + 1.25, LOCK_WINDOW,
                    $sformatf("locked on %0d with e %.3f at the sample", k_of(code), e_sample));
    end

    if (watch_error && valid && !test) begin
      error = k_of(code) + 0.5 - e;
      if (error < 0.0) error = -error;
      if (error > worst_error) begin
        worst_error = error;
        worst_time  = $realtime;
      end
    end

    differs = !test && ((!afe_idle && t_lo != expected.k) || locked != expected.locked || valid != expected.valid
                        || afe_idle != expected.idle
                        || ((expected.valid || expected.idle) && k_of(code) != expected.code));
    if (differs) expected.follow(afe_idle ? expected.k : t_lo, k_of(code), locked, valid, afe_idle);
  endtask

  // STEERING
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  // Drives happen 10 ns after the edge that edges() and next_decision() leave on.
  task automatic drive_point;
    #7;
  endtask

  task automatic next_decision;
    int waited;
    waited = 0;
    do begin
      @(posedge clk);
      #3;
      waited++;
    end while (!expected.decided && waited < 300);
    if (!expected.decided) check(1'b0, "no decision due within 300 cycles");
  endtask

  task automatic lock_on(input int window);
    int taken;
    set_e(window + 0.5);
    settle(window, 30, taken);
    check(taken > 0, $sformatf("no lock on window %0d to start from", window));
  endtask

  // First decision after pd, lp or test changed at the drive point before: valid low
  // and k held for the blanking, then one move of one, or a hold, at its last edge.
  task automatic blanking(input int blank, input int held, input int first, input string what);
    bit quiet;
    quiet = 1;
    for (int n = 1; n < blank; n++) begin
      edges(1);
      quiet &= !valid && t_lo == held;
    end
    check(quiet, $sformatf("%s: valid or a move inside the %0d-cycle blanking", what, blank));
    edges(1);
    check(valid && t_lo == first, $sformatf("%s: first decision at cycle %0d gives %0d, valid %0b, expected %0d",
                                            what, blank, t_lo, valid, first));
  endtask

  // BURSTS
  // Each burst is traced from an idle time to the next: the idle length, what holds
  // through it, the wake, valid and locked, and the decisions taken.
  int  burst_decisions[$];
  int  burst_code[$];
  int  burst_first_move[$];
  bit  burst_locked[$];

  task automatic watch_bursts(input int count, input real idle_e, input bit set_idle_e, input real stale_e,
                              input bit set_stale_e);
    int blank, period, idle_length, held_code, held_k, awake, decisions, start_k, last_k, moves_ok;
    bit holds, valid_ok, last_locked;
    blank  = lp ? BLANK_LP : BLANK_NORMAL;
    period = lp ? PERIOD_LP : PERIOD_NORMAL;
    burst_decisions.delete();
    burst_code.delete();
    burst_first_move.delete();
    burst_locked.delete();

    while (afe_idle) edges(1);
    while (!afe_idle) begin
      last_k = t_lo;
      edges(1);
    end

    for (int b = 0; b < count; b++) begin
      idle_length = 0;
      held_code = k_of(code);
      held_k = last_k;
      holds = 1;
      while (afe_idle && idle_length < 400) begin
        holds &= k_of(code) == held_code && dacs_off && !valid && !locked && afe_pd;
        idle_length++;
        if (b == 0 && idle_length == 5 && set_idle_e) begin
          drive_point();
          set_e(idle_e);
        end
        edges(1);
      end
      check(idle_length == (lp ? IDLE_LP : IDLE_NORMAL), $sformatf("burst %0d: idle of %0d cycles", b, idle_length));
      check(holds, $sformatf("burst %0d: code moved, a DAC cell on, or valid or locked high, in idle", b));
      check(t_lo == held_k, $sformatf("burst %0d: wakes on window %0d after sleeping on %0d", b, t_lo, held_k));

      start_k = t_lo;
      last_k = t_lo;
      awake = 0;
      valid_ok = 1;
      moves_ok = 1;
      burst_first_move.push_back(0);
      while (!afe_idle && awake < 400) begin
        if (awake == blank) burst_first_move[b] = t_lo - start_k;
        if (awake < blank || (awake - blank) % period != 0) moves_ok &= t_lo == last_k;
        last_k = t_lo;
        last_locked = locked;
        valid_ok &= valid == (awake >= blank);
        if (b == 0 && set_stale_e && awake == blank - 1) begin
          drive_point();
          set_e(stale_e);
        end
        awake++;
        edges(1);
      end
      decisions = (awake - blank) / period;
      burst_decisions.push_back(decisions);
      burst_code.push_back(k_of(code));
      burst_locked.push_back(last_locked);
      check(awake > blank && (awake - blank) % period == 0 && decisions >= 1 && decisions <= BURST_MAX,
            $sformatf("burst %0d: awake %0d cycles", b, awake));
      check(valid_ok, $sformatf("burst %0d: valid not high from the first decision to the end", b));
      check(moves_ok, $sformatf("burst %0d: window moved between decisions", b));
      check(abs_of(burst_first_move[b]) <= 1, $sformatf("burst %0d: first move of %0d", b, burst_first_move[b]));
    end
  endtask

  // pd high for seven edges from the drive point, released at the drive point after them.
  task automatic pd_pulse(input string what);
    pd = 1'b1;
    edges(1);
    check(!afe_idle && afe_pd && !valid && !locked, $sformatf("%s: analog side not held in pd", what));
    edges(6);
    drive_point();
    pd = 1'b0;
  endtask

  // Leaves on the drive point `count` edges into the next idle time.
  task automatic into_idle(input int count);
    while (!afe_idle) edges(1);
    edges(count);
    drive_point();
  endtask

  // Locked must stay low through every decision of a burst but its last, and must be
  // high at the last one when the burst ended early.
  task automatic check_burst_lock(input string what);
    foreach (burst_decisions[b])
      check(burst_locked[b] || burst_decisions[b] == BURST_MAX,
            $sformatf("%s: burst %0d ended after %0d decisions without locked", what, b, burst_decisions[b]));
  endtask

  // GAP WATCH
  // Counts back-to-back reversals of one seen on the window threshold, and requires
  // two of them before locked rises; then the code holds the lower window while
  // the window keeps probing.
  task automatic watch_gap(input int lower, input int limit, input string what);
    int previous, move, last_move, run, taken;
    previous = t_lo;
    last_move = 0;
    run = 0;
    taken = -1;
    for (int n = 1; n <= limit && taken < 0; n++) begin
      next_decision();
      move = t_lo - previous;
      previous = t_lo;
      if (abs_of(move) == 1 && abs_of(last_move) == 1 && move != last_move) run++;
      else run = 0;
      last_move = move;
      if (locked) begin
        taken = n;
        check(run >= 2, $sformatf("%s: locked after %0d reversals of one in a row", what, run));
      end
    end
    check(taken > 0 && k_of(code) == lower, $sformatf("%s: gap not held on %0d (code %0d, locked %0b)", what, lower,
                                                      k_of(code), locked));
    for (int n = 0; n < 4; n++) begin
      next_decision();
      move = t_lo - previous;
      previous = t_lo;
      check(locked && k_of(code) == lower && abs_of(move) == 1 && (t_lo == lower || t_lo == lower + 1),
            $sformatf("%s: probing gives code %0d, window %0d, locked %0b", what, k_of(code), t_lo, locked));
    end
  endtask

  // STALE STEP
  // e moves to near right before a sample and to far right after it, so the decision
  // acts on bits that no longer hold.
  task automatic stale_step(input int from, input real near, input real far, input int final_window,
                            input string what);
    int period, window[3];
    bit lock_seen;
    period = lp ? PERIOD_LP : PERIOD_NORMAL;
    lock_on(from);
    next_decision();
    set_e(near);
    repeat (period - 1) @(posedge clk);
    #10 set_e(far);
    lock_seen = 0;
    for (int n = 0; n < 3; n++) begin
      next_decision();
      window[n] = t_lo;
      lock_seen |= locked;
    end
    check(!lock_seen, $sformatf("%s: locked during the stale move and its reversal (windows %0d %0d %0d)", what,
                                window[0], window[1], window[2]));
    check(window[0] == (near > from ? from + 1 : from - 1) && window[1] == from,
          $sformatf("%s: stale move then reversal expected, windows %0d %0d", what, window[0], window[1]));
    next_decision();
    check(locked && k_of(code) == final_window, $sformatf("%s: ends on %0d, locked %0b, expected %0d", what,
                                                          k_of(code), locked, final_window));
  endtask

  // FULL SPAN
  task automatic full_span(input int start, input int window);
    int taken;
    set_e(start > 0 ? 70.0 : -70.0);
    reach(start, 30, taken);
    next_decision();
    set_e(window + 0.5);
    reach(window, FULL_SPAN_DECISIONS, taken);
    check(taken > 0, $sformatf("from %0d, window %0d not reached within %0d decisions", start, window,
                               FULL_SPAN_DECISIONS));
    next_decision();
    check(locked && k_of(code) == window, $sformatf("from %0d, not locked on window %0d", start, window));
    for (int n = 0; n < 3; n++) begin
      next_decision();
      check(locked && k_of(code) == window, $sformatf("from %0d, first lock on %0d left for %0d", start, window,
                                                      k_of(code)));
    end
  endtask

  // RAMP
  // e moves at rate LSB/us in 50 ns steps while the code must stay within one LSB.
  task automatic ramp(input real target, input real rate, input real hold_us);
    real direction, increment;
    direction = target > e ? 1.0 : -1.0;
    increment = rate * 0.05;
    while ((target - e) * direction > increment) begin
      #50;
      set_e(e + direction * increment);
    end
    set_e(target);
    #(hold_us * 1000.0);
  endtask

  task automatic watched_ramp(input real target, input real rate, input real hold_us, input string what);
    worst_error = 0.0;
    watch_error = 1;
    ramp(target, rate, hold_us);
    watch_error = 0;
    check(worst_error <= 1.0, $sformatf("%s: code %.2f LSB from e at %0t", what, worst_error, worst_time));
  endtask

  // PIN SEARCH
  int force_list[7] = '{18, 19, 20, 21, 22, 63, -64};

  // One read of the synchronised bits 2 us after a forced code or trim change.
  task automatic read_bits(output bit hi, output bit lo);
    edges(4);
    hi = bit_hi;
    lo = bit_lo;
  endtask

  task automatic force_code(input int window, input real e_seen, input real offset_hi, input real offset_lo);
    bit hi, lo, want_hi, want_lo;
    drive_point();
    test_code = 7'(window);
    read_bits(hi, lo);
    want_hi = e_seen > window + 1 + offset_hi / lsb;
    want_lo = e_seen > window + offset_lo / lsb;
    check(t_lo == window && t_hi == window + 1,
          $sformatf("test_code %0d gives thresholds %0d and %0d", window, t_lo, t_hi));
    if (window == 63) check(dac_hi_r == 7'b1111111 && dac_hi_f == 0, "test_code 63 without hi at +64");
    if (window == -64) check(dac_lo_f == 7'b1111111 && dac_lo_r == 0, "test_code -64 without lo at -64");
    check(hi == want_hi && lo == want_lo, $sformatf("test_code %0d, e %.2f: bits %0b%0b, expected %0b%0b", window,
                                                    e_seen, hi, lo, want_hi, want_lo));
  endtask

  // hi is searched from below with its threshold at 0 (k = -1) and stops at the first
  // code that turns it off; lo from above at k = 0 stops at the first that turns it on.
  task automatic tester_session(input real offset_hi, input real offset_lo);
    bit hi, lo;
    int found_hi, found_lo;
    real left_hi, left_lo;

    afe.offset_hi = offset_hi;
    afe.offset_lo = offset_lo;
    trim_hi = 5'd0;
    trim_lo = 5'd0;
    next_decision();
    drive_point();
    test = 1'b1;
    test_short = 1'b0;
    test_code = 7'd20;
    set_e(20.5);
    edges(BLANK_NORMAL + 2);
    foreach (force_list[i]) force_code(force_list[i], e, offset_hi, offset_lo);

    drive_point();
    test_short = 1'b1;
    edges(2);
    check(afe_short, "test_short does not close the short");
    for (int window = -2; window <= 1; window++) force_code(window, afe.short_ratio * e, offset_hi, offset_lo);

    // vfb is left undriven, so its pin follows vref through the short
    drive_point();
    set_e(0.0);
    test_code = -7'sd1;
    found_hi = 99;
    for (int value = -15; value <= 15; value++) begin
      trim_hi = trim_word(value);
      read_bits(hi, lo);
      if (!hi) begin
        found_hi = value;
        break;
      end
    end
    drive_point();
    test_code = 7'd0;
    found_lo = 99;
    for (int value = 15; value >= -15; value--) begin
      trim_lo = trim_word(value);
      read_bits(hi, lo);
      if (lo) begin
        found_lo = value;
        break;
      end
    end
    left_hi = offset_hi / lsb + found_hi * TRIM_STEP;
    left_lo = offset_lo / lsb + found_lo * TRIM_STEP;
    check(found_hi != 99 && left_hi >= 0.0 && left_hi < TRIM_STEP,
          $sformatf("hi trim %0d leaves %.3f mV against an offset of %.3f mV", found_hi, left_hi * lsb * 1e3,
                    offset_hi * 1e3));
    check(found_lo != 99 && left_lo <= 0.0 && left_lo > -TRIM_STEP,
          $sformatf("lo trim %0d leaves %.3f mV against an offset of %.3f mV", found_lo, left_lo * lsb * 1e3,
                    offset_lo * 1e3));
    trim_hi = trim_word(found_hi);
    trim_lo = trim_word(found_lo);

    // Trimmed windows overlap, so tracking on an edge locks without hunting
    drive_point();
    test = 1'b0;
    test_short = 1'b0;
    lock_on(3);
    set_e(6.0);
    watch_overlap("trimmed");
  endtask

  // Locks within 20 decisions on one of the two windows that share e = 6.0 and holds.
  task automatic watch_overlap(input string what);
    int taken, window;
    taken = -1;
    for (int n = 1; n <= 20 && taken < 0; n++) begin
      next_decision();
      if (locked) taken = n;
    end
    window = k_of(code);
    check(taken > 0 && (window == 5 || window == 6), $sformatf("%s: locked %0b on %0d", what, locked, window));
    for (int n = 0; n < 4; n++) begin
      next_decision();
      check(locked && k_of(code) == window && t_lo == window,
            $sformatf("%s: hunting from %0d to %0d", what, window, t_lo));
    end
  endtask


  // CLAMP
  // From a lock on `from`, e beyond the rail gives a partial move to the rail and then
  // decisions that cannot move k, against the windows in want_k. e then comes back inside.
  int sequence_k[8];
  int want_k[8];

  function automatic bit same_sequence;
    foreach (sequence_k[i])
      if (sequence_k[i] != want_k[i]) return 0;
    return 1;
  endfunction

  task automatic clamp(input int from, input real beyond, input real back, input int first, input int window);
    int taken, rail;
    bit rail_word;
    rail = want_k[7];
    lock_on(from);
    next_decision();
    set_e(beyond);
    for (int n = 0; n < 8; n++) begin
      next_decision();
      sequence_k[n] = t_lo;
      check(!locked, $sformatf("locked at decision %0d toward the rail", n));
    end
    check(same_sequence(), $sformatf(
          "windows %0d %0d %0d %0d %0d %0d toward %0d", sequence_k[0], sequence_k[1], sequence_k[2],
          sequence_k[3], sequence_k[4], sequence_k[5], rail));
    rail_word = rail > 0 ? dac_hi_r == 7'b1111111 && dac_hi_f == 0 : dac_lo_f == 7'b1111111 && dac_lo_r == 0;
    check(valid && k_of(code) == rail && rail_word,
          $sformatf("code %0d with %s at %0d as 63 plus the extra unit", rail, rail > 0 ? "hi" : "lo",
                    rail > 0 ? 64 : -64));
    set_e(back);
    next_decision();
    check(k_of(code) == first, $sformatf("first move after the clamp goes to %0d", k_of(code)));
    settle(window, 6, taken);
    check(taken > 0, $sformatf("no lock on %0d after the clamp", window));
  endtask

  // MODE CHANGE MID-SEARCH
  // Two decisions into a search toward e, then on to the drive point for the change.
  task automatic search_toward(input real target, output int held);
    set_e(target);
    next_decision();
    next_decision();
    held = t_lo;
    drive_point();
  endtask

  task automatic relock(input int window, input string what);
    int taken;
    settle(window, 16, taken);
    check(taken > 0, $sformatf("no lock on %0d %s", window, what));
  endtask

  // Test mode takes the forced window at once and shows the bits on it after the
  // blanking, then its exit blanks and restarts the search with step 1.
  task automatic test_mid_search(input real target, input int forced, input int wait_edges, input bit want_hi,
                                 input bit want_lo, input int step, input int window);
    int held;
    search_toward(target, held);
    test = 1'b1;
    test_code = 7'(forced);
    edges(1);
    check(t_lo == forced && t_hi == forced + 1, "test entry: DACs do not take test_code");
    edges(wait_edges);
    check(t_lo == forced && bit_hi == want_hi && bit_lo == want_lo,
          $sformatf("test: window %0d, bits %0b%0b", t_lo, bit_hi, bit_lo));
    drive_point();
    test = 1'b0;
    blanking(lp ? BLANK_LP : BLANK_NORMAL, held, held + step, "test exit mid-search");
    relock(window, "after test");
  endtask

  // CASES
  int taken, held, list_windows[6];

  initial begin
    $timeformat(-9, 1, " ns", 0);
    case_name = "reset";
    pd = 1'b1;  // the first case is the wake
    #1 lsb = afe.lsb;
    set_e(0.5);
    #2000 rst_n = 1'b1;
    edges(4);

    // Wake from pd, normal mode
    begin_case("wake");
    drive_point();
    pd = 1'b0;
    blanking(BLANK_NORMAL, 0, 0, "release of pd");
    check(locked && k_of(code) == 0, "release of pd: no lock on window 0");

    // Full span both ways, to the windows with the longest searches
    begin_case("full_span");
    list_windows = '{63, 0, 32, -33, 1, -63};
    foreach (list_windows[i]) full_span(-64, list_windows[i]);
    list_windows = '{-64, -1, -33, 0, 31, 62};
    foreach (list_windows[i]) full_span(63, list_windows[i]);

    // Clamp at +63: a partial move to the rail, then decisions that cannot move k
    begin_case("clamp_high");
    want_k = '{41, 43, 47, 55, 63, 63, 63, 63};
    clamp(40, 70.0, 61.5, 62, 61);

    begin_case("clamp_low");
    want_k = '{-42, -44, -48, -56, -64, -64, -64, -64};
    clamp(-41, -70.0, -62.5, -63, -63);

    // Every window, climbing one LSB at a time from the bottom rail
    begin_case("every_code");
    for (int window = -64; window <= 63; window++) begin
      set_e(window + 0.5);
      settle(window, 4, taken);
      check(taken > 0 && t_lo == window && t_hi == window + 1,
            $sformatf("window %0d not locked within 4 decisions (thresholds %0d %0d)", window, t_lo, t_hi));
    end

    // Load transient: e moves a few LSB per tens of microseconds
    begin_case("ramp");
    lock_on(0);
    watched_ramp(-5.5, 0.25, 10.0, "fall of 6 LSB in 24 us");
    watched_ramp(3.5, 0.2, 10.0, "rise of 9 LSB in 45 us");
    watched_ramp(0.5, 0.1, 5.0, "fall of 3 LSB in 30 us");

    // Input steps between a sample and its decision
    begin_case("stale");
    stale_step(10, 11.5, 9.5, 9, "step down after a sample");
    stale_step(-5, -5.5, -3.5, -4, "step up after a sample");

    // pd during a search
    begin_case("pd_search");
    lock_on(0);
    search_toward(40.5, held);
    pd = 1'b1;
    edges(3);
    check(afe_pd && !afe_idle && !valid && !locked && bit_hi && !bit_lo && k_of(code) == held && t_lo == held,
          $sformatf("in pd: afe_pd %0b valid %0b locked %0b bits %0b%0b code %0d", afe_pd, valid, locked, bit_hi,
                    bit_lo, k_of(code)));
    edges(3);
    drive_point();
    pd = 1'b0;
    blanking(BLANK_NORMAL, held, held + 1, "release of pd mid-search");
    relock(40, "after pd");

    // lp entered mid-search
    begin_case("lp_entry");
    lock_on(0);
    search_toward(40.5, held);
    lp = 1'b1;
    blanking(BLANK_LP, held, held + 1, "lp entry mid-search");
    relock(40, "in lp");

    begin_case("full_span_lp");
    full_span(-64, 63);
    full_span(63, -1);

    begin_case("ramp_lp");
    lock_on(0);
    watched_ramp(3.5, 0.05, 10.0, "rise of 3 LSB in 60 us");
    watched_ramp(-1.5, 0.05, 5.0, "fall of 5 LSB in 100 us");

    begin_case("stale_lp");
    stale_step(10, 11.5, 9.5, 9, "step down after a sample");

    begin_case("pd_search_lp");
    lock_on(0);
    search_toward(-30.5, held);
    pd = 1'b1;
    edges(5);
    check(afe_pd && !valid && !locked && bit_hi && !bit_lo && t_lo == held, "in pd, lp: outputs not held");
    drive_point();
    pd = 1'b0;
    blanking(BLANK_PD_LP, held, held - 1, "release of pd mid-search, lp");
    relock(-31, "after pd in lp");

    // test entered and left mid-search in lp
    begin_case("test_lp");
    test_mid_search(-10.5, 25, BLANK_LP + 8, 1'b0, 1'b0, 1, -11);

    // lp left mid-search
    begin_case("lp_exit");
    search_toward(20.5, held);
    lp = 1'b0;
    blanking(BLANK_NORMAL, held, held + 1, "lp exit mid-search");
    relock(20, "after lp");

    // test entered and left mid-search in normal mode
    begin_case("test_normal");
    test_mid_search(-20.5, -25, BLANK_NORMAL + 4, 1'b1, 1'b1, -1, -21);

    // Duty bursts at rest: 6 cycles awake, 32 idle, one decision each
    begin_case("duty_rest");
    lock_on(0);
    drive_point();
    duty = 1'b1;
    watch_bursts(3, 0.0, 0, 0.0, 0);
    foreach (burst_decisions[b])
      check(burst_decisions[b] == 1 && burst_locked[b] && burst_code[b] == 0,
            $sformatf("burst %0d: %0d decisions, code %0d, locked %0b", b, burst_decisions[b], burst_code[b],
                      burst_locked[b]));

    begin_case("duty_step");
    watch_bursts(2, 40.5, 1, 0.0, 0);
    check(burst_locked[0] && burst_code[0] == 40 && burst_first_move[0] == 1,
          $sformatf("step in idle: burst ends on %0d after %0d decisions, first move %0d", burst_code[0],
                    burst_decisions[0], burst_first_move[0]));
    check(burst_decisions[1] == 1 && burst_code[1] == 40, "step in idle: the next burst does not hold 40");
    check_burst_lock("step in idle");

    begin_case("duty_clamp");
    watch_bursts(2, 70.0, 1, 0.0, 0);
    foreach (burst_decisions[b])
      check(burst_decisions[b] == BURST_MAX && !burst_locked[b],
            $sformatf("beyond the span: burst %0d takes %0d decisions, locked %0b", b, burst_decisions[b],
                      burst_locked[b]));
    check(burst_code[1] == 63, "beyond the span: code not at +63");

    begin_case("duty_stale");
    watch_bursts(1, 0.5, 1, 0.0, 0);
    watch_bursts(1, 1.2, 1, -15.5, 1);
    check(burst_first_move[0] == 1 && burst_locked[0] && burst_code[0] == -16,
          $sformatf("stale burst: first move %0d, ends on %0d, locked %0b", burst_first_move[0], burst_code[0],
                    burst_locked[0]));

    begin_case("duty_pd");
    into_idle(5);
    pd_pulse("pd in idle");
    set_e(-14.5);
    blanking(BLANK_NORMAL, -16, -15, "pd released in duty");

    begin_case("duty_lp");
    into_idle(3);
    lp = 1'b1;
    edges(1);
    check(!afe_idle && !afe_pd, "lp entry in idle: no wake");
    watch_bursts(2, 0.0, 0, 0.0, 0);
    foreach (burst_decisions[b])
      check(burst_decisions[b] == 1 && burst_locked[b] && burst_code[b] == -15,
            $sformatf("lp rest: burst %0d takes %0d decisions, code %0d", b, burst_decisions[b], burst_code[b]));

    begin_case("duty_step_lp");
    watch_bursts(1, 20.5, 1, 0.0, 0);
    check(burst_locked[0] && burst_code[0] == 20 && burst_first_move[0] == 1,
          $sformatf("lp step in idle: burst ends on %0d after %0d decisions", burst_code[0], burst_decisions[0]));

    // pd in an lp burst: the release waits the pd blanking, and the bursts after it the lp blanking
    begin_case("duty_pd_lp");
    while (afe_idle) edges(1);
    edges(2);
    drive_point();
    pd_pulse("pd in an lp burst");
    blanking(BLANK_PD_LP, 20, 20, "pd released in lp duty");
    watch_bursts(1, 0.0, 0, 0.0, 0);
    check(burst_decisions[0] == 1 && burst_locked[0] && burst_code[0] == 20,
          $sformatf("after pd in lp duty: burst takes %0d decisions, code %0d", burst_decisions[0], burst_code[0]));

    begin_case("duty_exit");
    into_idle(20);
    duty = 1'b0;
    set_e(30.5);
    edges(1);
    check(!afe_idle && !afe_pd, "duty fall in idle: no wake");
    edges(BLANK_LP);
    check(valid && t_lo == 21, $sformatf("duty fall: first decision gives %0d, valid %0b", t_lo, valid));
    settle(30, 16, taken);
    check(taken > 0, "no lock on 30 after duty");
    drive_point();
    lp = 1'b0;
    edges(BLANK_NORMAL + 2);

    // Offsets that leave a gap of 0.4 LSB at every edge
    begin_case("gap");
    afe.offset_hi = -1.0e-3;
    afe.offset_lo = 1.0e-3;
    lock_on(3);
    set_e(6.0);
    watch_gap(5, 16, "from below");
    lock_on(9);
    set_e(6.0);
    watch_gap(5, 16, "from above");

    begin_case("gap_lp");
    lock_on(3);
    drive_point();
    lp = 1'b1;
    set_e(6.0);
    watch_gap(5, 16, "lp from below");

    begin_case("gap_duty");
    drive_point();
    lp = 1'b0;
    lock_on(3);
    drive_point();
    duty = 1'b1;
    watch_bursts(3, 6.0, 1, 0.0, 0);
    foreach (burst_decisions[b])
      check(burst_locked[b] && burst_code[b] == 5 && (b == 0 || burst_decisions[b] <= 3),
            $sformatf("gap burst %0d: %0d decisions, code %0d, locked %0b", b, burst_decisions[b], burst_code[b],
                      burst_locked[b]));
    drive_point();
    duty = 1'b0;
    edges(BLANK_NORMAL + 2);

    // Offsets that overlap by 0.4 LSB
    begin_case("overlap");
    afe.offset_hi = 1.0e-3;
    afe.offset_lo = -1.0e-3;
    lock_on(3);
    set_e(6.0);
    watch_overlap("from below");
    lock_on(9);
    set_e(6.0);
    watch_overlap("from above");

    // Production test through the pins, trimmed to the offsets set in the model
    begin_case("tester_overlap");
    tester_session(1.7e-3, -1.3e-3);
    begin_case("tester_gap");
    tester_session(-2.2e-3, 3.4e-3);

    end_case();
    $display("logic: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    #8ms;
    $fatal(1, "logic: time-out in case %s", case_name);
  end

endmodule

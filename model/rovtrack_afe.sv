// Real-number model of the rovtrack analog top: strings, window DACs, trim and two clamped comparators.
`timescale 1ns / 1ps

module rovtrack_afe (
    input  real        vdda,      // V
    input  real        dvdd,      // V
    input  real        vss,       // V
    input  real        vfb,       // V, at the pin
    input  real        vref,      // V, at the pin
    input  real        ibias,     // A, into the pin
    input  logic       pd,
    input  logic       lp,
    input  logic       short,
    input  logic       idle,
    input  logic [6:0] dac_hi_r,
    input  logic [6:0] dac_hi_f,
    input  logic [6:0] dac_lo_r,
    input  logic [6:0] dac_lo_f,
    input  logic [4:0] trim_hi,
    input  logic [4:0] trim_lo,
    output logic       out_hi,
    output logic       out_lo
);

  localparam int NORMAL = 0;
  localparam int LOW_POWER = 1;

  // PARAMETERS
  // Typical values; +afe_params=FILE loads the set fitted at a corner (benches/model.py).
  real lsb = 5.0e-3;               // unit current into the 100 kOhm string at 1 uA ibias, V
  real weight[0:6];                // cell weights in units, bit 6 is the extra unit
  real tap_fraction[0:3];          // trim taps as a fraction of the string
  real offset_hi = 0.0;            // input-referred, V
  real offset_lo = 0.0;
  real delay_rise[0:1];            // fixed part of the delay, ns
  real delay_fall[0:1];
  real tau[0:1];                   // first-stage time constant, ns
  real clamp[0:1];                 // input-referred clamp level, V
  real wake[0:1];                  // branch restart after pd, ns
  real restart[0:1];               // line restart after idle, ns
  real kick_per_unit = 0.0;        // relative unit-current error per unit switched on
  real line_tau = 5000.0;          // unit-line recovery, ns
  real short_ratio = 0.0;          // share of vfb - vref left across the closed short
  real e, unit, trip_hi, trip_lo, pull, line_decay;
  real time_step = 1.0;            // ns, +afe_time_step=NS for long records

  initial begin
    weight[0] = 1.0;
    weight[1] = 2.0;
    weight[2] = 4.0;
    weight[3] = 8.0;
    weight[4] = 16.0;
    weight[5] = 32.0;
    weight[6] = 1.0;
    tap_fraction[0] = 0.1;
    tap_fraction[1] = 0.2;
    tap_fraction[2] = 0.4;
    tap_fraction[3] = 0.8;
    delay_rise[NORMAL] = 95.0;
    delay_fall[NORMAL] = 95.0;
    tau[NORMAL] = 60.0;
    clamp[NORMAL] = 3.0e-3;
    wake[NORMAL] = 300.0;
    restart[NORMAL] = 1000.0;
    delay_rise[LOW_POWER] = 350.0;
    delay_fall[LOW_POWER] = 350.0;
    tau[LOW_POWER] = 300.0;
    clamp[LOW_POWER] = 3.0e-3;
    wake[LOW_POWER] = 300.0;
    restart[LOW_POWER] = 3000.0;
    load_parameters();
    if ($value$plusargs("afe_time_step=%f", time_step) && time_step <= 0.0)
      $fatal(1, "rovtrack_afe: time step %f ns", time_step);
    line_decay = 1.0 - time_step / line_tau;
  end

  // PARAMETER FILE
  // Icarus compares strings in a case statement wrongly, so the names go through an if chain.
  // One "name value" pair a line; # starts a comment. An unknown name or a line without a value
  // stops the run, so a garbled fit never passes as the typical set.
  task automatic set_parameter(input string name, input real value);
    if (name == "lsb") lsb = value;
    else if (name == "weight0") weight[0] = value;
    else if (name == "weight1") weight[1] = value;
    else if (name == "weight2") weight[2] = value;
    else if (name == "weight3") weight[3] = value;
    else if (name == "weight4") weight[4] = value;
    else if (name == "weight5") weight[5] = value;
    else if (name == "weight6") weight[6] = value;
    else if (name == "offset_hi") offset_hi = value;
    else if (name == "offset_lo") offset_lo = value;
    else if (name == "delay_rise_normal") delay_rise[NORMAL] = value;
    else if (name == "delay_fall_normal") delay_fall[NORMAL] = value;
    else if (name == "tau_normal") tau[NORMAL] = value;
    else if (name == "clamp_normal") clamp[NORMAL] = value;
    else if (name == "wake_normal") wake[NORMAL] = value;
    else if (name == "restart_normal") restart[NORMAL] = value;
    else if (name == "delay_rise_lp") delay_rise[LOW_POWER] = value;
    else if (name == "delay_fall_lp") delay_fall[LOW_POWER] = value;
    else if (name == "tau_lp") tau[LOW_POWER] = value;
    else if (name == "clamp_lp") clamp[LOW_POWER] = value;
    else if (name == "wake_lp") wake[LOW_POWER] = value;
    else if (name == "restart_lp") restart[LOW_POWER] = value;
    else if (name == "kick_per_unit") kick_per_unit = value;
    else if (name == "line_tau") line_tau = value;
    else if (name == "short_ratio") short_ratio = value;
    else $fatal(1, "rovtrack_afe: unknown parameter %s", name);
  endtask

  task automatic load_parameters;
    string path, text, name;
    int handle, count;
    real value;
    if (!$value$plusargs("afe_params=%s", path)) return;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "rovtrack_afe: cannot read %s", path);
    while ($fgets(text, handle)) begin
      count = $sscanf(text, "%s %f", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "rovtrack_afe: no value in line '%s' of %s", text, path);
      set_parameter(name, value);
    end
    $fclose(handle);
  endtask

  // THRESHOLDS
  // A DAC sources units into its string, so t = r - f units lifts the trip by t LSB. The trim
  // injects one unit at each tap it selects; bit 4 clear steers into string R, which raises the trip.
  function automatic real units(input logic [6:0] code);
    real sum = 0.0;
    for (int i = 0; i < 7; i++)
      if (code[i]) sum += weight[i];
    return sum;
  endfunction

  function automatic real trim_units(input logic [4:0] code);
    real sum = 0.0;
    for (int i = 0; i < 4; i++)
      if (code[i]) sum += tap_fraction[i];
    return code[4] ? -sum : sum;
  endfunction

  // UNIT LINE
  // Cells switching on pull the unit gate line, so every cell that is on sources a little more
  // until the line recovers through its diode.
  real line_error = 0.0;
  logic [27:0] cells_on = '0;

  function automatic real switched(input logic [6:0] old_code, input logic [6:0] new_code);
    real sum = 0.0;
    for (int i = 0; i < 7; i++)
      if (new_code[i] != old_code[i]) sum += new_code[i] ? weight[i] : -weight[i];
    return sum;
  endfunction

  real units_hi = 0.0, units_lo = 0.0;

  // The first update runs once the parameters are loaded and counts no kick.
  logic started = 1'b0;

  initial #0 begin
    cells_on = {dac_lo_f, dac_lo_r, dac_hi_f, dac_hi_r};
    started = 1'b1;
  end

  always @(dac_hi_r or dac_hi_f or dac_lo_r or dac_lo_f or trim_hi or trim_lo or started) begin
    line_error += kick_per_unit * (switched(cells_on[6:0], dac_hi_r) + switched(cells_on[13:7], dac_hi_f)
                                   + switched(cells_on[20:14], dac_lo_r) + switched(cells_on[27:21], dac_lo_f));
    cells_on = {dac_lo_f, dac_lo_r, dac_hi_f, dac_hi_r};
    units_hi = units(dac_hi_r) - units(dac_hi_f) + trim_units(trim_hi);
    units_lo = units(dac_lo_r) - units(dac_lo_f) + trim_units(trim_lo);
  end

  // COMPARATORS
  // Each comparator is one pole with an input-referred clamp, then a fixed delay: the first stage
  // settles toward the overdrive with time constant tau, but never beyond the clamp, so a comparator
  // driven far the other way starts from the clamp. A step from -p to +ov then takes
  // delay + tau ln((ov + min(p, clamp)) / ov).
  real state_hi, state_lo;
  real quiet_hi, quiet_lo;         // restart time left, ns
  logic raw_hi = 1'b0, raw_lo = 1'b0;
  logic late_hi = 1'b0, late_lo = 1'b0;
  logic asleep = 1'b1, was_idle = 1'b0;
  int mode;

  function automatic real limited(input real value, input real bound);
    if (value > bound) return bound;
    if (value < -bound) return -bound;
    return value;
  endfunction


  // Forward Euler at a step far below tau, so the delay is exact to about one step.
  logic powered;

  always #(time_step) begin
    mode = lp ? LOW_POWER : NORMAL;
    powered = vdda > 2.0 && dvdd > 0.5;
    line_error *= line_decay;

    e = short ? short_ratio * (vfb - vref) : vfb - vref;
    unit = lsb * ibias / 1.0e-6 * (1.0 + line_error);
    trip_hi = unit * units_hi + offset_hi;
    trip_lo = unit * units_lo + offset_lo;

    if (pd || idle || !powered) begin
      asleep = 1'b1;
      was_idle = was_idle || idle || !powered;
      state_hi = -clamp[mode];
      state_lo = -clamp[mode];
    end else begin
      if (asleep) begin
        quiet_hi = was_idle ? restart[mode] : wake[mode];
        quiet_lo = quiet_hi;
        asleep = 1'b0;
        was_idle = 1'b0;
      end
      pull = time_step / tau[mode];
      if (quiet_hi > 0.0) quiet_hi -= time_step;
      else state_hi = limited(state_hi + (e - trip_hi - state_hi) * pull, clamp[mode]);
      if (quiet_lo > 0.0) quiet_lo -= time_step;
      else state_lo = limited(state_lo + (e - trip_lo - state_lo) * pull, clamp[mode]);
    end
  end

  always @(state_hi) raw_hi = state_hi > 0.0;
  always @(state_lo) raw_lo = state_lo > 0.0;

  always @(raw_hi) late_hi <= #(raw_hi ? delay_rise[mode] : delay_fall[mode]) raw_hi;
  always @(raw_lo) late_lo <= #(raw_lo ? delay_rise[mode] : delay_fall[mode]) raw_lo;

  // OUTPUTS
  // In pd and idle the hi output is forced to 1 and lo reads 0, which the control takes as hold.
  assign out_hi = powered && (pd || idle || late_hi);
  assign out_lo = powered && !pd && !idle && late_lo;

endmodule

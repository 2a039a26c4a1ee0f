// Real-number model of the quench front end, from the sense pad to OUT.
// We step the pad, the pole-zero network, the amplifier and the comparator in fixed time steps
// with exact exponential updates, so each block reads as its equation. Every parameter is
// loaded from a file of block simulations made at one corner (load_parameters), and the
// network follows CODE through its own table of tau_p, tau_z and K.

`timescale 1ns / 1ps

module quench (
    input  logic       photon,
    input  logic [4:0] code,
    input  logic       az,
    input  logic       cal,
    input  logic       hyst,
    output logic       out,
    output real        pad,
    output real        x,
    output real        outa
);

  // Time step
  real step_ns = 0.5;

  // SPAD and pad
  real excess_v = 2.0;
  real hold_drop_v = 0.1;
  real pad_rest_v = 0.0;
  real tau_rise_ns = 12.0;
  real tau_r_ns = 1000.0;

  // Network, one entry per code
  real vcm_v = 0.15;
  real tau_p_ns[32];
  real tau_z_ns[32];
  real division[32];

  // Amplifier
  real gain = 2.0;
  real tau_amp_ns = 1.0;
  real slew_v_per_ns = 0.3;
  real clip_high_v = 1.1;
  real clip_low_v = 0.0;

  // Comparator
  real threshold_v = 0.015;
  real hysteresis_v = 0.003;
  real delay_ns = 3.0;

  logic       avalanche;
  logic       arrival;
  logic       decision;
  logic [4:0] c = 5'd16;
  real        slow_part;
  real        target_before;
  real        stored_v;
  real        pad_before;

  initial begin
    for (int i = 0; i < 32; i++) begin
      tau_p_ns[i] = 26.0;
      tau_z_ns[i] = 1000.0;
      division[i] = 0.0015;
    end
    out = 1'b0;
    reset_state();
  end

  task automatic reset_state();
    pad           = pad_rest_v;
    pad_before    = pad_rest_v;
    x             = vcm_v;
    outa          = vcm_v;
    target_before = vcm_v;
    stored_v      = vcm_v;
    slow_part     = 0.0;
    avalanche     = 1'b0;
    arrival       = 1'b0;
    decision      = 1'b0;
  endtask

  // Icarus cannot case on a string, so the names go through an if chain.
  function automatic bit set_parameter(input string name, input real value);
    if (name == "step_ns") step_ns = value;
    else if (name == "excess_v") excess_v = value;
    else if (name == "hold_drop_v") hold_drop_v = value;
    else if (name == "pad_rest_v") pad_rest_v = value;
    else if (name == "tau_rise_ns") tau_rise_ns = value;
    else if (name == "tau_r_ns") tau_r_ns = value;
    else if (name == "vcm_v") vcm_v = value;
    else if (name == "gain") gain = value;
    else if (name == "tau_amp_ns") tau_amp_ns = value;
    else if (name == "slew_v_per_ns") slew_v_per_ns = value;
    else if (name == "clip_high_v") clip_high_v = value;
    else if (name == "clip_low_v") clip_low_v = value;
    else if (name == "threshold_v") threshold_v = value;
    else if (name == "hysteresis_v") hysteresis_v = value;
    else if (name == "delay_ns") delay_ns = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  // Reads "name value" lines, and "code N tau_p_ns tau_z_ns division" lines for the table.
  task automatic load_parameters(input string path, output int status);
    int    file;
    int    index;
    string name;
    real   value, pole, zero, ratio;
    int    codes_seen;
    status     = 0;
    codes_seen = 0;
    file       = $fopen(path, "r");
    if (file == 0) begin
      $display("quench: cannot open %s", path);
      status = 1;
      return;
    end
    while ($fscanf(file, "%s", name) == 1) begin
      if (name == "code") begin
        if ($fscanf(file, "%d %f %f %f", index, pole, zero, ratio) != 4 || index < 0 || index > 31
            || pole <= 0 || zero <= 0 || ratio <= 0) begin
          $display("quench: bad code line in %s", path);
          status = 1;
          break;
        end
        tau_p_ns[index] = pole;
        tau_z_ns[index] = zero;
        division[index] = ratio;
        codes_seen++;
      end else if ($fscanf(file, "%f", value) != 1) begin
        $display("quench: no value for %s in %s", name, path);
        status = 1;
        break;
      end else begin
        if (!set_parameter(name, value)) $display("quench: %s is not a parameter, ignored", name);
      end
    end
    $fclose(file);
    if (status == 0 && codes_seen != 32) begin
      $display("quench: %s holds %0d codes, not 32", path, codes_seen);
      status = 1;
    end
    reset_state();
  endtask

  // First-order lag over one step for an input that moves linearly from previous to present.
  function automatic real lag(input real state, input real previous, input real present,
                              input real tau);
    real decay, slope;
    decay = $exp(-step_ns / tau);
    slope = (present - previous) / step_ns;
    return present - slope * tau + (state - previous + slope * tau) * decay;
  endfunction

  always @(posedge photon) arrival = 1'b1;

  always begin
    #(step_ns);
    advance();
  end

  task automatic advance();
    real end_v, ratio, target, next, step_limit, trip_rise, trip_fall;

    // Pad: the avalanche charges it toward the excess bias through RD and lets go once
    // its current falls to the hold current, so a pad that has not recovered gives a
    // smaller step. An arrival during an avalanche is lost.
    end_v = excess_v - hold_drop_v;
    if (arrival && !avalanche && pad < end_v) avalanche = 1'b1;
    arrival    = 1'b0;
    pad_before = pad;
    if (avalanche) begin
      pad = excess_v - (excess_v - pad) * $exp(-step_ns / tau_rise_ns);
      if (pad >= end_v) begin
        pad       = end_v;
        avalanche = 1'b0;
      end
    end else begin
      pad = pad_rest_v + (pad - pad_rest_v) * $exp(-step_ns / tau_r_ns);
    end

    // Network: K (1 + s tau_z) / (1 + s tau_p), split into its direct and lagging parts.
    // An unknown code (logic not yet reset) keeps the last one, so no NaN gets into the state.
    if (!$isunknown(code)) c = code;
    ratio     = tau_z_ns[c] / tau_p_ns[c];
    slow_part = lag(slow_part, pad_before - pad_rest_v, pad - pad_rest_v, tau_p_ns[c]);
    x         = vcm_v + division[c] * (ratio * (pad - pad_rest_v) + (1.0 - ratio) * slow_part);

    // Amplifier: gain and pole, then slew and clip
    target        = vcm_v + gain * (x - vcm_v);
    next          = lag(outa, target_before, target, tau_amp_ns);
    target_before = target;
    step_limit    = slew_v_per_ns * step_ns;
    if (next > outa + step_limit) next = outa + step_limit;
    if (next < outa - step_limit) next = outa - step_limit;
    if (next > clip_high_v) next = clip_high_v;
    if (next < clip_low_v) next = clip_low_v;
    outa = next;

    // Comparator: against VTH when counting, against the auto-zero sample when calibrating.
    // Hysteresis lowers the falling trip only.
    if (az) stored_v = outa;
    if (cal) begin
      trip_rise = stored_v;
      trip_fall = stored_v;
    end else begin
      trip_rise = vcm_v + threshold_v;
      trip_fall = trip_rise - (hyst ? hysteresis_v : 0.0);
    end
    if (!decision && outa > trip_rise) decision = 1'b1;
    else if (decision && outa < trip_fall) decision = 1'b0;
  endtask

  always @(decision) out <= #(delay_ns) decision;

endmodule

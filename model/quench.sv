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
  real excess_v;
  real hold_drop_v;
  real pad_rest_v;
  real tau_rise_ns;
  real tau_r_ns;

  // Network, one entry per code
  real vcm_v;
  real tau_p_ns[32];
  real tau_z_ns[32];
  real division[32];

  // Amplifier
  real gain;
  real tau_amp_ns;
  real slew_v_per_ns;
  real clip_high_v;
  real clip_low_v;

  // Comparator
  // The count threshold is the OUTA step over VCM at which the transistors count, one value
  // for every code. The decision offset and noise act only with CAL high, and a testbench
  // draws them from the sigmas.
  real threshold_v;
  real hysteresis_v;
  real delay_ns;
  real offset_sigma_v;
  real noise_sigma_v;
  real decision_offset_v = 0.0;
  real decision_noise_v = 0.0;

  logic       avalanche;
  logic       arrival;
  logic       decision;
  logic [4:0] c = 5'd16;
  real        slow_part;
  real        target_before;
  real        stored_v;
  real        pad_before;

  initial out = 1'b0;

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

  // File parameters, each required exactly once
  localparam int PARAMETERS = 16;

  function automatic string parameter_name(input int index);
    case (index)
      0:       return "excess_v";
      1:       return "hold_drop_v";
      2:       return "pad_rest_v";
      3:       return "tau_rise_ns";
      4:       return "tau_r_ns";
      5:       return "vcm_v";
      6:       return "gain";
      7:       return "tau_amp_ns";
      8:       return "slew_v_per_ns";
      9:       return "clip_high_v";
      10:      return "clip_low_v";
      11:      return "hysteresis_v";
      12:      return "delay_ns";
      13:      return "offset_sigma_v";
      14:      return "noise_sigma_v";
      15:      return "threshold_v";
      default: return "";
    endcase
  endfunction

  // The index of the parameter set, or -1 for an unknown name
  function automatic int set_parameter(input string name, input real value);
    int index;
    index = -1;
    for (int i = 0; i < PARAMETERS; i++) if (parameter_name(i) == name) index = i;
    case (index)
      0:  excess_v = value;
      1:  hold_drop_v = value;
      2:  pad_rest_v = value;
      3:  tau_rise_ns = value;
      4:  tau_r_ns = value;
      5:  vcm_v = value;
      6:  gain = value;
      7:  tau_amp_ns = value;
      8:  slew_v_per_ns = value;
      9:  clip_high_v = value;
      10: clip_low_v = value;
      11: hysteresis_v = value;
      12: delay_ns = value;
      13: offset_sigma_v = value;
      14: noise_sigma_v = value;
      15: threshold_v = value;
      default: ;
    endcase
    return index;
  endfunction

  // Reads "name value" lines, and "code N tau_p_ns tau_z_ns division" lines for the table.
  // An unknown name, a name given twice or a missing one is an error, so that no figure of
  // the model falls back to a default instead of a block simulation.
  task automatic load_parameters(input string path, output int status);
    int    file;
    int    index;
    string name;
    real   value, pole, zero, ratio;
    int    codes_seen;
    bit    code_seen[32];
    bit    seen[PARAMETERS];
    status     = 0;
    codes_seen = 0;
    for (int i = 0; i < 32; i++) code_seen[i] = 1'b0;
    for (int i = 0; i < PARAMETERS; i++) seen[i] = 1'b0;
    file       = $fopen(path, "r");
    if (file == 0) begin
      $display("quench: cannot open %s", path);
      status = 1;
      return;
    end
    while (status == 0 && $fscanf(file, "%s", name) == 1) begin
      if (name == "code") begin
        if ($fscanf(file, "%d %f %f %f", index, pole, zero, ratio) != 4 || index < 0 || index > 31
            || pole <= 0 || zero <= 0 || ratio <= 0 || code_seen[index]) begin
          $display("quench: bad or repeated code line in %s", path);
          status = 1;
        end else begin
          tau_p_ns[index]   = pole;
          tau_z_ns[index]   = zero;
          division[index]   = ratio;
          code_seen[index]  = 1'b1;
          codes_seen++;
        end
      end else if ($fscanf(file, "%f", value) != 1) begin
        $display("quench: no value for %s in %s", name, path);
        status = 1;
      end else begin
        index = set_parameter(name, value);
        if (index < 0) begin
          $display("quench: %s in %s is not a parameter", name, path);
          status = 1;
        end else if (seen[index]) begin
          $display("quench: %s is given twice in %s", name, path);
          status = 1;
        end else begin
          seen[index] = 1'b1;
        end
      end
    end
    $fclose(file);
    for (int i = 0; i < PARAMETERS && status == 0; i++)
      if (!seen[i]) begin
        $display("quench: %s holds no value for %s", path, parameter_name(i));
        status = 1;
      end
    if (status == 0 && codes_seen != 32) begin
      $display("quench: %s holds %0d codes, not 32", path, codes_seen);
      status = 1;
    end
    if (status == 0 && threshold_v <= 0.0) begin
      $display("quench: the threshold in %s is not above VCM", path);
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
      trip_rise = stored_v + decision_offset_v + decision_noise_v;
      trip_fall = trip_rise;
    end else begin
      trip_rise = vcm_v + threshold_v;
      trip_fall = trip_rise - (hyst ? hysteresis_v : 0.0);
    end
    if (!decision && outa > trip_rise) decision = 1'b1;
    else if (decision && outa < trip_fall) decision = 1'b0;
  endtask

  always @(decision) out <= #(delay_ns) decision;

endmodule

// Calibration yield: pzcal closed around the model, with a drawn decision offset and noise
`timescale 1ns / 1ps

module yield_tb;

  localparam realtime CLOCK_PERIOD     = 100.0;
  localparam realtime AVALANCHE_PERIOD = 3000.0;
  localparam realtime AVALANCHE_FIRST  = 3070.0;
  localparam realtime SETTLE           = 6000.0;
  localparam realtime TIME_LIMIT       = 25000.0;
  localparam real     ZERO_LIMIT       = 0.35;
  localparam realtime DONE_LIMIT       = 20000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       photon = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       az, cal, hyst, done;
  real        pad, x, outa;

  quench model (
      .photon(photon),
      .code  (code),
      .az    (az),
      .cal   (cal),
      .hyst  (hyst),
      .out   (cmp),
      .pad   (pad),
      .x     (x),
      .outa  (outa)
  );

  pzcal logic_under_test (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Free-running avalanche train, so every trial meets it at its own phase
  initial begin
    #(AVALANCHE_FIRST);
    forever begin
      photon = 1'b1;
      #1 photon = 1'b0;
      #(AVALANCHE_PERIOD - 1.0);
    end
  end

  // 32-bit LCG and Box-Muller, so a seed gives the same draws in every simulator
  int unsigned seed = 1;
  logic        noisy = 1'b0;

  function automatic real uniform();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (real'(seed) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 6.283185307179586 * uniform();
    return radius * $cos(angle);
  endfunction

  // A fresh noise draw for every decision
  always @(posedge cal) model.decision_noise_v = noisy ? model.noise_sigma_v * gauss() : 0.0;

  // One calibration from reset, released phase_ns after an avalanche. The zero error is
  // signed, positive for a zero slower than the pad pole.
  task automatic trial(input real tau_r_ns, input real offset_v, input real phase_ns,
                       output logic [4:0] final_code, output real zero_error,
                       output realtime done_time);
    realtime release_time, next_avalanche, started;
    rst_n = 1'b0;
    model.tau_r_ns          = tau_r_ns;
    model.decision_offset_v = offset_v;
    model.decision_noise_v  = 0.0;
    model.reset_state();
    #(SETTLE);
    next_avalanche = $ceil(($realtime - AVALANCHE_FIRST) / AVALANCHE_PERIOD) * AVALANCHE_PERIOD
                     + AVALANCHE_FIRST;
    release_time = next_avalanche + phase_ns;
    #(release_time - $realtime);
    rst_n   = 1'b1;
    started = $realtime;
    while (done !== 1'b1 && $realtime - started < TIME_LIMIT) #(CLOCK_PERIOD);
    done_time  = done === 1'b1 ? $realtime - started : TIME_LIMIT;
    final_code = code;
    zero_error = (model.tau_z_ns[final_code] - tau_r_ns) / tau_r_ns;
  endtask

  initial begin
    string      parameters;
    real        tau_r_low, tau_r_nominal, tau_r_high;
    real        tau_r_ns[3];
    real        rqcd[3];
    int         trials;
    int         passed, failures, total;
    real        worst, error, magnitude, phase, offset, offset_sum;
    realtime    worst_done, done_time;
    logic [4:0] found;
    int         status;

    if (!$value$plusargs("parameters=%s", parameters)
        || !$value$plusargs("tau_r_low=%f", tau_r_low)
        || !$value$plusargs("tau_r_nominal=%f", tau_r_nominal)
        || !$value$plusargs("tau_r_high=%f", tau_r_high)) begin
      $display("yield_tb: needs +parameters= +tau_r_low= +tau_r_nominal= +tau_r_high= (ns)");
      $fatal(1);
    end
    rqcd     = '{0.7, 1.0, 1.3};
    tau_r_ns = '{tau_r_low, tau_r_nominal, tau_r_high};
    trials = 1000;
    void'($value$plusargs("trials=%d", trials));
    if (trials < 0) $fatal(1);
    void'($value$plusargs("seed=%d", seed));
    model.load_parameters(parameters, status);
    if (status != 0) $fatal(1);
    if (model.offset_sigma_v < 0.0 || model.noise_sigma_v < 0.0) begin
      $display("yield_tb: negative sigma");
      $fatal(1);
    end

    $display("threshold_outa %g", model.threshold_v);
    $display("sigmas %g %g", model.offset_sigma_v, model.noise_sigma_v);

    // The code that the logic finds with no offset and no noise
    for (int k = 0; k < 3; k++) begin
      trial(tau_r_ns[k], 0.0, 500.5, found, error, done_time);
      $display("found %.1f %0d %.4f %.3f", rqcd[k], found, 100.0 * error, done_time / 1000.0);
    end

    // Trials, each with its own offset, noise and reset phase. With none, only the codes
    // found are printed.
    if (trials > 0) begin
      noisy      = 1'b1;
      total      = 0;
      passed     = 0;
      failures   = 0;
      worst      = 0.0;
      worst_done = 0.0;
      offset_sum = 0.0;
      for (int k = 0; k < 3; k++) begin
        int  passed_here;
        real worst_here;
        passed_here = 0;
        worst_here  = 0.0;
        for (int t = 0; t < trials; t++) begin
          phase = $floor(uniform() * AVALANCHE_PERIOD) + 0.5;
          offset = model.offset_sigma_v * gauss();
          offset_sum += offset * offset;
          trial(tau_r_ns[k], offset, phase, found, error, done_time);
          magnitude = error < 0.0 ? -error : error;
          total++;
          if (magnitude <= ZERO_LIMIT && done_time <= DONE_LIMIT) begin
            passed++;
            passed_here++;
          end else begin
            failures++;
          end
          if (magnitude > worst) worst = magnitude;
          if (magnitude > worst_here) worst_here = magnitude;
          if (done_time > worst_done) worst_done = done_time;
        end
        $display("yield %.1f %0d %0d %.4f", rqcd[k], trials, passed_here, 100.0 * worst_here);
      end
      $display("trials = %0d", total);
      $display("yield_pct = %.4f", 100.0 * passed / total);
      $display("zero_error_worst_pct = %.4f", 100.0 * worst);
      $display("cal_time_worst_us = %.4f", worst_done / 1000.0);
      $display("failures = %0d", failures);
      $display("offset_rms_mv = %.6f", 1000.0 * $sqrt(offset_sum / total));
    end
    $finish;
  end

endmodule

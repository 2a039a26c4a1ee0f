// Counting testbench of the quench model: isolated avalanche, Poisson arrivals
`timescale 1ns / 1ps

module quench_tb;

  logic       photon = 1'b0;
  logic [4:0] code = 5'd16;
  logic       az = 1'b0;
  logic       cal = 1'b0;
  logic       hyst = 1'b1;
  logic       out;
  real        pad, x, outa;

  quench dut (.*);

  string       parameters, waveform;
  int          arrivals = 5000;
  logic [4:0]  trim_code;
  int unsigned seed = 1;
  int          pulses;
  logic        counting = 1'b0;
  int          status;

  always @(posedge out) if (counting) pulses++;

  // 32-bit LCG, so the arrival train is the same in every simulator
  function automatic real uniform();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (real'(seed) + 0.5) / 4294967296.0;
  endfunction

  task automatic fire();
    photon = 1'b1;
    #1 photon = 1'b0;
  endtask

  task automatic settle(input real microseconds);
    #(microseconds * 1000.0);
  endtask

  task automatic count(input real rate_mcps);
    real mean_ns, gap_ns;
    settle(20.0);
    mean_ns  = 1000.0 / rate_mcps;
    pulses   = 0;
    counting = 1'b1;
    for (int i = 0; i < arrivals; i++) begin
      fire();
      gap_ns = -mean_ns * $ln(uniform());
      #(gap_ns > 1.0 ? gap_ns - 1.0 : 0.0);
    end
    settle(2.0);
    counting = 1'b0;
    $display("count %0g %0d %0d", rate_mcps, arrivals, pulses);
  endtask

  initial begin
    int  file;
    real start, tau_r_ns;
    real sweep_rates[7];

    if (!$value$plusargs("parameters=%s", parameters)
        || !$value$plusargs("code=%d", trim_code)) begin
      $display("quench_tb: needs +parameters= +code=");
      $fatal(1);
    end
    void'($value$plusargs("arrivals=%d", arrivals));
    void'($value$plusargs("seed=%d", seed));
    code        = trim_code;
    sweep_rates = '{0.1, 0.2, 0.5, 1.0, 2.0, 3.0, 5.0};

    dut.load_parameters(parameters, status);
    if (status != 0) $fatal(1);

    // A pad pole for RQ CD away from nominal, in place of the file's
    if ($value$plusargs("tau_r=%f", tau_r_ns)) begin
      if (tau_r_ns <= 0.0) $fatal(1);
      dut.tau_r_ns = tau_r_ns;
      dut.reset_state();
    end

    $display("threshold_outa %g", dut.threshold_v);
    settle(10.0);

    // Isolated avalanche, written out for the same fits as the transistors
    if ($value$plusargs("waveform=%s", waveform)) begin
      file = $fopen(waveform, "w");
      if (file == 0) $fatal(1);
      $fdisplay(file, "time v(outa) v(pad) v(out)");
      start = $realtime;
      fork
        begin
          #100 fire();
        end
        repeat (2400) begin
          $fdisplay(file, "%.6e %.9e %.9e %0d", ($realtime - start) * 1e-9, outa, pad, out);
          #0.5;
        end
      join
      $fclose(file);
    end

    if ($test$plusargs("sweep")) begin
      foreach (sweep_rates[i]) count(sweep_rates[i]);
    end else if (!$test$plusargs("no_counts")) begin
      count(1.0);
      count(2.0);
    end
    $finish;
  end

endmodule

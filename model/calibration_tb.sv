// Self-checking testbench of pzcal closed around the quench model, one case per reset phase
`timescale 1ns / 1ps

module calibration_tb;

  localparam realtime CLOCK_PERIOD     = 100.0;
  localparam realtime AVALANCHE_PERIOD = 3000.0;
  localparam realtime AVALANCHE_OFFSET = 20.0;
  localparam realtime RELEASE_OFFSET   = 7.0;
  localparam realtime DONE_LIMIT       = 20000.0;
  localparam realtime TIME_LIMIT       = 25000.0;
  localparam realtime SAMPLE_EARLIEST  = 400.0;
  localparam realtime SAMPLE_LATEST    = 500.0;
  localparam real     ZERO_LIMIT       = 0.35;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       photon = 1'b0;
  logic       out;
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
      .out   (out),
      .pad   (pad),
      .x     (x),
      .outa  (outa)
  );

  pzcal logic_under_test (.*);

  // While cal is high the logic sees OUT only 400 to 500 ns after the comparator edge that
  // started the decision, and its inverse at any other time. A logic that samples at the
  // wrong time then ends at a wrong code.
  logic    window = 1'b0;
  realtime decision_edge;

  assign cmp = (cal && !window) ? !out : out;

  // Rising edges at 50 ns + k * 100 ns
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Avalanche train, 20 ns after a rising clock edge
  task automatic avalanche_train(input realtime first);
    realtime next;
    next = first;
    forever begin
      #(next - $realtime);
      photon = 1'b1;
      #1 photon = 1'b0;
      next += AVALANCHE_PERIOD;
    end
  endtask

  // Monitors
  logic    checking = 1'b0;
  realtime last_edge = -1.0;
  realtime edge_at_cal;
  int      decisions;
  int      failures = 0;
  int      cases = 0;
  real     worst_zero_error = 0.0;
  realtime worst_done = 0.0;
  string   case_name;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("%s: %s", case_name, message);
  endtask

  always @(posedge out) last_edge = $realtime;

  always @(posedge cal) if (checking) edge_at_cal = last_edge;

  always @(posedge cal) begin
    decision_edge = last_edge;
    if (decision_edge >= 0.0) begin
      if ($realtime < decision_edge + SAMPLE_EARLIEST)
        #(decision_edge + SAMPLE_EARLIEST - $realtime);
      if ($realtime < decision_edge + SAMPLE_LATEST) begin
        window = 1'b1;
        #(decision_edge + SAMPLE_LATEST - $realtime);
        window = 1'b0;
      end
    end
  end

  // Outputs on every clock once reset has been asserted. Icarus misreads $isunknown of a
  // concatenation, so they go through a vector.
  logic [8:0] outputs;
  int         unknown_clocks;

  assign outputs = {done, hyst, cal, az, code};

  always @(negedge clk) if (cases > 0 && $isunknown(outputs)) unknown_clocks++;

  // The decision at the clock edge where cal falls uses the cmp sample taken two clock
  // edges earlier, because it comes through the two-flop synchroniser.
  task automatic check_sample();
    realtime sample, after_edge;
    decisions++;
    sample     = $realtime - 2 * CLOCK_PERIOD;
    after_edge = sample - edge_at_cal;
    if (edge_at_cal < 0.0)
      fail("cal rose with no comparator edge before it");
    else if (after_edge < SAMPLE_EARLIEST || after_edge > SAMPLE_LATEST)
      fail($sformatf("decision %0d samples %.1f ns after the comparator edge", decisions,
                     after_edge));
  endtask

  always @(negedge cal) if (checking) check_sample();

  task automatic run_case(input real tau_r_ns, input real rqcd, input int phase);
    realtime release_time, first_avalanche, done_time;
    real     zero_error;
    logic [4:0] final_code;

    case_name = $sformatf("rqcd %.1f phase %0d", rqcd, phase);
    unknown_clocks = 0;
    cases++;

    // Reset held while the train brings the pad to its steady tail
    rst_n = 1'b0;
    #(CLOCK_PERIOD);
    model.tau_r_ns = tau_r_ns;
    model.reset_state();
    first_avalanche = $ceil(($realtime - 50.0) / AVALANCHE_PERIOD) * AVALANCHE_PERIOD + 50.0
                      + AVALANCHE_OFFSET;
    release_time = first_avalanche + 2 * AVALANCHE_PERIOD + phase * CLOCK_PERIOD
                   + RELEASE_OFFSET;

    fork
      avalanche_train(first_avalanche);
    join_none
    #(release_time - $realtime);
    last_edge   = -1.0;
    edge_at_cal = -1.0;
    decisions   = 0;
    checking    = 1'b1;
    rst_n       = 1'b1;

    fork
      wait (done === 1'b1);
      #(TIME_LIMIT);
    join_any
    disable fork;
    done_time  = $realtime - release_time;
    final_code = code;
    checking   = 1'b0;

    if (unknown_clocks != 0) fail($sformatf("unknown outputs on %0d clocks", unknown_clocks));

    if (done !== 1'b1) begin
      fail($sformatf("done never rose, code %0d", code));
      return;
    end
    if (done_time > DONE_LIMIT)
      fail($sformatf("done %.2f us after reset release", done_time / 1000.0));
    if (done_time > worst_done) worst_done = done_time;
    if (decisions != 5) fail($sformatf("%0d decisions, expected 5", decisions));
    zero_error = (model.tau_z_ns[final_code] - tau_r_ns) / tau_r_ns;
    if (zero_error < 0.0) zero_error = -zero_error;
    if (zero_error > worst_zero_error) worst_zero_error = zero_error;
    if (zero_error > ZERO_LIMIT)
      fail($sformatf("code %0d puts the zero %.1f %% off the pad pole", final_code,
                     100.0 * zero_error));
  endtask

  initial begin
    string parameters;
    real   tau_r_low, tau_r_high;
    int    status;
    int    phases = 30;

    if (!$value$plusargs("parameters=%s", parameters)
        || !$value$plusargs("tau_r_low=%f", tau_r_low)
        || !$value$plusargs("tau_r_high=%f", tau_r_high)) begin
      $display("calibration_tb: needs +parameters= +tau_r_low= +tau_r_high= (ns)");
      $fatal(1);
    end
    void'($value$plusargs("phases=%d", phases));
    model.load_parameters(parameters, status);
    if (status != 0) $fatal(1);

    for (int phase = 0; phase < phases; phase++) run_case(tau_r_low, 0.7, phase);
    for (int phase = 0; phase < phases; phase++) run_case(tau_r_high, 1.3, phase);

    $display("cases = %0d", cases);
    $display("zero_error_worst_pct = %.2f", 100.0 * worst_zero_error);
    $display("done_time_worst_us = %.3f", worst_done / 1000.0);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

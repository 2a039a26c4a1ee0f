// Self-checking testbench of the pzcal sequence against a behavioural comparator.

`timescale 1ns / 1ps

module pzcal_tb;

  localparam realtime CLOCK_PERIOD     = 100.0;
  localparam realtime AVALANCHE_PERIOD = 3000.0;
  localparam realtime DONE_LIMIT       = 19400.0;
  localparam realtime TOLERANCE        = 0.01;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       az, cal, hyst, done;

  pzcal dut (.*);

  // Rising edges at 50 ns + k * 100 ns. The clock toggles after the other events of its time
  // step, so a cmp edge placed on a clock edge reaches the synchronisers while the capture
  // flop still shows the old value, as an edge inside its clock-to-output time would.
  always begin
    #(CLOCK_PERIOD / 2);
    #0 clk = ~clk;
  end

  // Behavioural comparator
  //
  // With cal high it gives the tail sign only between 400 and 500 ns after the avalanche
  // and the opposite sign at any other time, so a sample outside that window turns
  // every decision around. During auto-zero, and for a short while after it, the output
  // toggles at random. With slow_recovery it stays high for 110 ns after auto-zero and
  // then gives one more pulse, which must not be taken for an avalanche.
  logic [4:0] hidden_code;
  logic [4:0] code_at_avalanche;
  logic       pulse, window, garbage, stuck, spike;
  logic       garbage_enable;
  logic       slow_recovery;
  logic       tail_above;
  realtime    pulse_width;

  assign tail_above = (code_at_avalanche <= hidden_code);
  assign cmp = pulse | garbage | stuck | spike | (cal & (window ~^ tail_above));

  always @(posedge az) begin
    while (az) begin
      #($urandom_range(20, 3));
      if (garbage_enable) garbage = $urandom_range(1, 0);
    end
    if (slow_recovery) begin
      garbage = 1'b1;
      #110 garbage = 1'b0;
      #20 garbage = 1'b1;
      #20 garbage = 1'b0;
    end else begin
      #($urandom_range(30, 5));
      if (garbage_enable) garbage = 1'b1;
      #($urandom_range(20, 3));
      garbage = 1'b0;
    end
  end

  task automatic fire_avalanche();
    avalanches.push_back($realtime);
    code_at_avalanche = code;
    pulse = 1'b1;
    fork
      begin
        #(pulse_width) pulse = 1'b0;
      end
      begin
        #400 window = 1'b1;
        #100 window = 1'b0;
      end
    join_none
  endtask

  // Avalanches are suppressed between gap_start and gap_end.
  realtime gap_start, gap_end;

  task automatic avalanche_train(input realtime first);
    realtime next;
    next = first;
    forever begin
      #(next - $realtime);
      if (next < gap_start || next >= gap_end) fire_avalanche();
      next += AVALANCHE_PERIOD;
    end
  endtask

  // With stick_after = N, cmp sticks high from the end of the Nth auto-zero after reset
  // until the next one starts, as a comparator left high by an auto-zero would.
  int stick_after;
  int az_count;

  always @(negedge az) begin
    az_count++;
    if (stick_after != 0 && az_count == stick_after) stuck = 1'b1;
  end

  always @(posedge az) stuck = 1'b0;

  // Monitors
  realtime avalanches[$];
  realtime az_rises[$], az_falls[$], cal_rises[$], cal_falls[$];
  realtime done_rises[$], hyst_rises[$];
  logic    recording = 1'b0;

  always @(posedge az) if (recording) az_rises.push_back($realtime);
  always @(negedge az) if (recording) az_falls.push_back($realtime);
  always @(posedge cal) if (recording) cal_rises.push_back($realtime);
  always @(negedge cal) if (recording) cal_falls.push_back($realtime);
  always @(posedge done) if (recording) done_rises.push_back($realtime);
  always @(posedge hyst) if (recording) hyst_rises.push_back($realtime);

  // With spike_autozero = N, the Nth auto-zero after release (the reset one is the first)
  // carries one 20 ns cmp pulse spike_delay after it starts, and an avalanche follows 150 ns
  // after it ends. That avalanche must be counted.
  int      spike_autozero;
  realtime spike_delay;
  int      az_rise_count;
  realtime follow_avalanche;

  always @(posedge az) begin
    az_rise_count++;
    if (recording && spike_autozero != 0 && az_rise_count == spike_autozero) begin
      fork
        begin
          #(spike_delay) spike = 1'b1;
          #20 spike = 1'b0;
        end
        begin
          @(negedge az);
          #150;
          follow_avalanche = $realtime;
          fire_avalanche();
        end
      join_none
    end
  end

  int overlap_count;
  int unknown_count;

  always @(posedge clk) if (recording && az && cal) overlap_count++;

  // Icarus misreads $isunknown of a concatenation, so the outputs go through a vector.
  logic [8:0] outputs;

  assign outputs = {done, hyst, cal, az, code};

  always @(negedge clk) if (recording && $isunknown(outputs)) unknown_count++;

  // Bookkeeping
  int      failures = 0;
  int      cases = 0;
  int      case_id;
  int      case_failures;
  realtime worst_done = 0.0;

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (failures <= 40 || case_failures == 1)
      $display("case %0d (hidden %0d): %s", case_id, hidden_code, message);
  endtask

  function automatic bit near(input realtime value, input realtime target);
    return (value > target - TOLERANCE) && (value < target + TOLERANCE);
  endfunction

  // Returns the delay from the latest avalanche at or before t, or -1.
  function automatic realtime since_avalanche(input realtime t);
    realtime result;
    result = -1.0;
    foreach (avalanches[i]) if (avalanches[i] <= t) result = t - avalanches[i];
    return result;
  endfunction

  // One calibration run
  //
  // The avalanche train keeps running through reset, and reset is released at
  // reset_phase after an avalanche. Avalanches come clock_offset after a rising clock edge.
  // With interrupt_at, reset is asserted again that long after the first release.
  task automatic run_case(input logic [4:0] hidden, input realtime reset_phase,
                          input realtime clock_offset, input realtime width,
                          input int stick, input realtime gap_length,
                          input realtime interrupt_at, input bit slow,
                          input realtime time_limit, input int spike_at = 0,
                          input realtime spike_after = 0.0);
    realtime first_avalanche, release_time, done_time, since;
    logic [4:0] final_code;
    int regular_count, watchdog_count;
    bit quiet_train, clean;

    case_id = cases;
    case_failures = 0;
    cases++;
    quiet_train = (stick == 0) && (gap_length == 0.0);
    clean = quiet_train && !slow;

    // Reset and set up the comparator
    #(17.3);
    rst_n          = 1'b0;
    recording      = 1'b0;
    hidden_code    = hidden;
    pulse_width    = width;
    stick_after    = stick;
    slow_recovery  = slow;
    spike_autozero = spike_at;
    spike_delay    = spike_after;
    garbage_enable = (spike_at == 0);
    pulse          = 1'b0;
    window         = 1'b0;
    stuck          = 1'b0;
    garbage        = 1'b0;
    spike          = 1'b0;
    follow_avalanche = -1.0;
    avalanches.delete();

    first_avalanche = $ceil(($realtime + 500.0 - 50.0) / CLOCK_PERIOD) * CLOCK_PERIOD + 50.0
                      + clock_offset;
    release_time = first_avalanche + AVALANCHE_PERIOD + reset_phase;
    gap_start = release_time - AVALANCHE_PERIOD;
    gap_end = release_time + gap_length;
    if (gap_length == 0.0) gap_end = gap_start;

    fork
      begin : one_case
        fork
          avalanche_train(first_avalanche);
        join_none

        // Release
        #(release_time - $realtime);
        if (interrupt_at > 0.0) begin
          rst_n = 1'b1;
          #(interrupt_at);
          rst_n = 1'b0;
          #(250.0);
          release_time = $realtime;
        end
        az_rises.delete();
        az_falls.delete();
        cal_rises.delete();
        cal_falls.delete();
        done_rises.delete();
        hyst_rises.delete();
        overlap_count = 0;
        unknown_count = 0;
        az_count = 0;
        az_rise_count = 0;
        recording = 1'b1;

        if (code !== 5'b10000 || az !== 1'b1 || cal !== 1'b0 || hyst !== 1'b0 || done !== 1'b0)
          fail($sformatf("outputs in reset: code %b az %b cal %b hyst %b done %b",
                         code, az, cal, hyst, done));
        // az is high all through reset, so the reset auto-zero rose before this point.
        // It is counted from the release.
        az_rises.push_back($realtime);
        az_rise_count = 1;
        rst_n = 1'b1;

        // Run to done and hold a while
        fork
          begin
            wait (done === 1'b1);
          end
          begin
            #(time_limit);
          end
        join_any
        disable fork;
        done_time = $realtime;
        final_code = code;
        #(3500.0);
        recording = 1'b0;
        disable fork;
      end
    join

    // Done, hysteresis and result
    if (done_rises.size() != 1 || hyst_rises.size() != 1) begin
      fail($sformatf("done rose %0d times and hyst %0d times", done_rises.size(),
                     hyst_rises.size()));
    end else begin
      if (!near(done_rises[0], hyst_rises[0])) fail("done and hyst rose at different times");
      if (clean && done_time - release_time > DONE_LIMIT)
        fail($sformatf("done %.1f ns after reset release", done_time - release_time));
      if (clean && done_time - release_time > worst_done) worst_done = done_time - release_time;
      if (final_code != hidden) fail($sformatf("final code %0d", final_code));
      if (code != final_code) fail("code moved after done");
      if (done !== 1'b1 || hyst !== 1'b1) fail("done or hyst fell");
    end

    // Reset auto-zero
    if (az_rises.size() == 0 || az_falls.size() == 0) begin
      fail("no auto-zero after reset");
    end else begin
      // Two clock edges through the reset synchroniser, the one that starts the
      // sequencer, then two cycles of auto-zero
      if (az_falls[0] - release_time <= 4 * CLOCK_PERIOD
          || az_falls[0] - release_time > 5 * CLOCK_PERIOD)
        fail($sformatf("reset auto-zero ends %.2f ns after release",
                       az_falls[0] - release_time));
    end

    // Later auto-zeros come 2.2 to 2.3 us after an avalanche, or 4 us after the last one
    regular_count = 0;
    watchdog_count = 0;
    for (int i = 1; i < az_rises.size() && i < az_falls.size(); i++) begin
      if (!near(az_falls[i] - az_rises[i], 5 * CLOCK_PERIOD))
        fail($sformatf("auto-zero %0d lasts %.2f ns", i, az_falls[i] - az_rises[i]));
      if (az_rises[i] > done_time) fail("auto-zero after done");
      since = since_avalanche(az_rises[i]);
      if (since >= 2200.0 && since < 2300.0) begin
        regular_count++;
        if (regular_count == 1 && cal_rises.size() > 0 && cal_rises[0] < az_rises[i])
          fail("cal raised on the reference avalanche");
      end else if (near(az_rises[i] - az_falls[i-1], 40 * CLOCK_PERIOD)) begin
        watchdog_count++;
      end else begin
        fail($sformatf("auto-zero %0d at %.1f ns after an avalanche", i, since));
      end
      if (quiet_train)
        foreach (avalanches[k])
          if (avalanches[k] >= az_rises[i] && avalanches[k] < az_falls[i] + CLOCK_PERIOD)
            fail($sformatf("avalanche during auto-zero %0d", i));
    end
    if (quiet_train && watchdog_count != 0) fail("watchdog fired on a regular train");
    if (!quiet_train && watchdog_count == 0) fail("watchdog never fired");
    if (regular_count != 5) fail($sformatf("%0d regular auto-zeros, expected 5", regular_count));

    // Decisions
    if (cal_rises.size() != 5 || cal_falls.size() != 5) begin
      fail($sformatf("%0d cal pulses, expected 5", cal_rises.size()));
    end else begin
      foreach (cal_rises[i]) begin
        since = since_avalanche(cal_rises[i]);
        if (since < 200.0 || since >= 300.0)
          fail($sformatf("cal %0d rises %.1f ns after the avalanche", i, since));
        if (!near(cal_falls[i] - cal_rises[i], 4 * CLOCK_PERIOD))
          fail($sformatf("cal %0d lasts %.2f ns", i, cal_falls[i] - cal_rises[i]));
      end
    end
    if (overlap_count != 0) fail("az and cal high together");
    if (unknown_count != 0) fail($sformatf("unknown outputs on %0d clocks", unknown_count));

    // The avalanche after the spiked auto-zero starts the next auto-zero
    if (spike_at != 0) begin
      since = -1.0;
      foreach (az_rises[i])
        if (since < 0.0 && follow_avalanche >= 0.0 && az_rises[i] > follow_avalanche)
          since = az_rises[i] - follow_avalanche;
      if (follow_avalanche < 0.0) fail("no avalanche after the spiked auto-zero");
      else if (since < 2200.0 || since >= 2300.0)
        fail($sformatf("avalanche after the spiked auto-zero missed, next auto-zero %.1f ns later",
                       since));
    end
  endtask

  // Case list
  localparam int HIDDEN_COUNT = 10;
  logic [4:0] hidden_codes[HIDDEN_COUNT] = '{0, 31, 1, 30, 15, 16, 10, 21, 5, 26};
  realtime    clock_offsets[4] = '{0.5, 37.0, 63.0, 99.5};
  realtime    special_phases[3] = '{100.0, 450.0, 480.0};
  realtime    on_edge_phases[6] = '{7.0, 137.0, 463.0, 1207.0, 2207.0, 2907.0};
  realtime    spike_delays[3] = '{120.0, 460.0, 540.0};

  initial begin
    hidden_code = 5'd0;
    code_at_avalanche = 5'd0;
    {pulse, window, garbage, stuck, spike} = 5'b00000;
    garbage_enable = 1'b1;
    slow_recovery = 1'b0;
    stick_after = 0;
    spike_autozero = 0;
    spike_delay = 0.0;
    az_rise_count = 0;
    follow_avalanche = -1.0;
    gap_start = 0.0;
    gap_end = 0.0;
    pulse_width = 50.0;
    az_count = 0;
    overlap_count = 0;

    // Reset at every 100 ns phase of the train, twice with different codes
    for (int pass = 0; pass < 2; pass++)
      for (int phase = 0; phase < 30; phase++)
        run_case(hidden_codes[(phase + 5 * pass) % HIDDEN_COUNT], phase * 100.0 + 7.0,
                 clock_offsets[(phase + pass) % 4], (phase % 2) ? 150.0 : 20.0, 0, 0.0, 0.0,
                 0, 25000.0);

    // Fine sweep for the worst time to done
    for (int phase = 0; phase < 300; phase++)
      run_case(phase % 32, phase * 10.0 + 3.0, clock_offsets[phase % 4], 30.0, 0, 0.0, 0.0, 0,
               25000.0);

    foreach (special_phases[i])
      foreach (clock_offsets[j])
        run_case(hidden_codes[(i + j) % HIDDEN_COUNT], special_phases[i], clock_offsets[j],
                 40.0, 0, 0.0, 0.0, 0, 25000.0);

    // Every code
    for (int hidden = 0; hidden < 32; hidden++)
      run_case(hidden[4:0], 1234.0, clock_offsets[hidden % 4], 60.0, 0, 0.0, 0.0, 0, 25000.0);

    // Watchdog: comparator stuck after an auto-zero, and a quiet SPAD after reset
    run_case(5'd0, 700.0, 37.0, 50.0, 2, 0.0, 0.0, 0, 35000.0);
    run_case(5'd31, 2900.0, 63.0, 50.0, 4, 0.0, 0.0, 0, 35000.0);
    run_case(5'd19, 1500.0, 0.5, 50.0, 0, 10000.0, 0.0, 0, 40000.0);
    run_case(5'd12, 300.0, 99.5, 50.0, 0, 7300.0, 0.0, 0, 40000.0);

    // Avalanches on the rising clock edge, so cmp reaches the synchronisers before the
    // captured edge does
    foreach (on_edge_phases[i])
      run_case(hidden_codes[(i + 3) % HIDDEN_COUNT], on_edge_phases[i], 0.0,
               (i % 2) ? 150.0 : 20.0, 0, 0.0, 0.0, 0, 25000.0);

    // One cmp pulse in or just after the first watchdog auto-zero of a quiet SPAD, with cmp
    // low around it, and an avalanche 150 ns after that auto-zero
    foreach (spike_delays[i])
      run_case(hidden_codes[(i + 7) % HIDDEN_COUNT], 1700.0 + 400.0 * i, clock_offsets[i], 30.0,
               0, 8000.0, 0.0, 0, 40000.0, 2, spike_delays[i]);

    // Reset in the middle of a calibration
    run_case(5'd9, 1100.0, 37.0, 50.0, 0, 0.0, 8000.0, 0, 25000.0);
    run_case(5'd22, 2600.0, 63.0, 50.0, 0, 0.0, 15300.0, 0, 25000.0);

    // Comparator slow to leave auto-zero, costing one avalanche per decision
    run_case(5'd0, 800.0, 37.0, 50.0, 0, 0.0, 0.0, 1, 45000.0);
    run_case(5'd31, 2200.0, 0.5, 50.0, 0, 0.0, 0.0, 1, 45000.0);
    run_case(5'd13, 1300.0, 99.5, 20.0, 0, 0.0, 0.0, 1, 45000.0);

    $display("cases = %0d", cases);
    $display("done_time_worst_us = %.3f", worst_done / 1000.0);
    $display("sequence_failures = %0d", failures);
    if (cases == 0) $fatal(1, "pzcal sequence bench ran no cases");
    $finish;
  end

endmodule

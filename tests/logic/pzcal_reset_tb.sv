// Reset test: no pzcal output may be X or Z once reset has been asserted.

`timescale 1ns / 1ps

module pzcal_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [4:0] code;
  logic       az, cal, hyst, done;

  pzcal dut (.*);

  always #50 clk = ~clk;

  logic [8:0] outputs;
  logic [8:0] unknown = '0;
  int         checks = 0;

  assign outputs = {done, hyst, cal, az, code};

  task automatic check();
    checks++;
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // Random comparator activity, unknown until reset is first asserted
  logic active = 1'b0;

  initial begin
    cmp = 1'bx;
    wait (active);
    forever begin
      #($urandom_range(400, 2));
      cmp = $urandom_range(1, 0);
    end
  end

  // Check on both clock edges and between them
  always @(posedge clk) if (active) #1 check();
  always @(negedge clk) if (active) check();
  always @(cmp) if (active) #0.3 check();

  initial begin
    rst_n = 1'bx;
    #3.7 rst_n = 1'b0;
    #0.1 active = 1'b1;
    check();

    // Reset held with the clock and cmp running, then released
    #512.4 rst_n = 1'b1;
    #40000;

    // Reset again in the middle of activity, and a short reset pulse
    #1234.5 rst_n = 1'b0;
    #333 rst_n = 1'b1;
    #20000;
    #17.2 rst_n = 1'b0;
    #2.5 rst_n = 1'b1;
    #30000;

    $display("reset_unknowns = %0d", $countones(unknown));
    if (checks == 0) $fatal(1, "reset test made no checks");
    if (unknown != 0) $display("unknown outputs: %b (done hyst cal az code)", unknown);
    $finish;
  end

endmodule

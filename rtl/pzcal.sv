// Calibration controller for the pole-zero trim, a successive-approximation search over code
// that starts from 10000 and takes one decision per avalanche.
// A flop clocked by cmp catches each avalanche edge, and the first edge after reset only sets
// the time reference. On every later edge we raise cal and keep the trial bit if cmp is still
// high 400 to 500 ns after the edge. The comparator is auto-zeroed in reset and 2.0 us after
// each edge, and after five decisions done rises and the code holds until reset.

module pzcal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       az,
    output logic       cal,
    output logic       hyst,
    output logic       done
);

  localparam logic [5:0] AZ_CYCLES       = 6'd5;
  localparam logic [5:0] RESET_AZ_CYCLES = 6'd2;
  localparam logic [5:0] SAMPLE_CYCLE    = 6'd4;
  localparam logic [5:0] AZ_START_CYCLE  = 6'd20;
  localparam logic [5:0] WATCHDOG_CYCLES = 6'd40;

  typedef enum logic [2:0] {
    START,
    AUTOZERO,
    RECOVER,
    WAIT,
    TRACK,
    FINISHED
  } state_t;

  state_t     state;
  logic [5:0] timer;
  logic [4:0] trial;
  logic       reference_taken;
  logic [1:0] ignore;

  logic       reset_meta, reset_sync;

  logic       edge_seen;
  logic       edge_clear;
  logic       level;
  logic       level_meta, level_sync;
  logic [1:0] level_history;
  logic       quiet;

  // Reset synchroniser, asserted at once and released on the second clock edge. The two
  // cycles are in the 19.4 us worst case from release to done.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // Edge capture
  always_ff @(posedge cmp or posedge edge_clear)
    if (edge_clear) edge_seen <= 1'b0;
    else            edge_seen <= 1'b1;

  // The captured edge and the cmp level go through one synchroniser. With two, a cmp rise
  // inside the capture flop's clock-to-output time reaches the level a cycle ahead of the
  // edge, and the edge then looks as if it followed a high sample. The gate in front of the
  // synchroniser is safe because one mis-sampled glitch cannot make an edge, which needs two
  // low samples ahead of it.
  assign level = cmp | edge_seen;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      level_meta    <= 1'b0;
      level_sync    <= 1'b0;
      level_history <= 2'b00;
    end else begin
      level_meta    <= level;
      level_sync    <= level_meta;
      level_history <= {level_history[0], level_sync};
    end

  // An edge is a high level_sync after two low samples.
  assign quiet = (level_history == 2'b00);

  // Sequencer
  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      state           <= START;
      timer           <= 6'd0;
      trial           <= 5'b10000;
      code            <= 5'b10000;
      reference_taken <= 1'b0;
      ignore          <= 2'd0;
      edge_clear      <= 1'b1;
      az              <= 1'b1;
      cal             <= 1'b0;
      hyst            <= 1'b0;
      done            <= 1'b0;
    end else begin
      if (ignore != 2'd0) ignore <= ignore - 2'd1;

      case (state)
        // The comparator auto-zeroes all through reset, so that its holds, which start
        // anywhere at power-up, have settled by the first decision; a 4 pF hold on the
        // auto-zero stage's 1 uA slews too slowly to reach its null in the 700 ns of
        // auto-zero that come before it. The reset auto-zero ends two cycles after this
        // state, and shares the end count with the long one, so it starts the timer closer
        // to it.
        START: begin
          az    <= 1'b1;
          timer <= AZ_CYCLES - RESET_AZ_CYCLES + 6'd1;
          state <= AUTOZERO;
        end

        AUTOZERO: begin
          if (timer == AZ_CYCLES) begin
            az    <= 1'b0;
            timer <= 6'd1;
            state <= RECOVER;
          end else begin
            timer <= timer + 6'd1;
          end
        end

        // Keep the capture flop cleared for one more cycle while cmp leaves the auto-zero
        // state, so a glitch there is never taken for an avalanche. While the flop is
        // cleared the level is cmp alone, so the samples from that time are history only.
        RECOVER: begin
          edge_clear <= 1'b0;
          ignore     <= 2'd2;
          timer      <= timer + 6'd1;
          state      <= WAIT;
        end

        WAIT: begin
          if (level_sync && ignore == 2'd0 && quiet) begin
            edge_clear      <= 1'b1;
            timer           <= 6'd1;
            reference_taken <= 1'b1;
            cal             <= reference_taken;
            state           <= TRACK;
          end else if (timer == WATCHDOG_CYCLES) begin
            edge_clear <= 1'b1;
            az         <= 1'b1;
            timer      <= 6'd1;
            state      <= AUTOZERO;
          end else begin
            timer <= timer + 6'd1;

            // A capture that follows a high sample is dropped. The synchroniser still
            // shows it for two cycles after the clear.
            edge_clear <= level_sync && ignore == 2'd0;
            if (level_sync && ignore == 2'd0) ignore <= 2'd2;
          end
        end

        // The capture flop stays cleared from the counted edge to the end of the next
        // auto-zero, so cmp edges while cal is high or while the code settles never count.
        TRACK: begin
          timer <= timer + 6'd1;

          // Decision on the cmp sample taken 400 to 500 ns after the avalanche, which
          // reaches level_sync two cycles after it was taken. The capture flop is
          // cleared here, so the level is cmp alone.
          if (cal && timer == SAMPLE_CYCLE) begin
            cal   <= 1'b0;
            code  <= (level_sync ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
              hyst  <= 1'b1;
              done  <= 1'b1;
              state <= FINISHED;
            end
          end

          // Auto-zero for the next avalanche
          if (timer == AZ_START_CYCLE) begin
            az    <= 1'b1;
            timer <= 6'd1;
            state <= AUTOZERO;
          end
        end

        FINISHED: ;

        default: state <= START;
      endcase
    end

endmodule

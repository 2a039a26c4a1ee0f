// Calibration controller for the pole-zero trim, a successive-approximation search over code
// that starts from 10000 and takes one decision per avalanche.
// A flop clocked by cmp catches each avalanche edge, and the first edge after reset only sets
// the time reference. On every later edge we raise cal and keep the trial bit if cmp is still
// high 400 to 500 ns after the edge. The comparator is auto-zeroed 2.0 us after each edge, and
// after five decisions done rises and the code holds until reset.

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

  logic       edge_seen;
  logic       edge_clear;
  logic       edge_meta, edge_sync;
  logic       cmp_meta, cmp_sync;
  logic [1:0] cmp_history;
  logic       quiet;

  // Edge capture
  always_ff @(posedge cmp or posedge edge_clear)
    if (edge_clear) edge_seen <= 1'b0;
    else            edge_seen <= 1'b1;

  // Synchronisers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edge_meta   <= 1'b0;
      edge_sync   <= 1'b0;
      cmp_meta    <= 1'b0;
      cmp_sync    <= 1'b0;
      cmp_history <= 2'b00;
    end else begin
      edge_meta   <= edge_seen;
      edge_sync   <= edge_meta;
      cmp_meta    <= cmp;
      cmp_sync    <= cmp_meta;
      cmp_history <= {cmp_history[0], cmp_sync};
    end

  // An edge seen at edge_sync happened between the samples now in cmp_history[0] and
  // cmp_sync, so these two history bits are the last two cmp samples before the edge.
  assign quiet = (cmp_history == 2'b00);

  // Sequencer
  //
  // rst_n goes straight to the flops without a synchroniser, because two more cycles
  // would push the worst case from reset release to done past 19.2 us. The bench must
  // therefore release rst_n away from the rising clock edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= START;
      timer           <= 6'd0;
      trial           <= 5'b10000;
      code            <= 5'b10000;
      reference_taken <= 1'b0;
      ignore          <= 2'd0;
      edge_clear      <= 1'b1;
      az              <= 1'b0;
      cal             <= 1'b0;
      hyst            <= 1'b0;
      done            <= 1'b0;
    end else begin
      if (ignore != 2'd0) ignore <= ignore - 2'd1;

      case (state)
        // The reset auto-zero shares the end count with the long one, so it starts the
        // timer closer to it.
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
        // state, so a glitch there is never taken for an avalanche.
        RECOVER: begin
          edge_clear <= 1'b0;
          timer      <= timer + 6'd1;
          state      <= WAIT;
        end

        WAIT: begin
          if (edge_sync && ignore == 2'd0 && quiet) begin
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

            // A capture that follows a high cmp sample is dropped. The synchroniser
            // still shows it for two cycles after the clear.
            edge_clear <= edge_sync && ignore == 2'd0;
            if (edge_sync && ignore == 2'd0) ignore <= 2'd2;
          end
        end

        // The capture flop stays cleared from the counted edge to the end of the next
        // auto-zero, so cmp edges while cal is high or while the code settles never count.
        TRACK: begin
          timer <= timer + 6'd1;

          // Decision on the cmp sample taken 400 to 500 ns after the avalanche, which
          // reaches cmp_sync two cycles after it was taken.
          if (cal && timer == SAMPLE_CYCLE) begin
            cal   <= 1'b0;
            code  <= (cmp_sync ? code : code & ~trial) | (trial >> 1);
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

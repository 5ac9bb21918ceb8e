// Counts feedback rising edges over a window of reference cycles.
module sscg_frequency_counter #(
    parameter int COUNT_BITS  = 12,
    parameter int WINDOW_BITS = 11,
    parameter int TIMEOUT     = 32,
    parameter int GAP         = 16
) (
    input  logic                   clk,
    input  logic                   reset_n,
    input  logic                   reset_n_async,
    input  logic                   feedback,
    input  logic                   abort,
    input  logic                   start,
    output logic                   ready,
    input  logic [WINDOW_BITS-1:0] window_cycles,
    output logic                   done,
    output logic                   valid,
    output logic [ COUNT_BITS-1:0] count
);

  // REFERENCE SIDE
  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    DRAIN,
    REST
  } state_t;

  state_t                  state;
  logic                    window;
  logic [WINDOW_BITS-1:0]  remaining;
  logic [            5:0]  waited;
  logic                    acknowledge_seen;
  logic                    acknowledge_low;
  logic                    acknowledge_sync;
  logic                    acknowledge;
  logic [ COUNT_BITS-1:0]  feedback_count;

  sscg_synchroniser acknowledge_synchroniser (
      .clk(clk),
      .reset_n(reset_n),
      .data_in(acknowledge),
      .data_out(acknowledge_sync)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= IDLE;
      window           <= 1'b0;
      remaining        <= '0;
      waited           <= '0;
      acknowledge_seen <= 1'b0;
      acknowledge_low  <= 1'b0;
      done             <= 1'b0;
      valid            <= 1'b0;
      count            <= '0;
    end else begin
      done <= 1'b0;
      if (!acknowledge_sync) acknowledge_low <= 1'b1;
      if (acknowledge_sync && acknowledge_low) acknowledge_seen <= 1'b1;

      // An aborted window rests before the next one so that the feedback side sees it close.
      if (abort && state != IDLE && state != REST) begin
        window <= 1'b0;
        waited <= '0;
        state  <= REST;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              window           <= 1'b1;
              remaining        <= window_cycles - 1'b1;
              acknowledge_seen <= 1'b0;
              acknowledge_low  <= 1'b0;
              state            <= OPEN;
            end
          end

          OPEN: begin
            if (remaining == '0) begin
              window <= 1'b0;
              waited <= '0;
              state  <= DRAIN;
            end else begin
              remaining <= remaining - 1'b1;
            end
          end

          // The count is read only after the feedback side has dropped its acknowledge, so every bit
          // has been still for two reference cycles. A stopped ring never answers and reads as invalid.
          DRAIN: begin
            waited <= waited + 1'b1;
            if (acknowledge_seen && !acknowledge_sync) begin
              count <= feedback_count;
              valid <= 1'b1;
              done  <= 1'b1;
              state <= IDLE;
            end else if (int'(waited) == TIMEOUT - 1) begin
              count  <= '0;
              valid  <= 1'b0;
              done   <= 1'b1;
              waited <= '0;
              state  <= REST;
            end
          end

          REST: begin
            waited <= waited + 1'b1;
            if (int'(waited) == GAP - 1) state <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign ready = state == IDLE;

  // FEEDBACK SIDE
  logic feedback_reset_n;
  logic window_sync;
  logic window_last;

  sscg_reset_synchroniser feedback_reset (
      .clk(feedback),
      .reset_n_in(reset_n_async),
      .reset_n_out(feedback_reset_n)
  );

  sscg_synchroniser window_synchroniser (
      .clk(feedback),
      .reset_n(feedback_reset_n),
      .data_in(window),
      .data_out(window_sync)
  );

  always_ff @(posedge feedback or negedge feedback_reset_n) begin
    if (!feedback_reset_n) begin
      window_last    <= 1'b0;
      feedback_count <= '0;
    end else begin
      window_last <= window_sync;
      if (window_sync) begin
        if (!window_last) feedback_count <= COUNT_BITS'(1);
        else if (feedback_count != '1) feedback_count <= feedback_count + 1'b1;
      end
    end
  end

  assign acknowledge = window_last;

endmodule

// Binary search for the ring band whose frequency at the park level is nearest the target.
module sscg_band_search #(
    parameter int COUNT_BITS     = 12,
    parameter int WINDOW_BITS    = 11,
    parameter int COARSE_WINDOW  = 64,
    parameter int FINE_WINDOW    = 128,
    parameter int COARSE_STEPS   = 3,
    parameter int SETTLE_CYCLES  = 4,
    parameter int BAND_TOLERANCE = 6
) (
    input  logic                   clk,
    input  logic                   reset_n,
    input  logic                   active,
    input  logic                   start,
    output logic [            4:0] band,
    output logic                   done,
    output logic                   failed,
    input  logic                   count_ready,
    output logic                   count_start,
    output logic [WINDOW_BITS-1:0] count_window,
    input  logic                   count_done,
    input  logic                   count_valid,
    input  logic [ COUNT_BITS-1:0] count
);

  // Feedback runs at half the reference when the ring sits on its target, so the target count
  // is half the window whatever the ratio.
  localparam int FineTarget = FINE_WINDOW / 2;
  localparam int CoarseTarget = COARSE_WINDOW / 2;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    CHOOSE,
    CHECK,
    FINISH
  } state_t;

  state_t                 state;
  logic [            4:0] code;
  logic [            4:0] bit_mask;
  logic [            2:0] step;
  logic [            3:0] settle;
  logic                   final_count;

  // brackets: the slowest band still at or above the target, and the band above it
  logic [            4:0] fast_band;
  logic [ COUNT_BITS-1:0] fast_count;
  logic                   fast_fine;
  logic [ COUNT_BITS-1:0] slow_count;
  logic                   slow_fine;
  logic                   slow_exists;

  logic                   fine_step;
  logic [ COUNT_BITS-1:0] target;
  logic                   at_or_above;
  logic [ COUNT_BITS-1:0] fast_distance;
  logic [ COUNT_BITS-1:0] slow_distance;

  assign fine_step = (int'(step) >= COARSE_STEPS) || final_count;
  assign target = fine_step ? COUNT_BITS'(FineTarget) : COUNT_BITS'(CoarseTarget);
  assign at_or_above = count_valid && (count >= target);
  assign count_window = fine_step ? WINDOW_BITS'(FINE_WINDOW) : WINDOW_BITS'(COARSE_WINDOW);

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] value);
    if (value >= COUNT_BITS'(FineTarget)) distance = value - COUNT_BITS'(FineTarget);
    else distance = COUNT_BITS'(FineTarget) - value;
  endfunction

  assign fast_distance = distance(fast_count);
  assign slow_distance = distance(slow_count);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= IDLE;
      band        <= 5'd16;
      code        <= '0;
      bit_mask    <= '0;
      step        <= '0;
      settle      <= '0;
      final_count <= 1'b0;
      fast_band   <= '0;
      fast_count  <= '0;
      fast_fine   <= 1'b0;
      slow_count  <= '0;
      slow_fine   <= 1'b0;
      slow_exists <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
      count_start <= 1'b0;
    end else begin
      done        <= 1'b0;
      count_start <= 1'b0;
      if (!active) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              code        <= '0;
              bit_mask    <= 5'b10000;
              band        <= 5'b10000;
              step        <= '0;
              final_count <= 1'b0;
              fast_band   <= '0;
              fast_count  <= '0;
              fast_fine   <= 1'b0;
              slow_count  <= '0;
              slow_fine   <= 1'b0;
              slow_exists <= 1'b0;
              failed      <= 1'b0;
              settle      <= '0;
              state       <= SETTLE;
            end
          end

          SETTLE: begin
            if (int'(settle) < SETTLE_CYCLES - 1) settle <= settle + 1'b1;
            else if (count_ready) begin
              count_start <= 1'b1;
              state       <= COUNT;
            end
          end

          // SEARCH STEPS
          COUNT: begin
            if (count_done && final_count) begin
              if (band == fast_band) begin
                fast_count <= count;
                fast_fine  <= 1'b1;
              end else begin
                slow_count <= count;
                slow_fine  <= 1'b1;
              end
              state <= CHECK;
            end else if (count_done) begin
              if (at_or_above) begin
                code       <= band;
                fast_band  <= band;
                fast_count <= count;
                fast_fine  <= fine_step;
              end else begin
                slow_count  <= count;
                slow_fine   <= fine_step;
                slow_exists <= 1'b1;
              end
              step <= step + 1'b1;
              if (bit_mask == 5'b00001) begin
                state <= CHOOSE;
              end else begin
                bit_mask <= bit_mask >> 1;
                band     <= (at_or_above ? band : code) | (bit_mask >> 1);
                settle   <= '0;
                state    <= SETTLE;
              end
            end
          end

          // NEIGHBOUR COMPARISON
          // One bracket was counted in the last step. The other is counted again on the fine window
          // when its only count is coarse, or when band 0 was never tried.
          CHOOSE: begin
            if (!fast_fine) begin
              band        <= fast_band;
              final_count <= 1'b1;
              settle      <= '0;
              state       <= SETTLE;
            end else if (slow_exists && !slow_fine) begin
              band        <= fast_band + 1'b1;
              final_count <= 1'b1;
              settle      <= '0;
              state       <= SETTLE;
            end else begin
              state <= CHECK;
            end
          end

          CHECK: begin
            if (slow_exists && slow_distance < fast_distance) begin
              band       <= fast_band + 1'b1;
              fast_count <= slow_count;
            end else begin
              band <= fast_band;
            end
            state <= FINISH;
          end

          FINISH: begin
            failed <= (fast_count == '0) || (distance(fast_count) > COUNT_BITS'(BAND_TOLERANCE));
            done   <= 1'b1;
            state  <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule

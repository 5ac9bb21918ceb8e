// Sets the triangle's depth and balance from the peak comparator.
module sscg_depth_servo #(
    parameter int CENTRE_HOLD    = 32,
    parameter int RAMP_CROSSINGS = 20
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       search_start,
    input  logic       spread_start,
    input  logic       spread_stop,
    input  logic       abort,
    input  logic       crossing,
    input  logic       peak,
    input  logic       peak_upper,
    input  logic       peak_beyond,
    output logic       timer_hold,
    output logic [5:0] depth,
    output logic [3:0] balance,
    output logic [5:0] depth_code,
    output logic       search_done,
    output logic       search_failed,
    output logic       tracking_failed,
    output logic       stopped
);

  typedef enum logic [2:0] {
    HOLD,
    TRIAL_CENTRE,
    TRIAL_RUN,
    RAMP_UP,
    TRACK,
    RAMP_DOWN
  } state_t;

  state_t     state;
  logic [5:0] bit_mask;
  logic [5:0] trial;
  logic [5:0] hold_cycles;
  logic [1:0] peaks;
  logic       seen_upper;
  logic       seen_lower;
  logic       upper_beyond;
  logic       lower_beyond;
  logic [4:0] crossings;
  logic [6:0] ramp_remainder;
  logic [6:0] ramp_sum;
  logic [2:0] ramp_step;
  logic       too_big;
  logic [5:0] kept;

  // RAMP ARITHMETIC
  // Each crossing adds code/RAMP_CROSSINGS to the depth, carried exactly through a remainder,
  // so the ramp ends on the code after RAMP_CROSSINGS crossings.
  assign ramp_sum = ramp_remainder + {1'b0, depth_code};
  always_comb begin
    if (int'(ramp_sum) >= 4 * RAMP_CROSSINGS) ramp_step = 3'd4;
    else if (int'(ramp_sum) >= 3 * RAMP_CROSSINGS) ramp_step = 3'd3;
    else if (int'(ramp_sum) >= 2 * RAMP_CROSSINGS) ramp_step = 3'd2;
    else if (int'(ramp_sum) >= RAMP_CROSSINGS) ramp_step = 3'd1;
    else ramp_step = 3'd0;
  end

  // The trial is too deep only when both peaks of the period lie beyond their thresholds. The
  // comparator's offset enters the two peaks with opposite signs, so one peak beyond means the
  // amplitude sits on the threshold within that offset.
  assign too_big = lower_beyond && peak_beyond;
  assign kept = too_big ? (trial & ~bit_mask) : trial;

  assign timer_hold = state == HOLD || state == TRIAL_CENTRE;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= HOLD;
      depth           <= 6'd32;
      depth_code      <= 6'd32;
      balance         <= 4'd8;
      bit_mask        <= '0;
      trial           <= '0;
      hold_cycles     <= '0;
      peaks           <= '0;
      seen_upper      <= 1'b0;
      seen_lower      <= 1'b0;
      upper_beyond    <= 1'b0;
      lower_beyond    <= 1'b0;
      crossings       <= '0;
      ramp_remainder  <= '0;
      search_done     <= 1'b0;
      search_failed   <= 1'b0;
      tracking_failed <= 1'b0;
      stopped         <= 1'b0;
    end else begin
      search_done     <= 1'b0;
      tracking_failed <= 1'b0;
      stopped         <= 1'b0;

      if (abort) begin
        state <= HOLD;
        depth <= depth_code;
      end else begin
        case (state)
          HOLD: begin
            if (search_start) begin
              bit_mask      <= 6'b100000;
              trial         <= 6'b100000;
              depth         <= 6'b100000;
              balance       <= 4'd8;
              hold_cycles   <= '0;
              search_failed <= 1'b0;
              state         <= TRIAL_CENTRE;
            end else if (spread_start) begin
              depth          <= '0;
              crossings      <= '0;
              ramp_remainder <= '0;
              state          <= RAMP_UP;
            end
          end

          // SEARCH
          TRIAL_CENTRE: begin
            hold_cycles <= hold_cycles + 1'b1;
            if (int'(hold_cycles) == CENTRE_HOLD - 1) begin
              peaks <= '0;
              state <= TRIAL_RUN;
            end
          end

          // The first peak ends the segment from the centre and is not judged. The next two end
          // the whole period that follows.
          TRIAL_RUN: begin
            if (peak) begin
              peaks <= peaks + 1'b1;
              if (peaks == 2'd1) lower_beyond <= peak_beyond;
              if (peaks == 2'd2) begin
                hold_cycles <= '0;
                if (bit_mask == 6'b000001) begin
                  depth_code    <= kept;
                  depth         <= kept;
                  search_failed <= kept == 6'd0 || kept == 6'd63;
                  search_done   <= 1'b1;
                  state         <= HOLD;
                end else begin
                  bit_mask <= bit_mask >> 1;
                  trial    <= kept | (bit_mask >> 1);
                  depth    <= kept | (bit_mask >> 1);
                  state    <= TRIAL_CENTRE;
                end
              end
            end
          end

          // SOFT START
          RAMP_UP: begin
            if (crossing) begin
              depth          <= depth + {3'b000, ramp_step};
              ramp_remainder <= ramp_sum - 7'(int'(ramp_step) * RAMP_CROSSINGS);
              crossings      <= crossings + 1'b1;
              if (int'(crossings) == RAMP_CROSSINGS - 1) begin
                seen_upper <= 1'b0;
                seen_lower <= 1'b0;
                state      <= TRACK;
              end
            end
          end

          // TRACKING
          // A whole period after each applied step, one step is taken at the next centre crossing.
          TRACK: begin
            if (peak && peak_upper) begin
              seen_upper   <= 1'b1;
              upper_beyond <= peak_beyond;
            end
            if (peak && !peak_upper) begin
              seen_lower   <= 1'b1;
              lower_beyond <= peak_beyond;
            end
            if (spread_stop) begin
              crossings      <= '0;
              ramp_remainder <= '0;
              state          <= RAMP_DOWN;
            end else if (crossing && seen_upper && seen_lower) begin
              seen_upper <= 1'b0;
              seen_lower <= 1'b0;
              if (upper_beyond && lower_beyond) begin
                depth_code      <= depth_code - 1'b1;
                depth           <= depth_code - 1'b1;
                tracking_failed <= depth_code == 6'd1;
              end else if (!upper_beyond && !lower_beyond) begin
                depth_code      <= depth_code + 1'b1;
                depth           <= depth_code + 1'b1;
                tracking_failed <= depth_code == 6'd62;
              end else if (upper_beyond) begin
                balance         <= balance + 1'b1;
                tracking_failed <= balance == 4'd14;
              end else begin
                balance         <= balance - 1'b1;
                tracking_failed <= balance == 4'd1;
              end
            end
          end

          // SOFT STOP
          RAMP_DOWN: begin
            if (crossing) begin
              depth          <= depth - {3'b000, ramp_step};
              ramp_remainder <= ramp_sum - 7'(int'(ramp_step) * RAMP_CROSSINGS);
              crossings      <= crossings + 1'b1;
              if (int'(crossings) == RAMP_CROSSINGS - 1) begin
                stopped <= 1'b1;
                state   <= HOLD;
              end
            end
          end

          default: state <= HOLD;
        endcase
      end
    end
  end

endmodule

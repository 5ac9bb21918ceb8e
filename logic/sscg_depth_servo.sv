// Sets the triangle's depth and balance from the peak comparator.
module sscg_depth_servo #(
    parameter int CENTRE_HOLD     = 32,
    parameter int RAMP_CROSSINGS  = 20,
    parameter int BALANCE_PERIODS = 4,
    parameter int KICK            = 2,
    parameter int KICKS_TO_STEP   = 8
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
    output logic [3:0] balance_code,
    output logic       search_done,
    output logic       search_failed,
    output logic       tracking_failed,
    output logic       stopped
);

  typedef enum logic [2:0] {
    HOLD,
    TRIAL_CENTRE,
    DEPTH_TRIAL,
    BALANCE_TRIAL,
    RAMP_UP,
    TRACK,
    RAMP_DOWN
  } state_t;

  // A depth trial judges the upper peak, the lower peak or both, as the two searches need.
  typedef enum logic [1:0] {
    SIDE_BOTH,
    SIDE_UPPER,
    SIDE_LOWER
  } side_t;

  state_t     state;
  side_t      side;
  logic       balance_phase;
  logic [5:0] bit_mask;
  logic [3:0] trial;
  logic [5:0] upper_code;
  logic [5:0] lower_code;
  logic [5:0] upper_next;
  logic [5:0] lower_next;
  logic [5:0] next_mask;
  logic [5:0] mean_code;
  logic       search_end;
  logic [5:0] hold_cycles;
  logic [3:0] peaks;
  logic       seen_upper;
  logic       seen_lower;
  logic       upper_beyond;
  logic       lower_beyond;
  logic [4:0] crossings;
  logic [6:0] ramp_remainder;
  logic [6:0] ramp_sum;
  logic [2:0] ramp_step;
  logic       kicking;
  logic       kick_up;
  logic [3:0] kicks;
  logic [3:0] balance_kept;
  logic [3:0] balance_next;
  logic [3:0] kicked_up;
  logic [3:0] kicked_down;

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

  // TRIAL DECISIONS
  // Each threshold has its own search, which keeps a bit while its peak stays inside. A shift of
  // both thresholds the same way (the comparator's offset, the pair's own) parts the two codes,
  // and the depth is set to their mean. Both candidates are judged in one trial while they agree.
  assign upper_next = side != SIDE_LOWER && !upper_beyond ? upper_code | bit_mask : upper_code;
  assign lower_next = side != SIDE_UPPER && !lower_beyond ? lower_code | bit_mask : lower_code;
  assign next_mask = bit_mask >> 1;
  assign mean_code = 6'(({1'b0, upper_next} + {1'b0, lower_next}) >> 1);
  assign search_end = upper_next == 6'd0 || upper_next == 6'd63
      || lower_next == 6'd0 || lower_next == 6'd63;

  // A balance trial runs at the upper search's code from the centre for several periods. Its
  // first peak lies inside the upper threshold by less than a code, so the last upper peak is
  // beyond only when the triangle drifts up. The search ends on the last such code, and the
  // balance is set one code steeper, where the drift stops or turns down by less than a code.
  assign balance_kept = peak_beyond ? trial : trial & ~bit_mask[3:0];
  assign balance_next = balance_kept == 4'd15 ? 4'd15 : balance_kept + 1'b1;

  // The kick is clipped at the ends of the balance range.
  assign kicked_up = (int'(balance_code) + KICK > 15) ? 4'd15 : balance_code + 4'(KICK);
  assign kicked_down = (int'(balance_code) < KICK) ? 4'd0 : balance_code - 4'(KICK);

  assign timer_hold = state == HOLD || state == TRIAL_CENTRE;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= HOLD;
      balance_phase   <= 1'b0;
      depth           <= 6'd32;
      depth_code      <= 6'd32;
      balance         <= 4'd8;
      balance_code    <= 4'd8;
      side            <= SIDE_BOTH;
      bit_mask        <= '0;
      trial           <= '0;
      upper_code      <= '0;
      lower_code      <= '0;
      hold_cycles     <= '0;
      peaks           <= '0;
      seen_upper      <= 1'b0;
      seen_lower      <= 1'b0;
      upper_beyond    <= 1'b0;
      lower_beyond    <= 1'b0;
      crossings       <= '0;
      ramp_remainder  <= '0;
      kicking         <= 1'b0;
      kick_up         <= 1'b0;
      kicks           <= '0;
      search_done     <= 1'b0;
      search_failed   <= 1'b0;
      tracking_failed <= 1'b0;
      stopped         <= 1'b0;
    end else begin
      search_done     <= 1'b0;
      tracking_failed <= 1'b0;
      stopped         <= 1'b0;

      if (abort) begin
        state   <= HOLD;
        depth   <= depth_code;
        balance <= balance_code;
      end else begin
        case (state)
          HOLD: begin
            if (search_start) begin
              balance_phase <= 1'b0;
              side          <= SIDE_BOTH;
              bit_mask      <= 6'b100000;
              upper_code    <= '0;
              lower_code    <= '0;
              depth         <= 6'b100000;
              balance       <= 4'd8;
              balance_code  <= 4'd8;
              hold_cycles   <= '0;
              search_failed <= 1'b0;
              state         <= TRIAL_CENTRE;
            end else if (spread_start) begin
              depth          <= '0;
              balance        <= balance_code;
              crossings      <= '0;
              ramp_remainder <= '0;
              state          <= RAMP_UP;
            end
          end

          // SEARCH
          TRIAL_CENTRE: begin
            hold_cycles <= hold_cycles + 1'b1;
            if (int'(hold_cycles) == CENTRE_HOLD - 1) begin
              peaks        <= '0;
              upper_beyond <= 1'b0;
              lower_beyond <= 1'b0;
              if (balance_phase) state <= BALANCE_TRIAL;
              else state <= DEPTH_TRIAL;
            end
          end

          // A trial holds its code for a whole period, from the centre to the next centre crossing,
          // and is judged at the upper peak that ends the first segment and the lower peak after it.
          DEPTH_TRIAL: begin
            if (peak) begin
              peaks <= peaks + 1'b1;
              if (peak_upper) upper_beyond <= peak_beyond;
              else lower_beyond <= peak_beyond;
            end
            if (crossing && peaks == 4'd2) begin
              hold_cycles <= '0;
              state       <= TRIAL_CENTRE;
              upper_code  <= upper_next;
              lower_code  <= lower_next;
              if (side == SIDE_UPPER) begin
                side  <= SIDE_LOWER;
                depth <= lower_code | bit_mask;
              end else if (bit_mask == 6'b000001) begin
                depth_code    <= mean_code;
                depth         <= upper_next;
                balance_phase <= 1'b1;
                bit_mask      <= 6'b001000;
                trial         <= 4'b1000;
                balance       <= 4'b1000;
                if (search_end) begin
                  search_failed <= 1'b1;
                  search_done   <= 1'b1;
                  depth         <= mean_code;
                  state         <= HOLD;
                end
              end else begin
                if (upper_next == lower_next) side <= SIDE_BOTH;
                else side <= SIDE_UPPER;
                bit_mask <= next_mask;
                depth    <= upper_next | next_mask;
              end
            end
          end

          BALANCE_TRIAL: begin
            if (peak) begin
              peaks <= peaks + 1'b1;
              if (int'(peaks) == 2 * BALANCE_PERIODS) begin
                hold_cycles <= '0;
                state       <= TRIAL_CENTRE;
                if (bit_mask == 6'b000001) begin
                  balance_code  <= balance_next;
                  balance       <= balance_next;
                  depth         <= depth_code;
                  search_failed <= balance_kept == 4'd0 || balance_kept == 4'd15;
                  search_done   <= 1'b1;
                  state         <= HOLD;
                end else begin
                  bit_mask <= next_mask;
                  trial    <= balance_kept | next_mask[3:0];
                  balance  <= balance_kept | next_mask[3:0];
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
                kicking    <= 1'b0;
                kicks      <= '0;
                state      <= TRACK;
              end
            end
          end

          // TRACKING
          // Each step is judged on the two peaks of the whole period after the last change. Both
          // beyond or neither moves the depth. One alone means the triangle has walked off its
          // centre, which a balance kick held for one period brings back; kicks that keep coming
          // the same way move the balance code itself.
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
              balance        <= balance_code;
              state          <= RAMP_DOWN;
            end else if (crossing && kicking) begin
              crossings <= crossings + 1'b1;
              if (crossings == 5'd1) begin
                balance    <= balance_code;
                kicking    <= 1'b0;
                seen_upper <= 1'b0;
                seen_lower <= 1'b0;
              end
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
              end else begin
                kicking   <= 1'b1;
                kick_up   <= upper_beyond;
                crossings <= '0;
                balance   <= upper_beyond ? kicked_up : kicked_down;
                if (kicks != '0 && kick_up != upper_beyond) begin
                  kicks <= 4'd1;
                end else if (int'(kicks) == KICKS_TO_STEP - 1) begin
                  kicks           <= '0;
                  balance_code    <= upper_beyond ? balance_code + 1'b1 : balance_code - 1'b1;
                  tracking_failed <= upper_beyond ? balance_code == 4'd14 : balance_code == 4'd1;
                end else begin
                  kicks <= kicks + 1'b1;
                end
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

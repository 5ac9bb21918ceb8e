// Start-up, standby, lock and gear-shift sequencer.
module sscg_sequencer #(
    parameter logic [5:0] RATIO_RESET   = 6'd24,
    parameter int         HALVER_HOLD   = 4,
    parameter int         PARK_CYCLES   = 64,
    parameter int         BIAS_WAKE     = 32,
    parameter int         LOCK_TIMEOUT  = 4096,
    parameter int         GEAR_SETTLE   = 64,
    parameter int         SPREAD_SETTLE = 16
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       standby,
    input  logic       spread_enable,
    input  logic [5:0] ratio_register,
    input  logic       ratio_write,
    input  logic       recalibrate,
    input  logic       band_done,
    input  logic       band_failed,
    input  logic       trim_done,
    input  logic       trim_failed,
    input  logic       lock_reached,
    input  logic       wide_loss,
    input  logic       spread_loss,
    input  logic       servo_search_done,
    input  logic       servo_search_failed,
    input  logic       tracking_failed,
    input  logic       servo_stopped,
    output logic       halver_reset,
    output logic       pfd_reset,
    output logic       gear,
    output logic       pump_enable,
    output logic       preset,
    output logic       enable,
    output logic       spread_on,
    output logic       run,
    output logic       divider_run,
    output logic       triangle_run,
    output logic [5:0] ratio,
    output logic       locked,
    output logic       spreading,
    output logic       searching,
    output logic       failed,
    output logic [2:0] failure,
    output logic       calibration_valid,
    output logic       depth_valid,
    output logic       standby_state,
    output logic       ref_half_high,
    output logic       tick,
    output logic       calibration_active,
    output logic       calibration_start,
    output logic       lock_active,
    output logic       monitor_active,
    output logic       servo_search_start,
    output logic       servo_spread_start,
    output logic       servo_spread_stop,
    output logic       servo_abort
);

  typedef enum logic [3:0] {
    COLD,
    SEARCH,
    RELEASE,
    LOCKING,
    WIDE,
    SERVO,
    SHIFT,
    SPREAD,
    STOP,
    STANDBY,
    WAKE,
    FAILED
  } state_t;

  localparam logic [2:0] FailureNone = 3'd0;
  localparam logic [2:0] FailureBand = 3'd1;
  localparam logic [2:0] FailureTrim = 3'd2;
  localparam logic [2:0] FailureLock = 3'd3;
  localparam logic [2:0] FailureDepth = 3'd4;
  localparam logic [2:0] FailureTracking = 3'd5;

  state_t      state, state_next;
  logic [12:0] timer, timer_next;
  logic [ 1:0] step, step_next;
  logic        band_finished, band_finished_next;
  logic        trim_finished, trim_finished_next;
  logic        calibration_valid_next;
  logic        depth_valid_next;
  logic        failed_next;
  logic [ 2:0] failure_next;
  logic        relocking, relocking_next;
  logic        waking, waking_next;
  logic        restart;
  logic        half_level;
  logic        loop_closed_next;
  logic        spreading_gear_next;

  assign restart = ratio_write || recalibrate;

  // NEXT STATE
  always_comb begin
    state_next             = state;
    timer_next             = (timer == '1) ? timer : timer + 1'b1;
    step_next              = step;
    band_finished_next     = band_finished || band_done;
    trim_finished_next     = trim_finished || trim_done;
    calibration_valid_next = calibration_valid;
    depth_valid_next       = depth_valid;
    failed_next            = failed;
    failure_next           = failure;
    relocking_next         = relocking;
    waking_next            = waking;

    if (standby && state != STANDBY) begin
      state_next     = STANDBY;
      relocking_next = 1'b0;
      waking_next    = 1'b0;
      if (restart) begin
        calibration_valid_next = 1'b0;
        depth_valid_next       = 1'b0;
        failed_next            = 1'b0;
        failure_next           = FailureNone;
      end
    end else if (restart && state != STANDBY) begin
      state_next             = COLD;
      timer_next             = '0;
      calibration_valid_next = 1'b0;
      depth_valid_next       = 1'b0;
      failed_next            = 1'b0;
      failure_next           = FailureNone;
      relocking_next         = 1'b0;
      waking_next            = 1'b0;
    end else begin
      case (state)
        // COLD START
        COLD: begin
          calibration_valid_next = 1'b0;
          if (int'(timer) >= PARK_CYCLES - 1) begin
            state_next         = SEARCH;
            band_finished_next = 1'b0;
            trim_finished_next = 1'b0;
          end
        end

        SEARCH: begin
          if (band_finished && trim_finished) begin
            if (band_failed || trim_failed) begin
              state_next   = FAILED;
              failed_next  = 1'b1;
              failure_next = band_failed ? FailureBand : FailureTrim;
            end else begin
              state_next             = RELEASE;
              timer_next             = '0;
              step_next              = '0;
              calibration_valid_next = 1'b1;
              waking_next            = 1'b0;
            end
          end
        end

        // RELEASE
        // The divider's run request rises on a falling edge of ref_half, the divider retimes it on
        // the next rising edge, and the detector and pump follow on the falling edge after that.
        RELEASE: begin
          case (step)
            2'd0: if (int'(timer) >= 2 && half_level) step_next = 2'd1;
            2'd1: step_next = 2'd2;
            default: begin
              state_next = LOCKING;
              timer_next = '0;
            end
          endcase
        end

        LOCKING: begin
          if (lock_reached) begin
            state_next     = WIDE;
            relocking_next = 1'b0;
            waking_next    = 1'b0;
          end else if (int'(timer) >= LOCK_TIMEOUT - 1) begin
            relocking_next = 1'b0;
            waking_next    = 1'b0;
            if (relocking) begin
              state_next             = COLD;
              timer_next             = '0;
              calibration_valid_next = 1'b0;
            end else begin
              state_next   = FAILED;
              failed_next  = 1'b1;
              failure_next = FailureLock;
            end
          end
        end

        // WIDE GEAR
        WIDE: begin
          if (wide_loss) begin
            state_next     = LOCKING;
            timer_next     = '0;
            relocking_next = 1'b1;
          end else if (spread_enable && depth_valid) begin
            state_next = SHIFT;
            timer_next = '0;
          end else if (spread_enable) begin
            state_next = SERVO;
          end
        end

        SERVO: begin
          if (wide_loss) begin
            state_next     = LOCKING;
            timer_next     = '0;
            relocking_next = 1'b1;
          end else if (servo_search_done && servo_search_failed) begin
            state_next   = FAILED;
            failed_next  = 1'b1;
            failure_next = FailureDepth;
          end else if (servo_search_done) begin
            state_next       = WIDE;
            depth_valid_next = 1'b1;
          end
        end

        // GEAR SHIFT AND SPREADING
        SHIFT: begin
          if (int'(timer) >= GEAR_SETTLE + SPREAD_SETTLE - 1) state_next = SPREAD;
        end

        SPREAD: begin
          if (spread_loss) begin
            state_next     = LOCKING;
            timer_next     = '0;
            relocking_next = 1'b1;
          end else if (tracking_failed) begin
            state_next   = FAILED;
            failed_next  = 1'b1;
            failure_next = FailureTracking;
          end else if (!spread_enable) begin
            state_next = STOP;
          end
        end

        STOP: begin
          if (spread_loss) begin
            state_next     = LOCKING;
            timer_next     = '0;
            relocking_next = 1'b1;
          end else if (servo_stopped) begin
            state_next = WIDE;
          end
        end

        // STANDBY AND WAKE-UP
        STANDBY: begin
          if (restart) begin
            calibration_valid_next = 1'b0;
            depth_valid_next       = 1'b0;
            failed_next            = 1'b0;
            failure_next           = FailureNone;
          end
          if (!standby) begin
            timer_next = '0;
            if (failed_next) begin
              state_next = FAILED;
            end else if (!calibration_valid_next) begin
              state_next = COLD;
            end else begin
              state_next  = WAKE;
              waking_next = 1'b1;
            end
          end
        end

        // A relock that times out after a wake-up runs the whole cold start.
        WAKE: begin
          if (int'(timer) >= BIAS_WAKE - 1) begin
            state_next     = RELEASE;
            timer_next     = '0;
            step_next      = '0;
            relocking_next = 1'b1;
          end
        end

        FAILED: ;

        default: state_next = COLD;
      endcase
    end

    if (state_next == STANDBY) timer_next = '0;
  end

  assign loop_closed_next = state_next == LOCKING || state_next == WIDE || state_next == SERVO
      || state_next == SHIFT || state_next == SPREAD || state_next == STOP;
  assign spreading_gear_next = state_next == SHIFT || state_next == SPREAD || state_next == STOP;

  // STATE AND OUTPUTS
  // Every analog control comes straight from a flop, decoded from the next state.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state              <= COLD;
      timer              <= '0;
      step               <= '0;
      band_finished      <= 1'b0;
      trim_finished      <= 1'b0;
      calibration_valid  <= 1'b0;
      depth_valid        <= 1'b0;
      failed             <= 1'b0;
      failure            <= FailureNone;
      relocking          <= 1'b0;
      waking             <= 1'b0;
      half_level         <= 1'b0;
      ratio              <= RATIO_RESET;
      halver_reset       <= 1'b1;
      pfd_reset          <= 1'b1;
      gear               <= 1'b1;
      pump_enable        <= 1'b1;
      preset             <= 1'b1;
      enable             <= 1'b1;
      spread_on          <= 1'b0;
      run                <= 1'b1;
      divider_run        <= 1'b0;
      triangle_run       <= 1'b1;
      locked             <= 1'b0;
      spreading          <= 1'b0;
      searching          <= 1'b1;
      standby_state      <= 1'b0;
      calibration_active <= 1'b0;
      calibration_start  <= 1'b0;
      lock_active        <= 1'b0;
      monitor_active     <= 1'b0;
      servo_search_start <= 1'b0;
      servo_spread_start <= 1'b0;
      servo_spread_stop  <= 1'b0;
      servo_abort        <= 1'b1;
    end else begin
      state             <= state_next;
      timer             <= timer_next;
      step              <= step_next;
      band_finished     <= band_finished_next;
      trim_finished     <= trim_finished_next;
      calibration_valid <= calibration_valid_next;
      depth_valid       <= depth_valid_next;
      failed            <= failed_next;
      failure           <= failure_next;
      relocking         <= relocking_next;
      waking            <= waking_next;

      // The halver's first ref_half rise follows the first ref rise after its reset falls, so this
      // copy of its level needs no input from the analog side.
      half_level <= halver_reset ? 1'b0 : !half_level;

      if (state_next == COLD) ratio <= ratio_register;

      halver_reset <= ((state_next == COLD || state_next == WAKE) && int'(timer_next) < HALVER_HOLD)
          || state_next == STANDBY;
      pfd_reset <= !loop_closed_next;
      gear <= !spreading_gear_next;
      pump_enable <= !(state_next == STANDBY || state_next == WAKE || (state_next == RELEASE && waking_next));
      preset <= state_next == COLD || state_next == SEARCH || state_next == FAILED
          || (state_next == RELEASE && !waking_next);
      enable <= state_next != STANDBY;
      run <= state_next != STANDBY;
      divider_run <= loop_closed_next || state_next == SEARCH || (state_next == RELEASE && step_next != 2'd0);
      spread_on <= state_next == SPREAD || state_next == STOP
          || (state_next == SHIFT && int'(timer_next) >= GEAR_SETTLE);
      triangle_run <= state_next != STANDBY;

      locked <= loop_closed_next && state_next != LOCKING;
      spreading <= state_next == SPREAD || state_next == STOP;
      searching <= state_next == COLD || state_next == SEARCH;
      standby_state <= state_next == STANDBY;

      calibration_active <= state_next == SEARCH;
      calibration_start <= state_next == SEARCH && state != SEARCH;
      lock_active <= loop_closed_next && !spreading_gear_next;
      monitor_active <= state_next == SPREAD || state_next == STOP;
      servo_search_start <= state_next == SERVO && state != SERVO;
      servo_spread_start <= state_next == SPREAD && state != SPREAD;
      servo_spread_stop <= state_next == STOP && state != STOP;
      servo_abort <= !(state_next == SERVO || state_next == SPREAD || state_next == STOP);
    end
  end

  assign ref_half_high = half_level;
  assign tick = half_level && !halver_reset;

endmodule

// Control logic of the spread-spectrum PLL, clocked by the reference.
module sscg_logic (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        standby,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 3:0] paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        locked,
    output logic        spreading,
    output logic        halver_reset,
    output logic        pfd_reset,
    output logic        gear,
    output logic [ 4:0] trim,
    output logic        calibrate,
    output logic        pump_strobe,
    output logic        pump_enable,
    output logic        preset,
    output logic        enable,
    output logic        spread_on,
    output logic [ 4:0] band,
    output logic        run,
    output logic [ 5:0] ratio,
    output logic        divider_run,
    output logic        ramp_up,
    output logic        triangle_run,
    output logic        centre,
    output logic [ 5:0] depth,
    output logic [ 3:0] balance,
    output logic        triangle_strobe,
    input  logic        lead,
    input  logic        in_window,
    input  logic        pump_high,
    input  logic        beyond,
    input  logic        feedback
);

  // TIMING CONSTANTS (reference cycles unless named otherwise)
  localparam logic [5:0] RatioReset = 6'd24;
  localparam int HalverHold = 4;
  localparam int ParkCycles = 64;
  localparam int BiasWake = 32;
  localparam int CoarseWindow = 64;
  localparam int FineWindow = 128;
  localparam int BandSettle = 4;
  localparam int BandTolerance = 6;  // counts of the 128-cycle window
  localparam int TrimSettle = 4;
  localparam int TrimCycles = 16;  // detector cycles a trial
  // 48 in-window cycles, so that after a reference step lock is claimed once the ring runs within 0.1 % of
  // the new reference; at 32 the loop was still pulling its phase in, 0.12 % fast, on the measured pump charge.
  localparam int LockCount = 48;  // detector cycles
  localparam int WideLossCount = 2;  // detector cycles
  localparam int LockTimeout = 4096;
  localparam int GearSettle = 64;
  localparam int SpreadSettle = 16;
  localparam int HalfPeriod = 768;
  localparam int StrobeLead = 2;
  localparam int CentreHold = 32;
  localparam int RampCrossings = 20;
  localparam int MonitorTolerance = 2;  // counts of the 1536-cycle window

  localparam int CountBits = 12;
  localparam int WindowBits = 11;

  // RESET AND SYNCHRONISERS
  logic reset_n_sync;
  logic standby_sync;
  logic lead_sync;
  logic in_window_sync;
  logic pump_high_sync;
  logic beyond_sync;

  sscg_reset_synchroniser reset_synchroniser (
      .clk(clk),
      .reset_n_in(reset_n),
      .reset_n_out(reset_n_sync)
  );

  sscg_synchroniser #(
      .WIDTH(5)
  ) input_synchroniser (
      .clk(clk),
      .reset_n(reset_n_sync),
      .data_in({standby, lead, in_window, pump_high, beyond}),
      .data_out({standby_sync, lead_sync, in_window_sync, pump_high_sync, beyond_sync})
  );

  // REGISTERS
  logic [ 5:0] ratio_register;
  logic        spread_enable;
  logic        ratio_write;
  logic        recalibrate;
  logic        sequencer_pfd_reset;
  logic [15:0] status;
  logic [ 5:0] depth_code;
  logic [ 3:0] balance_code;

  sscg_registers #(
      .RATIO_RESET(RatioReset)
  ) registers (
      .clk(clk),
      .reset_n(reset_n_sync),
      .psel(psel),
      .penable(penable),
      .pwrite(pwrite),
      .paddr(paddr),
      .pwdata(pwdata),
      .prdata(prdata),
      .pready(pready),
      .ratio(ratio_register),
      .spread_enable(spread_enable),
      .ratio_write(ratio_write),
      .recalibrate(recalibrate),
      .status(status),
      .band(band),
      .trim(trim),
      .depth(depth),
      .depth_code(depth_code),
      .balance(balance),
      .balance_code(balance_code)
  );

  // SEQUENCER
  logic       band_done, band_failed;
  logic       trim_done, trim_failed;
  logic       lock_reached, wide_loss, spread_loss;
  logic       servo_search_done, servo_search_failed, tracking_failed, servo_stopped;
  logic       searching, failed, calibration_valid, depth_valid, standby_state;
  logic [2:0] failure;
  logic       ref_half_high, tick;
  logic       calibration_active, calibration_start;
  logic       lock_active, monitor_active;
  logic       servo_search_start, servo_spread_start, servo_spread_stop, servo_abort;

  sscg_sequencer #(
      .RATIO_RESET(RatioReset),
      .HALVER_HOLD(HalverHold),
      .PARK_CYCLES(ParkCycles),
      .BIAS_WAKE(BiasWake),
      .LOCK_TIMEOUT(LockTimeout),
      .GEAR_SETTLE(GearSettle),
      .SPREAD_SETTLE(SpreadSettle)
  ) sequencer (
      .clk(clk),
      .reset_n(reset_n_sync),
      .standby(standby_sync),
      .spread_enable(spread_enable),
      .ratio_register(ratio_register),
      .ratio_write(ratio_write),
      .recalibrate(recalibrate),
      .band_done(band_done),
      .band_failed(band_failed),
      .trim_done(trim_done),
      .trim_failed(trim_failed),
      .lock_reached(lock_reached),
      .wide_loss(wide_loss),
      .spread_loss(spread_loss),
      .servo_search_done(servo_search_done),
      .servo_search_failed(servo_search_failed),
      .tracking_failed(tracking_failed),
      .servo_stopped(servo_stopped),
      .halver_reset(halver_reset),
      .pfd_reset(sequencer_pfd_reset),
      .gear(gear),
      .pump_enable(pump_enable),
      .preset(preset),
      .enable(enable),
      .spread_on(spread_on),
      .run(run),
      .divider_run(divider_run),
      .triangle_run(triangle_run),
      .ratio(ratio),
      .locked(locked),
      .spreading(spreading),
      .searching(searching),
      .failed(failed),
      .failure(failure),
      .calibration_valid(calibration_valid),
      .depth_valid(depth_valid),
      .standby_state(standby_state),
      .ref_half_high(ref_half_high),
      .tick(tick),
      .calibration_active(calibration_active),
      .calibration_start(calibration_start),
      .lock_active(lock_active),
      .monitor_active(monitor_active),
      .servo_search_start(servo_search_start),
      .servo_spread_start(servo_spread_start),
      .servo_spread_stop(servo_spread_stop),
      .servo_abort(servo_abort)
  );

  // STATUS WORD
  assign status = {
    4'd0,
    failure,
    lead_sync,
    standby_state,
    depth_valid,
    calibration_valid,
    1'b0,  // ratio error, added by the register block
    failed,
    searching,
    spreading,
    locked
  };

  // FREQUENCY COUNTER
  logic                  count_ready, count_done, count_valid;
  logic [ CountBits-1:0] count;
  logic                  band_count_start, monitor_count_start;
  logic [WindowBits-1:0] band_window, monitor_window;

  sscg_frequency_counter #(
      .COUNT_BITS (CountBits),
      .WINDOW_BITS(WindowBits)
  ) frequency_counter (
      .clk(clk),
      .reset_n(reset_n_sync),
      .reset_n_async(reset_n),
      .feedback(feedback),
      .abort(!calibration_active && !monitor_active),
      .start(band_count_start || monitor_count_start),
      .ready(count_ready),
      .window_cycles(calibration_active ? band_window : monitor_window),
      .done(count_done),
      .valid(count_valid),
      .count(count)
  );

  // BAND SEARCH AND PUMP TRIM
  sscg_band_search #(
      .COUNT_BITS(CountBits),
      .WINDOW_BITS(WindowBits),
      .COARSE_WINDOW(CoarseWindow),
      .FINE_WINDOW(FineWindow),
      .SETTLE_CYCLES(BandSettle),
      .BAND_TOLERANCE(BandTolerance)
  ) band_search (
      .clk(clk),
      .reset_n(reset_n_sync),
      .active(calibration_active),
      .start(calibration_start),
      .band(band),
      .done(band_done),
      .failed(band_failed),
      .count_ready(count_ready),
      .count_start(band_count_start),
      .count_window(band_window),
      .count_done(count_done && calibration_active),
      .count_valid(count_valid),
      .count(count)
  );

  // The detector makes the trim's trial pulses from ref_half, so it leaves reset while calibrate is high.
  assign pfd_reset = sequencer_pfd_reset && !calibrate;

  sscg_pump_trim #(
      .SETTLE_CYCLES(TrimSettle),
      .TRIM_CYCLES  (TrimCycles)
  ) pump_trim (
      .clk(clk),
      .reset_n(reset_n_sync),
      .active(calibration_active),
      .start(calibration_start),
      .ref_half_high(ref_half_high),
      .pump_high(pump_high_sync),
      .trim(trim),
      .calibrate(calibrate),
      .pump_strobe(pump_strobe),
      .done(trim_done),
      .failed(trim_failed)
  );

  // LOCK
  sscg_lock_detector #(
      .LOCK_COUNT(LockCount),
      .LOSS_COUNT(WideLossCount)
  ) lock_detector (
      .clk(clk),
      .reset_n(reset_n_sync),
      .active(lock_active),
      .tick(tick),
      .in_window(in_window_sync),
      .lock_reached(lock_reached),
      .loss(wide_loss)
  );

  sscg_spread_monitor #(
      .COUNT_BITS(CountBits),
      .WINDOW_BITS(WindowBits),
      .PERIOD(2 * HalfPeriod),
      .TOLERANCE(MonitorTolerance)
  ) spread_monitor (
      .clk(clk),
      .reset_n(reset_n_sync),
      .active(monitor_active),
      .count_ready(count_ready),
      .count_start(monitor_count_start),
      .count_window(monitor_window),
      .count_done(count_done && monitor_active),
      .count_valid(count_valid),
      .count(count),
      .loss(spread_loss)
  );

  // TRIANGLE
  logic timer_hold, crossing, peak, peak_upper, peak_beyond;

  sscg_triangle_timer #(
      .HALF_PERIOD(HalfPeriod),
      .STROBE_LEAD(StrobeLead)
  ) triangle_timer (
      .clk(clk),
      .reset_n(reset_n_sync),
      .hold(timer_hold),
      .beyond(beyond_sync),
      .ramp_up(ramp_up),
      .centre(centre),
      .strobe(triangle_strobe),
      .crossing(crossing),
      .peak(peak),
      .peak_upper(peak_upper),
      .peak_beyond(peak_beyond)
  );

  sscg_depth_servo #(
      .CENTRE_HOLD(CentreHold),
      .RAMP_CROSSINGS(RampCrossings)
  ) depth_servo (
      .clk(clk),
      .reset_n(reset_n_sync),
      .search_start(servo_search_start),
      .spread_start(servo_spread_start),
      .spread_stop(servo_spread_stop),
      .abort(servo_abort),
      .crossing(crossing),
      .peak(peak),
      .peak_upper(peak_upper),
      .peak_beyond(peak_beyond),
      .timer_hold(timer_hold),
      .depth(depth),
      .balance(balance),
      .depth_code(depth_code),
      .balance_code(balance_code),
      .search_done(servo_search_done),
      .search_failed(servo_search_failed),
      .tracking_failed(tracking_failed),
      .stopped(servo_stopped)
  );

endmodule

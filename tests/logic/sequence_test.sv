// Self-checking sequence tests of the logic around a behavioural stand-in, one case a run (+case=NAME).
`timescale 1ns / 1ps

`define WAIT_FOR(what, condition, limit_us) \
  begin \
    realtime wait_start; \
    wait_start = $realtime; \
    while (!(condition) && $realtime - wait_start < (limit_us) * 1000.0) @(posedge clk); \
    waited = ($realtime - wait_start) / 1000.0; \
    if (!(condition)) fail($sformatf("%s not reached within %0.1f us", what, limit_us)); \
  end

module sequence_test;

  localparam real ClockNs = 20.0;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic standby = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [15:0] pwdata = '0;

  logic [15:0] prdata;
  logic pready, locked, spreading, halver_reset, pfd_reset, gear, calibrate, pump_strobe, pump_enable;
  logic preset, enable, spread_on, run, divider_run, ramp_up, triangle_run, centre, triangle_strobe;
  logic [4:0] trim, band;
  logic [5:0] ratio, depth;
  logic [3:0] balance;
  logic ref_half, lead, in_window, pump_high, beyond, feedback;

  sscg_logic dut (.*);
  analog_standin analog (.*);

  always #(ClockNs / 2) clk = !clk;

  // REGISTER MAP
  localparam logic [3:0] AddressRatio = 4'h0;
  localparam logic [3:0] AddressControl = 4'h1;
  localparam logic [3:0] AddressStatus = 4'h2;
  localparam logic [3:0] AddressBand = 4'h3;
  localparam logic [3:0] AddressTrim = 4'h4;
  localparam logic [3:0] AddressDepth = 4'h5;
  localparam logic [3:0] AddressBalance = 4'h6;

  localparam int StatusLocked = 0;
  localparam int StatusSpreading = 1;
  localparam int StatusSearching = 2;
  localparam int StatusFailed = 3;
  localparam int StatusRatioError = 4;
  localparam int StatusCalibrationValid = 5;
  localparam int StatusDepthValid = 6;
  localparam int StatusStandby = 7;

  int errors = 0;
  string case_name;

  task automatic fail(input string message);
    errors++;
    $display("ERROR at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // APB
  task automatic apb_write(input logic [3:0] address, input logic [15:0] data);
    @(posedge clk);
    #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge clk);
    #1 penable = 1'b1;
    @(posedge clk);
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
    @(posedge clk);
    #1 psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(posedge clk);
    #1 penable = 1'b1;
    @(posedge clk);
    data = prdata;
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic reset_and_release();
    reset_n = 1'b0;
    wait_cycles(5);
    #1 reset_n = 1'b1;
  endtask

  function automatic int nearest_band(input int divide_ratio);
    real best;
    int chosen;
    best = 1.0e12;
    chosen = 0;
    for (int code = 0; code < 32; code++) begin
      real distance;
      distance = analog.ring_hz(code) - divide_ratio * 25.0e6;
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        best = distance;
        chosen = code;
      end
    end
    return chosen;
  endfunction

  // MONITORS
  // Sampled just after each clock edge, so every logic output has its new value.
  logic last_gear = 1'b1, last_spread_on = 1'b0, last_centre = 1'b1, last_ramp_up = 1'b1;
  logic last_pump_enable = 1'b1;
  logic last_divider_run = 1'b0, last_pfd_reset = 1'b1, last_ref_half = 1'b0, last_strobe = 1'b0;
  logic [5:0] last_depth = '0;
  logic [3:0] last_balance = 4'd8;
  int since_divider_rise = 1000;
  bit divider_rise_on_fall = 1'b0;
  int since_reversal = 0;
  bit first_segment = 1'b0;
  int since_strobe = 1000;
  int releases = 0;
  int reversals_checked = 0;
  int spread_steps_checked = 0;
  bit checking = 1'b0;

  always @(posedge clk) begin
    #2;
    if (checking) begin
      // spread only in the spreading gear
      if (spread_on && gear) fail("spread_on high in the wide gear");
      if (last_gear && !gear && !centre) fail("gear shifted with the triangle away from its centre");
      if (!last_spread_on && spread_on && !centre) fail("spread_on rose with the triangle away from its centre");

      // release order
      since_divider_rise++;
      if (!last_divider_run && divider_run) begin
        since_divider_rise = 0;
        divider_rise_on_fall = last_ref_half && !ref_half;
      end
      // the trim's trial pulses come from the detector in calibrate, which is no loop release
      if (last_pfd_reset && !pfd_reset && !calibrate) begin
        releases++;
        if (since_divider_rise != 2) fail($sformatf("detector released %0d cycles after the divider", since_divider_rise));
        if (!divider_rise_on_fall) fail("divider run request not raised on a falling ref_half edge");
        if (!(last_ref_half && !ref_half)) fail("detector not released on a falling ref_half edge");
        if (!pump_enable) fail("detector released with the pump open");
        if (preset) fail("detector released with the filter parked");
      end
      if (!last_pump_enable && pump_enable && !preset && !(last_pfd_reset && !pfd_reset && !calibrate))
        fail("pump closed on vctrl apart from the detector release");
      if (!pfd_reset && !calibrate && (!pump_enable || !divider_run)) fail("detector running with the pump open or the divider stopped");

      // triangle timing
      since_reversal++;
      since_strobe++;
      if (!last_strobe && triangle_strobe) since_strobe = 0;
      if (last_centre && !centre) begin
        since_reversal = 0;
        first_segment = 1'b1;
      end
      if (!centre && !last_centre && last_ramp_up != ramp_up) begin
        if (since_reversal != (first_segment ? 384 : 768))
          fail($sformatf("reversal after %0d cycles", since_reversal));
        if (since_strobe != 2) fail($sformatf("comparator strobed %0d cycles before a reversal", since_strobe));
        reversals_checked++;
        since_reversal = 0;
        first_segment = 1'b0;
      end
      if (spread_on && !centre && !last_centre && (depth != last_depth || balance != last_balance)) begin
        if (first_segment || since_reversal != 384)
          fail($sformatf("depth or balance stepped %0d cycles after a reversal", since_reversal));
        spread_steps_checked++;
      end
    end
    last_gear = gear;
    last_spread_on = spread_on;
    last_centre = centre;
    last_ramp_up = ramp_up;
    last_divider_run = divider_run;
    last_pfd_reset = pfd_reset;
    last_pump_enable = pump_enable;
    last_ref_half = ref_half;
    last_strobe = triangle_strobe;
    last_depth = depth;
    last_balance = balance;
  end

  // Lock is claimed only after 48 detector cycles in the window, and never while calibration has failed.
  int cycles_in_window = 0;
  logic last_locked = 1'b0;
  always @(posedge ref_half) cycles_in_window = in_window ? cycles_in_window + 1 : 0;
  always @(posedge clk) begin
    #2;
    if (checking && locked && !last_locked && cycles_in_window < 48)
      fail($sformatf("lock claimed after %0d detector cycles in the window", cycles_in_window));
    last_locked = locked;
  end

  always @(posedge clk) begin
    #2;
    if (checking && locked && dut.failed) fail("locked while failed");
  end

  // SERVO TRIALS
  // Each depth and balance trial is printed with the decisions that end it, for the replay of the
  // bench's search in the unit tests.
  always @(posedge clk) begin
    if (dut.depth_servo.crossing && dut.depth_servo.peaks == 4'd2
        && dut.depth_servo.state == dut.depth_servo.DEPTH_TRIAL)
      $display("depth_trial code %0d beyond_upper %0d beyond_lower %0d", depth, dut.depth_servo.upper_beyond,
               dut.depth_servo.lower_beyond);
    if (dut.depth_servo.peak && dut.depth_servo.peaks == 4'd8
        && dut.depth_servo.state == dut.depth_servo.BALANCE_TRIAL)
      $display("balance_trial code %0d depth %0d beyond_upper %0d", balance, depth, dut.depth_servo.peak_beyond);
    if (dut.depth_servo.search_done)
      $display("depth_search upper %0d lower %0d depth %0d balance %0d failed %0d", dut.depth_servo.upper_code,
               dut.depth_servo.lower_code, dut.depth_code, dut.balance_code, dut.depth_servo.search_failed);
  end

  // STEPS SHARED BY THE CASES
  real waited;
  logic [15:0] value;
  real cold_lock_us;
  int expected_band;

  task automatic check_trim_trials(input int expected);
    if (analog.trial_edges.size() != 5) fail($sformatf("%0d trim trials instead of 5", analog.trial_edges.size()));
    for (int i = 0; i < analog.trial_edges.size(); i++)
      if (analog.trial_edges[i] != 16) fail($sformatf("trim trial %0d spans %0d detector cycles", i, analog.trial_edges[i]));
    if (trim != expected) fail($sformatf("trim %0d, expected %0d", trim, expected));
  endtask

  task automatic cold_start_to_lock();
    realtime start;
    reset_and_release();
    start = $realtime;
    checking = 1'b1;
    wait_cycles(3);
    if (!(halver_reset && pfd_reset && preset && run && enable)) fail("cold start does not park with the halver and detector held");
    if (!dut.searching) fail("searching not shown at cold start");
    `WAIT_FOR("search done", dut.searching === 1'b0, 40.0)
    $display("park_and_search_us = %0.2f", ($realtime - start) / 1000.0);
    `WAIT_FOR("locked", locked === 1'b1, 40.0)
    cold_lock_us = ($realtime - start) / 1000.0;
    $display("cold_lock_us = %0.2f", cold_lock_us);
    if (band != expected_band) fail($sformatf("band %0d, expected %0d", band, expected_band));
    if (!dut.sequencer.calibration_valid) fail("calibration not valid after the search");
    if (releases != 1) fail($sformatf("%0d detector releases at cold start", releases));
  endtask

  task automatic servo_to_spreading(input int expected_depth);
    realtime shifted;
    `WAIT_FOR("depth search done", dut.sequencer.depth_valid === 1'b1, 1000.0)
    $display("depth_search_us = %0.1f", waited);
    if (dut.depth_code != expected_depth) fail($sformatf("depth code %0d, expected %0d", dut.depth_code, expected_depth));
    if (!gear || spread_on) fail("depth search ended outside the wide gear");
    `WAIT_FOR("gear", gear === 1'b0, 20.0)
    shifted = $realtime;
    `WAIT_FOR("spread_on", spread_on === 1'b1, 5.0)
    `WAIT_FOR("triangle start", centre === 1'b0, 5.0)
    if (depth != 0) fail("depth not at zero when the triangle started");
    shifted = $realtime;
    while (depth != dut.depth_code && $realtime - shifted < 800_000.0) @(posedge clk);
    $display("soft_start_periods = %0.2f", ($realtime - shifted) / (1536.0 * ClockNs));
    if (($realtime - shifted) / (1536.0 * ClockNs) < 8.0 || ($realtime - shifted) / (1536.0 * ClockNs) > 12.0)
      fail("depth ramp not about ten periods");
    if (!spreading) fail("spreading not shown");
  endtask

  task automatic hold_spreading(input int periods, input int expected_depth);
    real margin, upper, lower;
    int lowest_code, highest_code;
    analog.highest_peak = -10.0;
    analog.lowest_peak = 10.0;
    lowest_code = 63;
    highest_code = 0;
    repeat (periods) begin
      repeat (1536) begin
        @(posedge clk);
        if (dut.depth_code < lowest_code) lowest_code = dut.depth_code;
        if (dut.depth_code > highest_code) highest_code = dut.depth_code;
      end
      if (!locked || !spreading) fail("lock or spreading lost while spreading steadily");
    end
    $display("tracking_codes = %0d %0d", lowest_code, highest_code);
    if (highest_code > expected_depth + 1 || lowest_code + 1 < expected_depth)
      fail($sformatf("depth code wandered from %0d to %0d", lowest_code, highest_code));
    $display("spreading_peaks = %0.3f %0.3f (threshold units)", analog.highest_peak, analog.lowest_peak);
    // one depth code of dither, and a little for the balance kicks
    margin = 1.0 / expected_depth + 0.03;
    upper = 1.0 - analog.comparator_offset;
    lower = -1.0 - analog.comparator_offset;
    if (analog.highest_peak > upper + margin || analog.highest_peak < upper - margin
        || analog.lowest_peak < lower - margin || analog.lowest_peak > lower + margin)
      fail("triangle peaks not on the thresholds while spreading");
  endtask

  task automatic check_search(input int upper, input int lower);
    if (dut.depth_servo.upper_code != upper || dut.depth_servo.lower_code != lower)
      fail($sformatf("search codes %0d and %0d, expected %0d and %0d", dut.depth_servo.upper_code,
                     dut.depth_servo.lower_code, upper, lower));
  endtask

  // CASES
  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold_start";
    analog.fastest_hz = 1.01e9;  // band 17 is 601 MHz, nearest 600 MHz
    expected_band = nearest_band(24);

    if (case_name == "cold_start") begin
      // Cold start, depth servo, gear shift, soft start and steady spreading.
      cold_start_to_lock();
      check_trim_trials(19);
      servo_to_spreading(37);
      hold_spreading(6, 37);
      apb_read(AddressStatus, value);
      if (value[StatusLocked] !== 1'b1 || value[StatusSpreading] !== 1'b1 || value[StatusFailed] !== 1'b0
          || value[StatusCalibrationValid] !== 1'b1 || value[StatusDepthValid] !== 1'b1)
        fail($sformatf("status reads %h", value));
      apb_read(AddressBand, value);
      if (value != band) fail("band read-back");
      apb_read(AddressTrim, value);
      if (value != 19) fail("trim read-back");
      apb_read(AddressDepth, value);
      if (value[13:8] != dut.depth_code) fail("depth read-back");
      apb_read(AddressRatio, value);
      if (value != 24 || ratio != 24) fail("ratio at reset");
      if (reversals_checked < 20 || spread_steps_checked < 20)
        fail($sformatf("only %0d reversals and %0d spread steps checked", reversals_checked, spread_steps_checked));
    end else if (case_name == "servo_mismatch") begin
      // An unbalanced triangle and an offset comparator: the servo must still centre it.
      analog.threshold_code = 22.0;
      analog.slope_mismatch = 0.04;
      analog.comparator_offset = 0.02;
      cold_start_to_lock();
      `WAIT_FOR("depth search done", dut.sequencer.depth_valid === 1'b1, 1000.0)
      if (dut.depth_code < 20 || dut.depth_code > 24) fail($sformatf("depth code %0d, expected 20 to 24", dut.depth_code));
      if (dut.balance_code < 2 || dut.balance_code > 4)
        fail($sformatf("balance code %0d, expected 2 to 4 against 4%% more down slope", dut.balance_code));
      `WAIT_FOR("spreading", spreading === 1'b1, 800.0)
      wait_cycles(40 * 1536);
      hold_spreading(20, 22);
    end else if (case_name == "search") begin
      // The depth search alone, on a triangle and thresholds given as plus arguments, for the unit
      // tests that replay the printed trials with the bench's own rule.
      real setting;
      if ($value$plusargs("threshold=%f", setting)) analog.threshold_code = setting;
      if ($value$plusargs("offset=%f", setting)) analog.comparator_offset = setting;
      if ($value$plusargs("slope_mismatch=%f", setting)) analog.slope_mismatch = setting;
      cold_start_to_lock();
      `WAIT_FOR("depth search done", dut.sequencer.depth_valid === 1'b1 || dut.failed === 1'b1, 1000.0)
      $display("depth_search_us = %0.1f", waited);
      if (dut.failed) fail("depth search failed");
    end else if (case_name == "servo_shift_up" || case_name == "servo_shift_down") begin
      // Both thresholds shifted the same way: each search finds its own code, the depth is set to
      // their mean, and tracking re-centres the triangle and holds that depth. The comparator's
      // offset counts downward here, so -0.07 lifts both thresholds by 7 % of their size.
      analog.threshold_code = 33.0;
      analog.comparator_offset = case_name == "servo_shift_up" ? -0.07 : 0.2;
      cold_start_to_lock();
      servo_to_spreading(32);
      if (case_name == "servo_shift_up") check_search(35, 30);
      else check_search(26, 39);
      if (dut.balance_code < 7 || dut.balance_code > 9)
        fail($sformatf("balance code %0d on a balanced triangle", dut.balance_code));
      wait_cycles(30 * 1536);
      hold_spreading(20, 32);
    end else if (case_name == "servo_low" || case_name == "servo_high") begin
      // The servo at the low and high ends of the depth range, judged through the spread itself.
      int target;
      target = case_name == "servo_low" ? 9 : 58;
      analog.threshold_code = target;
      cold_start_to_lock();
      servo_to_spreading(target);
      hold_spreading(6, target);
    end else if (case_name == "standby") begin
      // Standby keeps the codes, wakes without a search and relocks within 5 us.
      int kept_band, kept_trim, kept_depth;
      realtime woke;
      cold_start_to_lock();
      servo_to_spreading(37);
      hold_spreading(2, 37);
      kept_band = band;
      kept_trim = trim;
      kept_depth = dut.depth_code;
      #1 standby = 1'b1;
      wait_cycles(8);
      if (run || enable || !pfd_reset || pump_enable || preset || !centre || triangle_run || spread_on || locked)
        fail("standby outputs");
      wait_cycles(5000);
      if (band != kept_band || trim != kept_trim || dut.depth_code != kept_depth) fail("codes lost in standby");
      apb_read(AddressStatus, value);
      if (value[StatusStandby] !== 1'b1 || value[StatusCalibrationValid] !== 1'b1) fail("standby status");
      #1 standby = 1'b0;
      woke = $realtime;
      fork
        begin
          while ($realtime - woke < 30_000.0) begin
            @(posedge clk);
            if (dut.searching || preset) fail("search or park after a wake-up with calibration valid");
          end
        end
        `WAIT_FOR("relock", locked === 1'b1, 5.0)
      join_any
      $display("relock_us = %0.2f", ($realtime - woke) / 1000.0);
      if (releases != 2) fail($sformatf("%0d detector releases", releases));
      `WAIT_FOR("spreading after wake-up", spreading === 1'b1, 30.0)
      if (dut.depth_code != kept_depth || band != kept_band || trim != kept_trim) fail("codes changed by wake-up");
      wait fork;
    end else if (case_name == "standby_in_search") begin
      // Standby during the search clears calibration, so the wake-up runs the whole cold start.
      reset_and_release();
      checking = 1'b1;
      wait_cycles(200);
      if (!dut.searching) fail("not searching 4 us after reset");
      #1 standby = 1'b1;
      wait_cycles(100);
      if (dut.sequencer.calibration_valid) fail("calibration valid after standby during the search");
      analog.trial_edges.delete();
      #1 standby = 1'b0;
      wait_cycles(10);
      if (!dut.searching || !preset) fail("wake-up without calibration did not start a cold start");
      `WAIT_FOR("locked", locked === 1'b1, 40.0)
      if (band != expected_band) fail($sformatf("band %0d after the repeated search", band));
      check_trim_trials(19);
    end else if (case_name == "ratio") begin
      // A ratio outside 16 to 32 is refused and kept out; a good one runs the whole cold start.
      cold_start_to_lock();
      apb_write(AddressRatio, 16'd33);
      wait_cycles(4);
      apb_read(AddressStatus, value);
      if (value[StatusRatioError] !== 1'b1) fail("ratio 33 not refused");
      if (ratio != 24 || !locked || dut.searching) fail("refused ratio disturbed the loop");
      apb_write(AddressRatio, 16'd15);
      apb_write(AddressStatus, 16'h0010);
      apb_read(AddressStatus, value);
      if (value[StatusRatioError] !== 1'b0) fail("ratio error not cleared by writing one");
      apb_write(AddressRatio, 16'h0110);
      apb_read(AddressStatus, value);
      if (value[StatusRatioError] !== 1'b1 || ratio != 24) fail("ratio 272 not refused");
      apb_write(AddressRatio, 16'd28);
      wait_cycles(3);
      if (!dut.searching || !preset || locked) fail("ratio write did not start a cold start");
      if (ratio != 28) fail("ratio 28 not applied");
      apb_read(AddressStatus, value);
      if (value[StatusRatioError] !== 1'b0 || value[StatusCalibrationValid] !== 1'b0) fail("status after a good ratio");
      expected_band = nearest_band(28);
      `WAIT_FOR("locked at 700 MHz", locked === 1'b1, 40.0)
      if (band != expected_band) fail($sformatf("band %0d at 700 MHz, expected %0d", band, expected_band));
    end else if (case_name == "no_band") begin
      // No band reaches the target: failed within a bounded time, never locked.
      analog.fastest_hz = 0.45e9;
      reset_and_release();
      checking = 1'b1;
      `WAIT_FOR("failed", dut.failed === 1'b1, 40.0)
      $display("failed_after_us = %0.2f", waited);
      if (dut.sequencer.failure != 3'd1) fail($sformatf("failure cause %0d instead of band", dut.sequencer.failure));
      wait_cycles(20000);
      if (!dut.failed || dut.searching || locked) fail("failed state left without recalibrate or reset");
      analog.fastest_hz = 1.01e9;
      apb_write(AddressControl, 16'h0003);
      `WAIT_FOR("locked after recalibrate", locked === 1'b1, 40.0)
      if (dut.failed || band != expected_band) fail("recalibrate did not recover");
    end else if (case_name == "trim_end") begin
      // The trim runs out of range.
      analog.trim_zero = 40.0;
      reset_and_release();
      checking = 1'b1;
      `WAIT_FOR("failed", dut.failed === 1'b1, 40.0)
      if (dut.sequencer.failure != 3'd2) fail($sformatf("failure cause %0d instead of trim", dut.sequencer.failure));
      wait_cycles(5000);
      if (locked || !dut.failed) fail("lock claimed after a failed trim");
    end else if (case_name == "depth_end") begin
      // The triangle cannot reach its threshold at any depth code.
      analog.threshold_code = 80.0;
      cold_start_to_lock();
      `WAIT_FOR("failed", dut.failed === 1'b1, 1000.0)
      if (dut.sequencer.failure != 3'd4) fail($sformatf("failure cause %0d instead of depth", dut.sequencer.failure));
      wait_cycles(5000);
      if (locked || spread_on || !dut.failed) fail("lock or spread after a failed depth search");
    end else if (case_name == "no_lock") begin
      // The loop cannot lock on the band found.
      analog.lock_range = 0.0;
      reset_and_release();
      checking = 1'b1;
      `WAIT_FOR("failed", dut.failed === 1'b1, 150.0)
      if (dut.sequencer.failure != 3'd3) fail($sformatf("failure cause %0d instead of lock", dut.sequencer.failure));
    end else if (case_name == "loss_spreading") begin
      // Loss of lock while spreading is found by the frequency count and relocks on the held codes.
      cold_start_to_lock();
      servo_to_spreading(37);
      hold_spreading(2, 37);
      analog.unlocked = 1'b1;
      `WAIT_FOR("locked after the loop slipped", locked === 1'b0, 70.0)
      $display("loss_found_us = %0.2f", waited);
      wait_cycles(4);
      if (!gear || spread_on || !centre)
        fail($sformatf("relock not in the wide gear with the triangle centred (gear %b, spread_on %b, centre %b)", gear, spread_on, centre));
      analog.unlocked = 1'b0;
      `WAIT_FOR("relock", locked === 1'b1, 10.0)
      if (dut.searching) fail("search after loss of lock");
      `WAIT_FOR("spreading again", spreading === 1'b1, 30.0)
    end else if (case_name == "loss_wide") begin
      // Loss of lock in the wide gear, during the depth search.
      cold_start_to_lock();
      wait_cycles(2000);
      analog.unlocked = 1'b1;
      `WAIT_FOR("locked after the loop slipped", locked === 1'b0, 1.0)
      analog.unlocked = 1'b0;
      `WAIT_FOR("relock", locked === 1'b1, 10.0)
      `WAIT_FOR("depth search done", dut.sequencer.depth_valid === 1'b1, 1000.0)
      if (dut.depth_code != 37) fail($sformatf("depth code %0d after a relock", dut.depth_code));
    end else if (case_name == "spread_disable") begin
      // Spread disabled: the depth ramps down, then the loop returns to the wide gear still locked.
      cold_start_to_lock();
      servo_to_spreading(37);
      apb_write(AddressControl, 16'h0000);
      `WAIT_FOR("spreading", spreading === 1'b0, 800.0)
      if (gear != 1'b1 || spread_on || !locked || depth != 0) fail("not back in the wide gear, locked");
      apb_write(AddressControl, 16'h0001);
      `WAIT_FOR("spreading again", spreading === 1'b1, 10.0)
    end else begin
      fail($sformatf("no case named %s", case_name));
    end

    $display("case %s: %s (%0d errors)", case_name, errors == 0 ? "PASS" : "FAIL", errors);
    $finish;
  end

endmodule

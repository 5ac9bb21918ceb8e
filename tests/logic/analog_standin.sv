// Behavioural stand-in for the analog macro's status lines, for logic tests only.
`timescale 1ns / 1ps

module analog_standin (
    input  logic       clk,
    input  logic       halver_reset,
    input  logic       pfd_reset,
    input  logic       gear,
    input  logic [4:0] trim,
    input  logic       calibrate,
    input  logic       pump_strobe,
    input  logic       pump_enable,
    input  logic       preset,
    input  logic       enable,
    input  logic       spread_on,
    input  logic [4:0] band,
    input  logic       run,
    input  logic [5:0] ratio,
    input  logic       divider_run,
    input  logic       ramp_up,
    input  logic       triangle_run,
    input  logic       centre,
    input  logic [5:0] depth,
    input  logic [3:0] balance,
    input  logic       triangle_strobe,
    output logic       ref_half,
    output logic       lead,
    output logic       in_window,
    output logic       pump_high,
    output logic       beyond,
    output logic       feedback
);

  // SETTINGS, changed by the testbench
  real fastest_hz = 1.0e9;  // band 0 at the park level
  real band_step = 0.04;  // each band divides the frequency by 1 + band_step more
  real lock_range = 0.15;  // the loop locks when the band lies within this fraction of the target
  real lock_delay_ns = 4000.0;  // closed loop to in_window
  real relock_delay_ns = 1000.0;  // the same after a wake-up with vctrl kept
  real trim_zero = 19.5;  // trim code that nulls the net trial charge
  real threshold_code = 37.0;  // depth code that puts a centred peak on the threshold
  real slope_mismatch = 0.0;  // extra down slope at balance 8
  real comparator_offset = 0.0;  // in units of the threshold
  bit  unlocked = 1'b0;  // forces the loop out of lock
  real unlocked_offset = 0.02;  // frequency error while forced out

  // RECORDS, read by the testbench
  real triangle_position = 0.0;  // in units of the threshold
  real highest_peak = 0.0;
  real lowest_peak = 0.0;
  int  trial_edges[$];  // ref_half rises inside each low pump_strobe
  int  edges_in_trial = 0;
  bit  loop_locked = 1'b0;
  bit  warm = 1'b0;  // vctrl held since the last lock

  // HALVER
  always_ff @(posedge clk or posedge halver_reset) begin
    if (halver_reset) ref_half <= 1'b0;
    else ref_half <= !ref_half;
  end

  // DIVIDER RUN RETIMED ON REF_HALF
  logic retimed;
  always_ff @(posedge ref_half or negedge divider_run) begin
    if (!divider_run) retimed <= 1'b0;
    else retimed <= 1'b1;
  end

  function automatic real ring_hz(input int code);
    return fastest_hz / (1.0 + band_step * code);
  endfunction

  function automatic real target_hz();
    return ratio * 25.0e6;
  endfunction

  function automatic bit lockable();
    real error;
    error = ring_hz(band) / target_hz() - 1.0;
    return error < lock_range && error > -lock_range;
  endfunction

  // LOOP
  // The loop locks a fixed time after the detector is released, if the band can reach the target.
  realtime released_at;
  bit released = 1'b0;
  always @(posedge clk) begin
    if (preset) begin
      loop_locked <= 1'b0;
      warm        <= 1'b0;
    end
    if (!run || !enable || unlocked) loop_locked <= 1'b0;
    if (pfd_reset || !run || !enable || !pump_enable || unlocked) begin
      released <= 1'b0;
    end else if (!released) begin
      released    <= 1'b1;
      released_at = $realtime;
    end else if (!loop_locked && lockable()
                 && $realtime - released_at >= (warm ? relock_delay_ns : lock_delay_ns)) begin
      loop_locked <= 1'b1;
      warm        <= 1'b1;
    end
  end

  assign in_window = loop_locked && !pfd_reset;
  assign lead = !loop_locked && ring_hz(band) < target_hz();

  // FEEDBACK
  initial begin
    feedback = 1'b0;
    forever begin
      if (retimed && run && enable) begin
        if (loop_locked) begin
          @(posedge ref_half);
          #0.1 feedback = 1'b1;
          #10 feedback = 1'b0;
        end else begin
          #(0.5e9 * ratio / (ring_hz(band) * (unlocked ? 1.0 + unlocked_offset : 1.0)));
          feedback = !feedback;
        end
      end else begin
        feedback = 1'b0;
        @(posedge clk);
      end
    end
  end

  // PUMP TRIM COMPARATOR
  always @(posedge ref_half) if (!pump_strobe) edges_in_trial++;
  always @(negedge pump_strobe) edges_in_trial = 0;
  always @(posedge pump_strobe) begin
    if (calibrate) begin
      trial_edges.push_back(edges_in_trial);
      pump_high <= #1 trim_zero - trim > 0.0;
    end
  end
  initial pump_high = 1'b0;

  // TRIANGLE
  real up_slope, down_slope;
  always @(posedge clk) begin
    up_slope   = depth / (384.0 * threshold_code);
    down_slope = up_slope * (15.0 + balance / 8.0) / 16.0 * (1.0 + slope_mismatch);
    if (centre || !triangle_run) triangle_position = 0.0;
    else if (ramp_up) triangle_position = triangle_position + up_slope;
    else triangle_position = triangle_position - down_slope;
    if (triangle_position > highest_peak) highest_peak = triangle_position;
    if (triangle_position < lowest_peak) lowest_peak = triangle_position;
  end

  always @(posedge triangle_strobe) begin
    if (ramp_up) beyond <= #1 triangle_position + comparator_offset > 1.0;
    else beyond <= #1 triangle_position + comparator_offset < -1.0;
  end
  initial beyond = 1'b0;

endmodule

triangle generator over one modulation period with its depth decisions
.include corner.spice
.include $ROOT/analog/comparator.sp
.include $ROOT/analog/triangle_generator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* Trapezoidal steps ring undamped in the currents of capacitors held by the summer stand-in, so xmu
* takes a little damping.
.option method=trap xmu=0.49
.param icopy=20u depth_code=32 balance_code=8
.param release=3u segment=15.36u strobe_lead=40n
.param stop_time={release + 2*segment + 0.2u}

* SUPPLIES AND SUMMER STAND-IN
Vdd vdd 0 {vdd}
Vsummer summer 0 1.0
Vmod_p summer mod_p 0
Vmod_n summer mod_n 0
Icopy i_copy 0 {icopy}

* TIMING DRIVERS
Vramp ramp_source 0 pulse(0 {vdd} {release + segment/2} 80p 80p {segment} {2*segment})
Rramp ramp_source ramp_gate 100
Xramp ramp_gate 0 0 vdd vdd ramp_up sky130_fd_sc_hd__inv_2
Vcentre centre_source 0 pulse(0 {vdd} {release} 80p 80p 1 2)
Rcentre centre_source centre_gate 100
Xcentre centre_gate 0 0 vdd vdd centre sky130_fd_sc_hd__inv_2
Vstrobe strobe_source 0 pulse({vdd} 0 {release + segment/2 - strobe_lead} 80p 80p 10n {segment})
Rstrobe strobe_source strobe_gate 100
Xstrobe strobe_gate 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2
Vrun run_source 0 0
Rrun run_source run_gate 100
Xrun run_gate 0 0 vdd vdd run sky130_fd_sc_hd__inv_2

* CODE DRIVERS
Vdepth5 depth5_source 0 {vdd*(1 - floor(depth_code/32) + 2*floor(depth_code/64))}
Vdepth4 depth4_source 0 {vdd*(1 - floor(depth_code/16) + 2*floor(depth_code/32))}
Vdepth3 depth3_source 0 {vdd*(1 - floor(depth_code/8) + 2*floor(depth_code/16))}
Vdepth2 depth2_source 0 {vdd*(1 - floor(depth_code/4) + 2*floor(depth_code/8))}
Vdepth1 depth1_source 0 {vdd*(1 - floor(depth_code/2) + 2*floor(depth_code/4))}
Vdepth0 depth0_source 0 {vdd*(1 - depth_code + 2*floor(depth_code/2))}
Vbalance3 balance3_source 0 {vdd*(1 - floor(balance_code/8) + 2*floor(balance_code/16))}
Vbalance2 balance2_source 0 {vdd*(1 - floor(balance_code/4) + 2*floor(balance_code/8))}
Vbalance1 balance1_source 0 {vdd*(1 - floor(balance_code/2) + 2*floor(balance_code/4))}
Vbalance0 balance0_source 0 {vdd*(1 - balance_code + 2*floor(balance_code/2))}
Xdepth5 depth5_source 0 0 vdd vdd depth5 sky130_fd_sc_hd__inv_2
Xdepth4 depth4_source 0 0 vdd vdd depth4 sky130_fd_sc_hd__inv_2
Xdepth3 depth3_source 0 0 vdd vdd depth3 sky130_fd_sc_hd__inv_2
Xdepth2 depth2_source 0 0 vdd vdd depth2 sky130_fd_sc_hd__inv_2
Xdepth1 depth1_source 0 0 vdd vdd depth1 sky130_fd_sc_hd__inv_2
Xdepth0 depth0_source 0 0 vdd vdd depth0 sky130_fd_sc_hd__inv_2
Xbalance3 balance3_source 0 0 vdd vdd balance3 sky130_fd_sc_hd__inv_2
Xbalance2 balance2_source 0 0 vdd vdd balance2 sky130_fd_sc_hd__inv_2
Xbalance1 balance1_source 0 0 vdd vdd balance1 sky130_fd_sc_hd__inv_2
Xbalance0 balance0_source 0 0 vdd vdd balance0 sky130_fd_sc_hd__inv_2

* BLOCK UNDER TEST
Xtriangle i_copy ramp_up run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 strobe mod_p mod_n beyond vdd 0 triangle_generator

* LOGIC LOAD
Xbeyond_load beyond 0 0 vdd vdd beyond_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let release = 3e-6
let segment = 15.36e-6
let lead = 40e-9
let icopy = @icopy[dc]
let upper_time = release + segment/2 - lead
let lower_time = upper_time + segment
let centre_time = release - 0.1e-6
let missing = 0
let wrong = 0
let trial = 0
let code = 32
let code_at_threshold = 32

* Code 32 first, then two steps below and above the code that puts the peak on the threshold.
while trial < 3
  if trial = 1
    let code = code_at_threshold - 2
  end
  if trial = 2
    let code = code_at_threshold + 2
  end
  if trial > 0
    let bit = 5
    while bit >= 0
      let weight = 2^bit
      let level = supply * (1 - floor(code/weight) + 2*floor(code/(2*weight)))
      alter vdepth$&bit dc = $&level
      let bit = bit - 1
    end
  end
  tran 2n 33.92u 0 10n
  let supply = v(vdd)[0]
  let half = supply/2
  let modulation = i(vmod_p) - i(vmod_n)
  let source_difference = v(xtriangle.source_p) - v(xtriangle.source_n)
  let high_threshold = v(xtriangle.threshold_high) - v(xtriangle.source_n)
  let low_threshold = v(xtriangle.source_n) - v(xtriangle.threshold_low)
  let triangle_offset = v(xtriangle.triangle) - v(xtriangle.centre_level)
* A failed measure keeps its old value, so every result starts from an impossible one.
  let unset = 1e3
  let upper_peak = unset
  let lower_peak = unset
  let upper_limit = unset
  let lower_limit = unset
  let upper_swing = unset
  let lower_swing = unset
  let centre_current = unset
  let upper_current = unset
  let lower_current = unset
  let decision_high = unset
  let decision_low = unset
  meas tran upper_peak find source_difference at=$&upper_time
  meas tran lower_peak find source_difference at=$&lower_time
  meas tran upper_limit find high_threshold at=$&upper_time
  meas tran lower_limit find low_threshold at=$&lower_time
  meas tran upper_swing find triangle_offset at=$&upper_time
  meas tran lower_swing find triangle_offset at=$&lower_time
  let window = 20e-9
  let centre_start = centre_time - 0.4e-6
  let upper_start = upper_time - window
  let lower_start = lower_time - window
  meas tran centre_current avg modulation from=$&centre_start to=$&centre_time
  meas tran upper_current avg modulation from=$&upper_start to=$&upper_time
  meas tran lower_current avg modulation from=$&lower_start to=$&lower_time
  let decide_high_at = upper_time + 20e-9
  let decide_low_at = lower_time + 20e-9
  meas tran decision_high find v(beyond) at=$&decide_high_at
  meas tran decision_low find v(beyond) at=$&decide_low_at
  let found = abs(upper_peak) < 1 and abs(lower_peak) < 1 and abs(upper_limit) < 1 and abs(lower_limit) < 1
  let found = found and abs(upper_swing) < 1 and abs(lower_swing) < 1 and abs(centre_current) < 1
  let found = found and abs(upper_current) < 1 and abs(lower_current) < 1 and abs(decision_high) < 10 and abs(decision_low) < 10
  if found = 0
    let missing = missing + 1
  end
  let beyond_high = 0
  let beyond_low = 0
  if decision_high > half
    let beyond_high = 1
  end
  if decision_low > half
    let beyond_low = 1
  end
  let lower_peak = -lower_peak
  echo "run_code = $&code"
  let upper_peak_mv = upper_peak * 1000
  let upper_limit_mv = upper_limit * 1000
  let lower_peak_mv = lower_peak * 1000
  let lower_limit_mv = lower_limit * 1000
  echo "upper_peak_mv_$&code = $&upper_peak_mv"
  echo "upper_threshold_mv_$&code = $&upper_limit_mv"
  echo "lower_peak_mv_$&code = $&lower_peak_mv"
  echo "lower_threshold_mv_$&code = $&lower_limit_mv"
  echo "decision_high_$&code = $&beyond_high"
  echo "decision_low_$&code = $&beyond_low"
  if trial = 0
    let code_at_threshold = floor(0.5 + 32 * (upper_limit/upper_peak + lower_limit/lower_peak)/2)
    let peak_at_threshold_pct = 100 * (upper_current - centre_current) / icopy * upper_limit / upper_peak
    let trough_at_threshold_pct = 100 * (centre_current - lower_current) / icopy * lower_limit / lower_peak
    let upper_swing_mv = upper_swing * 1000
    let lower_swing_mv = lower_swing * 1000
    let discharge_excess_pct = 100 * ((upper_swing - lower_swing) / (2 * upper_swing) - 1)
    echo "triangle_upper_mv = $&upper_swing_mv"
    echo "discharge_excess_pct = $&discharge_excess_pct"
    echo "triangle_lower_mv = $&lower_swing_mv"
    echo "code_at_threshold = $&code_at_threshold"

*   straight-line fit of the modulation against the triangle over the falling ramp
    let samples = 11
    let swing = vector(samples)
    let current = vector(samples)
    let k = 0
    while k < samples
      let sample_at = upper_time + lead + 0.5e-6 + k * (segment - 1e-6) / (samples - 1)
      let sample_start = sample_at - window
      let point_swing = unset
      let point_current = unset
      meas tran point_swing find triangle_offset at=$&sample_at
      meas tran point_current avg modulation from=$&sample_start to=$&sample_at
      if abs(point_swing) > 1 or abs(point_current) > 1
        let missing = missing + 1
      end
      let swing[k] = point_swing
      let current[k] = point_current
      let k = k + 1
    end
    let swing_mean = mean(swing)
    let current_mean = mean(current)
    let slope = mean((swing - swing_mean) * (current - current_mean)) / mean((swing - swing_mean) * (swing - swing_mean))
    let residual = current - current_mean - slope * (swing - swing_mean)
    let linearity_error_pct = 100 * vecmax(abs(residual)) / (vecmax(current) - vecmin(current))
    let transconductance_us = slope * 1e6
    echo "linearity_error_pct = $&linearity_error_pct"
    echo "transconductance_us = $&transconductance_us"
    echo "peak_at_threshold_pct = $&peak_at_threshold_pct"
    echo "trough_at_threshold_pct = $&trough_at_threshold_pct"
  end
  if trial = 0
    echo "decision_high = $&beyond_high"
    echo "decision_low = $&beyond_low"
  end
  if trial = 1
    let wrong = wrong + beyond_high + beyond_low
    echo "decision_high_below = $&beyond_high"
    echo "decision_low_below = $&beyond_low"
  end
  if trial = 2
    let wrong = wrong + 2 - beyond_high - beyond_low
    echo "decision_high_above = $&beyond_high"
    echo "decision_low_above = $&beyond_low"
  end
  let trial = trial + 1
end
echo "wrong_decisions = $&wrong"
echo "missing_measures = $&missing"
.endc
.end

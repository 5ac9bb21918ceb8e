spread under mismatch from the ratio chain of the summer and the triangle generator
.include corner.spice
.include $ROOT/analog/comparator.sp
.include $ROOT/analog/triangle_generator.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param depth_code=0 vctrl_level=0.85 band_code=16

* MISMATCH
* The kit draws its mismatch when the netlist is read, so each seed is set with setseed and the netlist
* read again with mc_source. The same seed gives the same draw.
.param MC_MM_SWITCH=1

* The spread is a difference of 1% between two points of a sweep, so the tolerances are tightened.
.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* SUPPLIES AND BIAS INPUT
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_level}

* OSCILLATOR PATH
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Rpump_load vdd bias_pump 50k
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd 0 current_summer
Vcopy_probe i_copy i_copy_t 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0
Xtriangle i_copy_t ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 strobe mod_p_t mod_n_t beyond vdd 0 triangle_generator
Xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd 0 ring_oscillator
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1

* STATIC LEVELS
* Each level comes from a kit inverter, so every source holds the opposite level.
Venable_in enable_in 0 0
Xenable enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_in spread_in 0 0
Xspread spread_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vrun_in run_in 0 {vdd}
Xrun run_in 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Vtriangle_run_in triangle_run_in 0 0
Vramp_in ramp_in 0 0
Xramp ramp_in 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1
Vcentre_in centre_in 0 {vdd}
Xcentre centre_in 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vstrobe_in strobe_in 0 {vdd}
Xstrobe strobe_in 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1
Xtriangle_run triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1
Vband4 band4_in 0 {vdd*(1 - floor(band_code/16) + 2*floor(band_code/32))}
Vband3 band3_in 0 {vdd*(1 - floor(band_code/8) + 2*floor(band_code/16))}
Vband2 band2_in 0 {vdd*(1 - floor(band_code/4) + 2*floor(band_code/8))}
Vband1 band1_in 0 {vdd*(1 - floor(band_code/2) + 2*floor(band_code/4))}
Vband0 band0_in 0 {vdd*(1 - band_code + 2*floor(band_code/2))}
Xband4 band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Xband3 band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Xband2 band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Xband1 band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Xband0 band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1
Vdepth5 depth5_in 0 {vdd*(1 - floor(depth_code/32) + 2*floor(depth_code/64))}
Vdepth4 depth4_in 0 {vdd*(1 - floor(depth_code/16) + 2*floor(depth_code/32))}
Vdepth3 depth3_in 0 {vdd*(1 - floor(depth_code/8) + 2*floor(depth_code/16))}
Vdepth2 depth2_in 0 {vdd*(1 - floor(depth_code/4) + 2*floor(depth_code/8))}
Vdepth1 depth1_in 0 {vdd*(1 - floor(depth_code/2) + 2*floor(depth_code/4))}
Vdepth0 depth0_in 0 {vdd*(1 - depth_code + 2*floor(depth_code/2))}
Xdepth5 depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Xdepth4 depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Xdepth3 depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Xdepth2 depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Xdepth1 depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Xdepth0 depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
Vbalance3 balance3_in 0 0
Vbalance2 balance2_in 0 {vdd}
Vbalance1 balance1_in 0 {vdd}
Vbalance0 balance0_in 0 {vdd}
Xbalance3 balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Xbalance2 balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Xbalance1 balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Xbalance0 balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

* INTEGRATOR FORCED
* The depth code is zero, so the integrator's own currents are off, and the bench sweeps its node in a slow
* transient, up 150 mV and down to 150 mV below the centre. Separate operating points near the lower
* extreme sometimes land on a false solution, and a transient stays on the real one.
Vforce xtriangle.triangle 0 pwl(0 1.15 1u 1.15)
.option method=gear

.save v(xtriangle.source_p) v(xtriangle.threshold_high) v(xtriangle.threshold_low) v(xtriangle.centre_level) v(xtriangle.triangle)
.save @m.xsummer.xmdp.msky130_fd_pr__pfet_01v8_lvt[id] i(vcopy_probe) i(vmod_p_probe) i(vmod_n_probe)
.save @m.xtriangle.xmthreshold_feed.msky130_fd_pr__pfet_01v8[id] @m.xtriangle.xmthreshold_sink.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
let seeds = 20
let spread = vector(seeds)
let copy_ratio = vector(seeds)
let feed_ratio = vector(seeds)
let sink_ratio = vector(seeds)
let modulation_gain = vector(seeds)
let missing = 0
let spread_min = 0
let spread_max = 0
* Vectors made before the first analysis live in the constant plot and survive every later one.
let seed = 1
let index = 0
let centre = 0
let unset = 1e3
let top = 0
let bottom = 0
let high_current = 0
let low_current = 0
let high_level = 0
let low_level = 0
let high_modulation = 0
let low_modulation = 0
let feed_value = 0
let sink_value = 0
let copy_value = 0
let value = 0
let control_ua = 0
let high_mv = 0
let low_mv = 0
while seed <= seeds
  setseed $&seed
  mc_source
  op
  let centre = v(xtriangle.centre_level)
  let top = centre + 0.15
  let bottom = centre - 0.15
  alter @vforce[pwl] = [ 0 $&centre 1e-6 $&centre 51e-6 $&top 151e-6 $&bottom ]
  tran 0.5u 151u 0 0.2u
  let ictrl = @m.xsummer.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]
  let upper_difference = v(xtriangle.source_p) - v(xtriangle.threshold_high)
  let lower_difference = v(xtriangle.source_p) - v(xtriangle.threshold_low)
  let level = v(xtriangle.triangle) - v(xtriangle.centre_level)
  let feed_copy = abs(@m.xtriangle.xmthreshold_feed.msky130_fd_pr__pfet_01v8[id] / i(vcopy_probe))
  let sink_copy = abs(@m.xtriangle.xmthreshold_sink.msky130_fd_pr__nfet_01v8[id] / i(vcopy_probe))
  let copy_control = abs(i(vcopy_probe)) / ictrl
  let modulation = i(vmod_p_probe) - i(vmod_n_probe)
* A failed measure keeps its old value, so each starts from an impossible one.
  let high_current = unset
  let low_current = unset
  let high_level = unset
  let low_level = unset
  let high_modulation = unset
  let low_modulation = unset
  let feed_value = unset
  let sink_value = unset
  let copy_value = unset
  meas tran high_current find ictrl when upper_difference=0 rise=1
  meas tran low_current find ictrl when lower_difference=0 fall=1
  meas tran high_level find level when upper_difference=0 rise=1
  meas tran low_level find level when lower_difference=0 fall=1
  meas tran high_modulation find modulation when upper_difference=0 rise=1
  meas tran low_modulation find modulation when lower_difference=0 fall=1
  meas tran feed_value find feed_copy at=1e-6
  meas tran sink_value find sink_copy at=1e-6
  meas tran copy_value find copy_control at=1e-6
  if abs(high_current) > 1 or abs(low_current) > 1 or abs(high_level) > 1 or abs(low_level) > 1
    let missing = missing + 1
  end
  if abs(high_modulation) > 1 or abs(low_modulation) > 1 or feed_value > 1 or sink_value > 1 or copy_value > 1
    let missing = missing + 1
  end

  let index = seed - 1
  let spread[index] = 200 * (high_current - low_current) / (high_current + low_current)
  let copy_ratio[index] = copy_value
  let feed_ratio[index] = feed_value
  let sink_ratio[index] = sink_value
  let modulation_gain[index] = (high_current - low_current) / (high_modulation - low_modulation)
  let value = spread[index]
  let control_ua = 1e6 * (high_current + low_current) / 2
  let high_mv = 1000 * high_level
  let low_mv = 1000 * low_level
  echo "spread_pct_seed_$&seed = $&value"
  echo "ictrl_ua_seed_$&seed = $&control_ua"
  echo "extremes_mv_seed_$&seed = $&high_mv $&low_mv"
  let seed = seed + 1
end
let spread_mean = mean(spread)
let spread_sigma = sqrt(mean((spread - spread_mean) * (spread - spread_mean)) * seeds / (seeds - 1))
let sigma_of_spread_pct = 100 * spread_sigma / spread_mean
let copy_mean = mean(copy_ratio)
let copy_sigma_pct = 100 * sqrt(mean((copy_ratio - copy_mean) * (copy_ratio - copy_mean)) * seeds / (seeds - 1)) / copy_mean
echo "spread_mean_pct = $&spread_mean"
echo "spread_sigma_pct = $&spread_sigma"
echo "sigma_of_spread_pct = $&sigma_of_spread_pct"
let spread_min = vecmin(spread)
let spread_max = vecmax(spread)
echo "spread_min_pct = $&spread_min"
echo "spread_max_pct = $&spread_max"
echo "copy_ratio_mean = $&copy_mean"
echo "copy_ratio_sigma_pct = $&copy_sigma_pct"
let feed_mean = mean(feed_ratio)
let feed_sigma_pct = 100 * sqrt(mean((feed_ratio - feed_mean) * (feed_ratio - feed_mean)) * seeds / (seeds - 1)) / feed_mean
let sink_mean = mean(sink_ratio)
let sink_sigma_pct = 100 * sqrt(mean((sink_ratio - sink_mean) * (sink_ratio - sink_mean)) * seeds / (seeds - 1)) / sink_mean
let gain_mean = mean(modulation_gain)
let gain_sigma_pct = 100 * sqrt(mean((modulation_gain - gain_mean) * (modulation_gain - gain_mean)) * seeds / (seeds - 1)) / gain_mean
echo "feed_ratio_mean = $&feed_mean"
echo "feed_ratio_sigma_pct = $&feed_sigma_pct"
echo "sink_ratio_mean = $&sink_mean"
echo "sink_ratio_sigma_pct = $&sink_sigma_pct"
echo "modulation_gain_mean = $&gain_mean"
echo "modulation_gain_sigma_pct = $&gain_sigma_pct"
echo "missing_measures = $&missing"
.endc
.end

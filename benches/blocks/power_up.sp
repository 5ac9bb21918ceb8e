power-up of bias, V-I converter, summer and triangle generator with the ring stopped
.include corner.spice
.include $ROOT/analog/comparator.sp
.include $ROOT/analog/triangle_generator.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param depth_code=32 vctrl_level=0.85 band_code=16 ramp=1u

* SUPPLIES AND BIAS INPUT
* Supply, bench logic, parked vctrl and the die's bias generator all ramp from zero together.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vbench vbench 0 pwl(0 0 {ramp} {vdd})
Vvctrl vctrl 0 pwl(0 0 {ramp} {vctrl_level})
.subckt generator out vdd
Ireference gate 0 pwl(0 0 1u 10u)
XMdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout out gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
Xgenerator bias_in vbench generator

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
* Each level comes from a kit inverter whose input follows a rail, so it ramps with the supply.
Eenable_in enable_in 0 vbench 0 0
Xenable enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Espread_in spread_in 0 vbench 0 0
Xspread spread_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Erun_in run_in 0 vbench 0 1
Xrun run_in 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Etriangle_run_in triangle_run_in 0 vbench 0 0
Xtriangle_run triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1
Eband4 band4_in 0 vbench 0 {(1 - floor(band_code/16) + 2*floor(band_code/32))}
Eband3 band3_in 0 vbench 0 {(1 - floor(band_code/8) + 2*floor(band_code/16))}
Eband2 band2_in 0 vbench 0 {(1 - floor(band_code/4) + 2*floor(band_code/8))}
Eband1 band1_in 0 vbench 0 {(1 - floor(band_code/2) + 2*floor(band_code/4))}
Eband0 band0_in 0 vbench 0 {(1 - band_code + 2*floor(band_code/2))}
Xband4 band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Xband3 band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Xband2 band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Xband1 band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Xband0 band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1
Edepth5 depth5_in 0 vbench 0 {(1 - floor(depth_code/32) + 2*floor(depth_code/64))}
Edepth4 depth4_in 0 vbench 0 {(1 - floor(depth_code/16) + 2*floor(depth_code/32))}
Edepth3 depth3_in 0 vbench 0 {(1 - floor(depth_code/8) + 2*floor(depth_code/16))}
Edepth2 depth2_in 0 vbench 0 {(1 - floor(depth_code/4) + 2*floor(depth_code/8))}
Edepth1 depth1_in 0 vbench 0 {(1 - floor(depth_code/2) + 2*floor(depth_code/4))}
Edepth0 depth0_in 0 vbench 0 {(1 - depth_code + 2*floor(depth_code/2))}
Xdepth5 depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Xdepth4 depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Xdepth3 depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Xdepth2 depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Xdepth1 depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Xdepth0 depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
Ebalance3 balance3_in 0 vbench 0 0
Ebalance2 balance2_in 0 vbench 0 1
Ebalance1 balance1_in 0 vbench 0 1
Ebalance0 balance0_in 0 vbench 0 1
Xbalance3 balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Xbalance2 balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Xbalance1 balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Xbalance0 balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

Vramp_source ramp_in 0 0
Xramp ramp_in 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1
Ecentre centre_in 0 vbench 0 0
Xcentre centre_in 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Estrobe strobe_in 0 vbench 0 1
Xstrobe strobe_in 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 5n 40u 0 5n uic
let unset = 1e3
let missing = 0
* final value of every bias, its range over the run, and when i_copy and the centre level settle
let copy_ua = unset
let copy_current = -1e6 * i(vcopy_probe)
meas tran copy_ua avg copy_current from=39.5e-6 to=40e-6
echo "i_copy_ua = $&copy_ua"
if abs(copy_ua) > 100
  let missing = missing + 1
end
let copy_settled = unset
let copy_target = 0.99 * copy_ua
meas tran copy_settled when copy_current=$&copy_target cross=last
let copy_settled_us = 1e6 * copy_settled
echo "i_copy_settled_us = $&copy_settled_us"
if abs(copy_settled) > 1
  let missing = missing + 1
end
foreach node bias_vi i_vi bias_n bias_p mod_p mod_n i_copy xsummer.sum xsummer.source_cascode xsummer.k_cascode xsummer.cascode xtriangle.bias_n xtriangle.cascode xtriangle.centre_level xtriangle.source_p xtriangle.source_n xtriangle.threshold_high xtriangle.threshold_low xtriangle.sink_reference xtriangle.dac_sum xtriangle.discharge_top xtriangle.triangle xbias.mirror_gate xbias.cascode_gate preset_level
  let final = unset
  let lowest = unset
  let highest = unset
  meas tran final avg v($node) from=39.5e-6 to=40e-6
  meas tran lowest min v($node)
  meas tran highest max v($node)
  if abs(final) > 10
    let missing = missing + 1
  end
  echo "final_v_$node = $&final"
  echo "range_v_$node = $&lowest $&highest"
end
let centre_final = unset
let centre_settled = unset
meas tran centre_final avg v(xtriangle.centre_level) from=39.5e-6 to=40e-6
let centre_target = centre_final - 0.002
meas tran centre_settled when v(xtriangle.centre_level)=$&centre_target cross=last
let centre_settled_us = 1e6 * centre_settled
echo "centre_settled_us = $&centre_settled_us"
if abs(centre_settled) > 1
  let missing = missing + 1
end
echo "missing_measures = $&missing"
.endc
.end

characterise: triangle slope per depth code, servo threshold, threshold crossings and balance step
.include corner.spice
.param vctrl_level = 0.85
.param depth_code = 60
.csparam supply = {vdd}
.csparam depth = {depth_code}
* Trapezoidal steps ring undamped in capacitors held by the bench's vctrl source; xmu damps them.
.option method=trap xmu=0.49
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_level}

* STATIC CODES
* Each code is a kit inverter driven by a bench source, so a source at 0 sets its bit. The ring is
* stopped, spread_on is high and the integrator runs.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_on_in spread_on_in 0 0
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vrun_in run_in 0 {vdd}
Xrun_drive run_in 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Vtriangle_run_in triangle_run_in 0 0
Xtriangle_run_drive triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1
Vband4_in band4_in 0 {vdd}
Xband4_drive band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vband3_in band3_in 0 {vdd}
Xband3_drive band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vband2_in band2_in 0 {vdd}
Xband2_drive band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vband1_in band1_in 0 {vdd}
Xband1_drive band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vband0_in band0_in 0 {vdd}
Xband0_drive band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1
Vdepth5_in depth5_in 0 {vdd * (1 - floor(depth_code / 32) + 2 * floor(depth_code / 64))}
Xdepth5_drive depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Vdepth4_in depth4_in 0 {vdd * (1 - floor(depth_code / 16) + 2 * floor(depth_code / 32))}
Xdepth4_drive depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Vdepth3_in depth3_in 0 {vdd * (1 - floor(depth_code / 8) + 2 * floor(depth_code / 16))}
Xdepth3_drive depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Vdepth2_in depth2_in 0 {vdd * (1 - floor(depth_code / 4) + 2 * floor(depth_code / 8))}
Xdepth2_drive depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Vdepth1_in depth1_in 0 {vdd * (1 - floor(depth_code / 2) + 2 * floor(depth_code / 4))}
Xdepth1_drive depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Vdepth0_in depth0_in 0 {vdd * (1 - depth_code + 2 * floor(depth_code / 2))}
Xdepth0_drive depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
* balance 8, stepped by the balance trial
Vbalance3_in balance3_in 0 pwl(0 0 1 0)
Xbalance3_drive balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Vbalance2_in balance2_in 0 pwl(0 {vdd} 1 {vdd})
Xbalance2_drive balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Vbalance1_in balance1_in 0 {vdd}
Xbalance1_drive balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Vbalance0_in balance0_in 0 {vdd}
Xbalance0_drive balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

* RAMP AND CENTRE
* centre falls at 1 us; ramp_up falls a quarter period later (upper peak near 8.68 us) and rises a
* half period after that (lower peak near 24.04 us). Both come through 100 ohm and two kit inverters.
Vcentre_source centre_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Rcentre_source centre_source centre_r 100
Xcentre_first centre_r 0 0 vbench vbench centre_b sky130_fd_sc_hd__inv_1
Xcentre_second centre_b 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vramp_up_source ramp_up_source 0 pwl(0 {vdd} 8.68u {vdd} 8.6801u 0 24.04u 0 24.0401u {vdd})
Rramp_up_source ramp_up_source ramp_up_r 100
Xramp_up_first ramp_up_r 0 0 vbench vbench ramp_up_b sky130_fd_sc_hd__inv_1
Xramp_up_second ramp_up_b 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1

* STROBE
* Held low: these trials make no decisions.
Vstrobe_in strobe_in 0 {vdd}
Xstrobe_drive strobe_in 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1

* NODE SETS
* At ss, Newton found a false operating point with the pair's sources at 2.45 V, above the supply, once
* ramp_up was low. These node sets start every operating point near the real one.
.nodeset v(xtriangle.source_p)=0.57 v(xtriangle.source_n)=0.57 v(xtriangle.threshold_high)=0.62
.nodeset v(xtriangle.threshold_low)=0.51 v(xtriangle.triangle)=1.15 v(xtriangle.centre_level)=1.15

* OSCILLATOR AND TRIANGLE GENERATOR
* Ammeters sit in i_copy, mod_p and mod_n between the oscillator and the triangle generator.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
Vcopy_probe i_copy_t i_copy 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0
Xtriangle i_copy_t ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 strobe mod_p_t mod_n_t beyond vdd 0 triangle_generator
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1
Xbuffer clk clk_out vdd 0 output_buffer ; the stopped clock's next stage
Cload clk_out 0 100f

.control
set wr_singlescale
save strobe beyond vcopy_probe#branch vmod_p_probe#branch vmod_n_probe#branch
save xtriangle.source_p xtriangle.threshold_high xtriangle.threshold_low

* PERIOD WITHOUT STROBES
tran 10n 24.3u 0 50n
wrdata triangle.txt v(strobe) v(beyond) i(vcopy_probe) i(vmod_p_probe) i(vmod_n_probe) v(xtriangle.source_p) v(xtriangle.threshold_high) v(xtriangle.threshold_low)
setplot const
destroy all

* DOWN SLOPE AT BALANCE 8, 12 AND 4
* One transient holds three falls from the centre, released at 1, 19 and 37 us at balance 8, 12 and 4,
* with the code stepped while the triangle is held. A fresh operating point for each code can land on a
* false point of the xhigh_po model, with segments at gigavolts and i_copy near zero. Each hold lasts
* 10 us, since the held triangle returns to the centre with a time constant of about 2 us. Each slope
* is taken from 4 us after its release, once the release's slow recovery in the pair's cascode bias has
* died away. The fall at balance 8 also gives the time at which the falling ramp crosses the lower
* threshold.
alter @vramp_up_source[pwl] = [ 0 0 1 0 ]
alter @vcentre_source[pwl] = [ 0 $&supply 1e-6 $&supply 1.0001e-6 0 9e-6 0 9.0001e-6 $&supply 19e-6 $&supply 19.0001e-6 0 27e-6 0 27.0001e-6 $&supply 37e-6 $&supply 37.0001e-6 0 ]
alter @vbalance2_in[pwl] = [ 0 $&supply 9.5e-6 $&supply 9.5001e-6 0 ]
alter @vbalance3_in[pwl] = [ 0 0 27.5e-6 0 27.5001e-6 $&supply ]
tran 10n 45u 0 50n
wrdata balance.txt i(vmod_p_probe) i(vmod_n_probe) i(vcopy_probe) v(xtriangle.source_p) v(xtriangle.threshold_low)
.endc
.end

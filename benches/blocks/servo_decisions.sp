servo decisions of the triangle generator between its V-I converter and stopped oscillator
.include corner.spice
.include $ROOT/analog/comparator.sp
.include $ROOT/analog/triangle_generator.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include $ROOT/analog/edge_shaper.sp
.include $ROOT/analog/oscillator.sp
.include $ROOT/analog/output_buffer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap xmu=0.49
.param depth_code=32 vctrl_level=0.85 band_code=16
.param release=1u segment=15.36u strobe_lead=40n

* SUPPLIES AND BIAS INPUT
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_level}

* OSCILLATOR PATH
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Rpump_load vdd bias_pump 50k
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
Vcopy_probe i_copy i_copy_t 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0
Xtriangle i_copy_t ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 strobe mod_p_t mod_n_t beyond vdd 0 triangle_generator
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1

* STATIC LEVELS
* Each level comes from a kit inverter, so every source holds the opposite level.
Venable_in enable_in 0 0
Xenable enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_in spread_in 0 {vdd}
Xspread spread_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vrun_in run_in 0 {vdd}
Xrun run_in 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Vtriangle_run_in triangle_run_in 0 0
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

* TIMING
* ramp_up falls at the first reversal, a quarter period after the centre is released, and the strobe
* rises 40 ns ahead of each reversal, as the logic times them.
Vramp ramp_in 0 pulse({vdd} 0 {release + segment/2} 100p 100p {segment} {2*segment})
Rramp ramp_in ramp_r 100
Xramp_first ramp_r 0 0 vbench vbench ramp_b sky130_fd_sc_hd__inv_1
Xramp_second ramp_b 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1
Vcentre centre_in 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
Rcentre centre_in centre_r 100
Xcentre_first centre_r 0 0 vbench vbench centre_b sky130_fd_sc_hd__inv_1
Xcentre_second centre_b 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vstrobe strobe_in 0 pulse(0 {vdd} {release + segment/2 - strobe_lead} 100p 100p 10n {segment})
Rstrobe strobe_in strobe_r 100
Xstrobe_first strobe_r 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_2
Xstrobe_second strobe_b 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_4

* STEP GRID
* A latch regenerates in tens of picoseconds, and an implicit step of nanoseconds holds it balanced
* until the strobe falls. These breakpoints keep the step at 50 ps from 2 ns before each strobe to 4 ns
* after it falls.
Vgrid grid 0 pwl(0 0
+ 8638.00n 0.00 8638.05n 0.01 8638.10n 0.00 8638.15n 0.01 8638.20n 0.00 8638.25n 0.01 8638.30n 0.00 8638.35n 0.01 8638.40n 0.00 8638.45n 0.01
+ 8638.50n 0.00 8638.55n 0.01 8638.60n 0.00 8638.65n 0.01 8638.70n 0.00 8638.75n 0.01 8638.80n 0.00 8638.85n 0.01 8638.90n 0.00 8638.95n 0.01
+ 8639.00n 0.00 8639.05n 0.01 8639.10n 0.00 8639.15n 0.01 8639.20n 0.00 8639.25n 0.01 8639.30n 0.00 8639.35n 0.01 8639.40n 0.00 8639.45n 0.01
+ 8639.50n 0.00 8639.55n 0.01 8639.60n 0.00 8639.65n 0.01 8639.70n 0.00 8639.75n 0.01 8639.80n 0.00 8639.85n 0.01 8639.90n 0.00 8639.95n 0.01
+ 8640.00n 0.00 8640.05n 0.01 8640.10n 0.00 8640.15n 0.01 8640.20n 0.00 8640.25n 0.01 8640.30n 0.00 8640.35n 0.01 8640.40n 0.00 8640.45n 0.01
+ 8640.50n 0.00 8640.55n 0.01 8640.60n 0.00 8640.65n 0.01 8640.70n 0.00 8640.75n 0.01 8640.80n 0.00 8640.85n 0.01 8640.90n 0.00 8640.95n 0.01
+ 8641.00n 0.00 8641.05n 0.01 8641.10n 0.00 8641.15n 0.01 8641.20n 0.00 8641.25n 0.01 8641.30n 0.00 8641.35n 0.01 8641.40n 0.00 8641.45n 0.01
+ 8641.50n 0.00 8641.55n 0.01 8641.60n 0.00 8641.65n 0.01 8641.70n 0.00 8641.75n 0.01 8641.80n 0.00 8641.85n 0.01 8641.90n 0.00 8641.95n 0.01
+ 8642.00n 0.00 8642.05n 0.01 8642.10n 0.00 8642.15n 0.01 8642.20n 0.00 8642.25n 0.01 8642.30n 0.00 8642.35n 0.01 8642.40n 0.00 8642.45n 0.01
+ 8642.50n 0.00 8642.55n 0.01 8642.60n 0.00 8642.65n 0.01 8642.70n 0.00 8642.75n 0.01 8642.80n 0.00 8642.85n 0.01 8642.90n 0.00 8642.95n 0.01
+ 8643.00n 0.00 8643.05n 0.01 8643.10n 0.00 8643.15n 0.01 8643.20n 0.00 8643.25n 0.01 8643.30n 0.00 8643.35n 0.01 8643.40n 0.00 8643.45n 0.01
+ 8643.50n 0.00 8643.55n 0.01 8643.60n 0.00 8643.65n 0.01 8643.70n 0.00 8643.75n 0.01 8643.80n 0.00 8643.85n 0.01 8643.90n 0.00 8643.95n 0.01
+ 8644.00n 0.00 8644.05n 0.01 8644.10n 0.00 8644.15n 0.01 8644.20n 0.00 8644.25n 0.01 8644.30n 0.00 8644.35n 0.01 8644.40n 0.00 8644.45n 0.01
+ 8644.50n 0.00 8644.55n 0.01 8644.60n 0.00 8644.65n 0.01 8644.70n 0.00 8644.75n 0.01 8644.80n 0.00 8644.85n 0.01 8644.90n 0.00 8644.95n 0.01
+ 8645.00n 0.00 8645.05n 0.01 8645.10n 0.00 8645.15n 0.01 8645.20n 0.00 8645.25n 0.01 8645.30n 0.00 8645.35n 0.01 8645.40n 0.00 8645.45n 0.01
+ 8645.50n 0.00 8645.55n 0.01 8645.60n 0.00 8645.65n 0.01 8645.70n 0.00 8645.75n 0.01 8645.80n 0.00 8645.85n 0.01 8645.90n 0.00 8645.95n 0.01
+ 8646.00n 0.00 8646.05n 0.01 8646.10n 0.00 8646.15n 0.01 8646.20n 0.00 8646.25n 0.01 8646.30n 0.00 8646.35n 0.01 8646.40n 0.00 8646.45n 0.01
+ 8646.50n 0.00 8646.55n 0.01 8646.60n 0.00 8646.65n 0.01 8646.70n 0.00 8646.75n 0.01 8646.80n 0.00 8646.85n 0.01 8646.90n 0.00 8646.95n 0.01
+ 8647.00n 0.00 8647.05n 0.01 8647.10n 0.00 8647.15n 0.01 8647.20n 0.00 8647.25n 0.01 8647.30n 0.00 8647.35n 0.01 8647.40n 0.00 8647.45n 0.01
+ 8647.50n 0.00 8647.55n 0.01 8647.60n 0.00 8647.65n 0.01 8647.70n 0.00 8647.75n 0.01 8647.80n 0.00 8647.85n 0.01 8647.90n 0.00 8647.95n 0.01
+ 8648.00n 0.00 8648.05n 0.01 8648.10n 0.00 8648.15n 0.01 8648.20n 0.00 8648.25n 0.01 8648.30n 0.00 8648.35n 0.01 8648.40n 0.00 8648.45n 0.01
+ 8648.50n 0.00 8648.55n 0.01 8648.60n 0.00 8648.65n 0.01 8648.70n 0.00 8648.75n 0.01 8648.80n 0.00 8648.85n 0.01 8648.90n 0.00 8648.95n 0.01
+ 8649.00n 0.00 8649.05n 0.01 8649.10n 0.00 8649.15n 0.01 8649.20n 0.00 8649.25n 0.01 8649.30n 0.00 8649.35n 0.01 8649.40n 0.00 8649.45n 0.01
+ 8649.50n 0.00 8649.55n 0.01 8649.60n 0.00 8649.65n 0.01 8649.70n 0.00 8649.75n 0.01 8649.80n 0.00 8649.85n 0.01 8649.90n 0.00 8649.95n 0.01
+ 8650.00n 0.00 8650.05n 0.01 8650.10n 0.00 8650.15n 0.01 8650.20n 0.00 8650.25n 0.01 8650.30n 0.00 8650.35n 0.01 8650.40n 0.00 8650.45n 0.01
+ 8650.50n 0.00 8650.55n 0.01 8650.60n 0.00 8650.65n 0.01 8650.70n 0.00 8650.75n 0.01 8650.80n 0.00 8650.85n 0.01 8650.90n 0.00 8650.95n 0.01
+ 8651.00n 0.00 8651.05n 0.01 8651.10n 0.00 8651.15n 0.01 8651.20n 0.00 8651.25n 0.01 8651.30n 0.00 8651.35n 0.01 8651.40n 0.00 8651.45n 0.01
+ 8651.50n 0.00 8651.55n 0.01 8651.60n 0.00 8651.65n 0.01 8651.70n 0.00 8651.75n 0.01 8651.80n 0.00 8651.85n 0.01 8651.90n 0.00 8651.95n 0.01
+ 8652.00n 0.00 8652.05n 0.01 8652.10n 0.00 8652.15n 0.01 8652.20n 0.00 8652.25n 0.01 8652.30n 0.00 8652.35n 0.01 8652.40n 0.00 8652.45n 0.01
+ 8652.50n 0.00 8652.55n 0.01 8652.60n 0.00 8652.65n 0.01 8652.70n 0.00 8652.75n 0.01 8652.80n 0.00 8652.85n 0.01 8652.90n 0.00 8652.95n 0.01
+ 8653.00n 0.00 8653.05n 0.01 8653.10n 0.00 8653.15n 0.01 8653.20n 0.00 8653.25n 0.01 8653.30n 0.00 8653.35n 0.01 8653.40n 0.00 8653.45n 0.01
+ 8653.50n 0.00 8653.55n 0.01 8653.60n 0.00 8653.65n 0.01 8653.70n 0.00 8653.75n 0.01 8653.80n 0.00 8653.85n 0.01 8653.90n 0.00 8653.95n 0.01
+ 8654.00n 0.00 23998.00n 0.00 23998.05n 0.01 23998.10n 0.00 23998.15n 0.01 23998.20n 0.00 23998.25n 0.01 23998.30n 0.00 23998.35n 0.01 23998.40n 0.00
+ 23998.45n 0.01 23998.50n 0.00 23998.55n 0.01 23998.60n 0.00 23998.65n 0.01 23998.70n 0.00 23998.75n 0.01 23998.80n 0.00 23998.85n 0.01 23998.90n 0.00
+ 23998.95n 0.01 23999.00n 0.00 23999.05n 0.01 23999.10n 0.00 23999.15n 0.01 23999.20n 0.00 23999.25n 0.01 23999.30n 0.00 23999.35n 0.01 23999.40n 0.00
+ 23999.45n 0.01 23999.50n 0.00 23999.55n 0.01 23999.60n 0.00 23999.65n 0.01 23999.70n 0.00 23999.75n 0.01 23999.80n 0.00 23999.85n 0.01 23999.90n 0.00
+ 23999.95n 0.01 24000.00n 0.00 24000.05n 0.01 24000.10n 0.00 24000.15n 0.01 24000.20n 0.00 24000.25n 0.01 24000.30n 0.00 24000.35n 0.01 24000.40n 0.00
+ 24000.45n 0.01 24000.50n 0.00 24000.55n 0.01 24000.60n 0.00 24000.65n 0.01 24000.70n 0.00 24000.75n 0.01 24000.80n 0.00 24000.85n 0.01 24000.90n 0.00
+ 24000.95n 0.01 24001.00n 0.00 24001.05n 0.01 24001.10n 0.00 24001.15n 0.01 24001.20n 0.00 24001.25n 0.01 24001.30n 0.00 24001.35n 0.01 24001.40n 0.00
+ 24001.45n 0.01 24001.50n 0.00 24001.55n 0.01 24001.60n 0.00 24001.65n 0.01 24001.70n 0.00 24001.75n 0.01 24001.80n 0.00 24001.85n 0.01 24001.90n 0.00
+ 24001.95n 0.01 24002.00n 0.00 24002.05n 0.01 24002.10n 0.00 24002.15n 0.01 24002.20n 0.00 24002.25n 0.01 24002.30n 0.00 24002.35n 0.01 24002.40n 0.00
+ 24002.45n 0.01 24002.50n 0.00 24002.55n 0.01 24002.60n 0.00 24002.65n 0.01 24002.70n 0.00 24002.75n 0.01 24002.80n 0.00 24002.85n 0.01 24002.90n 0.00
+ 24002.95n 0.01 24003.00n 0.00 24003.05n 0.01 24003.10n 0.00 24003.15n 0.01 24003.20n 0.00 24003.25n 0.01 24003.30n 0.00 24003.35n 0.01 24003.40n 0.00
+ 24003.45n 0.01 24003.50n 0.00 24003.55n 0.01 24003.60n 0.00 24003.65n 0.01 24003.70n 0.00 24003.75n 0.01 24003.80n 0.00 24003.85n 0.01 24003.90n 0.00
+ 24003.95n 0.01 24004.00n 0.00 24004.05n 0.01 24004.10n 0.00 24004.15n 0.01 24004.20n 0.00 24004.25n 0.01 24004.30n 0.00 24004.35n 0.01 24004.40n 0.00
+ 24004.45n 0.01 24004.50n 0.00 24004.55n 0.01 24004.60n 0.00 24004.65n 0.01 24004.70n 0.00 24004.75n 0.01 24004.80n 0.00 24004.85n 0.01 24004.90n 0.00
+ 24004.95n 0.01 24005.00n 0.00 24005.05n 0.01 24005.10n 0.00 24005.15n 0.01 24005.20n 0.00 24005.25n 0.01 24005.30n 0.00 24005.35n 0.01 24005.40n 0.00
+ 24005.45n 0.01 24005.50n 0.00 24005.55n 0.01 24005.60n 0.00 24005.65n 0.01 24005.70n 0.00 24005.75n 0.01 24005.80n 0.00 24005.85n 0.01 24005.90n 0.00
+ 24005.95n 0.01 24006.00n 0.00 24006.05n 0.01 24006.10n 0.00 24006.15n 0.01 24006.20n 0.00 24006.25n 0.01 24006.30n 0.00 24006.35n 0.01 24006.40n 0.00
+ 24006.45n 0.01 24006.50n 0.00 24006.55n 0.01 24006.60n 0.00 24006.65n 0.01 24006.70n 0.00 24006.75n 0.01 24006.80n 0.00 24006.85n 0.01 24006.90n 0.00
+ 24006.95n 0.01 24007.00n 0.00 24007.05n 0.01 24007.10n 0.00 24007.15n 0.01 24007.20n 0.00 24007.25n 0.01 24007.30n 0.00 24007.35n 0.01 24007.40n 0.00
+ 24007.45n 0.01 24007.50n 0.00 24007.55n 0.01 24007.60n 0.00 24007.65n 0.01 24007.70n 0.00 24007.75n 0.01 24007.80n 0.00 24007.85n 0.01 24007.90n 0.00
+ 24007.95n 0.01 24008.00n 0.00 24008.05n 0.01 24008.10n 0.00 24008.15n 0.01 24008.20n 0.00 24008.25n 0.01 24008.30n 0.00 24008.35n 0.01 24008.40n 0.00
+ 24008.45n 0.01 24008.50n 0.00 24008.55n 0.01 24008.60n 0.00 24008.65n 0.01 24008.70n 0.00 24008.75n 0.01 24008.80n 0.00 24008.85n 0.01 24008.90n 0.00
+ 24008.95n 0.01 24009.00n 0.00 24009.05n 0.01 24009.10n 0.00 24009.15n 0.01 24009.20n 0.00 24009.25n 0.01 24009.30n 0.00 24009.35n 0.01 24009.40n 0.00
+ 24009.45n 0.01 24009.50n 0.00 24009.55n 0.01 24009.60n 0.00 24009.65n 0.01 24009.70n 0.00 24009.75n 0.01 24009.80n 0.00 24009.85n 0.01 24009.90n 0.00
+ 24009.95n 0.01 24010.00n 0.00 24010.05n 0.01 24010.10n 0.00 24010.15n 0.01 24010.20n 0.00 24010.25n 0.01 24010.30n 0.00 24010.35n 0.01 24010.40n 0.00
+ 24010.45n 0.01 24010.50n 0.00 24010.55n 0.01 24010.60n 0.00 24010.65n 0.01 24010.70n 0.00 24010.75n 0.01 24010.80n 0.00 24010.85n 0.01 24010.90n 0.00
+ 24010.95n 0.01 24011.00n 0.00 24011.05n 0.01 24011.10n 0.00 24011.15n 0.01 24011.20n 0.00 24011.25n 0.01 24011.30n 0.00 24011.35n 0.01 24011.40n 0.00
+ 24011.45n 0.01 24011.50n 0.00 24011.55n 0.01 24011.60n 0.00 24011.65n 0.01 24011.70n 0.00 24011.75n 0.01 24011.80n 0.00 24011.85n 0.01 24011.90n 0.00
+ 24011.95n 0.01 24012.00n 0.00 24012.05n 0.01 24012.10n 0.00 24012.15n 0.01 24012.20n 0.00 24012.25n 0.01 24012.30n 0.00 24012.35n 0.01 24012.40n 0.00
+ 24012.45n 0.01 24012.50n 0.00 24012.55n 0.01 24012.60n 0.00 24012.65n 0.01 24012.70n 0.00 24012.75n 0.01 24012.80n 0.00 24012.85n 0.01 24012.90n 0.00
+ 24012.95n 0.01 24013.00n 0.00 24013.05n 0.01 24013.10n 0.00 24013.15n 0.01 24013.20n 0.00 24013.25n 0.01 24013.30n 0.00 24013.35n 0.01 24013.40n 0.00
+ 24013.45n 0.01 24013.50n 0.00 24013.55n 0.01 24013.60n 0.00 24013.65n 0.01 24013.70n 0.00 24013.75n 0.01 24013.80n 0.00 24013.85n 0.01 24013.90n 0.00
+ 24013.95n 0.01 24014.00n 0.00)
Rgrid grid 0 1meg

.control
set num_threads=1
let release = 1e-6
let segment = 15.36e-6
let upper_time = release + segment/2
let lower_time = upper_time + segment
let lead = 40e-9
let upper_held = upper_time - lead
let lower_held = lower_time - lead
let stop_time = lower_time + segment/2 + 0.2e-6
let missing = 0
let wrong = 0
let runaway = 0
let trial = 0
let code = 32
let code_at_threshold = 32
let unset = 1e3

* Code 32 first, then two steps below and above the code that puts the peaks on the threshold.
while trial < 3
  if trial = 1
    let code = code_at_threshold - 2
  end
  if trial = 2
    let code = code_at_threshold + 2
  end
  if trial > 0
    let supply = v(vdd)[0]
    let bit = 5
    while bit >= 0
      let weight = 2^bit
      let level = supply * (1 - floor(code/weight) + 2*floor(code/(2*weight)))
      alter vdepth$&bit dc = $&level
      let bit = bit - 1
    end
  end
  tran 2n $&stop_time 0 10n
  let supply = v(vdd)[0]
  let half = supply/2
  let difference = v(xtriangle.source_p) - v(xtriangle.source_n)
  let above = v(xtriangle.threshold_high) - v(xtriangle.source_n)
  let below = v(xtriangle.source_n) - v(xtriangle.threshold_low)
  let triangle_offset = v(xtriangle.triangle) - v(xtriangle.centre_level)
* A failed measure keeps its old value, so every result starts from an impossible one.
  let upper_peak = unset
  let lower_peak = unset
  let upper_threshold = unset
  let lower_threshold = unset
  let decision_high = unset
  let decision_low = unset
  let swing_max = unset
  let swing_min = unset
  let upper_margin = unset
  let lower_margin = unset
  let copy_ua = unset
  let mod_n_level = unset
  meas tran upper_peak find difference at=$&upper_time
  meas tran lower_peak find difference at=$&lower_time
  meas tran upper_threshold find above at=$&upper_time
  meas tran lower_threshold find below at=$&lower_time
* The comparator holds its inputs at the strobe, so the margin is read there.
  let upper_excess = difference - above
  let lower_excess = -difference - below
  meas tran upper_margin find upper_excess at=$&upper_held
  meas tran lower_margin find lower_excess at=$&lower_held
  let decide_high_at = upper_time + 20e-9
  let decide_low_at = lower_time + 20e-9
  meas tran decision_high find v(beyond) at=$&decide_high_at
  meas tran decision_low find v(beyond) at=$&decide_low_at
  meas tran swing_max max triangle_offset
  meas tran swing_min min triangle_offset
  let copy_current = -1e6 * i(vcopy_probe)
  meas tran copy_ua avg copy_current from=0.5e-6 to=$&release
  meas tran mod_n_level avg v(mod_n) from=0.5e-6 to=$&release
  let found = abs(upper_peak) < 10 and abs(lower_peak) < 10 and abs(upper_threshold) < 10
  let found = found and abs(lower_threshold) < 10 and abs(decision_high) < 10 and abs(decision_low) < 10
  let found = found and abs(upper_margin) < 10 and abs(lower_margin) < 10
  let found = found and abs(swing_max) < 100 and abs(swing_min) < 100 and abs(copy_ua) < 100
  if found = 0
    let missing = missing + 1
  end
* A healthy triangle stays within 0.5 V of its centre over the whole period.
  let escaped = 0
  if swing_max > 0.5 or swing_min < -0.5 or abs(upper_peak) > 0.5 or abs(lower_peak) > 0.5
    let escaped = 1
  end
  let runaway = runaway + escaped
  let beyond_high = 0
  let beyond_low = 0
  if decision_high > half
    let beyond_high = 1
  end
  if decision_low > half
    let beyond_low = 1
  end
  let lower_peak = -lower_peak
  let upper_peak_mv = upper_peak * 1000
  let upper_threshold_mv = upper_threshold * 1000
  let lower_peak_mv = lower_peak * 1000
  let lower_threshold_mv = lower_threshold * 1000
  let swing_max_mv = swing_max * 1000
  let swing_min_mv = swing_min * 1000
  echo "run_code = $&code"
  echo "upper_peak_mv_$&code = $&upper_peak_mv"
  echo "upper_threshold_mv_$&code = $&upper_threshold_mv"
  echo "lower_peak_mv_$&code = $&lower_peak_mv"
  echo "lower_threshold_mv_$&code = $&lower_threshold_mv"
  echo "triangle_max_mv_$&code = $&swing_max_mv"
  echo "triangle_min_mv_$&code = $&swing_min_mv"
  let upper_margin_mv = upper_margin * 1000
  let lower_margin_mv = lower_margin * 1000
  echo "upper_margin_mv_$&code = $&upper_margin_mv"
  echo "lower_margin_mv_$&code = $&lower_margin_mv"
  echo "decision_high_$&code = $&beyond_high"
  echo "decision_low_$&code = $&beyond_low"
  echo "runaway_$&code = $&escaped"
  if trial = 0
    let code_at_threshold = floor(0.5 + 32 * (upper_threshold/upper_peak + lower_threshold/lower_peak)/2)
    echo "i_copy_ua = $&copy_ua"
    echo "mod_n_v = $&mod_n_level"
    echo "code_at_threshold = $&code_at_threshold"
  end
* A decision is right when it follows the sign of the held margin.
  if trial > 0
    if (upper_margin > 0) ne beyond_high
      let wrong = wrong + 1
    end
    if (lower_margin > 0) ne beyond_low
      let wrong = wrong + 1
    end
  end
  let trial = trial + 1
end
echo "wrong_decisions = $&wrong"
echo "runaway_runs = $&runaway"
echo "missing_measures = $&missing"
.endc
.end

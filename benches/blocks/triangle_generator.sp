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

* The kit's resistor model admits a false operating point with the pair's sources above the supply,
* so the operating point starts from the working levels.
.nodeset v(xtriangle.source_p)=0.6 v(xtriangle.source_n)=0.6 v(xtriangle.threshold_high)=0.65 v(xtriangle.threshold_low)=0.55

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

* STEP GRID
* A latch regenerates in tens of picoseconds, and an implicit step of nanoseconds holds it balanced
* until the strobe falls. These breakpoints keep the step at 50 ps from 2 ns before each strobe to 4 ns
* after it falls.
Vgrid grid 0 pwl(0 0
+ 10638.00n 0.00 10638.05n 0.01 10638.10n 0.00 10638.15n 0.01 10638.20n 0.00 10638.25n 0.01 10638.30n 0.00 10638.35n 0.01 10638.40n 0.00 10638.45n 0.01
+ 10638.50n 0.00 10638.55n 0.01 10638.60n 0.00 10638.65n 0.01 10638.70n 0.00 10638.75n 0.01 10638.80n 0.00 10638.85n 0.01 10638.90n 0.00 10638.95n 0.01
+ 10639.00n 0.00 10639.05n 0.01 10639.10n 0.00 10639.15n 0.01 10639.20n 0.00 10639.25n 0.01 10639.30n 0.00 10639.35n 0.01 10639.40n 0.00 10639.45n 0.01
+ 10639.50n 0.00 10639.55n 0.01 10639.60n 0.00 10639.65n 0.01 10639.70n 0.00 10639.75n 0.01 10639.80n 0.00 10639.85n 0.01 10639.90n 0.00 10639.95n 0.01
+ 10640.00n 0.00 10640.05n 0.01 10640.10n 0.00 10640.15n 0.01 10640.20n 0.00 10640.25n 0.01 10640.30n 0.00 10640.35n 0.01 10640.40n 0.00 10640.45n 0.01
+ 10640.50n 0.00 10640.55n 0.01 10640.60n 0.00 10640.65n 0.01 10640.70n 0.00 10640.75n 0.01 10640.80n 0.00 10640.85n 0.01 10640.90n 0.00 10640.95n 0.01
+ 10641.00n 0.00 10641.05n 0.01 10641.10n 0.00 10641.15n 0.01 10641.20n 0.00 10641.25n 0.01 10641.30n 0.00 10641.35n 0.01 10641.40n 0.00 10641.45n 0.01
+ 10641.50n 0.00 10641.55n 0.01 10641.60n 0.00 10641.65n 0.01 10641.70n 0.00 10641.75n 0.01 10641.80n 0.00 10641.85n 0.01 10641.90n 0.00 10641.95n 0.01
+ 10642.00n 0.00 10642.05n 0.01 10642.10n 0.00 10642.15n 0.01 10642.20n 0.00 10642.25n 0.01 10642.30n 0.00 10642.35n 0.01 10642.40n 0.00 10642.45n 0.01
+ 10642.50n 0.00 10642.55n 0.01 10642.60n 0.00 10642.65n 0.01 10642.70n 0.00 10642.75n 0.01 10642.80n 0.00 10642.85n 0.01 10642.90n 0.00 10642.95n 0.01
+ 10643.00n 0.00 10643.05n 0.01 10643.10n 0.00 10643.15n 0.01 10643.20n 0.00 10643.25n 0.01 10643.30n 0.00 10643.35n 0.01 10643.40n 0.00 10643.45n 0.01
+ 10643.50n 0.00 10643.55n 0.01 10643.60n 0.00 10643.65n 0.01 10643.70n 0.00 10643.75n 0.01 10643.80n 0.00 10643.85n 0.01 10643.90n 0.00 10643.95n 0.01
+ 10644.00n 0.00 10644.05n 0.01 10644.10n 0.00 10644.15n 0.01 10644.20n 0.00 10644.25n 0.01 10644.30n 0.00 10644.35n 0.01 10644.40n 0.00 10644.45n 0.01
+ 10644.50n 0.00 10644.55n 0.01 10644.60n 0.00 10644.65n 0.01 10644.70n 0.00 10644.75n 0.01 10644.80n 0.00 10644.85n 0.01 10644.90n 0.00 10644.95n 0.01
+ 10645.00n 0.00 10645.05n 0.01 10645.10n 0.00 10645.15n 0.01 10645.20n 0.00 10645.25n 0.01 10645.30n 0.00 10645.35n 0.01 10645.40n 0.00 10645.45n 0.01
+ 10645.50n 0.00 10645.55n 0.01 10645.60n 0.00 10645.65n 0.01 10645.70n 0.00 10645.75n 0.01 10645.80n 0.00 10645.85n 0.01 10645.90n 0.00 10645.95n 0.01
+ 10646.00n 0.00 10646.05n 0.01 10646.10n 0.00 10646.15n 0.01 10646.20n 0.00 10646.25n 0.01 10646.30n 0.00 10646.35n 0.01 10646.40n 0.00 10646.45n 0.01
+ 10646.50n 0.00 10646.55n 0.01 10646.60n 0.00 10646.65n 0.01 10646.70n 0.00 10646.75n 0.01 10646.80n 0.00 10646.85n 0.01 10646.90n 0.00 10646.95n 0.01
+ 10647.00n 0.00 10647.05n 0.01 10647.10n 0.00 10647.15n 0.01 10647.20n 0.00 10647.25n 0.01 10647.30n 0.00 10647.35n 0.01 10647.40n 0.00 10647.45n 0.01
+ 10647.50n 0.00 10647.55n 0.01 10647.60n 0.00 10647.65n 0.01 10647.70n 0.00 10647.75n 0.01 10647.80n 0.00 10647.85n 0.01 10647.90n 0.00 10647.95n 0.01
+ 10648.00n 0.00 10648.05n 0.01 10648.10n 0.00 10648.15n 0.01 10648.20n 0.00 10648.25n 0.01 10648.30n 0.00 10648.35n 0.01 10648.40n 0.00 10648.45n 0.01
+ 10648.50n 0.00 10648.55n 0.01 10648.60n 0.00 10648.65n 0.01 10648.70n 0.00 10648.75n 0.01 10648.80n 0.00 10648.85n 0.01 10648.90n 0.00 10648.95n 0.01
+ 10649.00n 0.00 10649.05n 0.01 10649.10n 0.00 10649.15n 0.01 10649.20n 0.00 10649.25n 0.01 10649.30n 0.00 10649.35n 0.01 10649.40n 0.00 10649.45n 0.01
+ 10649.50n 0.00 10649.55n 0.01 10649.60n 0.00 10649.65n 0.01 10649.70n 0.00 10649.75n 0.01 10649.80n 0.00 10649.85n 0.01 10649.90n 0.00 10649.95n 0.01
+ 10650.00n 0.00 10650.05n 0.01 10650.10n 0.00 10650.15n 0.01 10650.20n 0.00 10650.25n 0.01 10650.30n 0.00 10650.35n 0.01 10650.40n 0.00 10650.45n 0.01
+ 10650.50n 0.00 10650.55n 0.01 10650.60n 0.00 10650.65n 0.01 10650.70n 0.00 10650.75n 0.01 10650.80n 0.00 10650.85n 0.01 10650.90n 0.00 10650.95n 0.01
+ 10651.00n 0.00 10651.05n 0.01 10651.10n 0.00 10651.15n 0.01 10651.20n 0.00 10651.25n 0.01 10651.30n 0.00 10651.35n 0.01 10651.40n 0.00 10651.45n 0.01
+ 10651.50n 0.00 10651.55n 0.01 10651.60n 0.00 10651.65n 0.01 10651.70n 0.00 10651.75n 0.01 10651.80n 0.00 10651.85n 0.01 10651.90n 0.00 10651.95n 0.01
+ 10652.00n 0.00 10652.05n 0.01 10652.10n 0.00 10652.15n 0.01 10652.20n 0.00 10652.25n 0.01 10652.30n 0.00 10652.35n 0.01 10652.40n 0.00 10652.45n 0.01
+ 10652.50n 0.00 10652.55n 0.01 10652.60n 0.00 10652.65n 0.01 10652.70n 0.00 10652.75n 0.01 10652.80n 0.00 10652.85n 0.01 10652.90n 0.00 10652.95n 0.01
+ 10653.00n 0.00 10653.05n 0.01 10653.10n 0.00 10653.15n 0.01 10653.20n 0.00 10653.25n 0.01 10653.30n 0.00 10653.35n 0.01 10653.40n 0.00 10653.45n 0.01
+ 10653.50n 0.00 10653.55n 0.01 10653.60n 0.00 10653.65n 0.01 10653.70n 0.00 10653.75n 0.01 10653.80n 0.00 10653.85n 0.01 10653.90n 0.00 10653.95n 0.01
+ 10654.00n 0.00 25998.00n 0.00 25998.05n 0.01 25998.10n 0.00 25998.15n 0.01 25998.20n 0.00 25998.25n 0.01 25998.30n 0.00 25998.35n 0.01 25998.40n 0.00
+ 25998.45n 0.01 25998.50n 0.00 25998.55n 0.01 25998.60n 0.00 25998.65n 0.01 25998.70n 0.00 25998.75n 0.01 25998.80n 0.00 25998.85n 0.01 25998.90n 0.00
+ 25998.95n 0.01 25999.00n 0.00 25999.05n 0.01 25999.10n 0.00 25999.15n 0.01 25999.20n 0.00 25999.25n 0.01 25999.30n 0.00 25999.35n 0.01 25999.40n 0.00
+ 25999.45n 0.01 25999.50n 0.00 25999.55n 0.01 25999.60n 0.00 25999.65n 0.01 25999.70n 0.00 25999.75n 0.01 25999.80n 0.00 25999.85n 0.01 25999.90n 0.00
+ 25999.95n 0.01 26000.00n 0.00 26000.05n 0.01 26000.10n 0.00 26000.15n 0.01 26000.20n 0.00 26000.25n 0.01 26000.30n 0.00 26000.35n 0.01 26000.40n 0.00
+ 26000.45n 0.01 26000.50n 0.00 26000.55n 0.01 26000.60n 0.00 26000.65n 0.01 26000.70n 0.00 26000.75n 0.01 26000.80n 0.00 26000.85n 0.01 26000.90n 0.00
+ 26000.95n 0.01 26001.00n 0.00 26001.05n 0.01 26001.10n 0.00 26001.15n 0.01 26001.20n 0.00 26001.25n 0.01 26001.30n 0.00 26001.35n 0.01 26001.40n 0.00
+ 26001.45n 0.01 26001.50n 0.00 26001.55n 0.01 26001.60n 0.00 26001.65n 0.01 26001.70n 0.00 26001.75n 0.01 26001.80n 0.00 26001.85n 0.01 26001.90n 0.00
+ 26001.95n 0.01 26002.00n 0.00 26002.05n 0.01 26002.10n 0.00 26002.15n 0.01 26002.20n 0.00 26002.25n 0.01 26002.30n 0.00 26002.35n 0.01 26002.40n 0.00
+ 26002.45n 0.01 26002.50n 0.00 26002.55n 0.01 26002.60n 0.00 26002.65n 0.01 26002.70n 0.00 26002.75n 0.01 26002.80n 0.00 26002.85n 0.01 26002.90n 0.00
+ 26002.95n 0.01 26003.00n 0.00 26003.05n 0.01 26003.10n 0.00 26003.15n 0.01 26003.20n 0.00 26003.25n 0.01 26003.30n 0.00 26003.35n 0.01 26003.40n 0.00
+ 26003.45n 0.01 26003.50n 0.00 26003.55n 0.01 26003.60n 0.00 26003.65n 0.01 26003.70n 0.00 26003.75n 0.01 26003.80n 0.00 26003.85n 0.01 26003.90n 0.00
+ 26003.95n 0.01 26004.00n 0.00 26004.05n 0.01 26004.10n 0.00 26004.15n 0.01 26004.20n 0.00 26004.25n 0.01 26004.30n 0.00 26004.35n 0.01 26004.40n 0.00
+ 26004.45n 0.01 26004.50n 0.00 26004.55n 0.01 26004.60n 0.00 26004.65n 0.01 26004.70n 0.00 26004.75n 0.01 26004.80n 0.00 26004.85n 0.01 26004.90n 0.00
+ 26004.95n 0.01 26005.00n 0.00 26005.05n 0.01 26005.10n 0.00 26005.15n 0.01 26005.20n 0.00 26005.25n 0.01 26005.30n 0.00 26005.35n 0.01 26005.40n 0.00
+ 26005.45n 0.01 26005.50n 0.00 26005.55n 0.01 26005.60n 0.00 26005.65n 0.01 26005.70n 0.00 26005.75n 0.01 26005.80n 0.00 26005.85n 0.01 26005.90n 0.00
+ 26005.95n 0.01 26006.00n 0.00 26006.05n 0.01 26006.10n 0.00 26006.15n 0.01 26006.20n 0.00 26006.25n 0.01 26006.30n 0.00 26006.35n 0.01 26006.40n 0.00
+ 26006.45n 0.01 26006.50n 0.00 26006.55n 0.01 26006.60n 0.00 26006.65n 0.01 26006.70n 0.00 26006.75n 0.01 26006.80n 0.00 26006.85n 0.01 26006.90n 0.00
+ 26006.95n 0.01 26007.00n 0.00 26007.05n 0.01 26007.10n 0.00 26007.15n 0.01 26007.20n 0.00 26007.25n 0.01 26007.30n 0.00 26007.35n 0.01 26007.40n 0.00
+ 26007.45n 0.01 26007.50n 0.00 26007.55n 0.01 26007.60n 0.00 26007.65n 0.01 26007.70n 0.00 26007.75n 0.01 26007.80n 0.00 26007.85n 0.01 26007.90n 0.00
+ 26007.95n 0.01 26008.00n 0.00 26008.05n 0.01 26008.10n 0.00 26008.15n 0.01 26008.20n 0.00 26008.25n 0.01 26008.30n 0.00 26008.35n 0.01 26008.40n 0.00
+ 26008.45n 0.01 26008.50n 0.00 26008.55n 0.01 26008.60n 0.00 26008.65n 0.01 26008.70n 0.00 26008.75n 0.01 26008.80n 0.00 26008.85n 0.01 26008.90n 0.00
+ 26008.95n 0.01 26009.00n 0.00 26009.05n 0.01 26009.10n 0.00 26009.15n 0.01 26009.20n 0.00 26009.25n 0.01 26009.30n 0.00 26009.35n 0.01 26009.40n 0.00
+ 26009.45n 0.01 26009.50n 0.00 26009.55n 0.01 26009.60n 0.00 26009.65n 0.01 26009.70n 0.00 26009.75n 0.01 26009.80n 0.00 26009.85n 0.01 26009.90n 0.00
+ 26009.95n 0.01 26010.00n 0.00 26010.05n 0.01 26010.10n 0.00 26010.15n 0.01 26010.20n 0.00 26010.25n 0.01 26010.30n 0.00 26010.35n 0.01 26010.40n 0.00
+ 26010.45n 0.01 26010.50n 0.00 26010.55n 0.01 26010.60n 0.00 26010.65n 0.01 26010.70n 0.00 26010.75n 0.01 26010.80n 0.00 26010.85n 0.01 26010.90n 0.00
+ 26010.95n 0.01 26011.00n 0.00 26011.05n 0.01 26011.10n 0.00 26011.15n 0.01 26011.20n 0.00 26011.25n 0.01 26011.30n 0.00 26011.35n 0.01 26011.40n 0.00
+ 26011.45n 0.01 26011.50n 0.00 26011.55n 0.01 26011.60n 0.00 26011.65n 0.01 26011.70n 0.00 26011.75n 0.01 26011.80n 0.00 26011.85n 0.01 26011.90n 0.00
+ 26011.95n 0.01 26012.00n 0.00 26012.05n 0.01 26012.10n 0.00 26012.15n 0.01 26012.20n 0.00 26012.25n 0.01 26012.30n 0.00 26012.35n 0.01 26012.40n 0.00
+ 26012.45n 0.01 26012.50n 0.00 26012.55n 0.01 26012.60n 0.00 26012.65n 0.01 26012.70n 0.00 26012.75n 0.01 26012.80n 0.00 26012.85n 0.01 26012.90n 0.00
+ 26012.95n 0.01 26013.00n 0.00 26013.05n 0.01 26013.10n 0.00 26013.15n 0.01 26013.20n 0.00 26013.25n 0.01 26013.30n 0.00 26013.35n 0.01 26013.40n 0.00
+ 26013.45n 0.01 26013.50n 0.00 26013.55n 0.01 26013.60n 0.00 26013.65n 0.01 26013.70n 0.00 26013.75n 0.01 26013.80n 0.00 26013.85n 0.01 26013.90n 0.00
+ 26013.95n 0.01 26014.00n 0.00)
Rgrid grid 0 1meg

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

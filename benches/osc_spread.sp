kimber-spread oscillator path with the triangle generator: depth search over period runs, then the spread
.include corner.spice
.include seed.spice
.option method=trap

* VALUES SET BY THE BENCH
* A band of -1 skips that target.
.param target_1 = 400e6
.param target_2 = 600e6
.param target_3 = 800e6
.param band_1 = 17
.param band_2 = 8
.param band_3 = 2
.param vctrl_1 = 0.79
.param vctrl_2 = 0.85
.param vctrl_3 = 0.85
.param release = 1u
.param segment = 15.36u
.param strobe_lead = 40n
.param clear_strobe = 0.5u
.param max_step = 40n
.param settle_time = 6e-9
.param periods = 10
.param steps_per_period = 50
.param first_reversal = {release + segment/2}
.param second_reversal = {release + 3*segment/2}
.param upper_strobe = {first_reversal - strobe_lead}
.param lower_strobe = {second_reversal - strobe_lead}
.csparam target_1 = {target_1}
.csparam target_2 = {target_2}
.csparam target_3 = {target_3}
.csparam band_1 = {band_1}
.csparam band_2 = {band_2}
.csparam band_3 = {band_3}
.csparam vctrl_1 = {vctrl_1}
.csparam vctrl_2 = {vctrl_2}
.csparam vctrl_3 = {vctrl_3}
.csparam release = {release}
.csparam first_reversal = {first_reversal}
.csparam second_reversal = {second_reversal}
.csparam strobe_lead = {strobe_lead}
.csparam clear_strobe = {clear_strobe}
.csparam max_step = {max_step}
.csparam settle_time = {settle_time}
.csparam periods = {periods}
.csparam steps_per_period = {steps_per_period}
.csparam supply = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_1}

* LOGIC LEVELS
* Each bench source drives a kit inverter, so a code bit is the inverse of its source.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vin_spread_on spread_on_in 0 0
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vin_band4 band4_in 0 {vdd}
Xband4_drive band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vin_band3 band3_in 0 {vdd}
Xband3_drive band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vin_band2 band2_in 0 {vdd}
Xband2_drive band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vin_band1 band1_in 0 {vdd}
Xband1_drive band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vin_band0 band0_in 0 {vdd}
Xband0_drive band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1
Vin_depth5 depth5_in 0 {vdd}
Xdepth5_drive depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Vin_depth4 depth4_in 0 {vdd}
Xdepth4_drive depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Vin_depth3 depth3_in 0 {vdd}
Xdepth3_drive depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Vin_depth2 depth2_in 0 {vdd}
Xdepth2_drive depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Vin_depth1 depth1_in 0 {vdd}
Xdepth1_drive depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Vin_depth0 depth0_in 0 {vdd}
Xdepth0_drive depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
Vbalance3_in balance3_in 0 {0}
Xbalance3_drive balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Vbalance2_in balance2_in 0 {vdd}
Xbalance2_drive balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Vbalance1_in balance1_in 0 {vdd}
Xbalance1_drive balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Vbalance0_in balance0_in 0 {vdd}
Xbalance0_drive balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

* TIMER EDGES AND RING RELEASE
* Each comes from a bench source behind 100 ohm and two kit inverters. In a period run ramp_up reverses at
* each peak, centre releases the triangle at 1 us, the strobe rises strobe_lead ahead of each reversal, and the
* ring stays stopped. A first strobe at 0.5 us, with the triangle held at its centre, clears the comparator,
* so every period run starts from the same state whatever the operating point left in its latch. With an extreme held, centre is low from the start and the ring is released at 1 ns from
* rest, because an open band's plate keeps the level a start leaves; ramp_up and the strobe do not move before
* the first reversal.
Vramp_up_source ramp_up_source 0 pulse({vdd} 0 {first_reversal} 100p 100p {segment} {2*segment})
Rramp_up_source ramp_up_source ramp_up_r 100
Xramp_up_first ramp_up_r 0 0 vbench vbench ramp_up_b sky130_fd_sc_hd__inv_1
Xramp_up_second ramp_up_b 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1
Vcentre_source centre_source 0 pulse(0 0 {release} 100p 100p 1 2)
Rcentre_source centre_source centre_r 100
Xcentre_first centre_r 0 0 vbench vbench centre_b sky130_fd_sc_hd__inv_1
Xcentre_second centre_b 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vstrobe_source strobe_source 0 pwl(0 0 {clear_strobe} 0 {clear_strobe + 100p} {vdd} {clear_strobe + 10.1n} {vdd}
+ {clear_strobe + 10.2n} 0 {upper_strobe} 0 {upper_strobe + 100p} {vdd} {upper_strobe + 10.1n} {vdd}
+ {upper_strobe + 10.2n} 0 {lower_strobe} 0 {lower_strobe + 100p} {vdd} {lower_strobe + 10.1n} {vdd}
+ {lower_strobe + 10.2n} 0)
Rstrobe_source strobe_source strobe_r 100
Xstrobe_first strobe_r 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_2
Xstrobe_second strobe_b 0 0 vbench vbench triangle_strobe sky130_fd_sc_hd__inv_4
Vrun_source run_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Vtriangle_run_in triangle_run_in 0 0
Xtriangle_run_drive triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1

* STEP GRID
* A latch regenerates in tens of picoseconds, and a step of nanoseconds holds it balanced until the strobe
* falls, so that whatever kick ends the strobe decides. These breakpoints keep the step at 50 ps from 2 ns
* before each strobe to 4 ns after it falls. Their times follow release, segment and strobe_lead above.
Vgrid grid 0 pwl(
+ 0 0 498.00n 0.00 498.05n 0.01 498.10n 0.00 498.15n 0.01 498.20n 0.00 498.25n 0.01 498.30n 0.00 498.35n 0.01 498.40n 0.00
+ 498.45n 0.01 498.50n 0.00 498.55n 0.01 498.60n 0.00 498.65n 0.01 498.70n 0.00 498.75n 0.01 498.80n 0.00 498.85n 0.01 498.90n 0.00
+ 498.95n 0.01 499.00n 0.00 499.05n 0.01 499.10n 0.00 499.15n 0.01 499.20n 0.00 499.25n 0.01 499.30n 0.00 499.35n 0.01 499.40n 0.00
+ 499.45n 0.01 499.50n 0.00 499.55n 0.01 499.60n 0.00 499.65n 0.01 499.70n 0.00 499.75n 0.01 499.80n 0.00 499.85n 0.01 499.90n 0.00
+ 499.95n 0.01 500.00n 0.00 500.05n 0.01 500.10n 0.00 500.15n 0.01 500.20n 0.00 500.25n 0.01 500.30n 0.00 500.35n 0.01 500.40n 0.00
+ 500.45n 0.01 500.50n 0.00 500.55n 0.01 500.60n 0.00 500.65n 0.01 500.70n 0.00 500.75n 0.01 500.80n 0.00 500.85n 0.01 500.90n 0.00
+ 500.95n 0.01 501.00n 0.00 501.05n 0.01 501.10n 0.00 501.15n 0.01 501.20n 0.00 501.25n 0.01 501.30n 0.00 501.35n 0.01 501.40n 0.00
+ 501.45n 0.01 501.50n 0.00 501.55n 0.01 501.60n 0.00 501.65n 0.01 501.70n 0.00 501.75n 0.01 501.80n 0.00 501.85n 0.01 501.90n 0.00
+ 501.95n 0.01 502.00n 0.00 502.05n 0.01 502.10n 0.00 502.15n 0.01 502.20n 0.00 502.25n 0.01 502.30n 0.00 502.35n 0.01 502.40n 0.00
+ 502.45n 0.01 502.50n 0.00 502.55n 0.01 502.60n 0.00 502.65n 0.01 502.70n 0.00 502.75n 0.01 502.80n 0.00 502.85n 0.01 502.90n 0.00
+ 502.95n 0.01 503.00n 0.00 503.05n 0.01 503.10n 0.00 503.15n 0.01 503.20n 0.00 503.25n 0.01 503.30n 0.00 503.35n 0.01 503.40n 0.00
+ 503.45n 0.01 503.50n 0.00 503.55n 0.01 503.60n 0.00 503.65n 0.01 503.70n 0.00 503.75n 0.01 503.80n 0.00 503.85n 0.01 503.90n 0.00
+ 503.95n 0.01 504.00n 0.00 504.05n 0.01 504.10n 0.00 504.15n 0.01 504.20n 0.00 504.25n 0.01 504.30n 0.00 504.35n 0.01 504.40n 0.00
+ 504.45n 0.01 504.50n 0.00 504.55n 0.01 504.60n 0.00 504.65n 0.01 504.70n 0.00 504.75n 0.01 504.80n 0.00 504.85n 0.01 504.90n 0.00
+ 504.95n 0.01 505.00n 0.00 505.05n 0.01 505.10n 0.00 505.15n 0.01 505.20n 0.00 505.25n 0.01 505.30n 0.00 505.35n 0.01 505.40n 0.00
+ 505.45n 0.01 505.50n 0.00 505.55n 0.01 505.60n 0.00 505.65n 0.01 505.70n 0.00 505.75n 0.01 505.80n 0.00 505.85n 0.01 505.90n 0.00
+ 505.95n 0.01 506.00n 0.00 506.05n 0.01 506.10n 0.00 506.15n 0.01 506.20n 0.00 506.25n 0.01 506.30n 0.00 506.35n 0.01 506.40n 0.00
+ 506.45n 0.01 506.50n 0.00 506.55n 0.01 506.60n 0.00 506.65n 0.01 506.70n 0.00 506.75n 0.01 506.80n 0.00 506.85n 0.01 506.90n 0.00
+ 506.95n 0.01 507.00n 0.00 507.05n 0.01 507.10n 0.00 507.15n 0.01 507.20n 0.00 507.25n 0.01 507.30n 0.00 507.35n 0.01 507.40n 0.00
+ 507.45n 0.01 507.50n 0.00 507.55n 0.01 507.60n 0.00 507.65n 0.01 507.70n 0.00 507.75n 0.01 507.80n 0.00 507.85n 0.01 507.90n 0.00
+ 507.95n 0.01 508.00n 0.00 508.05n 0.01 508.10n 0.00 508.15n 0.01 508.20n 0.00 508.25n 0.01 508.30n 0.00 508.35n 0.01 508.40n 0.00
+ 508.45n 0.01 508.50n 0.00 508.55n 0.01 508.60n 0.00 508.65n 0.01 508.70n 0.00 508.75n 0.01 508.80n 0.00 508.85n 0.01 508.90n 0.00
+ 508.95n 0.01 509.00n 0.00 509.05n 0.01 509.10n 0.00 509.15n 0.01 509.20n 0.00 509.25n 0.01 509.30n 0.00 509.35n 0.01 509.40n 0.00
+ 509.45n 0.01 509.50n 0.00 509.55n 0.01 509.60n 0.00 509.65n 0.01 509.70n 0.00 509.75n 0.01 509.80n 0.00 509.85n 0.01 509.90n 0.00
+ 509.95n 0.01 510.00n 0.00 510.05n 0.01 510.10n 0.00 510.15n 0.01 510.20n 0.00 510.25n 0.01 510.30n 0.00 510.35n 0.01 510.40n 0.00
+ 510.45n 0.01 510.50n 0.00 510.55n 0.01 510.60n 0.00 510.65n 0.01 510.70n 0.00 510.75n 0.01 510.80n 0.00 510.85n 0.01 510.90n 0.00
+ 510.95n 0.01 511.00n 0.00 511.05n 0.01 511.10n 0.00 511.15n 0.01 511.20n 0.00 511.25n 0.01 511.30n 0.00 511.35n 0.01 511.40n 0.00
+ 511.45n 0.01 511.50n 0.00 511.55n 0.01 511.60n 0.00 511.65n 0.01 511.70n 0.00 511.75n 0.01 511.80n 0.00 511.85n 0.01 511.90n 0.00
+ 511.95n 0.01 512.00n 0.00 512.05n 0.01 512.10n 0.00 512.15n 0.01 512.20n 0.00 512.25n 0.01 512.30n 0.00 512.35n 0.01 512.40n 0.00
+ 512.45n 0.01 512.50n 0.00 512.55n 0.01 512.60n 0.00 512.65n 0.01 512.70n 0.00 512.75n 0.01 512.80n 0.00 512.85n 0.01 512.90n 0.00
+ 512.95n 0.01 513.00n 0.00 513.05n 0.01 513.10n 0.00 513.15n 0.01 513.20n 0.00 513.25n 0.01 513.30n 0.00 513.35n 0.01 513.40n 0.00
+ 513.45n 0.01 513.50n 0.00 513.55n 0.01 513.60n 0.00 513.65n 0.01 513.70n 0.00 513.75n 0.01 513.80n 0.00 513.85n 0.01 513.90n 0.00
+ 513.95n 0.01 514.00n 0.00 514.05n 0.01 514.10n 0.00 514.15n 0.01 514.20n 0.00 514.25n 0.01 8638.00n 0.00 8638.05n 0.01 8638.10n 0.00
+ 8638.15n 0.01 8638.20n 0.00 8638.25n 0.01 8638.30n 0.00 8638.35n 0.01 8638.40n 0.00 8638.45n 0.01 8638.50n 0.00 8638.55n 0.01 8638.60n 0.00
+ 8638.65n 0.01 8638.70n 0.00 8638.75n 0.01 8638.80n 0.00 8638.85n 0.01 8638.90n 0.00 8638.95n 0.01 8639.00n 0.00 8639.05n 0.01 8639.10n 0.00
+ 8639.15n 0.01 8639.20n 0.00 8639.25n 0.01 8639.30n 0.00 8639.35n 0.01 8639.40n 0.00 8639.45n 0.01 8639.50n 0.00 8639.55n 0.01 8639.60n 0.00
+ 8639.65n 0.01 8639.70n 0.00 8639.75n 0.01 8639.80n 0.00 8639.85n 0.01 8639.90n 0.00 8639.95n 0.01 8640.00n 0.00 8640.05n 0.01 8640.10n 0.00
+ 8640.15n 0.01 8640.20n 0.00 8640.25n 0.01 8640.30n 0.00 8640.35n 0.01 8640.40n 0.00 8640.45n 0.01 8640.50n 0.00 8640.55n 0.01 8640.60n 0.00
+ 8640.65n 0.01 8640.70n 0.00 8640.75n 0.01 8640.80n 0.00 8640.85n 0.01 8640.90n 0.00 8640.95n 0.01 8641.00n 0.00 8641.05n 0.01 8641.10n 0.00
+ 8641.15n 0.01 8641.20n 0.00 8641.25n 0.01 8641.30n 0.00 8641.35n 0.01 8641.40n 0.00 8641.45n 0.01 8641.50n 0.00 8641.55n 0.01 8641.60n 0.00
+ 8641.65n 0.01 8641.70n 0.00 8641.75n 0.01 8641.80n 0.00 8641.85n 0.01 8641.90n 0.00 8641.95n 0.01 8642.00n 0.00 8642.05n 0.01 8642.10n 0.00
+ 8642.15n 0.01 8642.20n 0.00 8642.25n 0.01 8642.30n 0.00 8642.35n 0.01 8642.40n 0.00 8642.45n 0.01 8642.50n 0.00 8642.55n 0.01 8642.60n 0.00
+ 8642.65n 0.01 8642.70n 0.00 8642.75n 0.01 8642.80n 0.00 8642.85n 0.01 8642.90n 0.00 8642.95n 0.01 8643.00n 0.00 8643.05n 0.01 8643.10n 0.00
+ 8643.15n 0.01 8643.20n 0.00 8643.25n 0.01 8643.30n 0.00 8643.35n 0.01 8643.40n 0.00 8643.45n 0.01 8643.50n 0.00 8643.55n 0.01 8643.60n 0.00
+ 8643.65n 0.01 8643.70n 0.00 8643.75n 0.01 8643.80n 0.00 8643.85n 0.01 8643.90n 0.00 8643.95n 0.01 8644.00n 0.00 8644.05n 0.01 8644.10n 0.00
+ 8644.15n 0.01 8644.20n 0.00 8644.25n 0.01 8644.30n 0.00 8644.35n 0.01 8644.40n 0.00 8644.45n 0.01 8644.50n 0.00 8644.55n 0.01 8644.60n 0.00
+ 8644.65n 0.01 8644.70n 0.00 8644.75n 0.01 8644.80n 0.00 8644.85n 0.01 8644.90n 0.00 8644.95n 0.01 8645.00n 0.00 8645.05n 0.01 8645.10n 0.00
+ 8645.15n 0.01 8645.20n 0.00 8645.25n 0.01 8645.30n 0.00 8645.35n 0.01 8645.40n 0.00 8645.45n 0.01 8645.50n 0.00 8645.55n 0.01 8645.60n 0.00
+ 8645.65n 0.01 8645.70n 0.00 8645.75n 0.01 8645.80n 0.00 8645.85n 0.01 8645.90n 0.00 8645.95n 0.01 8646.00n 0.00 8646.05n 0.01 8646.10n 0.00
+ 8646.15n 0.01 8646.20n 0.00 8646.25n 0.01 8646.30n 0.00 8646.35n 0.01 8646.40n 0.00 8646.45n 0.01 8646.50n 0.00 8646.55n 0.01 8646.60n 0.00
+ 8646.65n 0.01 8646.70n 0.00 8646.75n 0.01 8646.80n 0.00 8646.85n 0.01 8646.90n 0.00 8646.95n 0.01 8647.00n 0.00 8647.05n 0.01 8647.10n 0.00
+ 8647.15n 0.01 8647.20n 0.00 8647.25n 0.01 8647.30n 0.00 8647.35n 0.01 8647.40n 0.00 8647.45n 0.01 8647.50n 0.00 8647.55n 0.01 8647.60n 0.00
+ 8647.65n 0.01 8647.70n 0.00 8647.75n 0.01 8647.80n 0.00 8647.85n 0.01 8647.90n 0.00 8647.95n 0.01 8648.00n 0.00 8648.05n 0.01 8648.10n 0.00
+ 8648.15n 0.01 8648.20n 0.00 8648.25n 0.01 8648.30n 0.00 8648.35n 0.01 8648.40n 0.00 8648.45n 0.01 8648.50n 0.00 8648.55n 0.01 8648.60n 0.00
+ 8648.65n 0.01 8648.70n 0.00 8648.75n 0.01 8648.80n 0.00 8648.85n 0.01 8648.90n 0.00 8648.95n 0.01 8649.00n 0.00 8649.05n 0.01 8649.10n 0.00
+ 8649.15n 0.01 8649.20n 0.00 8649.25n 0.01 8649.30n 0.00 8649.35n 0.01 8649.40n 0.00 8649.45n 0.01 8649.50n 0.00 8649.55n 0.01 8649.60n 0.00
+ 8649.65n 0.01 8649.70n 0.00 8649.75n 0.01 8649.80n 0.00 8649.85n 0.01 8649.90n 0.00 8649.95n 0.01 8650.00n 0.00 8650.05n 0.01 8650.10n 0.00
+ 8650.15n 0.01 8650.20n 0.00 8650.25n 0.01 8650.30n 0.00 8650.35n 0.01 8650.40n 0.00 8650.45n 0.01 8650.50n 0.00 8650.55n 0.01 8650.60n 0.00
+ 8650.65n 0.01 8650.70n 0.00 8650.75n 0.01 8650.80n 0.00 8650.85n 0.01 8650.90n 0.00 8650.95n 0.01 8651.00n 0.00 8651.05n 0.01 8651.10n 0.00
+ 8651.15n 0.01 8651.20n 0.00 8651.25n 0.01 8651.30n 0.00 8651.35n 0.01 8651.40n 0.00 8651.45n 0.01 8651.50n 0.00 8651.55n 0.01 8651.60n 0.00
+ 8651.65n 0.01 8651.70n 0.00 8651.75n 0.01 8651.80n 0.00 8651.85n 0.01 8651.90n 0.00 8651.95n 0.01 8652.00n 0.00 8652.05n 0.01 8652.10n 0.00
+ 8652.15n 0.01 8652.20n 0.00 8652.25n 0.01 8652.30n 0.00 8652.35n 0.01 8652.40n 0.00 8652.45n 0.01 8652.50n 0.00 8652.55n 0.01 8652.60n 0.00
+ 8652.65n 0.01 8652.70n 0.00 8652.75n 0.01 8652.80n 0.00 8652.85n 0.01 8652.90n 0.00 8652.95n 0.01 8653.00n 0.00 8653.05n 0.01 8653.10n 0.00
+ 8653.15n 0.01 8653.20n 0.00 8653.25n 0.01 8653.30n 0.00 8653.35n 0.01 8653.40n 0.00 8653.45n 0.01 8653.50n 0.00 8653.55n 0.01 8653.60n 0.00
+ 8653.65n 0.01 8653.70n 0.00 8653.75n 0.01 8653.80n 0.00 8653.85n 0.01 8653.90n 0.00 8653.95n 0.01 8654.00n 0.00 8654.05n 0.01 8654.10n 0.00
+ 8654.15n 0.01 8654.20n 0.00 8654.25n 0.01 23998.00n 0.00 23998.05n 0.01 23998.10n 0.00 23998.15n 0.01 23998.20n 0.00 23998.25n 0.01 23998.30n 0.00
+ 23998.35n 0.01 23998.40n 0.00 23998.45n 0.01 23998.50n 0.00 23998.55n 0.01 23998.60n 0.00 23998.65n 0.01 23998.70n 0.00 23998.75n 0.01 23998.80n 0.00
+ 23998.85n 0.01 23998.90n 0.00 23998.95n 0.01 23999.00n 0.00 23999.05n 0.01 23999.10n 0.00 23999.15n 0.01 23999.20n 0.00 23999.25n 0.01 23999.30n 0.00
+ 23999.35n 0.01 23999.40n 0.00 23999.45n 0.01 23999.50n 0.00 23999.55n 0.01 23999.60n 0.00 23999.65n 0.01 23999.70n 0.00 23999.75n 0.01 23999.80n 0.00
+ 23999.85n 0.01 23999.90n 0.00 23999.95n 0.01 24000.00n 0.00 24000.05n 0.01 24000.10n 0.00 24000.15n 0.01 24000.20n 0.00 24000.25n 0.01 24000.30n 0.00
+ 24000.35n 0.01 24000.40n 0.00 24000.45n 0.01 24000.50n 0.00 24000.55n 0.01 24000.60n 0.00 24000.65n 0.01 24000.70n 0.00 24000.75n 0.01 24000.80n 0.00
+ 24000.85n 0.01 24000.90n 0.00 24000.95n 0.01 24001.00n 0.00 24001.05n 0.01 24001.10n 0.00 24001.15n 0.01 24001.20n 0.00 24001.25n 0.01 24001.30n 0.00
+ 24001.35n 0.01 24001.40n 0.00 24001.45n 0.01 24001.50n 0.00 24001.55n 0.01 24001.60n 0.00 24001.65n 0.01 24001.70n 0.00 24001.75n 0.01 24001.80n 0.00
+ 24001.85n 0.01 24001.90n 0.00 24001.95n 0.01 24002.00n 0.00 24002.05n 0.01 24002.10n 0.00 24002.15n 0.01 24002.20n 0.00 24002.25n 0.01 24002.30n 0.00
+ 24002.35n 0.01 24002.40n 0.00 24002.45n 0.01 24002.50n 0.00 24002.55n 0.01 24002.60n 0.00 24002.65n 0.01 24002.70n 0.00 24002.75n 0.01 24002.80n 0.00
+ 24002.85n 0.01 24002.90n 0.00 24002.95n 0.01 24003.00n 0.00 24003.05n 0.01 24003.10n 0.00 24003.15n 0.01 24003.20n 0.00 24003.25n 0.01 24003.30n 0.00
+ 24003.35n 0.01 24003.40n 0.00 24003.45n 0.01 24003.50n 0.00 24003.55n 0.01 24003.60n 0.00 24003.65n 0.01 24003.70n 0.00 24003.75n 0.01 24003.80n 0.00
+ 24003.85n 0.01 24003.90n 0.00 24003.95n 0.01 24004.00n 0.00 24004.05n 0.01 24004.10n 0.00 24004.15n 0.01 24004.20n 0.00 24004.25n 0.01 24004.30n 0.00
+ 24004.35n 0.01 24004.40n 0.00 24004.45n 0.01 24004.50n 0.00 24004.55n 0.01 24004.60n 0.00 24004.65n 0.01 24004.70n 0.00 24004.75n 0.01 24004.80n 0.00
+ 24004.85n 0.01 24004.90n 0.00 24004.95n 0.01 24005.00n 0.00 24005.05n 0.01 24005.10n 0.00 24005.15n 0.01 24005.20n 0.00 24005.25n 0.01 24005.30n 0.00
+ 24005.35n 0.01 24005.40n 0.00 24005.45n 0.01 24005.50n 0.00 24005.55n 0.01 24005.60n 0.00 24005.65n 0.01 24005.70n 0.00 24005.75n 0.01 24005.80n 0.00
+ 24005.85n 0.01 24005.90n 0.00 24005.95n 0.01 24006.00n 0.00 24006.05n 0.01 24006.10n 0.00 24006.15n 0.01 24006.20n 0.00 24006.25n 0.01 24006.30n 0.00
+ 24006.35n 0.01 24006.40n 0.00 24006.45n 0.01 24006.50n 0.00 24006.55n 0.01 24006.60n 0.00 24006.65n 0.01 24006.70n 0.00 24006.75n 0.01 24006.80n 0.00
+ 24006.85n 0.01 24006.90n 0.00 24006.95n 0.01 24007.00n 0.00 24007.05n 0.01 24007.10n 0.00 24007.15n 0.01 24007.20n 0.00 24007.25n 0.01 24007.30n 0.00
+ 24007.35n 0.01 24007.40n 0.00 24007.45n 0.01 24007.50n 0.00 24007.55n 0.01 24007.60n 0.00 24007.65n 0.01 24007.70n 0.00 24007.75n 0.01 24007.80n 0.00
+ 24007.85n 0.01 24007.90n 0.00 24007.95n 0.01 24008.00n 0.00 24008.05n 0.01 24008.10n 0.00 24008.15n 0.01 24008.20n 0.00 24008.25n 0.01 24008.30n 0.00
+ 24008.35n 0.01 24008.40n 0.00 24008.45n 0.01 24008.50n 0.00 24008.55n 0.01 24008.60n 0.00 24008.65n 0.01 24008.70n 0.00 24008.75n 0.01 24008.80n 0.00
+ 24008.85n 0.01 24008.90n 0.00 24008.95n 0.01 24009.00n 0.00 24009.05n 0.01 24009.10n 0.00 24009.15n 0.01 24009.20n 0.00 24009.25n 0.01 24009.30n 0.00
+ 24009.35n 0.01 24009.40n 0.00 24009.45n 0.01 24009.50n 0.00 24009.55n 0.01 24009.60n 0.00 24009.65n 0.01 24009.70n 0.00 24009.75n 0.01 24009.80n 0.00
+ 24009.85n 0.01 24009.90n 0.00 24009.95n 0.01 24010.00n 0.00 24010.05n 0.01 24010.10n 0.00 24010.15n 0.01 24010.20n 0.00 24010.25n 0.01 24010.30n 0.00
+ 24010.35n 0.01 24010.40n 0.00 24010.45n 0.01 24010.50n 0.00 24010.55n 0.01 24010.60n 0.00 24010.65n 0.01 24010.70n 0.00 24010.75n 0.01 24010.80n 0.00
+ 24010.85n 0.01 24010.90n 0.00 24010.95n 0.01 24011.00n 0.00 24011.05n 0.01 24011.10n 0.00 24011.15n 0.01 24011.20n 0.00 24011.25n 0.01 24011.30n 0.00
+ 24011.35n 0.01 24011.40n 0.00 24011.45n 0.01 24011.50n 0.00 24011.55n 0.01 24011.60n 0.00 24011.65n 0.01 24011.70n 0.00 24011.75n 0.01 24011.80n 0.00
+ 24011.85n 0.01 24011.90n 0.00 24011.95n 0.01 24012.00n 0.00 24012.05n 0.01 24012.10n 0.00 24012.15n 0.01 24012.20n 0.00 24012.25n 0.01 24012.30n 0.00
+ 24012.35n 0.01 24012.40n 0.00 24012.45n 0.01 24012.50n 0.00 24012.55n 0.01 24012.60n 0.00 24012.65n 0.01 24012.70n 0.00 24012.75n 0.01 24012.80n 0.00
+ 24012.85n 0.01 24012.90n 0.00 24012.95n 0.01 24013.00n 0.00 24013.05n 0.01 24013.10n 0.00 24013.15n 0.01 24013.20n 0.00 24013.25n 0.01 24013.30n 0.00
+ 24013.35n 0.01 24013.40n 0.00 24013.45n 0.01 24013.50n 0.00 24013.55n 0.01 24013.60n 0.00 24013.65n 0.01 24013.70n 0.00 24013.75n 0.01 24013.80n 0.00
+ 24013.85n 0.01 24013.90n 0.00 24013.95n 0.01 24014.00n 0.00 24014.05n 0.01 24014.10n 0.00 24014.15n 0.01 24014.20n 0.00 24014.25n 0.01)
Rgrid grid 0 1meg

* OSCILLATOR PATH
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Rpump_load vdd bias_pump 50k
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd 0 current_summer
Vcopy_probe i_copy_t i_copy 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0
Xtriangle i_copy_t ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe mod_p_t mod_n_t beyond vdd 0 triangle_generator
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1

* FORCED INTEGRATOR
* With an extreme held, the depth code is 0, so the integrator's own currents are off, and the bench holds it
* through 1 ohm. In a period run the resistor is 1e15 ohm, so the integrator runs free, and the circuit and
* its mismatch stay the same across both kinds of trial.
Vforce force 0 1.2
Rforce force xtriangle.triangle 1e15

* The xhigh_po model admits a false operating point with the pair's sources above the supply when the
* integrator is forced near an extreme. These node sets start every operating point near the real one, and
* each held trial reports the sources so that the bench can check it.
.nodeset v(xtriangle.source_p)=0.6 v(xtriangle.source_n)=0.6
Xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd 0 ring_oscillator
Xshaper phase1 phase2 phase3 clk vdd 0 edge_shaper
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

* DIVIDER HELD STILL
* Held still, the divider shows clk its synchroniser clock inverter and its clock gate with enable low. Those
* devices stand for it here, because its 250 idle devices cost three times the rest of the path in CPU;
* osc_divider_load.sp checks that they move the frequency by under 0.01%.
XMsync_p sync_clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_n sync_clock_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsync_load_p sync_clock sync_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_load_n sync_clock sync_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgate_clock_p gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_enable_p gate_b 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_clock_n gate_b clk gate_stack 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgate_enable_n gate_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
save clk vcopy_probe#branch vmod_p_probe#branch vmod_n_probe#branch v(xtriangle.triangle) v(xtriangle.source_p) v(xtriangle.source_n) v(xtriangle.threshold_high) v(xtriangle.threshold_low) v(xtriangle.centre_level) v(beyond)
setplot const
let mid = supply / 2
set mid_text = $&mid
set settle_text = $&settle_time
let period_stop = second_reversal + 0.2e-6
let upper_at = first_reversal - strobe_lead - 2e-9
let lower_at = second_reversal - strobe_lead - 2e-9
let first_at = first_reversal
let second_at = second_reversal
let decide_clear_at = clear_strobe + 20e-9
let decide_upper_at = first_reversal + 20e-9
let decide_lower_at = second_reversal + 20e-9
let missing = 0
let edge_first = 0
let edge_last = 0
let trial = 0
let held_trial = 0
let beyond_upper = 0
let beyond_lower = 0
let copy = 0
let mod_p = 0
let mod_n = 0
let source_p = 0
let source_n = 0
let cleared = 0
let trial_upper = 0
let trial_lower = 0
let kept_upper = 0
let kept_lower = 0
let targets = vector(3)
let bands = vector(3)
let levels = vector(3)
let targets[0] = target_1
let bands[0] = band_1
let levels[0] = vctrl_1
let targets[1] = target_2
let bands[1] = band_2
let levels[1] = vctrl_2
let targets[2] = target_3
let bands[2] = band_3
let levels[2] = vctrl_3

let k = 0
while k lt 3
  let band = bands[k]
  if band ge 0
    let level = levels[k]
    alter vvctrl dc = $&level
    let bit = 4
    while bit ge 0
      let weight = 2^bit
      let input = supply * (1 - floor(band/weight) + 2*floor(band/(2*weight)))
      alter vin_band$&bit dc = $&input
      let bit = bit - 1
    end

*   DEPTH SEARCH
*   Spread off, ring stopped, integrator free. From code 0, each bit from the top is kept when neither
*   reversal check says that the peak went beyond its threshold. Trapezoidal steps ring undamped in capacitors
*   held by the bench sources over these long runs, so xmu takes a little damping.
    option xmu=0.49
    alter vin_spread_on dc = $&supply
    alter rforce = 1e15
    alter @vcentre_source[pulse] = [ $&supply 0 $&release 100p 100p 1 2 ]
    alter @vrun_source[pulse] = [ 0 0 1n 100p 100p 1 2 ]
    let code = 0
    let kept_upper = 0
    let kept_lower = 0
    let bit = 5
    while bit ge 0
      let candidate = code + 2^bit
      let index = 5
      while index ge 0
        let weight = 2^index
        let input = supply * (1 - floor(candidate/weight) + 2*floor(candidate/(2*weight)))
        alter vin_depth$&index dc = $&input
        let index = index - 1
      end
      tran 2n $&period_stop 0 $&max_step
      let upper_margin = v(xtriangle.source_p) - v(xtriangle.threshold_high)
      let lower_margin = v(xtriangle.threshold_low) - v(xtriangle.source_p)
      let peak = v(xtriangle.triangle)
      let centre = v(xtriangle.centre_level)
      meas tran upper_difference find upper_margin at=$&const.upper_at
      meas tran lower_difference find lower_margin at=$&const.lower_at
      meas tran upper_level find peak at=$&const.first_at
      meas tran lower_level find peak at=$&const.second_at
      meas tran centre_level find centre at=$&const.first_at
      let decision_clear = const.supply
      meas tran decision_clear find v(beyond) at=$&const.decide_clear_at
      meas tran decision_upper find v(beyond) at=$&const.decide_upper_at
      meas tran decision_lower find v(beyond) at=$&const.decide_lower_at
      let const.cleared = decision_clear lt const.mid
      let const.beyond_upper = decision_upper gt const.mid
      let const.beyond_lower = decision_lower gt const.mid
      let const.trial_upper = upper_level
      let const.trial_lower = lower_level
      set line = "trial $&const.trial target $&const.k vctrl $&const.level code $&const.candidate upper_difference $&upper_difference lower_difference $&lower_difference upper_level $&upper_level lower_level $&lower_level centre_level $&centre_level"
      set finished = $curplot
      setplot const
      destroy $finished
      echo "$line cleared $&cleared beyond_upper $&beyond_upper beyond_lower $&beyond_lower"
      if beyond_upper eq 0 and beyond_lower eq 0
        let code = candidate
        let kept_upper = trial_upper
        let kept_lower = trial_lower
      end
      let trial = trial + 1
      let bit = bit - 1
    end
    echo "converged $&k code $&code"

*   EXTREMES HELD
*   Spread on, depth code 0, centre low, ring released at 1 ns, integrator held at the converged code's
*   voltage at each reversal.
    option xmu=0.5
    alter vin_spread_on dc = 0
    alter rforce = 1
    alter @vcentre_source[pulse] = [ 0 0 $&release 100p 100p 1 2 ]
    alter @vrun_source[pulse] = [ 0 $&supply 1n 100p 100p 1 2 ]
    let index = 5
    while index ge 0
      alter vin_depth$&index dc = $&supply
      let index = index - 1
    end
    let side = 0
    if code eq 0
      let side = 2
    end
    while side lt 2
      let forced = kept_upper
      if side eq 1
        let forced = kept_lower
      end
      alter vforce dc = $&forced
      let expected = targets[k]

    *   FREQUENCY OF ONE TRIAL
    *   Rising edges of clk from the second after the settling time, because meas interpolates an edge that
*   straddles td differently from wrdata's samples. A run is sized for 0.8 times the expected frequency, with
    *   steps_per_period at the expected one, and repeated from its own estimate when it held too few edges or ran
    *   more than 1.25 times faster. A count comes from a mean times a length, so it is rounded before it is compared.
        let counted = 0
        let frequency = 0
        let accepted = 0
        let attempt = 0
        while attempt lt 4
          let stop = settle_time + (periods + 3) / (0.8 * expected)
          let step = 1 / (expected * steps_per_period)
          tran 10p $&stop 0 $&step
          let x = v(clk) - const.mid
          let n = length(x)
          let above = x gt 0
          let rises = above[1,n-1] * (1 - above[0,n-2])
          let t = time[1,n-1]
          let t_last = 0
          meas tran t_last when v(clk)=$mid_text rise=last
          let const.counted = 0
          let after = floor(mean(rises * (t ge const.settle_time)) * length(rises) + 0.5)
          if t_last gt const.settle_time and after ge 3
            meas tran t_first when v(clk)=$mid_text rise=2 td=$settle_text
            let const.counted = floor(mean(rises * (t ge t_first)) * length(rises) + 0.5)
            if const.counted ge 3
              let const.frequency = (const.counted - 1) / (t_last - t_first)
              let const.edge_first = t_first
              let const.edge_last = t_last
            end
          end
          set file = held_{$&held_trial}.txt
          wrdata $file v(clk)
          let copy = 0
          let mod_p = 0
          let mod_n = 0
          let source_p = 0
          let source_n = 0
          meas tran source_p avg v(xtriangle.source_p) from=$settle_text to=$&stop
          meas tran source_n avg v(xtriangle.source_n) from=$settle_text to=$&stop
          meas tran copy avg i(vcopy_probe) from=$settle_text to=$&stop
          meas tran mod_p avg i(vmod_p_probe) from=$settle_text to=$&stop
          meas tran mod_n avg i(vmod_n_probe) from=$settle_text to=$&stop
          let const.copy = copy
          let const.mod_p = mod_p
          let const.mod_n = mod_n
          let const.source_p = source_p
          let const.source_n = source_n
          set finished = $curplot
          setplot const
          destroy $finished
          if counted gt periods and frequency lt 1.25 * expected
            let accepted = 1
            let attempt = 4
          else
            if counted ge 3
              let expected = frequency
            else
              let expected = expected / 2
            end
            let attempt = attempt + 1
          end
        end
      if accepted eq 0
        let missing = missing + 1
      end
      echo "held $&held_trial target $&k side $&side band $&band vctrl $&level forced $&forced frequency $&frequency copy $&copy mod_p $&mod_p mod_n $&mod_n source_p $&source_p source_n $&source_n first $&edge_first last $&edge_last file $file"
      let held_trial = held_trial + 1
      let side = side + 1
    end
  end
  let k = k + 1
end
echo "missing = $&missing"
.endc
.end

characterise: halver delay and divider latency, from the release sequence to the first feedback edge
.include corner.spice
.param clock_period = 2.5e-9
.param stop_time = 100e-9
.csparam stop = {stop_time}
.csparam period = {clock_period}
.option method=trap
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE
* 50 MHz, rising edges at 10 ns and every 20 ns after, through 100 ohm and two kit inverters.
Vref_source ref_source 0 pulse(0 {vdd} 9.9n 100p 100p 9.9n 20n)
Rref_source ref_source ref_r 100
Xref_first ref_r 0 0 vbench vbench ref_b sky130_fd_sc_hd__inv_2
Xref_second ref_b 0 0 vbench vbench ref sky130_fd_sc_hd__inv_4

* OSCILLATOR CLOCK FOR THE DIVIDER
* It starts at 44 ns, a few edges before the divider's start, since the divider is idle until then.
Vclk_source clk_source 0 pulse(0 {vdd} 44n 60p 60p {clock_period / 2 - 60p} {clock_period})
Rclk_source clk_source clk_r 100
Xclk_first clk_r 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_2
Xclk_second clk_b 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4

* RELEASE SEQUENCE
* The halver leaves reset at 5 ns and the divider's run request rises at 35 ns, between ref_half edges,
* so the divider starts on the ref_half rise near 50 ns. The detector stays in reset, calibrate low, as their load.
Vhalver_reset_source halver_reset_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rhalver_reset_source halver_reset_source halver_reset_r 100
Xhalver_reset_first halver_reset_r 0 0 vbench vbench halver_reset_b sky130_fd_sc_hd__inv_1
Xhalver_reset_second halver_reset_b 0 0 vbench vbench halver_reset sky130_fd_sc_hd__inv_1
Vdivider_run_source divider_run_source 0 pwl(0 0 35n 0 35.1n {vdd})
Rdivider_run_source divider_run_source divider_run_r 100
Xdivider_run_first divider_run_r 0 0 vbench vbench divider_run_b sky130_fd_sc_hd__inv_1
Xdivider_run_second divider_run_b 0 0 vbench vbench divider_run sky130_fd_sc_hd__inv_1
Vpfd_reset_in pfd_reset_in 0 0
Xpfd_reset_drive pfd_reset_in 0 0 vbench vbench pfd_reset sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 {vdd}
Xcalibrate_drive calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1

* RATIO 16
* A source at 0 sets its bit through the kit inverter.
Vratio5_in ratio5_in 0 {vdd}
Xratio5_drive ratio5_in 0 0 vbench vbench ratio5 sky130_fd_sc_hd__inv_1
Vratio4_in ratio4_in 0 0
Xratio4_drive ratio4_in 0 0 vbench vbench ratio4 sky130_fd_sc_hd__inv_1
Vratio3_in ratio3_in 0 {vdd}
Xratio3_drive ratio3_in 0 0 vbench vbench ratio3 sky130_fd_sc_hd__inv_1
Vratio2_in ratio2_in 0 {vdd}
Xratio2_drive ratio2_in 0 0 vbench vbench ratio2 sky130_fd_sc_hd__inv_1
Vratio1_in ratio1_in 0 {vdd}
Xratio1_drive ratio1_in 0 0 vbench vbench ratio1 sky130_fd_sc_hd__inv_1
Vratio0_in ratio0_in 0 {vdd}
Xratio0_drive ratio0_in 0 0 vbench vbench ratio0 sky130_fd_sc_hd__inv_1

* HALVER, DIVIDER AND THE DETECTOR AS THEIR LOAD
Xhalver ref halver_reset ref_half vdd 0 ref_halver
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd 0 divider
Xpfd ref_half feedback pfd_reset calibrate up up_b down down_b lead in_window vdd 0 pfd

.control
set wr_singlescale
save ref ref_half clk feedback
let tmax = period / 25
tran 5p $&stop 0 $&tmax
wrdata timing.txt v(ref) v(ref_half) v(clk) v(feedback)
.endc
.end

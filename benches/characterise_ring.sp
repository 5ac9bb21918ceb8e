characterise: ring gain at the spread's operating point and the bias wake
.include corner.spice
.param band = 12
.param vctrl_low = 0.83
.param vctrl_high = 0.87
.param vctrl_wake = 0.85
.param expected_period = 1.7e-9
.csparam supply = {vdd}
.csparam band_code = {band}
.csparam point_0 = {vctrl_low}
.csparam point_1 = {vctrl_high}
.csparam point_2 = {vctrl_wake}
.csparam expected = {expected_period}
.option method=trap
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_wake}

* STATIC CODES
* Each code is a kit inverter driven by a bench source, so a source at 0 sets its bit.
Vspread_on_in spread_on_in 0 {vdd}
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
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
* ENABLE AND RING RELEASE
* Both come through 100 ohm and two kit inverters. run rises at 1 ns in the frequency trials, and
* enable at 50 ns in the wake trial, where run stays low.
Venable_source enable_source 0 pwl(0 {vdd} 1 {vdd})
Renable_source enable_source enable_r 100
Xenable_first enable_r 0 0 vbench vbench enable_b sky130_fd_sc_hd__inv_1
Xenable_second enable_b 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vrun_source run_source 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* OSCILLATOR PATH
* The idle triangle generator is its input diode, behind an ammeter for the copy of I_ctrl. The divider
* held still is left out as in the tuning table: it costs these trials about 3.5 times the CPU, and
* its own deck checks its load at a table point.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
Vcopy_probe i_copy_t i_copy 0
XMcopy_diode i_copy_t i_copy_t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

.control
set wr_singlescale
let half = supply / 2
let points = vector(3)
let points[0] = point_0
let points[1] = point_1
let points[2] = point_2
let trial = 0
foreach bit 4 3 2 1 0
  let weight = 2 ^ $bit
  let set = floor(band_code / weight) - 2 * floor(band_code / (2 * weight))
  let source = supply * (1 - set)
  alter vband{$bit}_in dc = $&source
end
save clk enable vcopy_probe#branch

* FREQUENCY AND COPY CURRENT
* Two trials on either side of the operating point, eight periods from the fourth rising clk edge. At
* 50 steps a period each frequency wanders by a few 0.01%, which moved the gain by up to 1.6% against a
* run at 200 steps; 100 steps hold it within 0.1% of that. The twelfth edge comes about 12.7 periods
* after the release.
let stop = 1e-9 + 13.5 * expected
let tmax = expected / 100
while trial lt 2
  let level = points[trial]
  alter vvctrl dc = $&level
  tran 10p $&stop 0 $&tmax
  meas tran edge_first when v(clk)=$&half rise=4
  meas tran edge_last when v(clk)=$&half rise=12
  meas tran copy avg i(vcopy_probe) from=$&edge_first to=$&edge_last
  echo "edge_first_$&trial = $&edge_first"
  echo "edge_last_$&trial = $&edge_last"
  echo "copy_$&trial = $&copy"
  setplot const
  destroy all
  let trial = trial + 1
end

* BIAS WAKE
* Trapezoidal steps ring undamped in the copy ammeter's current once the bias has settled, alternating
* by 2% from one step to the next; xmu damps them here, and the frequency trials above stay undamped.
option xmu=0.49
alter vvctrl dc = $&point_2
alter @vrun_source[pwl] = [ 0 0 1 0 ]
alter @venable_source[pwl] = [ 0 0 50n 0 50.1n $&supply ]
tran 1n 2.05u 0 2n
wrdata wake.txt i(vcopy_probe) v(enable)
.endc
.end

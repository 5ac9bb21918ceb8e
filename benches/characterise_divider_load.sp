characterise: the held divider's load on the ring, at a point of the tuning table
.include corner.spice
.param band = 12
.param vctrl_check = 0.85
.param expected_period = 1.7e-9
.csparam supply = {vdd}
.csparam band_code = {band}
.csparam expected = {expected_period}
.option method=trap
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_check}
Vhalf ref_half 0 0

* STATIC CODES
* Each code is a kit inverter driven by a bench source, so a source at 0 sets its bit.
Vspread_on_in spread_on_in 0 {vdd}
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vdivider_run_in divider_run_in 0 {vdd}
Xdivider_run_drive divider_run_in 0 0 vbench vbench divider_run sky130_fd_sc_hd__inv_1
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
Vratio5_in ratio5_in 0 0
Xratio5_drive ratio5_in 0 0 vbench vbench ratio5 sky130_fd_sc_hd__inv_1
Vratio4_in ratio4_in 0 {vdd}
Xratio4_drive ratio4_in 0 0 vbench vbench ratio4 sky130_fd_sc_hd__inv_1
Vratio3_in ratio3_in 0 {vdd}
Xratio3_drive ratio3_in 0 0 vbench vbench ratio3 sky130_fd_sc_hd__inv_1
Vratio2_in ratio2_in 0 {vdd}
Xratio2_drive ratio2_in 0 0 vbench vbench ratio2 sky130_fd_sc_hd__inv_1
Vratio1_in ratio1_in 0 {vdd}
Xratio1_drive ratio1_in 0 0 vbench vbench ratio1 sky130_fd_sc_hd__inv_1
Vratio0_in ratio0_in 0 {vdd}
Xratio0_drive ratio0_in 0 0 vbench vbench ratio0 sky130_fd_sc_hd__inv_1

* ENABLE AND RING RELEASE
* enable is high; run rises at 1 ns through 100 ohm and two kit inverters.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vrun_source run_source 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* OSCILLATOR PATH
* The idle triangle generator is its input diode, and the divider is held still, as in the loop.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd 0 divider

.control
set wr_singlescale
let half = supply / 2
foreach bit 4 3 2 1 0
  let weight = 2 ^ $bit
  let set = floor(band_code / weight) - 2 * floor(band_code / (2 * weight))
  let source = supply * (1 - set)
  alter vband{$bit}_in dc = $&source
end
save clk

* TABLE POINT WITH THE DIVIDER
* The tuning table's edges, the third to the sixth rising clk edge, which come about 6.8 periods after
* the release; the ring's first periods run about 0.05% fast, so these are compared with the table.
let stop = 1e-9 + 8.5 * expected
let tmax = expected / 50
tran 10p $&stop 0 $&tmax
meas tran table_first when v(clk)=$&half rise=3
meas tran table_last when v(clk)=$&half rise=6
echo "table_first = $&table_first"
echo "table_last = $&table_last"
.endc
.end

loop bench: pump trim search at the settled vctrl
.include corner.spice
.option method=trap klu

.param vctrl = 0.85
.csparam supply = {vdd}

* SUPPLIES AND BIAS INPUT
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* LOGIC LEVELS
* Each code bit comes from a kit inverter, so its bench source sits at 0 V for a 1.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vgear_in gear_in 0 0
Xgear_drive gear_in 0 0 vbench vbench gear sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 0
Xcalibrate_drive calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1
Vpump_enable_in pump_enable_in 0 0
Xpump_enable_drive pump_enable_in 0 0 vbench vbench pump_enable sky130_fd_sc_hd__inv_1
Vpreset_in preset_in 0 {vdd}
Xpreset_drive preset_in 0 0 vbench vbench preset sky130_fd_sc_hd__inv_1
Vup_in up_in 0 {vdd}
Xup_drive up_in 0 0 vbench vbench up sky130_fd_sc_hd__inv_1
Vup_b_in up_b_in 0 0
Xup_b_drive up_b_in 0 0 vbench vbench up_b sky130_fd_sc_hd__inv_1
Vdown_in down_in 0 {vdd}
Xdown_drive down_in 0 0 vbench vbench down sky130_fd_sc_hd__inv_1
Vdown_b_in down_b_in 0 0
Xdown_b_drive down_b_in 0 0 vbench vbench down_b sky130_fd_sc_hd__inv_1
Vtrim4_in trim4_in 0 {vdd}
Xtrim4_drive trim4_in 0 0 vbench vbench trim4 sky130_fd_sc_hd__inv_1
Vtrim3_in trim3_in 0 {vdd}
Xtrim3_drive trim3_in 0 0 vbench vbench trim3 sky130_fd_sc_hd__inv_1
Vtrim2_in trim2_in 0 {vdd}
Xtrim2_drive trim2_in 0 0 vbench vbench trim2 sky130_fd_sc_hd__inv_1
Vtrim1_in trim1_in 0 {vdd}
Xtrim1_drive trim1_in 0 0 vbench vbench trim1 sky130_fd_sc_hd__inv_1
Vtrim0_in trim0_in 0 {vdd}
Xtrim0_drive trim0_in 0 0 vbench vbench trim0 sky130_fd_sc_hd__inv_1

* STROBE
* The hold is released at 20 ns, the net current integrates for 160 ns and the comparator decides at 180 ns.
Vstrobe_source strobe_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 180n 0 180.1n {vdd})
Rstrobe_source strobe_source strobe_r 100
Xstrobe_first strobe_r 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_1
Xstrobe_second strobe_b 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1

* PUMP, FILTER AND BIAS
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
XMvi_input bias_vi bias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the V-I converter's bias diode
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high pump_enable
+ bias_pump vdd 0 charge_pump
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xhigh_load high 0 0 vbench vbench high_b sky130_fd_sc_hd__inv_1
.ic v(vctrl)={vctrl} v(xfilter.c1_top)={vctrl} v(xfilter.zero_mid)={vctrl}

.control
save v(high)
setplot const
let half = supply / 2
let code = 0
let bit = 4
* TRIM SEARCH
* Five binary steps from the top bit; a decision high means up exceeds down, so the bit stays.
while bit ge 0
  let trial = code + 2 ^ bit
  let level4 = (1 - floor(trial / 16) + 2 * floor(trial / 32)) * supply
  let level3 = (1 - floor(trial / 8) + 2 * floor(trial / 16)) * supply
  let level2 = (1 - floor(trial / 4) + 2 * floor(trial / 8)) * supply
  let level1 = (1 - floor(trial / 2) + 2 * floor(trial / 4)) * supply
  let level0 = (1 - trial + 2 * floor(trial / 2)) * supply
  alter vtrim4_in dc = $&level4
  alter vtrim3_in dc = $&level3
  alter vtrim2_in dc = $&level2
  alter vtrim1_in dc = $&level1
  alter vtrim0_in dc = $&level0
  tran 0.1n 200n
  meas tran decision find v(high) at=195n
  set decision_value = "$&decision"
  destroy all
  setplot const
  let decision = $decision_value
  echo "trim_trial = $&trial $&decision"
  if decision gt half
    let code = trial
  end
  let bit = bit - 1
end
echo "trim = $&code"
.endc
.end

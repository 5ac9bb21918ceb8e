characterise: net pump charge at chosen trim codes with aligned edges, reset width and in_window threshold
.include corner.spice
.param vctrl_level = 0.85
.param skew_limit = 3e-9
.param window_steps = 6
.param charge_codes = 4294967295
.csparam supply = {vdd}
.csparam limit = {skew_limit}
.csparam steps = {window_steps}
.csparam code_set = {charge_codes}
* Trapezoidal steps ring in the filter's capacitor current behind the ammeter; xmu damps that, and a
* tight truncation tolerance holds the charge of a 300 ps pulse to about 0.01 fC.
.option method=trap xmu=0.49 trtol=1
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* DETECTOR CLOCKS
* ref_half and feedback come from identical sources through their own 100 ohm and kit inverters, so
* their edges are aligned; the window trials move the feedback source's delay. Both rise near 20 ns.
Vref_half_source ref_half_source 0 pulse(0 {vdd} 19.8n 100p 100p 19.9n 40n)
Rref_half_source ref_half_source ref_half_r 100
Xref_half_first ref_half_r 0 0 vbench vbench ref_half_b sky130_fd_sc_hd__inv_2
Xref_half_second ref_half_b 0 0 vbench vbench ref_half sky130_fd_sc_hd__inv_4
Vfeedback_source feedback_source 0 pulse(0 {vdd} 19.8n 100p 100p 19.9n 40n)
Rfeedback_source feedback_source feedback_r 100
Xfeedback_first feedback_r 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_2
Xfeedback_second feedback_b 0 0 vbench vbench feedback sky130_fd_sc_hd__inv_4

* TRIM CODE
* A source at 0 sets its bit through the kit inverter.
Vtrim4_in trim4_in 0 0
Xtrim4_drive trim4_in 0 0 vbench vbench trim4 sky130_fd_sc_hd__inv_1
Vtrim3_in trim3_in 0 {vdd}
Xtrim3_drive trim3_in 0 0 vbench vbench trim3 sky130_fd_sc_hd__inv_1
Vtrim2_in trim2_in 0 {vdd}
Xtrim2_drive trim2_in 0 0 vbench vbench trim2 sky130_fd_sc_hd__inv_1
Vtrim1_in trim1_in 0 {vdd}
Xtrim1_drive trim1_in 0 0 vbench vbench trim1 sky130_fd_sc_hd__inv_1
Vtrim0_in trim0_in 0 {vdd}
Xtrim0_drive trim0_in 0 0 vbench vbench trim0 sky130_fd_sc_hd__inv_1

* DETECTOR RESET
* The detector starts each trial in reset, so its flops leave the DC state known, and leaves it at 5 ns.
Vpfd_reset_source pfd_reset_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rpfd_reset_source pfd_reset_source pfd_reset_r 100
Xpfd_reset_first pfd_reset_r 0 0 vbench vbench pfd_reset_b sky130_fd_sc_hd__inv_1
Xpfd_reset_second pfd_reset_b 0 0 vbench vbench pfd_reset sky130_fd_sc_hd__inv_1

* STATIC CODES
* Wide gear, pump on; calibrate, strobe and preset low.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vpump_enable_in pump_enable_in 0 0
Xpump_enable_drive pump_enable_in 0 0 vbench vbench pump_enable sky130_fd_sc_hd__inv_1
Vgear_in gear_in 0 0
Xgear_drive gear_in 0 0 vbench vbench gear sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 {vdd}
Xcalibrate_drive calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1
Vstrobe_in strobe_in 0 {vdd}
Xstrobe_drive strobe_in 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1
Vpreset_in preset_in 0 {vdd}
Xpreset_drive preset_in 0 0 vbench vbench preset sky130_fd_sc_hd__inv_1

* DETECTOR, PUMP AND FILTER
* The ammeter between the pump and the filter reads the charge that the loop sees.
Xpfd ref_half feedback pfd_reset calibrate up up_b down down_b lead in_window vdd 0 pfd
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump up up_b down down_b pump_out gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high pump_enable
+ bias_pump vdd 0 charge_pump
Xhigh_load high 0 0 vbench vbench high_b sky130_fd_sc_hd__inv_1
Vprobe pump_out vctrl 0
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer_input i_vi vdd 0 summer_input
.ic v(vctrl)={vctrl_level} v(xfilter.c1_top)={vctrl_level} v(xfilter.zero_mid)={vctrl_level}

.control
set wr_singlescale
let half = supply / 2
let code = 0
let trial = 0
let inside = 0
let outside = limit
let skew = 0
save ref_half feedback up down in_window vprobe#branch

* NET CHARGE AT THE CHOSEN TRIM CODES
* One detector cycle from the DC state at each code whose bit is set in code_set, edges at 20 ns,
* integrated over 0 to 40 ns.
while code lt 32
  let chosen = floor(code_set / 2 ^ code) - 2 * floor(code_set / 2 ^ (code + 1))
  if chosen gt 0.5
    foreach bit 4 3 2 1 0
      let weight = 2 ^ $bit
      let set = floor(code / weight) - 2 * floor(code / (2 * weight))
      let source = supply * (1 - set)
      alter vtrim{$bit}_in dc = $&source
    end
    tran 10p 40n 0 2n
    wrdata charge_{$&code}.txt v(up) v(down) i(vprobe)
    setplot const
    destroy all
  end
  let code = code + 1
end

* IN_WINDOW THRESHOLD
* A bisection on each side: feedback late by a positive skew, early by a negative one. These trials
* read a level, not a charge, so they take the default truncation tolerance and the charge trials' 2 ns
* step limit. That spares more than half of their time steps, moved the threshold by under 2 ps at ff
* and under 0.5 ps at tt, and left every decision as it was.
option trtol=7
foreach sign 1 -1
  let inside = 0
  let outside = limit
  let step = 0
  while step lt steps
    let skew = (inside + outside) / 2
    let delay = 19.8e-9 + $sign * skew
    alter @vfeedback_source[pulse] = [ 0 $&supply $&delay 100p 100p 19.9n 40n ]
    tran 10p 38n 0 2n
    meas tran ref_edge when v(ref_half)=$&half rise=1
    meas tran feedback_edge when v(feedback)=$&half rise=1
    meas tran level find v(in_window) at=35n
    let measured = feedback_edge - ref_edge
    echo "window_skew_$&trial = $&measured"
    echo "window_level_$&trial = $&level"
    set level_value = "$&level"
    setplot const
    destroy all
    if $level_value gt half
      let inside = skew
    else
      let outside = skew
    end
    let trial = trial + 1
    let step = step + 1
  end
end
.endc
.end

characterise: preset, pump currents, trim, filter admittance and vctrl leakage
.include corner.spice
.param vctrl_low = 0.5
.param vctrl_middle = 0.85
.param vctrl_high = 1.2
.param leakage_only = 0
.param lean = 0
.csparam supply = {vdd}
.csparam point_0 = {vctrl_low}
.csparam point_1 = {vctrl_middle}
.csparam point_2 = {vctrl_high}
.csparam only_leakage = {leakage_only}
.csparam lean_run = {lean}
* Leakage is tens of fA at the typical corner, so currents converge to 1 fA, and gmin is 1e-15 S: at its
* default of 1e-12 S across every junction it alone put 10 to 25 pA on vctrl.
.option method=trap abstol=1e-15 gmin=1e-15
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* VCTRL FORCING
* The bench holds vctrl through 1 ohm for the DC and AC trials, and through 100 Mohm while the preset
* parks the filter, which then only sets the starting level.
Vforce force 0 {vctrl_middle} ac 1
Rforce force vctrl 1

* STATIC CODES
* Each code is a kit inverter driven by a bench source, so a source at 0 sets its bit.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vpump_enable_in pump_enable_in 0 {vdd}
Xpump_enable_drive pump_enable_in 0 0 vbench vbench pump_enable sky130_fd_sc_hd__inv_1
Vgear_in gear_in 0 {vdd}
Xgear_drive gear_in 0 0 vbench vbench gear sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 {vdd}
Xcalibrate_drive calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1
Vstrobe_in strobe_in 0 {vdd}
Xstrobe_drive strobe_in 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1
Vup_in up_in 0 {vdd}
Xup_drive up_in 0 0 vbench vbench up sky130_fd_sc_hd__inv_1
Vup_b_in up_b_in 0 0
Xup_b_drive up_b_in 0 0 vbench vbench up_b sky130_fd_sc_hd__inv_1
Vdown_in down_in 0 {vdd}
Xdown_drive down_in 0 0 vbench vbench down sky130_fd_sc_hd__inv_1
Vdown_b_in down_b_in 0 0
Xdown_b_drive down_b_in 0 0 vbench vbench down_b sky130_fd_sc_hd__inv_1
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

* PRESET
* preset rises at 20 ns through 100 ohm and two kit inverters in the park trials, and falls at 3 us.
Vpreset_source preset_source 0 pwl(0 0 20n 0 20.1n {vdd} 3u {vdd} 3.0001u 0)
Rpreset_source preset_source preset_r 100
Xpreset_first preset_r 0 0 vbench vbench preset_b sky130_fd_sc_hd__inv_1
Xpreset_second preset_b 0 0 vbench vbench preset sky130_fd_sc_hd__inv_1

* BIAS, PUMP, FILTER AND THE V-I INPUT
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high pump_enable
+ bias_pump vdd 0 charge_pump
Xhigh_load high 0 0 vbench vbench high_b sky130_fd_sc_hd__inv_1
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer_input i_vi vdd 0 summer_input

.control
set wr_singlescale
* Loop counters are made before the first analysis, in the constant plot, so that later runs keep them.
let point = 0
let code = 0
let index = 0
let code_step = 1
let level = point_1
let points = vector(3)
let points[0] = point_0
let points[1] = point_1
let points[2] = point_2

* PARK FROM BOTH RAILS
* Wide gear, pump open. The parked level, read at the end, is the level of every later trial. A lean
* run leaves out the park and the leakage, and works at the given level.
if (only_leakage lt 0.5) and (lean_run lt 0.5)
  alter rforce = 1e8
  save v(vctrl) v(xfilter.c1_top) v(preset_level) v(preset) vforce#branch
  foreach start 0 1
    let level = supply * $start
    alter vforce dc = $&level
    tran 1n 2.99u 0 5n
    wrdata park_{$start}.txt v(vctrl) v(xfilter.c1_top) v(preset_level) v(preset)
    meas tran parked find v(vctrl) at=2.98u
    set parked_value = "$&parked"
    setplot const
    destroy all
  end
  let level = $parked_value
  let points[1] = level
  alter rforce = 1
  echo "parked_level = $&level"
end

* LEAKAGE IN STANDBY
* Spreading gear, pump and bias off, preset low, as standby holds them; positive current flows into vctrl.
alter vgear_in dc = $&supply
alter vpump_enable_in dc = $&supply
alter venable_in dc = $&supply
let point = 0
if lean_run gt 0.5
  let point = 3
end
while point lt 3
  let level_now = points[point]
  alter vforce dc = $&level_now
  op
  let leakage = i(vforce)
  echo "leakage_$&point = $&leakage"
  setplot const
  destroy all
  let point = point + 1
end

alter venable_in dc = 0

if only_leakage lt 0.5
  alter vforce dc = $&level

* PUMP BRANCHES
* Each branch is its current with one switch on less the idle current, at trim 16.
  alter vpump_enable_in dc = 0
  foreach gear 1 0
    if $gear eq 1
      alter vgear_in dc = 0
      set gear_name = wide
    else
      alter vgear_in dc = $&supply
      set gear_name = spread
    end
    op
    let idle = i(vforce)
    echo "pump_{$gear_name}_idle = $&idle"
    alter vup_in dc = 0
    alter vup_b_in dc = $&supply
    op
    let branch = i(vforce)
    echo "pump_{$gear_name}_up = $&branch"
    alter vup_in dc = $&supply
    alter vup_b_in dc = 0
    alter vdown_in dc = 0
    alter vdown_b_in dc = $&supply
    op
    let branch = i(vforce)
    echo "pump_{$gear_name}_down = $&branch"
    alter vdown_in dc = $&supply
    alter vdown_b_in dc = 0
    setplot const
    destroy all
  end

* DOWN CURRENT AT EVERY TRIM CODE
* A lean run takes codes 0 and 31 only.
  alter vgear_in dc = 0
  alter vdown_in dc = 0
  alter vdown_b_in dc = $&supply
  let code = 0
  if lean_run gt 0.5
    let code_step = 31
  end
  while code lt 32
    foreach bit 4 3 2 1 0
      let weight = 2 ^ $bit
      let set = floor(code / weight) - 2 * floor(code / (2 * weight))
      let source = supply * (1 - set)
      alter vtrim{$bit}_in dc = $&source
    end
    op
    let branch = i(vforce)
    echo "trim_down_$&code = $&branch"
    setplot const
    destroy all
    let code = code + code_step
  end
  alter vdown_in dc = $&supply
  alter vdown_b_in dc = 0
  alter vtrim4_in dc = 0
  alter vtrim3_in dc = $&supply
  alter vtrim2_in dc = $&supply
  alter vtrim1_in dc = $&supply
  alter vtrim0_in dc = $&supply

* FILTER ADMITTANCE
* Two frequencies a gear, about the zero and the ripple pole, give C1, C2 and R exactly.
  foreach gear 1 0
    if $gear eq 1
      alter vgear_in dc = 0
      set gear_name = wide
      set frequencies = ( 30e3 1e6 )
    else
      alter vgear_in dc = $&supply
      set gear_name = spread
      set frequencies = ( 1e3 30e3 )
    end
    let index = 0
    foreach frequency $frequencies
      ac lin 1 $frequency $frequency
      let admittance = -i(vforce)
      let conductance = real(admittance)
      let susceptance = imag(admittance)
      echo "admittance_{$gear_name}_frequency_$&index = $frequency"
      echo "admittance_{$gear_name}_real_$&index = $&conductance"
      echo "admittance_{$gear_name}_imag_$&index = $&susceptance"
      setplot const
      destroy all
      let index = index + 1
    end
  end
end
.endc
.end

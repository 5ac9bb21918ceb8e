loop bench: whole transistor loop from the release sequence
.include corner.spice
.option method=trap klu

.param band = 0
.param trim = 16
.param vctrl = 0.85
.param run_time = 260n
.param step = 25p
.param power_window = 200n
.param whole = 0
.param initial_error = 0.5n
.param lower_error = 0
.param pair = 0
.param shift = 0
.param pfd_release = 30n
.param target = 800e6
.param gain = 350e6
.param search_trials = 0
.param tolerance = 5e-6
.csparam supply = {vdd}
.csparam run_time = {run_time}
.csparam step = {step}
.csparam power_window = {power_window}
.csparam whole = {whole}
.csparam initial_error = {initial_error}
.csparam lower_error = {lower_error}
.csparam pair = {pair}
.csparam vctrl_start = {vctrl}
.csparam target = {target}
.csparam gain = {gain}
.csparam search_trials = {search_trials}
.csparam tolerance = {tolerance}

* SUPPLIES AND BIAS INPUT
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* LOGIC LEVELS
* Each code bit comes from a kit inverter, so its bench source sits at 0 V for a 1.
Vgear_in gear_in 0 0
Xgear_drive gear_in 0 0 vbench vbench gear sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 {vdd}
Xcalibrate_drive calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1
Vpump_strobe_in pump_strobe_in 0 {vdd}
Xpump_strobe_drive pump_strobe_in 0 0 vbench vbench pump_strobe sky130_fd_sc_hd__inv_1
Vpump_enable_in pump_enable_in 0 0
Xpump_enable_drive pump_enable_in 0 0 vbench vbench pump_enable sky130_fd_sc_hd__inv_1
Vpreset_in preset_in 0 {vdd}
Xpreset_drive preset_in 0 0 vbench vbench preset sky130_fd_sc_hd__inv_1
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_on_in spread_on_in 0 {vdd}
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vramp_up_in ramp_up_in 0 {vdd}
Xramp_up_drive ramp_up_in 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1
Vtriangle_run_in triangle_run_in 0 {vdd}
Xtriangle_run_drive triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1
Vcentre_in centre_in 0 0
Xcentre_drive centre_in 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vtriangle_strobe_in triangle_strobe_in 0 {vdd}
Xtriangle_strobe_drive triangle_strobe_in 0 0 vbench vbench triangle_strobe sky130_fd_sc_hd__inv_1
Vtrim4_in trim4_in 0 {vdd * (1 - floor(trim / 16) + 2 * floor(trim / 32))}
Xtrim4_drive trim4_in 0 0 vbench vbench trim4 sky130_fd_sc_hd__inv_1
Vtrim3_in trim3_in 0 {vdd * (1 - floor(trim / 8) + 2 * floor(trim / 16))}
Xtrim3_drive trim3_in 0 0 vbench vbench trim3 sky130_fd_sc_hd__inv_1
Vtrim2_in trim2_in 0 {vdd * (1 - floor(trim / 4) + 2 * floor(trim / 8))}
Xtrim2_drive trim2_in 0 0 vbench vbench trim2 sky130_fd_sc_hd__inv_1
Vtrim1_in trim1_in 0 {vdd * (1 - floor(trim / 2) + 2 * floor(trim / 4))}
Xtrim1_drive trim1_in 0 0 vbench vbench trim1 sky130_fd_sc_hd__inv_1
Vtrim0_in trim0_in 0 {vdd * (1 - trim + 2 * floor(trim / 2))}
Xtrim0_drive trim0_in 0 0 vbench vbench trim0 sky130_fd_sc_hd__inv_1
Vband4_in band4_in 0 {vdd * (1 - floor(band / 16) + 2 * floor(band / 32))}
Xband4_drive band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vband3_in band3_in 0 {vdd * (1 - floor(band / 8) + 2 * floor(band / 16))}
Xband3_drive band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vband2_in band2_in 0 {vdd * (1 - floor(band / 4) + 2 * floor(band / 8))}
Xband2_drive band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vband1_in band1_in 0 {vdd * (1 - floor(band / 2) + 2 * floor(band / 4))}
Xband1_drive band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vband0_in band0_in 0 {vdd * (1 - band + 2 * floor(band / 2))}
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
Vdepth5_in depth5_in 0 {vdd}
Xdepth5_drive depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Vdepth4_in depth4_in 0 {vdd}
Xdepth4_drive depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Vdepth3_in depth3_in 0 {vdd}
Xdepth3_drive depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Vdepth2_in depth2_in 0 {vdd}
Xdepth2_drive depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Vdepth1_in depth1_in 0 {vdd}
Xdepth1_drive depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Vdepth0_in depth0_in 0 {vdd}
Xdepth0_drive depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
Vbalance3_in balance3_in 0 0
Xbalance3_drive balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Vbalance2_in balance2_in 0 {vdd}
Xbalance2_drive balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Vbalance1_in balance1_in 0 {vdd}
Xbalance1_drive balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Vbalance0_in balance0_in 0 {vdd}
Xbalance0_drive balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

* REFERENCE AND RELEASE
* The ring leaves its stopped state at 1 ns, as after the logic's start-up. The divider is released at
* 7 ns and retimes that on the first ref_half rise at 10 ns, so its first count ends at 50 ns; the PFD leaves
* reset on the falling ref_half edge at 30 ns (pfd_release). Reference edges from 50 ns on move by shift.
Vref_early ref_source ref_late pulse(0 {vdd} 10n 100p 100p 9.9n 20n 2)
Vref_late ref_late 0 pulse(0 {vdd} {50n + shift} 100p 100p 9.9n 20n)
Rref_source ref_source ref_r 100
Xref_first ref_r 0 0 vbench vbench ref_b sky130_fd_sc_hd__inv_2
Xref_second ref_b 0 0 vbench vbench ref sky130_fd_sc_hd__inv_4
Vrun_source run_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Vhalver_reset_source halver_reset_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rhalver_reset_source halver_reset_source halver_reset_r 100
Xhalver_reset_first halver_reset_r 0 0 vbench vbench halver_reset_b sky130_fd_sc_hd__inv_1
Xhalver_reset_second halver_reset_b 0 0 vbench vbench halver_reset sky130_fd_sc_hd__inv_1
Vdivider_run_source divider_run_source 0 pwl(0 0 7n 0 7.1n {vdd})
Rdivider_run_source divider_run_source divider_run_r 100
Xdivider_run_first divider_run_r 0 0 vbench vbench divider_run_b sky130_fd_sc_hd__inv_1
Xdivider_run_second divider_run_b 0 0 vbench vbench divider_run sky130_fd_sc_hd__inv_1
Vpfd_reset_source pfd_reset_source 0 pwl(0 {vdd} {pfd_release} {vdd} {pfd_release + 0.1n} 0)
Rpfd_reset_source pfd_reset_source pfd_reset_r 100
Xpfd_reset_first pfd_reset_r 0 0 vbench vbench pfd_reset_b sky130_fd_sc_hd__inv_1
Xpfd_reset_second pfd_reset_b 0 0 vbench vbench pfd_reset sky130_fd_sc_hd__inv_1

* ANALOG MACRO
Xdut ref bias_in clk_out halver_reset pfd_reset lead in_window
+ gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high pump_enable preset
+ enable spread_on band4 band3 band2 band1 band0 run
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback ref_half
+ ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe beyond
+ vdd 0 sscg_analog
Cload clk_out 0 100f
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xhigh_load pump_high 0 0 vbench vbench pump_high_b sky130_fd_sc_hd__inv_1
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1
Xfeedback_load feedback 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_1
Xhalf_load ref_half 0 0 vbench vbench ref_half_b sky130_fd_sc_hd__inv_1
.ic v(xdut.vctrl)={vctrl} v(xdut.xfilter.c1_top)={vctrl} v(xdut.xfilter.zero_mid)={vctrl}

.control
setplot const
let half = supply / 2
let measure_from = run_time - power_window
let vctrl_now = vctrl_start
let vctrl_previous = vctrl_start
let frequency_previous = 0
let trial = 0

* START
* Short runs with the PFD held in reset give the ring's frequency at the preset vctrl, from 64 periods
* after its release, and the error that the divider's latency leaves at the first counted ref_half edge.
* At ff the first 32 periods alone read the ring 37.5 ppm slower than 64 do, so the trials keep 64.
* With search_trials set, secant steps on the preset vctrl bring the ring to the target first, because a
* start off frequency drifts the phase by 40 ps a cycle for each 1e-3. The reference is then moved so that
* the loop starts from the initial error.
alterparam pfd_release = 1
while trial le search_trials
  alterparam vctrl = $&vctrl_now
  reset
  save v(ref_half) v(feedback) v(xdut.clk) v(xdut.vctrl)
  tran 20p 100n 0 $&step
  let clock_first = -1
  let clock_last = -1
  let reference_first = -1
  let feedback_first = -1
  meas tran clock_first when v(xdut.clk)=$&half rise=1 from=15n
  meas tran clock_last when v(xdut.clk)=$&half rise=65 from=15n
  meas tran reference_first when v(ref_half)=$&half rise=1 from=40n
  let window = reference_first - 20n
  meas tran feedback_first when v(feedback)=$&half rise=1 from=$&window
  let found_now = (clock_first gt 0) & (clock_last gt clock_first) & (reference_first gt 0) & (feedback_first gt 0)
  let frequency_now = 64 / (clock_last - clock_first)
  let error_now = feedback_first - reference_first
  let preset_now = v(xdut.vctrl)[0]
  set found_value = "$&found_now"
  set frequency_value = "$&frequency_now"
  set error_value = "$&error_now"
  set preset_value = "$&preset_now"
  destroy all
  setplot const
  if $found_value eq 0
    echo "start_measures_missing = 1"
    break
  end
  let frequency = $frequency_value
  let start_error = $error_value
  let offset = frequency / target - 1
  echo "offset_trial = $preset_value $&offset"
  if abs(offset) lt tolerance
    break
  end
  if trial eq search_trials
    break
  end
  let vctrl_next = vctrl_now + (target - frequency) / gain
  if trial gt 0
    let vctrl_next = vctrl_now + (target - frequency) * (vctrl_now - vctrl_previous) / (frequency - frequency_previous)
  end
  let vctrl_previous = vctrl_now
  let frequency_previous = frequency
  let vctrl_now = vctrl_next
  let trial = trial + 1
end
let shift = start_error - initial_error
let shift_lower = start_error - lower_error
echo "start_error = $&start_error"
echo "shift = $&shift"
echo "start_vctrl = $&vctrl_now"
alterparam vctrl = $&vctrl_now
alterparam shift = $&shift
alterparam pfd_release = 30n
reset

* LOOP
if whole eq 1
  save v(ref_half) v(feedback) v(xdut.vctrl) i(vdd)
else
  save v(ref_half) v(feedback) v(xdut.vctrl) v(xdut.clk) i(vdd)
end
tran 20p $&run_time 0 $&step
if whole eq 1
  wrdata edges.txt v(ref_half) v(feedback) v(xdut.vctrl)
else
  wrdata edges.txt v(ref_half) v(feedback) v(xdut.vctrl) v(xdut.clk)
end
meas tran supply avg i(vdd) from=$&measure_from to=$&run_time
print supply

* LOWER START
* With pair set, a second run from the same state starts from lower_error. The difference of the two runs
* is the loop's response without its own static error or the residual frequency offset, which both runs share.
if pair eq 1
  echo "shift_lower = $&shift_lower"
  alterparam shift = $&shift_lower
  reset
  save v(ref_half) v(feedback) v(xdut.vctrl) v(xdut.clk)
  tran 20p $&run_time 0 $&step
  wrdata edges_lower.txt v(ref_half) v(feedback) v(xdut.vctrl) v(xdut.clk)
end
.endc
.end

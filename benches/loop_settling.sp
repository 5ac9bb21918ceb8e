loop bench: settling run with a behavioural oscillator and divider fitted at the corner
.include corner.spice
* At the default tolerances single reference edges moved by 1 to 3 ps with the step pattern, against the
* lock test's 5 ps, and with either trtol=1 or reltol=1e-4 alone some still did at the fast corner.
* Both together leave the last 20 errors on a smooth tail, at about twice the CPU time. They hold for the
* approach and the tail, and the control section eases reltol alone in between.
.option method=trap trtol=1 reltol=1e-4 klu
.tran 20p {run_time} 0 {step}

.param trim = 16
.param vctrl = 0.85
.param frequency = 800e6
.param gain = 350e6
.param curvature = 0
.param ratio = 32
.param run_time = 8u
.param step = 1n
.param initial_error = 0.5n
.param shift = 0
.param approach_from = 1.3u
.param tail_from = 6.4u
.param phases = 1
.param lower_error = 0
.param measure_start = 1
.param measured_start_error = 0
.csparam supply = {vdd}
.csparam approach_from = {approach_from}
.csparam tail_from = {tail_from}
.csparam phases = {phases}
.csparam lower_error = {lower_error}
.csparam measure_start = {measure_start}
.csparam measured_start_error = {measured_start_error}
.csparam step = {step}
.csparam initial_error = {initial_error}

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

* REFERENCE AND RELEASE
* Reference edges from 90 ns on move by shift, which sets the phase error that the loop starts from.
* The PFD leaves reset on the falling ref_half edge at 70 ns.
Vref_early ref_source ref_late pulse(0 {vdd} 10n 100p 100p 9.9n 20n 4)
Vref_late ref_late 0 pulse(0 {vdd} {90n + shift} 100p 100p 9.9n 20n)
Rref_source ref_source ref_r 100
Xref_first ref_r 0 0 vbench vbench ref_b sky130_fd_sc_hd__inv_2
Xref_second ref_b 0 0 vbench vbench ref sky130_fd_sc_hd__inv_4
Vhalver_reset_source halver_reset_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Rhalver_reset_source halver_reset_source halver_reset_r 100
Xhalver_reset_first halver_reset_r 0 0 vbench vbench halver_reset_b sky130_fd_sc_hd__inv_1
Xhalver_reset_second halver_reset_b 0 0 vbench vbench halver_reset sky130_fd_sc_hd__inv_1
Vpfd_reset_source pfd_reset_source 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
Rpfd_reset_source pfd_reset_source pfd_reset_r 100
Xpfd_reset_first pfd_reset_r 0 0 vbench vbench pfd_reset_b sky130_fd_sc_hd__inv_1
Xpfd_reset_second pfd_reset_b 0 0 vbench vbench pfd_reset sky130_fd_sc_hd__inv_1

* TRANSISTOR BLOCKS
Xhalver ref halver_reset ref_half vdd 0 ref_halver
Xpfd ref_half feedback pfd_reset calibrate up up_b down down_b lead in_window vdd 0 pfd
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high
+ pump_enable bias_pump vdd 0 charge_pump
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xhigh_load pump_high 0 0 vbench vbench pump_high_b sky130_fd_sc_hd__inv_1
Xhalf_load ref_half 0 0 vbench vbench ref_half_b sky130_fd_sc_hd__inv_1
.ic v(vctrl)={vctrl} v(xfilter.c1_top)={vctrl} v(xfilter.zero_mid)={vctrl}

* SUMMER INPUT
* The behavioural oscillator stands in for the ring, so the V-I converter drives the current summer's input
* devices alone. The stopped ring and shaper took a fifth of the run's CPU and nothing in the loop reads them,
* so they are left out.
Xsummer_input i_vi vdd 0 summer_input

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* Only the deviation from the settled frequency is integrated, so the phase node keeps its precision.
* The divider's rising edges fall where (frequency (t - 90 ns) + deviation) / ratio is whole, one count
* after the divider's release on the ref_half rise at 50 ns, and it drives the PFD through kit inverters.
Bdeviation 0 deviation i = {gain} * (v(vctrl) - {vctrl}) + {curvature} * (v(vctrl) - {vctrl})^2
Cdeviation deviation 0 1
.ic v(deviation)=0
Bdivided divided 0 v = {vdd} / 2 * (1 + tanh(250 * sin(6.283185307 * ({frequency} * (time - 90n) + v(deviation)) / {ratio})))
Xdivided_first divided 0 0 vbench vbench divided_b sky130_fd_sc_hd__inv_2
Xdivided_second divided_b 0 0 vbench vbench feedback sky130_fd_sc_hd__inv_2

.control
setplot const
let half = supply / 2

* START
* A short run gives the error that the divider's latency leaves at the first counted ref_half edge; the
* reference is then moved so that the loop starts from the initial error. Runs from lock on the same
* parameters take the start error that the settling run measured (measure_start 0).
if measure_start eq 1
  save v(ref_half) v(feedback)
  tran 20p 140n 0 $&step
  meas tran reference_first when v(ref_half)=$&half rise=1 from=80n
  let window = reference_first - 20n
  meas tran feedback_first when v(feedback)=$&half rise=1 from=$&window
  let error_now = feedback_first - reference_first
  set error_value = "$&error_now"
  destroy all
  setplot const
else
  set error_value = "$&measured_start_error"
end
let start_error = $error_value
let shift = start_error - initial_error
let shift_lower = start_error - lower_error
echo "start_error = $&start_error"
echo "shift = $&shift"
alterparam shift = $&shift
reset

* SETTLING
* The run goes through run and resume, not tran, because only the deck's own .tran takes the option
* changes between stops. The model is compared with every cycle of this run, so trtol stays at 1 all
* through: at trtol=7 from 200 ns the errors of cycles 3 to 15 moved by up to 25 ps. The approach keeps
* reltol=1e-4 through the first 1.3 us, where the error falls fastest, and reltol=1e-3 after it holds
* every error within 2.2 ps of a run at 1e-4 throughout. The return to the tight tolerances moves the
* error by up to 2.3 ps, which decays in about 0.45 us, so the tail begins 0.8 us ahead of the 20 cycles
* that the lock test reads. Short runs from lock (phases 0) keep the tight tolerances throughout, the
* second of them from lower_error.
save v(ref_half) v(feedback) v(vctrl) v(xfilter.c1_top) v(xfilter.zero_mid) v(xpump.dummy)
if phases eq 1
  stop when time > $&approach_from
  run
  let reached = time[length(time) - 1]
  echo "approach_reached = $&reached"
  option reltol=1e-3 trtol=1
  delete all
  stop when time > $&tail_from
  resume
  let reached = time[length(time) - 1]
  echo "tail_reached = $&reached"
  option reltol=1e-4 trtol=1
  delete all
  resume
else
  run
end
wrdata edges.txt v(ref_half) v(feedback) v(vctrl)
wrdata nodes.txt v(xfilter.c1_top) v(xfilter.zero_mid) v(xpump.dummy)
if phases eq 0
  echo "shift_lower = $&shift_lower"
  alterparam shift = $&shift_lower
  reset
  save v(ref_half) v(feedback) v(vctrl)
  run
  wrdata edges_lower.txt v(ref_half) v(feedback) v(vctrl)
end
echo "settling_done = 1"
.endc
.end

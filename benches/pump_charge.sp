pump trim search, zero-charge skew and vctrl ripple
.include corner.spice
* At the default relative tolerance the net charge a cycle is 0.18 fC off a run at a tenth of it.
* KLU takes about 15% off the trials but moves a trial node by 5 uV, which flipped a decision
* that sat at the comparator's threshold in a mismatch sample.
.option method=trap reltol=1e-4

.param vctrl_settled = 0.85
.param trim_cycles = 16
.param vic = 0.85
.param calibrate_level = 1
.param preset_level_in = 1
.param strobe_high = 1
.param strobe_low = 0
.param trim_code = 16
.param skew = 0
.param skew_search = 1
.param trim_search = 1
.csparam supply = {vdd}
.csparam search_skew = {skew_search}
.csparam search_trim = {trim_search}
.csparam given_code = {trim_code}
.csparam cycles = {trim_cycles}
.csparam settled = {vctrl_settled}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* CLOCKS
* ref_half rises at 10 ns and every 40 ns after; feedback follows it by skew. Each passes
* 100 ohm and two kit inverters, the same way on both inputs.
Vref_source ref_source 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
Rref_source ref_source ref_r 100
Xref_first ref_r 0 0 vbench vbench ref_b sky130_fd_sc_hd__inv_2
Xref_second ref_b 0 0 vbench vbench ref_half sky130_fd_sc_hd__inv_4
Vfeedback_source feedback_source 0 pulse(0 {vdd} {10n + skew} 100p 100p 19.9n 40n)
Rfeedback_source feedback_source feedback_r 100
Xfeedback_first feedback_r 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_2
Xfeedback_second feedback_b 0 0 vbench vbench feedback sky130_fd_sc_hd__inv_4

* LOGIC LEVELS
* Each level is a kit inverter driven by a bench source, so a source at 0 V gives a high level.
Venable_in enable_in 0 0
Xenable enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vgear_in gear_in 0 0
Xgear gear_in 0 0 vbench vbench gear sky130_fd_sc_hd__inv_1
Vreset_in reset_in 0 {vdd}
Xreset reset_in 0 0 vbench vbench pfd_reset sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 {vdd * (1 - calibrate_level)}
Xcalibrate calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1
Vpreset_in preset_in 0 {vdd * (1 - preset_level_in)}
Xpreset preset_in 0 0 vbench vbench preset sky130_fd_sc_hd__inv_1
Vtrim4_in trim4_in 0 {vdd * (1 - floor(trim_code / 16))}
Xtrim4 trim4_in 0 0 vbench vbench trim4 sky130_fd_sc_hd__inv_1
Vtrim3_in trim3_in 0 {vdd * (1 - (floor(trim_code / 8) - 2 * floor(trim_code / 16)))}
Xtrim3 trim3_in 0 0 vbench vbench trim3 sky130_fd_sc_hd__inv_1
Vtrim2_in trim2_in 0 {vdd * (1 - (floor(trim_code / 4) - 2 * floor(trim_code / 8)))}
Xtrim2 trim2_in 0 0 vbench vbench trim2 sky130_fd_sc_hd__inv_1
Vtrim1_in trim1_in 0 {vdd * (1 - (floor(trim_code / 2) - 2 * floor(trim_code / 4)))}
Xtrim1 trim1_in 0 0 vbench vbench trim1 sky130_fd_sc_hd__inv_1
Vtrim0_in trim0_in 0 {vdd * (1 - (trim_code - 2 * floor(trim_code / 2)))}
Xtrim0 trim0_in 0 0 vbench vbench trim0 sky130_fd_sc_hd__inv_1

* PUMP STROBE
* The logic moves pump_strobe on the reference edge at which ref_half falls, 20 ns clear of the
* pump's pulses: low at 30 ns for trim_cycles detector cycles, then high for the decision.
Vstrobe_source strobe_source 0 pwl(0 {vdd * strobe_high} 30.3n {vdd * strobe_high} 30.4n {vdd * strobe_low}
+ {30.3n + 40n * trim_cycles} {vdd * strobe_low} {30.4n + 40n * trim_cycles} {vdd * strobe_high})
Rstrobe_source strobe_source strobe_r 100
Xstrobe_first strobe_r 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_1
Xstrobe_second strobe_b 0 0 vbench vbench pump_strobe sky130_fd_sc_hd__inv_1

* DETECTOR, PUMP, FILTER AND BIAS
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
* The V-I converter hangs on vctrl as in the loop, and the summer's input devices load its output.
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer_input i_vi vdd 0 summer_input
Xpfd ref_half feedback pfd_reset calibrate up up_b down down_b lead in_window vdd 0 pfd
Xpump up up_b down down_b pump_out gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high
+ enable bias_pump vdd 0 charge_pump
Vmeter pump_out vctrl 0

* CHARGE INTEGRATOR
* The pump's output current integrated on 1 pF, 1 mV a femtocoulomb. A trapezoidal integral of
* the ammeter's samples is thrown off by the ringing of its current between steps. The node
* starts at zero: left to the operating point, a microampere of solver residue in the ammeter
* put it near a megavolt, where the tolerance swamps a femtocoulomb.
Fcharge 0 charge vmeter 1
Ccharge charge 0 1p
Rcharge charge 0 1e12
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xhigh_load pump_high 0 0 vbench vbench pump_high_b sky130_fd_sc_hd__inv_1
.ic v(vctrl)={vic} v(xfilter.c1_top)={vic} v(xfilter.zero_mid)={vic} v(charge)=0
* The detector's flops start cleared, as in lock at the start of a cycle. Left to the operating
* point, a flop could start set: its first pulse then moved vctrl by 10 mV and the net charge a
* cycle was still drifting through the measured cycles.
.ic v(xpfd.set_up)=0 v(xpfd.set_down)=0 v(lead)=0 v(in_window)=0

.control
set num_threads=1
save v(pump_high) v(xpump.trial_node) v(xpump.trial_reference) v(charge) v(vctrl)
setplot const
let high_level = supply
let trial_stop = 30.4e-9 + 40e-9 * cycles + 10e-9
let decision_at = trial_stop - 0.5e-9
let sample_at = trial_stop - 12e-9

* TRIM SEARCH OR GIVEN CODE
* The pump bench and the loop bench run the search alone, with the same text at a corner, so the
* second takes the first's run; the skew search then runs at the code found.
let code = given_code
let missing = 0
if search_trim
  * PARK LEVEL
  * The trim runs during the band search with both capacitors parked, so the trials start there.
  * The detector is held in reset for it: a flop set at the operating point drew the pump's
  * current from vctrl and parked it 55 mV low. The reset below restores the source.
  alter vreset_in dc = 0
  op
  let park_now = v(vctrl)
  set park_value = "$&park_now"
  setplot const
  let park = $park_value
  echo "park_level = $&park"
  alterparam vic = $&park
  reset

  * TRIM SEARCH
  * Binary search from the MSB; a high decision means up charge exceeds down, so the bit stays.
  let code = 0
  let weight = 16
  let step = 0
  let missing = 0
  repeat 5
    let trial = code + weight
    let level4 = high_level * (1 - floor(trial / 16))
    let level3 = high_level * (1 - (floor(trial / 8) - 2 * floor(trial / 16)))
    let level2 = high_level * (1 - (floor(trial / 4) - 2 * floor(trial / 8)))
    let level1 = high_level * (1 - (floor(trial / 2) - 2 * floor(trial / 4)))
    let level0 = high_level * (1 - (trial - 2 * floor(trial / 2)))
    alter vtrim4_in dc = $&level4
    alter vtrim3_in dc = $&level3
    alter vtrim2_in dc = $&level2
    alter vtrim1_in dc = $&level1
    alter vtrim0_in dc = $&level0
    * Steps stay under 5 ns between edges; each source edge is a breakpoint that restarts
    * the step from a fraction of its rise time, so the pulses keep their fine steps.
    tran 1n $&trial_stop 0 5n
    let decision = -1
    let trial_volts = -1
    let reference_volts = -1
    meas tran decision find v(pump_high) at=$&decision_at
    meas tran trial_volts find v(xpump.trial_node) at=$&sample_at
    meas tran reference_volts find v(xpump.trial_reference) at=$&sample_at
    * The low decision level can read a few microvolts below ground, so found means off the sentinel.
    let found = (decision gt -0.5) and (trial_volts gt -0.5) and (reference_volts gt -0.5)
    let up_above_now = decision gt const.high_level / 2
    let difference_now = (trial_volts - reference_volts) * 1000
    set found_value = "$&found"
    set up_above_value = "$&up_above_now"
    set difference_value = "$&difference_now"
    setplot const
    let up_above = $up_above_value
    let missing = missing + 1 - $found_value
    echo "trim_trial_$&step = $&trial"
    echo "trim_up_above_$&step = $&up_above"
    echo "trim_trial_mv_$&step = $difference_value"
    if up_above
      let code = trial
    end
    let weight = weight / 2
    let step = step + 1
    destroy all
  end
  echo "trim_code = $&code"
end

* ZERO-CHARGE SKEW
* Net charge into the filter over three whole detector cycles after one settling cycle, at
* the settled vctrl. The second point lies at twice the skew that 10 uA would need, so the two
* bracket the zero while the branch current that sets the slope is above 5 uA; the third is
* their interpolation. The script interpolates again, and keeps the vctrl of the third point
* for the ripple.
* A run that wants the trim code alone leaves the search out.
if search_skew
  alterparam trim_code = $&code
  alterparam calibrate_level = 0
  alterparam preset_level_in = 0
  alterparam strobe_high = 0
  alterparam vic = $&settled
  reset
  let skew_now = 0
  let skew_last = 0
  let charge_last = 0
  let point = 0
  repeat 3
    let delay = 10e-9 + skew_now
    alter @vfeedback_source[pulse] = [ 0 $&high_level $&delay 1e-10 1e-10 1.99e-08 4e-08 ]
    tran 1n 151n 0 2n
    let charge_start = -1
    let charge_stop = -1
    meas tran charge_start find v(charge) at=30n
    meas tran charge_stop find v(charge) at=150n
    let found = (charge_start ne -1) and (charge_stop ne -1)
    let per_cycle_now = (charge_stop - charge_start) * 1e-12 / 3
    set found_value = "$&found"
    set per_cycle_value = "$&per_cycle_now"
    if const.point eq 2
      wrdata ripple.txt v(vctrl)
    end
    setplot const
    let missing = missing + 1 - $found_value
    let per_cycle = $per_cycle_value
    echo "skew_$&point = $&skew_now"
    echo "charge_$&point = $&per_cycle"
    let skew_next = skew_now - 2 * per_cycle / 10e-6
    * A first point within the solver's noise of zero charge would put the second a fraction of a
    * picosecond away, too near for a slope, so the second lies at least 20 ps from the first.
    if (point eq 0) and (abs(skew_next - skew_now) lt 20e-12)
      if per_cycle gt 0
        let skew_next = skew_now - 20e-12
      else
        let skew_next = skew_now + 20e-12
      end
    end
    if (point gt 0) and (abs(skew_now - skew_last) gt 1e-13)
      let slope = (per_cycle - charge_last) / (skew_now - skew_last)
      if slope gt 1e-6
        let skew_next = skew_now - per_cycle / slope
      end
    end
    if skew_next gt 2e-9
      let skew_next = 2e-9
    end
    if skew_next lt -2e-9
      let skew_next = -2e-9
    end
    let skew_last = skew_now
    let charge_last = per_cycle
    let skew_now = skew_next
    let point = point + 1
    destroy all
  end
end
echo "missing_measures = $&missing"
.endc
.end

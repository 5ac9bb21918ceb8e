characterise: net charge of the detector and pump a detector cycle against skew, in both gears
.include corner.spice
.param vctrl_level = 0.85
.param trim_code = 16
.param run_wide = 1
.param run_spread = 1
.param wide_reltol = 1e-3
.param spread_reltol = 3e-4
.param settle_cycles = 1
.csparam supply = {vdd}
.csparam wide_run = {run_wide}
.csparam spread_run = {run_spread}
.csparam wide_tolerance = {wide_reltol}
.csparam spread_tolerance = {spread_reltol}
.csparam settle = {settle_cycles}
* Against a run at reltol 1e-6 and 0.25 ns steps, reltol 1e-3 put a wide-gear point up to 0.022 fC off
* (0.1 % of the charge at 2 ns, 4 % at 20 ps) and a spreading-gear point 0.0045 fC off, about a third of
* the charge at 4 ns. The truncation tolerance sets most of it, so the spreading gear runs at 3e-4,
* within 0.0014 fC, with xmu damping the trapezoidal ringing.
.option method=trap xmu=0.49 trtol=1 reltol=3e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* DETECTOR CLOCKS
* ref_half rises near 20 ns and every 40 ns after, feedback later by the trial's skew. Each passes
* 100 ohm and two kit inverters, the same way on both inputs.
Vref_half_source ref_half_source 0 pulse(0 {vdd} 19.8n 100p 100p 19.9n 40n)
Rref_half_source ref_half_source ref_half_r 100
Xref_half_first ref_half_r 0 0 vbench vbench ref_half_b sky130_fd_sc_hd__inv_2
Xref_half_second ref_half_b 0 0 vbench vbench ref_half sky130_fd_sc_hd__inv_4
Vfeedback_source feedback_source 0 pulse(0 {vdd} 19.8n 100p 100p 19.9n 40n)
Rfeedback_source feedback_source feedback_r 100
Xfeedback_first feedback_r 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_2
Xfeedback_second feedback_b 0 0 vbench vbench feedback sky130_fd_sc_hd__inv_4

* LOGIC LEVELS
* Each level comes from a kit inverter, so its bench source sits at 0 V for a high level.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vpump_enable_in pump_enable_in 0 0
Xpump_enable_drive pump_enable_in 0 0 vbench vbench pump_enable sky130_fd_sc_hd__inv_1
Vgear_in gear_in 0 0
Xgear_drive gear_in 0 0 vbench vbench gear sky130_fd_sc_hd__inv_1
Vcalibrate_in calibrate_in 0 {vdd}
Xcalibrate_drive calibrate_in 0 0 vbench vbench calibrate sky130_fd_sc_hd__inv_1
Vstrobe_in strobe_in 0 0
Xstrobe_drive strobe_in 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1
Vpreset_in preset_in 0 {vdd}
Xpreset_drive preset_in 0 0 vbench vbench preset sky130_fd_sc_hd__inv_1
Vpfd_reset_in pfd_reset_in 0 {vdd}
Xpfd_reset_drive pfd_reset_in 0 0 vbench vbench pfd_reset sky130_fd_sc_hd__inv_1
Vtrim4_in trim4_in 0 {vdd * (1 - floor(trim_code / 16))}
Xtrim4_drive trim4_in 0 0 vbench vbench trim4 sky130_fd_sc_hd__inv_1
Vtrim3_in trim3_in 0 {vdd * (1 - (floor(trim_code / 8) - 2 * floor(trim_code / 16)))}
Xtrim3_drive trim3_in 0 0 vbench vbench trim3 sky130_fd_sc_hd__inv_1
Vtrim2_in trim2_in 0 {vdd * (1 - (floor(trim_code / 4) - 2 * floor(trim_code / 8)))}
Xtrim2_drive trim2_in 0 0 vbench vbench trim2 sky130_fd_sc_hd__inv_1
Vtrim1_in trim1_in 0 {vdd * (1 - (floor(trim_code / 2) - 2 * floor(trim_code / 4)))}
Xtrim1_drive trim1_in 0 0 vbench vbench trim1 sky130_fd_sc_hd__inv_1
Vtrim0_in trim0_in 0 {vdd * (1 - (trim_code - 2 * floor(trim_code / 2)))}
Xtrim0_drive trim0_in 0 0 vbench vbench trim0 sky130_fd_sc_hd__inv_1

* DETECTOR, PUMP, FILTER AND CONTROL CURRENT
Xpfd ref_half feedback pfd_reset calibrate up up_b down down_b lead in_window vdd 0 pfd
Xlead_load lead 0 0 vbench vbench lead_b sky130_fd_sc_hd__inv_1
Xwindow_load in_window 0 0 vbench vbench in_window_b sky130_fd_sc_hd__inv_1
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump up up_b down down_b pump_out gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high pump_enable
+ bias_pump vdd 0 charge_pump
Xhigh_load high 0 0 vbench vbench high_b sky130_fd_sc_hd__inv_1
Vmeter pump_out vctrl 0
Xfilter vctrl gear preset preset_level vdd 0 loop_filter
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xsummer_input i_vi vdd 0 summer_input

* CHARGE INTEGRATOR
* The current into the filter integrated on 1 pF, 1 mV a femtocoulomb. A trapezoidal integral of
* the ammeter's samples is thrown off by the ringing of its current between steps. The node starts
* at zero, since the operating point's solver residue in the ammeter would put it far off.
Fcharge 0 charge vmeter 1
Ccharge charge 0 1p
Rcharge charge 0 1e12

* Both capacitors start at the trial's level and the detector's flops start cleared, as in lock.
.ic v(vctrl)={vctrl_level} v(xfilter.c1_top)={vctrl_level} v(xfilter.zero_mid)={vctrl_level} v(charge)=0
.ic v(xpfd.set_up)=0 v(xpfd.set_down)=0 v(lead)=0 v(in_window)=0

.control
set wr_singlescale
let half = supply / 2
let missing = 0
let gear_level = 0
let tolerance = 3e-4
let start = 40e-9
let stop = 80e-9
let run_stop = 81e-9
let point = 0
save ref_half feedback up down charge

* TRIALS
* Each trial measures one cycle from one mid-cycle to the next, after one settling cycle. Straight from
* the operating point a wide-gear cycle lay 0.012 fC off at 20 ps and 0.08 fC at 2 ns, while vctrl's
* steps relax into C1 over about 110 ns, and a spreading-gear cycle at 19 ns read 0.39 fC at ss. After
* the settling cycle a wide-gear cycle lies within 0.003 fC of the mean of four up to 0.1 ns, and
* 0.046 fC (0.2 %) at 2 ns, and a spreading-gear cycle within 0.0001 fC.
foreach gear 0 1
  if $gear eq 0
    set skew_name = wide_skew_
    set input_name = wide_input_skew_
    set charge_name = wide_charge_
    set points_name = wide_points
    let chosen = wide_run
    let tolerance = wide_tolerance
    let gear_level = 0
    set skews = ( -2e-9 -5e-10 -1e-10 -2e-11 0 2e-11 1e-10 5e-10 2e-9 )
  else
    set skew_name = spread_skew_
    set input_name = spread_input_skew_
    set charge_name = spread_charge_
    set points_name = spread_points
    let chosen = spread_run
    let tolerance = spread_tolerance
    let gear_level = supply
    set skews = ( -1.9e-8 -1e-8 -4e-9 -1e-9 0 1e-9 4e-9 1e-8 1.9e-8 )
  end
  if chosen gt 0.5
    alter vgear_in dc = $&gear_level
    option reltol=$&tolerance
    let start = 40e-9 * settle
    let stop = start + 40e-9
    let run_stop = stop + 1e-9
    let point = 0
    foreach skew $skews
      let delay = 19.8e-9 + $skew
      alter @vfeedback_source[pulse] = [ 0 $&supply $&delay 100p 100p 19.9n 40n ]
      tran 10p $&run_stop 0 2n
      let charge_start = -1
      let charge_stop = -1
      let ref_edge = -1
      let feedback_edge = -1
      meas tran charge_start find v(charge) at=$&start
      meas tran charge_stop find v(charge) at=$&stop
      meas tran ref_edge when v(ref_half)=$&half rise=1 td=$&start
      meas tran feedback_edge when v(feedback)=$&half rise=1 td=$&start
      let found = (charge_start gt -0.5) and (charge_stop gt -0.5)
      let found = found and (ref_edge gt 0) and (feedback_edge gt 0)
      let per_cycle = (charge_stop - charge_start) * 1e-12
      let measured = feedback_edge - ref_edge
      echo $skew_name$&point = $skew
      echo $input_name$&point = $&measured
      echo $charge_name$&point = $&per_cycle

      * RESET WIDTH
      * Up and down pulses at vdd/2 in the first measured cycle of the wide gear's aligned trial.
      if ($gear eq 0) and ($skew eq 0)
        let up_width = -1
        let down_width = -1
        meas tran up_width trig v(up) val=$&half td=$&start rise=1 targ v(up) val=$&half td=$&start fall=1
        meas tran down_width trig v(down) val=$&half td=$&start rise=1 targ v(down) val=$&half td=$&start fall=1
        let found = found and (up_width gt 0) and (down_width gt 0)
        let width = (up_width + down_width) / 2
        echo "reset_width = $&width"
      end

      set found_value = "$&found"
      setplot const
      destroy all
      let missing = missing + 1 - $found_value
      let point = point + 1
    end
    echo $points_name = $&point
  end
end
echo "missing_measures = $&missing"
.endc
.end

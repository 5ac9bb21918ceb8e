pfd transfer, flags, complements and reset at 25 MHz
.include corner.spice
.include $ROOT/analog/pfd.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

Vdd vdd 0 {vdd}

* CLOCK SOURCES
* Each source is inverted by its kit inverter, so the pulse starts high and its delay marks the rising edge.
Vref ref_source 0 pulse({vdd} 0 10n 80p 80p 20n 40n)
Vfine fine_source 0 pulse({vdd} 0 7n 80p 80p 20n 40.25n)
Vlate late_source 0 pulse({vdd} 0 10n 80p 80p 20n 42.5n)
Vearly early_source 0 pulse({vdd} 0 10n 80p 80p 20n 37.5n)
Vfixed fixed_source 0 pulse({vdd} 0 12n 80p 80p 20n 40n)
Vreset reset_source 0 pwl(0 {vdd} 51n {vdd} 51.08n 0 245n 0 245.08n {vdd})
Vquiet quiet_source 0 {vdd}
Vnormal normal_source 0 {vdd}

* DRIVERS
.subckt driver source out vdd
Rsource source gate 100
Xinverter gate 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
.ends
Xref_fine ref_source ref_fine vdd driver
Xref_late ref_source ref_late vdd driver
Xref_early ref_source ref_early vdd driver
Xref_fixed ref_source ref_fixed vdd driver
Xfeedback_fine fine_source feedback_fine vdd driver
Xfeedback_late late_source feedback_late vdd driver
Xfeedback_early early_source feedback_early vdd driver
Xfeedback_fixed fixed_source feedback_fixed vdd driver
Xreset_quiet quiet_source reset_quiet vdd driver
Xcalibrate_low normal_source calibrate_low vdd driver
Xreset_fixed reset_source reset_fixed vdd driver

* DETECTORS
Xfine ref_fine feedback_fine reset_quiet calibrate_low up_fine up_b_fine down_fine down_b_fine lead_fine in_window_fine vdd 0 pfd
Xlate ref_late feedback_late reset_quiet calibrate_low up_late up_b_late down_late down_b_late lead_late in_window_late vdd 0 pfd
Xearly ref_early feedback_early reset_quiet calibrate_low up_early up_b_early down_early down_b_early lead_early in_window_early vdd 0 pfd
Xfixed ref_fixed feedback_fixed reset_fixed calibrate_low up_fixed up_b_fixed down_fixed down_b_fixed lead_fixed in_window_fixed vdd 0 pfd

* PUMP SWITCH AND LOGIC LOADS
.subckt loads up up_b down down_b lead in_window
Cup up 0 5f
Cup_b up_b 0 5f
Cdown down 0 5f
Cdown_b down_b 0 5f
Clead lead 0 3f
Cin_window in_window 0 3f
.ends
Xload_fine up_fine up_b_fine down_fine down_b_fine lead_fine in_window_fine loads
Xload_late up_late up_b_late down_late down_b_late lead_late in_window_late loads
Xload_early up_early up_b_early down_early down_b_early lead_early in_window_early loads
Xload_fixed up_fixed up_b_fixed down_fixed down_b_fixed lead_fixed in_window_fixed loads

.control
tran 50p 1010n
let half = v(vdd)[0]/2
let missing = 0

* FINE SWEEP FROM -3 NS TO +3 NS
let lead_errors = 0
let window_inside = 0
let window_outside = 10
let k = 0
while k le 24
  let skew = -3e-9 + 0.25e-9 * k
  let start = 40e-9 * k + 4e-9
  let sample_at = start + 30e-9
  let up_width = -1
  let down_width = -1
  let lead_level = -1
  let window_level = -1
  meas tran up_width trig v(up_fine) val=$&half td=$&start rise=1 targ v(up_fine) val=$&half td=$&start fall=1
  meas tran down_width trig v(down_fine) val=$&half td=$&start rise=1 targ v(down_fine) val=$&half td=$&start fall=1
  meas tran lead_level find v(lead_fine) at=$&sample_at
  meas tran window_level find v(in_window_fine) at=$&sample_at
  if (up_width lt 0) or (down_width lt 0) or (lead_level lt 0) or (window_level lt 0)
    let missing = missing + 1
  end
  let net = up_width - down_width
  let lead_bit = lead_level gt half
  let window_bit = window_level gt half
  echo "skew_$&k = $&skew"
  echo "net_width_$&k = $&net"
  echo "lead_$&k = $&lead_bit"
  echo "in_window_$&k = $&window_bit"
  if (k ne 12) and (lead_bit ne (skew gt 0))
    let lead_errors = lead_errors + 1
  end
  if k eq 12
    echo "up_width_at_zero = $&up_width"
    echo "down_width_at_zero = $&down_width"
  end
  if (window_bit gt 0) and (abs(skew) gt window_inside)
    let window_inside = abs(skew)
  end
  if (window_bit lt 1) and (abs(skew) lt window_outside)
    let window_outside = abs(skew)
  end
  let k = k + 1
end
let window_threshold = (window_inside + window_outside) / 2
echo "lead_errors = $&lead_errors"
echo "window_widest_inside = $&window_inside"
echo "window_narrowest_outside = $&window_outside"
echo "window_threshold = $&window_threshold"

* COARSE SWEEPS TO ONE DETECTOR CYCLE
let worst_deviation = 0
foreach sign 1 -1
  if $sign gt 0
    set name = late
  else
    set name = early
  end
  let k = 1
  while k le 15
    let expected = 2.5e-9 * k * $sign
    let up_start = 40e-9 * k + 9e-9
    let down_start = up_start + expected
    let up_width = -1
    let down_width = -1
    meas tran up_width trig v(up_$name) val=$&half td=$&up_start rise=1 targ v(up_$name) val=$&half td=$&up_start fall=1
    meas tran down_width trig v(down_$name) val=$&half td=$&down_start rise=1 targ v(down_$name) val=$&half td=$&down_start fall=1
    if (up_width lt 0) or (down_width lt 0)
      let missing = missing + 1
    end
    let deviation = abs(up_width - down_width - expected)
    if deviation gt worst_deviation
      let worst_deviation = deviation
    end
    let k = k + 1
  end
end
echo "coarse_worst_deviation = $&worst_deviation"

* COMPLEMENT ALIGNMENT AT +2 NS AND -2 NS
let start_up = 40e-9 * 20 + 4e-9
let start_down = 40e-9 * 4 + 4e-9
meas tran up_rise_skew trig v(up_fine) val=$&half td=$&start_up rise=1 targ v(up_b_fine) val=$&half td=$&start_up fall=1
meas tran up_fall_skew trig v(up_fine) val=$&half td=$&start_up fall=1 targ v(up_b_fine) val=$&half td=$&start_up rise=1
meas tran down_rise_skew trig v(down_fine) val=$&half td=$&start_down rise=1 targ v(down_b_fine) val=$&half td=$&start_down fall=1
meas tran down_fall_skew trig v(down_fine) val=$&half td=$&start_down fall=1 targ v(down_b_fine) val=$&half td=$&start_down rise=1
let complement_skew = abs(up_rise_skew)
if abs(up_fall_skew) gt complement_skew
  let complement_skew = abs(up_fall_skew)
end
if abs(down_rise_skew) gt complement_skew
  let complement_skew = abs(down_rise_skew)
end
if abs(down_fall_skew) gt complement_skew
  let complement_skew = abs(down_fall_skew)
end
echo "complement_skew = $&complement_skew"

* RESET HOLDS BOTH OUTPUTS LOW
meas tran reset_up_peak max v(up_fixed) from=52n to=245n
meas tran reset_down_peak max v(down_fixed) from=52n to=245n
let after_width = -1
meas tran after_width trig v(up_fixed) val=$&half td=246n rise=1 targ v(up_fixed) val=$&half td=246n fall=1
echo "width_after_reset = $&after_width"
if after_width lt 0
  let missing = missing + 1
end
echo "missing_measures = $&missing"
.endc
.end

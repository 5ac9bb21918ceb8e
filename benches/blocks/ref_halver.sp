ref_halver bench: reset, parity and 50 MHz output
.include corner.spice
.include $ROOT/analog/ref_halver.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option method=trap
.param tref=20n
.csparam supply={vdd}
.csparam tref={tref}

* SUPPLIES
Vdd vdd 0 {vdd}
Vhalver vdd_halver 0 {vdd}

* REFERENCE DRIVER
Vref ref_source 0 pulse(0 {vdd} 5n 60p 60p {tref/2-60p} {tref})
Rref ref_source ref_drive 100
Xref1 ref_drive 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_2
Xref2 ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4

* RESET DRIVER
* Reset is released 0.5 ns after a ref rising edge, as the logic releases it, then asserted again
* with ref_half high and released a second time in the middle of a low ref phase.
Vreset reset_source 0 pwl(0 {vdd} 45.5n {vdd} 45.56n 0 150n 0 150.06n {vdd} 180n {vdd} 180.06n 0)
Rreset reset_source reset_drive 100
Xreset1 reset_drive 0 0 vdd vdd reset_mid sky130_fd_sc_hd__inv_2
Xreset2 reset_mid 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
Xhalver ref reset ref_half vdd_halver 0 ref_halver

* LOADS
Xpfd ref_half 0 0 vdd vdd pfd_load sky130_fd_sc_hd__inv_4
Xdivider ref_half 0 0 vdd vdd divider_load sky130_fd_sc_hd__inv_2

.control
set wr_singlescale
tran 5p 260n
let half = supply/2
let fails = 0

* LOW DURING RESET
meas tran reset_level max v(ref_half) from=2n to=45n
if reset_level > 0.1*supply
  let fails = fails + 1
end

* FIRST EDGE AFTER RELEASE
let release_rise = -1
let release_ref = -1
meas tran release_rise when v(ref_half)=half rise=1 td=46n
meas tran release_ref when v(ref)=half rise=1 td=46n
let release_delay = release_rise - release_ref
if release_rise < 0 | release_ref < 0 | release_delay < 0 | release_delay > 2n
  let fails = fails + 1
end

* PERIOD AND DUTY
let rise_a = -1
let rise_b = -1
let fall_a = -1
meas tran rise_a when v(ref_half)=half rise=2 td=46n
meas tran rise_b when v(ref_half)=half rise=3 td=46n
meas tran fall_a when v(ref_half)=half fall=2 td=46n
let period = rise_b - rise_a
let duty = (fall_a - rise_a)/period
if rise_a < 0 | rise_b < 0 | fall_a < 0 | abs(period - 2*tref) > 10p | abs(duty - 0.5) > 0.02
  let fails = fails + 1
end

* CLOCK TO OUTPUT
let ref_edge = -1
let fall_edge = -1
let ref_before_fall = -1
meas tran fall_edge when v(ref_half)=half fall=1 td=70n
meas tran ref_before_fall when v(ref)=half rise=1 td=70n
let fall_delay = fall_edge - ref_before_fall

* ASSERTED WITH REF_HALF HIGH
let assert_fall = -1
let reset_edge = -1
meas tran reset_edge when v(reset)=half rise=1 td=140n
meas tran assert_fall when v(ref_half)=half fall=1 td=140n
let assert_delay = assert_fall - reset_edge
meas tran hold_level max v(ref_half) from=152n to=180n
if assert_fall < 0 | assert_delay > 2n | hold_level > 0.1*supply
  let fails = fails + 1
end

* RELEASED WITH REF LOW
let second_rise = -1
let second_ref = -1
meas tran second_rise when v(ref_half)=half rise=1 td=181n
meas tran second_ref when v(ref)=half rise=1 td=181n
let second_delay = second_rise - second_ref
if second_rise < 0 | second_ref < 0 | second_delay < 0 | second_delay > 2n
  let fails = fails + 1
end

* SUPPLY
meas tran supply_current avg i(Vhalver) from=60n to=140n
let power_uw = -supply_current*supply*1e6

let release_delay_ps = release_delay*1e12
let fall_delay_ps = fall_delay*1e12
let second_delay_ps = second_delay*1e12
let assert_delay_ps = assert_delay*1e12
let period_ns = period*1e9
echo "halver_rise_delay_ps = $&release_delay_ps"
echo "halver_fall_delay_ps = $&fall_delay_ps"
echo "halver_second_release_delay_ps = $&second_delay_ps"
echo "halver_reset_delay_ps = $&assert_delay_ps"
echo "halver_reset_level_v = $&reset_level"
echo "halver_period_ns = $&period_ns"
echo "halver_duty = $&duty"
echo "halver_power_uw = $&power_uw"
echo "halver_failures = $&fails"
.endc
.end

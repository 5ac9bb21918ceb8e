loop_filter block bench
.include corner.spice
.include $ROOT/analog/loop_filter.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLY AND PRESET LEVEL
Vsupply vdd 0 {vdd}
Vlevel level_set 0 0.85
Rlevel level_set preset_level 50k

* CONTROL VOLTAGE
* The feed resistor is raised to 1 Gohm for the preset transient, leaving vctrl free.
Vcontrol vctrl_set 0 0.85 ac 1
Rfeed vctrl_set vctrl 1m

* DIGITAL DRIVERS
Vgear gear_set 0 {vdd}
Vpreset preset_set 0 0
Rgear gear_set gear_r 100
Rpreset preset_set preset_r 100
Xbuf_gear gear_r 0 0 vdd vdd gear sky130_fd_sc_hd__buf_2
Xbuf_preset preset_r 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* FILTER
Xfilter vctrl gear preset preset_level vdd 0 loop_filter

.control
set num_threads=1
op
let supply_now = v(vdd)
set high_level = "$&supply_now"

* ZERO RESISTOR AND CAPACITORS
* At 1 MHz C1 is near a short next to R, so R = 1/Re(Y) and C2 = Im(Y)/w; at 10 Hz Im(Y)/w is C1 + C2.
foreach gear_value 1 0
  if $gear_value = 1
    alter vgear dc = $high_level
    set gear_name = wide
  else
    alter vgear dc = 0
    set gear_name = spread
  end
  foreach control_mv 500 850 1200
    let control_volts = $control_mv/1000
    alter vcontrol dc = $&control_volts
    ac lin 1 1e6 1e6
    let admittance = -i(vcontrol)
    let zero_kohm = 1/real(admittance)/1e3
    let ripple_pf = imag(admittance)/(2*pi*1e6)*1e12
    echo "zero_kohm_{$gear_name}_{$control_mv}mv = $&zero_kohm"
    echo "ripple_pf_{$gear_name}_{$control_mv}mv = $&ripple_pf"
  end
end
ac lin 1 10 10
let total_pf = imag(-i(vcontrol))/(2*pi*10)*1e12
echo "total_pf = $&total_pf"

* LEAKAGE IN THE SPREADING GEAR
alter vgear dc = 0
dc vcontrol 0.5 1.2 0.35
let leak = i(vcontrol)*1e12
let leak_pa = vecmax(abs(leak))
echo "spreading_leak_pa = $&leak_pa"
print leak

* PRESET FROM BOTH RAILS
alter vgear dc = $high_level
alter rfeed = 1e9
alter @vpreset[pulse] = [ 0 $high_level 20n 0.1n 0.1n 3u 10u ]
foreach start_value 0 1
  if $start_value = 0
    alter vcontrol dc = 0
    set start_name = low
  else
    alter vcontrol dc = $high_level
    set start_name = high
  end
  tran 2n 1.6u
  let error_vctrl = abs(v(vctrl) - v(preset_level))
  let error_c1 = abs(v(xfilter.c1_top) - v(preset_level))
  let error_both = (error_vctrl + error_c1 + abs(error_vctrl - error_c1))/2
  meas tran park_end_us when error_both=0.02 fall=last
  meas tran vctrl_final find v(vctrl) at=1.5u
  meas tran c1_final find v(xfilter.c1_top) at=1.5u
  let park_us = (park_end_us - 20n)*1e6
  echo "park_us_from_{$start_name} = $&park_us"
end
.endc
.end

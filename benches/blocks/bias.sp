bias output currents, enable and preset level
.include corner.spice
.include $ROOT/analog/bias.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Von vdd_on 0 {vdd}
Voff vdd_off 0 {vdd}
Vpark vdd_park 0 {vdd}

* DIE BIAS GENERATOR MODEL
* A kit PMOS mirror stands in for the die's generator so the input sees a real compliance when disabled.
.subckt generator out vdd
Ireference gate 0 10u
XMdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout out gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
Xgenerator_on source_on vdd generator
Xgenerator_off source_off vdd generator
Xgenerator_low source_low vdd generator
Xgenerator_high source_high vdd generator
Vin_on source_on in_on 0
Vin_off source_off in_off 0

* ENABLE DRIVERS
Ven_high enable_source_high 0 0
Ven_low enable_source_low 0 {vdd}
Xen_high enable_source_high 0 0 vdd vdd enable_high sky130_fd_sc_hd__inv_2
Xen_low enable_source_low 0 0 vdd vdd enable_low sky130_fd_sc_hd__inv_2

* OUTPUT LOADS
Vsweep drain 0 0.9
Vpump_on drain pump_on 0
Vvi_on drain vi_on 0
Vpump_off drain pump_off 0
Vvi_off drain vi_off 0

* PRESET INTO THE PARKED FILTER
Vclose close_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Xclose close_source 0 0 vdd vdd close sky130_fd_sc_hd__inv_2
Xopen close 0 0 vdd vdd close_b sky130_fd_sc_hd__inv_2
.subckt park level close close_b capacitor
XMn level close capacitor 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp level close_b capacitor vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cfilter capacitor 0 200p
.ends
Xpark_low level_low close close_b cap_low park
Xpark_high level_high close close_b cap_high park
.ic v(cap_low)=0 v(cap_high)=1.2

* BLOCKS UNDER TEST
Xon in_on enable_high pump_on vi_on level_on vdd_on 0 bias
Xoff in_off enable_low pump_off vi_off level_off vdd_off 0 bias
Xlow source_low enable_high drain drain level_low vdd_park 0 bias
Xhigh source_high enable_high drain drain level_high vdd_park 0 bias

.control
op
let top = v(vdd)
let input_on = i(Vin_on)
let supply_on = -i(Von)
let supply_off = -i(Voff)
let input_off = i(Vin_off)
let pump_disabled = i(Vpump_off)
let vi_disabled = i(Vvi_off)
let preset_level = v(level_on)
let preset_disabled = v(level_off)
let bias_in_voltage = v(in_on)
echo "input_current = $&input_on"
echo "bias_in_voltage = $&bias_in_voltage"
echo "supply_current_enabled = $&supply_on"
echo "supply_current_disabled = $&supply_off"
echo "input_current_disabled = $&input_off"
echo "pump_current_disabled = $&pump_disabled"
echo "vi_current_disabled = $&vi_disabled"
echo "preset_level = $&preset_level"
echo "preset_level_disabled = $&preset_disabled"
set input_value = $&input_on
set level_value = $&preset_level

* OUTPUT CURRENT OVER DRAIN VOLTAGE
dc Vsweep 0.5 $&top 0.01
let pump = i(Vpump_on)
let vi = i(Vvi_on)
let pump_min = minimum(pump)
let pump_max = maximum(pump)
let vi_min = minimum(vi)
let vi_max = maximum(vi)
echo "pump_current_min = $&pump_min"
echo "pump_current_max = $&pump_max"
echo "vi_current_min = $&vi_min"
echo "vi_current_max = $&vi_max"
let pump_ratio = pump_min / $input_value
let pump_spread = (pump_max - pump_min) / $input_value
echo "pump_to_input_ratio = $&pump_ratio"
echo "pump_spread_over_drain = $&pump_spread"

* PARKING 200 PF FROM 0 V AND FROM 1.2 V
tran 2n 2.1u uic
let target = $level_value
let parked_low = -1
let parked_high = -1
let final_low = -1
let final_high = -1
meas tran parked_low find v(cap_low) at=1.1u
meas tran parked_high find v(cap_high) at=1.1u
let error_low = parked_low - target
let error_high = parked_high - target
echo "park_error_from_0v_after_1us = $&error_low"
echo "park_error_from_1v2_after_1us = $&error_high"
meas tran final_low find v(cap_low) at=2.1u
meas tran final_high find v(cap_high) at=2.1u
let error_low2 = final_low - target
let error_high2 = final_high - target
echo "park_error_from_0v_after_2us = $&error_low2"
echo "park_error_from_1v2_after_2us = $&error_high2"
let missing = (parked_low lt 0) + (parked_high lt 0) + (final_low lt 0) + (final_high lt 0)
echo "missing_measures = $&missing"
.endc
.end

charge_pump block bench
.include corner.spice
.include $ROOT/analog/charge_pump.sp
.include $ROOT/analog/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
Ireference vdd bias_in 10u
XMbias_diode bias_in bias_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_sink bias_pump bias_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONTROL VOLTAGE
Vcontrol vctrl_set 0 0.85
Rfeed vctrl_set vctrl 1m
XCfilter vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* DIGITAL DRIVERS
Vup up_set 0 0
Vup_b up_b_set 0 {vdd}
Vdown down_set 0 0
Vdown_b down_b_set 0 {vdd}
Vgear gear_set 0 {vdd}
Vtrim4 trim4_set 0 {vdd}
Vtrim3 trim3_set 0 0
Vtrim2 trim2_set 0 0
Vtrim1 trim1_set 0 0
Vtrim0 trim0_set 0 0
Vcalibrate calibrate_set 0 0
Vstrobe strobe_set 0 0
Venable enable_set 0 {vdd}
Rup up_set up_r 100
Rup_b up_b_set up_b_r 100
Rdown down_set down_r 100
Rdown_b down_b_set down_b_r 100
Rgear gear_set gear_r 100
Rtrim4 trim4_set trim4_r 100
Rtrim3 trim3_set trim3_r 100
Rtrim2 trim2_set trim2_r 100
Rtrim1 trim1_set trim1_r 100
Rtrim0 trim0_set trim0_r 100
Rcalibrate calibrate_set calibrate_r 100
Rstrobe strobe_set strobe_r 100
Renable enable_set enable_r 100
Xbuf_up up_r 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
Xbuf_up_b up_b_r 0 0 vdd vdd up_b sky130_fd_sc_hd__buf_2
Xbuf_down down_r 0 0 vdd vdd down sky130_fd_sc_hd__buf_2
Xbuf_down_b down_b_r 0 0 vdd vdd down_b sky130_fd_sc_hd__buf_2
Xbuf_gear gear_r 0 0 vdd vdd gear sky130_fd_sc_hd__buf_2
Xbuf_trim4 trim4_r 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 trim3_r 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 trim2_r 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 trim1_r 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 trim0_r 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbuf_calibrate calibrate_r 0 0 vdd vdd calibrate sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_r 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbuf_enable enable_r 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2

* PUMP
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high enable bias_pump vdd 0 charge_pump
Cload_high high 0 10f

.control
set num_threads=1
op
let supply_now = v(vdd)
set high_level = "$&supply_now"
setplot const
let supply = $high_level

* WIDE GEAR OVER VCTRL
alter vup dc = $high_level
alter vup_b dc = 0
dc vcontrol 0.5 1.2 0.05
let up_wide = i(vcontrol)
let mean_now = mean(up_wide)
setplot const
let up_mean = dc1.mean_now
setplot dc1
let up_wide_ua = up_wide[7]*1e6
let up_wide_flat_pct = (vecmax(up_wide)-vecmin(up_wide))/up_mean*100
echo "up_wide_ua = $&up_wide_ua"
echo "up_wide_flat_pct = $&up_wide_flat_pct"
alter vup dc = 0
alter vup_b dc = $high_level
alter vdown dc = $high_level
alter vdown_b dc = 0
dc vcontrol 0.5 1.2 0.05
let down_wide = -i(vcontrol)
let down_wide_ua = down_wide[7]*1e6
let down_wide_flat_pct = (vecmax(down_wide)-vecmin(down_wide))/mean(down_wide)*100
echo "down_wide_ua = $&down_wide_ua"
echo "down_wide_flat_pct = $&down_wide_flat_pct"
alter vup dc = $high_level
alter vup_b dc = 0
dc vcontrol 0.5 1.2 0.05
let net_wide = i(vcontrol)
let net_wide_swing_pct = (vecmax(net_wide)-vecmin(net_wide))/up_mean*100
echo "net_wide_swing_pct = $&net_wide_swing_pct"

* TRIM SWEEP AT VCTRL 0.85 V
alter vup dc = 0
alter vup_b dc = $high_level
setplot const
let code = 0
let down_code = vector(32)
repeat 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level4 = bit4*supply
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let down_now = -i(vcontrol)
  set down_value = "$&down_now"
  setplot const
  let index = code
  let down_code[index] = $down_value
  let code = code + 1
end
let up_at_trim = dc1.up_wide[7]
let trim_low_pct = (down_code[0]/up_at_trim - 1)*100
let trim_high_pct = (down_code[31]/up_at_trim - 1)*100
let trim_step_pct = (down_code[31]-down_code[0])/31/up_at_trim*100
let mismatch_code = abs(down_code - up_at_trim)
let best_code = 0
let code = 0
repeat 32
  if mismatch_code[code] < mismatch_code[best_code]
    let best_code = code
  end
  let code = code + 1
end
let best_net_pct = (up_at_trim - down_code[best_code])/up_at_trim*100
let untrimmed_net_pct = (up_at_trim - down_code[16])/up_at_trim*100
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "untrimmed_net_pct = $&untrimmed_net_pct"
echo "best_code = $&best_code"
echo "best_net_pct = $&best_net_pct"
alter vtrim4 dc = $high_level
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0

* SPREADING GEAR
alter vgear dc = 0
alter vdown dc = 0
alter vdown_b dc = $high_level
alter vup dc = $high_level
alter vup_b dc = 0
dc vcontrol 0.5 1.2 0.05
let up_small = i(vcontrol)
let up_small_na = up_small[7]*1e9
let up_small_flat_pct = (vecmax(up_small)-vecmin(up_small))/mean(up_small)*100
echo "up_small_na = $&up_small_na"
echo "up_small_flat_pct = $&up_small_flat_pct"
alter vup dc = 0
alter vup_b dc = $high_level
alter vdown dc = $high_level
alter vdown_b dc = 0
dc vcontrol 0.5 1.2 0.05
let down_small = -i(vcontrol)
let down_small_na = down_small[7]*1e9
let down_small_flat_pct = (vecmax(down_small)-vecmin(down_small))/mean(down_small)*100
echo "down_small_na = $&down_small_na"
echo "down_small_flat_pct = $&down_small_flat_pct"
alter vdown dc = 0
alter vdown_b dc = $high_level
dc vcontrol 0.5 1.2 0.35
let idle_small = i(vcontrol)*1e12
let idle_leak_pa = vecmax(abs(idle_small))
echo "spreading_idle_leak_pa = $&idle_leak_pa"
print idle_small

* STANDBY
alter venable dc = 0
dc vcontrol 0.5 1.2 0.35
let standby = i(vcontrol)*1e12
let standby_leak_pa = vecmax(abs(standby))
echo "standby_leak_pa = $&standby_leak_pa"
print standby
alter venable dc = $high_level
alter vgear dc = $high_level

* CALIBRATION
* The trim search runs on reset-width pulses from the detector, so it lives in the pump bench.
.endc
.end

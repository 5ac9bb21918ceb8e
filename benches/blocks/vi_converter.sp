V-I converter transfer
.include corner.spice
.include $ROOT/analog/vi_converter.sp

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vctrl vctrl 0 0.85
venable enable 0 {vdd}
ibias bias_vi 0 10u

* SUMMER INPUT STAND-IN
vsense vdd sense_top 0
xload i_vi i_vi sense_top sense_top sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvi vctrl i_vi enable bias_vi vdd 0 vi_converter

.control
dc vctrl 0.3 1.8 0.01
let ivi = i(vsense)*1e6
meas dc i_050 find ivi at=0.5
meas dc i_085 find ivi at=0.85
meas dc i_120 find ivi at=1.2
meas dc i_180 find ivi at=1.8
meas dc i_080 find ivi at=0.8
meas dc i_090 find ivi at=0.9
let slope = (i_090 - i_080)/0.1/i_085
let clamp = i_180/i_120
echo "ivi_ua_v050 = $&i_050"
echo "ivi_ua_v085 = $&i_085"
echo "ivi_ua_v120 = $&i_120"
echo "ivi_ua_v180 = $&i_180"
echo "relative_gain_per_volt = $&slope"
echo "clamp_ratio_180_120 = $&clamp"
alter venable dc = 0
op
let off = i(vsense)*1e9
echo "ivi_na_disabled = $&off"
destroy all

* DRIFT FROM -40 C AT 1.89 V TO 125 C AT 1.71 V
alter venable dc = 1.89
alter vsupply dc = 1.89
option temp = -40
dc vctrl 0.5 1.2 0.35
let cold = i(vsense)*1e6
alter venable dc = 1.71
alter vsupply dc = 1.71
option temp = 125
dc vctrl 0.5 1.2 0.35
let hot = i(vsense)*1e6
let drift = 100*(hot/dc1.cold - 1)
let cold050 = dc1.cold[0]
let cold085 = dc1.cold[1]
let cold120 = dc1.cold[2]
let drift050 = drift[0]
let drift085 = drift[1]
let drift120 = drift[2]
echo "ivi_ua_cold_v050 = $&cold050"
echo "ivi_ua_cold_v085 = $&cold085"
echo "ivi_ua_cold_v120 = $&cold120"
echo "drift_pct_cold_to_hot_v050 = $&drift050"
echo "drift_pct_cold_to_hot_v085 = $&drift085"
echo "drift_pct_cold_to_hot_v120 = $&drift120"
.endc
.end

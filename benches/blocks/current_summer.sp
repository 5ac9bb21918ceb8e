current summer with its V-I converter
.include corner.spice
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vctrl vctrl 0 0.85
venable enable 0 {vdd}
vspread spread_on 0 {vdd}
ibias bias_vi 0 10u

* TRIANGLE STAND-INS
* The pair sinks about 3.4 uA from each input at its centre; its input device loads i_copy.
imod_p mod_p 0 3.4u
imod_n mod_n 0 3.4u
vcopy vdd copy_top 0
xcopy i_copy i_copy copy_top copy_top sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Under ideal sinks the cascoded mod_p diode has a second operating point far below ground, so the
* nodeset starts the operating point near the working one.
.nodeset v(mod_p)=1.0 v(mod_n)=0.87

* RING STAND-INS
vring_n ring_n 0 0.6
xring_n ring_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 m=26 ad=0.203 as=0.203 pd=1.98 ps=1.98
vring_p vdd ring_p 0.8
xring_p ring_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

xvi vctrl i_vi_out enable bias_vi vdd 0 vi_converter
vvi i_vi_out i_vi 0
xsum i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd 0 current_summer

.control
op
let icopy = 1e6*i(vcopy)
let ictrl = 8*icopy
let nring = -1e6*i(vring_n)
let pring = 1e6*i(vring_p)
let supply = -1e3*v(vdd)*i(vsupply)
echo "ictrl_ua = $&ictrl"
echo "icopy_ua = $&icopy"
echo "ring_n_ua = $&nring"
echo "ring_p_ua = $&pring"
echo "power_mw = $&supply"
echo "bias_n_v = $&v(bias_n)"
echo "bias_p_v = $&v(bias_p)"
echo "mod_p_v = $&v(mod_p)"
echo "mod_n_v = $&v(mod_n)"
echo "i_copy_v = $&v(i_copy)"
echo "i_vi_v = $&v(i_vi)"
set base = $&icopy

* MODULATION GAIN
alter imod_p dc = 4.4u
op
let up = 8*(1e6*i(vcopy) - $base)
echo "mod_gain_p = $&up"
set gain_p = $&up
alter imod_p dc = 3.4u
alter imod_n dc = 4.4u
op
let down = -8*(1e6*i(vcopy) - $base)
echo "mod_gain_n = $&down"
let gain = ($gain_p + down)/2
echo "mod_gain = $&gain"
alter imod_n dc = 3.4u

* SPREAD OFF AND DISABLED
alter vspread dc = 0
op
let off = 8*(1e6*i(vcopy) - $base)
echo "ictrl_step_spread_off_ua = $&off"
set off_step = $&off
echo "mod_n_v_spread_off = $&v(mod_n)"
alter imod_p dc = 4.4u
op
let leak = 8*(1e6*i(vcopy) - $base) - $off_step
echo "mod_gain_spread_off = $&leak"
alter imod_p dc = 3.4u
alter venable dc = 0
op
let dead = 1e9*i(vcopy)
let dead_ring = -1e9*i(vring_n)
echo "icopy_na_disabled = $&dead"
echo "ring_n_na_disabled = $&dead_ring"
alter venable dc = $&v(vdd)

* K RATIO FROM COLD AT HIGH SUPPLY TO HOT AT LOW SUPPLY
* Spread is off, as while the band is searched and held. The supply is set before the temperature,
* because a reset restores the header's temperature.
alterparam vdd = 1.89
reset
option temp = -40
alter vspread dc = 0
op
let k_cold = 8*i(vcopy)/(-i(vvi))
set cold = $&k_cold
echo "k_cold = $&k_cold"
let gap_cold = 1000*(v(xsum.top_i) - v(xsum.top_k))
echo "top_gap_cold_mv = $&gap_cold"
alterparam vdd = 1.71
reset
option temp = 125
alter vspread dc = 0
op
let k_hot = 8*i(vcopy)/(-i(vvi))
echo "k_hot = $&k_hot"
let gap_hot = 1000*(v(xsum.top_i) - v(xsum.top_k))
echo "top_gap_hot_mv = $&gap_hot"
echo "i_vi_v_hot = $&v(i_vi)"
let k_drift = 100*(k_hot/$cold - 1)
echo "k_drift_pct = $&k_drift"
.endc
.end

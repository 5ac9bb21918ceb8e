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
imod_p mod_p 0 4u
imod_n mod_n 0 4u
vcopy vdd copy_top 0
xcopy i_copy i_copy copy_top copy_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RING STAND-INS
vring_n ring_n 0 0.3
xring_n ring_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
vring_p vdd ring_p 0.3
xring_p ring_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
xsum i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd 0 current_summer

.control
op
let ictrl = 8e6*i(vcopy)
let icopy = 1e6*i(vcopy)
let nring = -1e6*i(vring_n)
let pring = 1e6*i(vring_p)
echo "ictrl_ua = $&ictrl"
echo "icopy_ua = $&icopy"
echo "ring_n_ua = $&nring"
echo "ring_p_ua = $&pring"
echo "mod_p_v = $&v(mod_p)"
echo "mod_n_v = $&v(mod_n)"
echo "i_copy_v = $&v(i_copy)"
echo "i_vi_v = $&v(i_vi)"
set base = $&icopy
alter imod_p dc = 5u
op
let step = 8*(1e6*i(vcopy) - $base)
echo "mod_gain = $&step"
alter vspread dc = 0
op
let off = 8*(1e6*i(vcopy) - $base)
echo "mod_gain_spread_off = $&off"
echo "mod_p_v_spread_off = $&v(mod_p)"
alter venable dc = 0
op
let dead = 1e9*i(vcopy)
echo "icopy_na_disabled = $&dead"
.endc
.end

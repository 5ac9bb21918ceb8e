.subckt current_summer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd vss

* CONTROL INVERTERS
XMEP enable_b enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP spread_off spread_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN spread_off spread_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* V-I INPUT MIRROR
XMPI i_vi i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt leaves the V-I drain headroom
XMPK bias_n i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; k = 5
XMPP mod_p i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 19 uA standing, above the triangle's sink
XMPN mod_n i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG gate_cg i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC cascode i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODULATION INPUTS
XMNG gate_cg gate_cg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one Vgs, so mod_p and mod_n sit near 1.4 V
XMCP drain_p gate_cg mod_p mod_p sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN drain_n gate_cg mod_n mod_n sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEERING
XMS1 bias_n spread_on drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 dummy spread_off drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 return spread_on drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 dummy spread_off drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDM dummy dummy vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD return return vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRO bias_n return vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RING REFERENCES
XMNC cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; long, so the mirrors below sit near 0.3 V
XMDN low_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; carries I_ctrl, half the ring's starving device
XMDC bias_n cascode low_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMP low_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMC bias_p cascode low_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the ring's starving device
XMCO low_c bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; I_ctrl/8
XMCC i_copy cascode low_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the copy at i_copy down to 0.4 V

* ENABLE
XMOFFN bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFP bias_p enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRES
Cw1 enable_b vss 2f ; wire estimate
Cw2 spread_off vss 2f ; wire estimate
Cw3 gate_cg vss 3f ; wire estimate
Cw4 drain_p vss 2f ; wire estimate
Cw5 drain_n vss 2f ; wire estimate
Cw6 dummy vss 2f ; wire estimate
Cw7 return vss 2f ; wire estimate
Cw8 cascode vss 3f ; wire estimate
Cw9 low_n vss 2f ; wire estimate
Cw10 low_p vss 2f ; wire estimate
Cw11 low_c vss 2f ; wire estimate
Cw12 i_vi vss 15f ; wire estimate
Cw13 mod_p vss 15f ; wire estimate
Cw14 mod_n vss 15f ; wire estimate
Cw15 bias_n vss 20f ; wire estimate
Cw16 bias_p vss 20f ; wire estimate
Cw17 i_copy vss 15f ; wire estimate

.ends

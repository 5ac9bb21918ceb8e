.subckt bias bias_in enable bias_pump bias_vi preset_level vdd vss

* ENABLE
XMenable_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMenable_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT MIRROR
* The input resistor lifts the cascode gates above the mirror gate, so the outputs hold their current down to about 0.35 V.
XMpass_n bias_in enable cascode_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpass_p bias_in enable_b cascode_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRlift cascode_gate mirror_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.5 ; 20 kohm, 0.2 V cascode headroom at 10 uA
XMcascode_in mirror_gate cascode_gate source_in vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMmirror_in source_in mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 32 um2 for about 1% current sigma
XMoff mirror_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PUMP OUTPUT
XMmirror_pump source_pump mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcascode_pump bias_pump cascode_gate source_pump vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* V-I OUTPUT
XMmirror_vi source_vi mirror_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcascode_vi bias_vi cascode_gate source_vi vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PRESET LEVEL STRING
* Diode drops of both types sit between the resistors, so the level tracks the followers and their corner shifts cancel in part.
XMstring_on string_top enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRupper string_top upper_gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=200 ; 0.4 uA string
XMupper_diode upper_gate upper_gate level_copy vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion like its follower
XMlower_diode lower_gate lower_gate level_copy vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRlower lower_gate vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=230 ; sets the level near 0.46 vdd
XMstring_off upper_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PRESET FOLLOWERS
XMsource vdd upper_gate preset_level vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 ; 5x the string, stays exponential up to a few hundred uA
XMsink vss lower_gate preset_level vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 ; 5x the string

* WIRE LOADS
Cw_enable_b enable_b vss 2f ; wire estimate
Cw_cascode_gate cascode_gate vss 3f ; wire estimate
Cw_mirror_gate mirror_gate vss 3f ; wire estimate
Cw_upper_gate upper_gate vss 2f ; wire estimate
Cw_lower_gate lower_gate vss 2f ; wire estimate
Cw_level_copy level_copy vss 1f ; wire estimate
Cw_bias_in bias_in vss 15f ; wire estimate
Cw_enable enable vss 10f ; wire estimate
Cw_bias_pump bias_pump vss 20f ; wire estimate
Cw_bias_vi bias_vi vss 20f ; wire estimate
Cw_preset_level preset_level vss 20f ; wire estimate
.ends

.subckt loop_filter vctrl gear preset preset_level vdd vss

* CONTROL INVERTERS
XMgear_bn gear_b gear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgear_bp gear_b gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpreset_bn preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpreset_bp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CAPACITORS
XCintegrate1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=156 l=156 ; C1 in four units of 48.8 pF
XCintegrate2 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=156 l=156
XCintegrate3 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=156 l=156
XCintegrate4 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=156 l=156
XCripple vctrl vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; C2 8 pF

* ZERO RESISTOR
* First-cut values, to be set from the measured oscillator gain: 14 kohm in the wide gear,
* 400 kohm in the spreading gear.
XRzero_wide vctrl zero_mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=8.2 ; 12.2 kohm, 14 kohm with the gear switch
XRzero_spread zero_mid c1_top vss sky130_fd_pr__res_xhigh_po w=0.69 l=122.3 ; 386 kohm, shorted in the wide gear

* GEAR SWITCH
XMgear_outer_n zero_mid gear gear_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgear_outer_p zero_mid gear_b gear_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; lvt, conducts at vctrl 1.2 V
XMgear_inner_n gear_mid gear c1_top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgear_inner_p gear_mid gear_b c1_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMgear_hold gear_mid gear_b preset_level vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PRESET BUFFER BIAS
* Its bias comes from a resistor so that the filter needs no bias line; it runs only
* while preset is high.
XMbias_switch bias_top preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRbias bias_top buffer_bias vss sky130_fd_pr__res_xhigh_po w=1.41 l=16 ; 24 kohm, about 45 uA
XMbias_diode buffer_bias buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMbias_off buffer_bias preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PRESET BUFFER
XMbuffer_tail buffer_tail buffer_bias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=14.5 as=14.5 pd=101 ps=101 ; 450 uA parks 203 pF within 1 us
XMbuffer_plus buffer_load preset_level buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=81 ps=81
XMbuffer_minus park park buffer_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=81 ps=81
XMbuffer_load_diode buffer_load buffer_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=61 ps=61
XMbuffer_load_out park buffer_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=61 ps=61
XMbuffer_load_off buffer_load preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PRESET SWITCHES
* The pfets pull the capacitors down from above preset_level, where the nfets lose their
* drive to body effect.
XMpark_c1_inner_n park preset c1_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMpark_c1_inner_p park preset_b c1_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMpark_c1_outer_n c1_mid preset c1_top vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMpark_c1_outer_p c1_mid preset_b c1_top vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMpark_c1_hold c1_mid preset_b preset_level vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_vctrl_inner_n park preset vctrl_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_vctrl_inner_p park preset_b vctrl_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_vctrl_outer_n vctrl_mid preset vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_vctrl_outer_p vctrl_mid preset_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_vctrl_hold vctrl_mid preset_b preset_level vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEAKAGE BALANCE
* At 125 C the nfet drains on the filter pull about 150 pA out of it. This idle pfet
* diffusion pushes a matching current back in from the well.
XMleak_balance c1_top vdd c1_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; junction only, gate off

* WIRE LOADS
Cw_vctrl vctrl vss 20f ; wire estimate
Cw_gear gear vss 10f ; wire estimate
Cw_preset preset vss 10f ; wire estimate
Cw_preset_level preset_level vss 15f ; wire estimate
Cw_gear_b gear_b vss 3f ; wire estimate
Cw_preset_b preset_b vss 3f ; wire estimate
Cw_zero_mid zero_mid vss 3f ; wire estimate
Cw_c1_top c1_top vss 5f ; wire estimate
Cw_gear_mid gear_mid vss 2f ; wire estimate
Cw_c1_mid c1_mid vss 2f ; wire estimate
Cw_vctrl_mid vctrl_mid vss 2f ; wire estimate
Cw_park park vss 5f ; wire estimate
Cw_buffer_load buffer_load vss 3f ; wire estimate
Cw_buffer_tail buffer_tail vss 3f ; wire estimate
Cw_buffer_bias buffer_bias vss 2f ; wire estimate
Cw_bias_top bias_top vss 2f ; wire estimate
.ends

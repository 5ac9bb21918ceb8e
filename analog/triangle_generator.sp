.subckt triangle_generator i_copy ramp_up run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 strobe mod_p mod_n beyond vdd vss

* CONTROL LOGIC
* run and hold
XMrun_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrun_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMhold_nc hold_b centre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhold_nr hold_b run_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhold_pc hold_mid centre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhold_pr hold_b run_b hold_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhold_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhold_p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local strobe
XMstrobe_bn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstrobe_bp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The comparator's strobe comes two slow stages after the select gates open, so the inputs are held
* before its first kick.
XMstrobe_mid_n strobe_mid strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long for delay
XMstrobe_mid_p strobe_mid strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstrobe_late_n strobe_late_b strobe_mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long for delay
XMstrobe_late_p strobe_late_b strobe_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstrobe_n strobe_local strobe_late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same sharp edge whatever drives the port
XMstrobe_p strobe_local strobe_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* select gates, open from the port's strobe until the comparator has reset
XMstrobe_after_n strobe_after_b strobe_local vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMstrobe_after_p strobe_after_b strobe_local vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_n1 up_track_b ramp_up up_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_n2 up_stack1 strobe_b up_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_n3 up_stack2 strobe_after_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_p1 up_track_b ramp_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_p2 up_track_b strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_p3 up_track_b strobe_after_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup_track_in up_track up_track_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMup_track_ip up_track up_track_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_n1 down_track_b ramp_b down_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_n2 down_stack1 strobe_b down_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_n3 down_stack2 strobe_after_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_p1 down_track_b ramp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_p2 down_track_b strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_p3 down_track_b strobe_after_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_track_in down_track down_track_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdown_track_ip down_track down_track_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp direction
XMramp_n ramp_b ramp_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMramp_p ramp_b ramp_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge and discharge gates
XMcharge_nr charge_gate ramp_up charge_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcharge_nh charge_mid hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcharge_pr charge_gate ramp_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcharge_ph charge_gate hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMdischarge_nr discharge_on ramp_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdischarge_nh discharge_on hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdischarge_pr discharge_mid ramp_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdischarge_ph discharge_on hold discharge_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdischarge_off_n discharge_off discharge_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdischarge_off_p discharge_off discharge_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONTROL COPY AND FEEDS
* Units of 32 um2 in strong inversion hold a one-unit feed to 1% sigma against the diode.
XMcopy i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; 32 units, so every feed is a whole-unit ratio
XMtail_feed tail_feed i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMcentre_feed centre_level i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 ; i_copy/2 charges the held integrator from zero in a few microseconds
XMdac_feed dac_ref i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMcascode_feed cascode i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthreshold_feed threshold_high i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit, i_copy/32, sets the spread with the resistor ratio
XMsink_feed sink_reference i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* TAIL BIAS
XMrun_feed bias_n run_b tail_feed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrun_off bias_n run_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbias bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMcascode cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long and narrow to leave the tails about 0.25 V

* CENTRE LEVEL
XMcentre centre_level centre_level centre_foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four pair units at i_copy/8 each, same density as the pair
XMfoot centre_foot centre_foot vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; holds the pair sources near 0.59 V inside the comparator's range

* DEGENERATED PAIR
XMpair_p mod_p triangle source_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; lvt for headroom under the summer's 0.9 V
XMpair_n mod_n centre_level source_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMcascode_p source_p cascode tail_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcascode_n source_n cascode tail_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMtail_p tail_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 ; i_copy/2
XMtail_n tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16

* The pair's current difference is twice the current in this resistor, so the comparator reads the
* sources and not the gates. Sixteen units against ten in each threshold string give 3.906% of i_copy.
* Units of 15 um2 hold the resistor ratios to 0.4% sigma.
XRdegen1 source_p degen1 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen2 degen1 degen2 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen3 degen2 degen3 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen4 degen3 degen4 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen5 degen4 degen5 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen6 degen5 degen6 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen7 degen6 degen7 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen8 degen7 degen8 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen9 degen8 degen9 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen10 degen9 degen10 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen11 degen10 degen11 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen12 degen11 degen12 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen13 degen12 degen13 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen14 degen13 degen14 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen15 degen14 degen15 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRdegen16 degen15 source_n vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2

* THRESHOLD STRINGS
XRhigh1 threshold_high high1 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh2 high1 high2 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh3 high2 high3 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh4 high3 high4 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh5 high4 high5 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh6 high5 high6 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh7 high6 high7 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh8 high7 high8 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh9 high8 high9 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRhigh10 high9 source_n vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow1 source_n low1 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow2 low1 low2 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow3 low2 low3 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow4 low3 low4 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow5 low4 low5 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow6 low5 low6 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow7 low6 low7 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow8 low7 low8 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow9 low8 low9 vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
XRlow10 low9 threshold_low vss sky130_fd_pr__res_xhigh_po w=1.38 l=11.2
* The sink has its own reference of long units, since a weakly inverted tail unit matches to only 2%.
XMsink_reference sink_reference sink_reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMthreshold_sink threshold_low sink_reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; i_copy/32
XCthreshold_high threshold_high vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF against the comparator's kickback
XCthreshold_low threshold_low vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* DEPTH DAC
XMdac_ref dac_ref dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; one unit carries i_copy/256
XMbit5 bit5 dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XMbit4 bit4 dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMbit3 bit3 dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMbit2 bit2 dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMbit1 bit1 dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMbit0 bit0 dac_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch5 dac_sum depth5 bit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswitch4 dac_sum depth4 bit4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch3 dac_sum depth3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch2 dac_sum depth2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch1 dac_sum depth1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMswitch0 dac_sum depth0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The charge and discharge feeds are arrays of long units, since single w 2, l 2 feeds set the rising and
* falling slopes apart by 9.5% sigma, more than the balance range of -6.25 to +5.5%.
XMdac_sum dac_sum dac_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 ; 32 units, so each feed is four

* INTEGRATOR CURRENTS
XMcharge charge_drain dac_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; one eighth of the DAC, depth x i_copy/2048
XMdischarge_feed discharge_top dac_sum vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; long units in moderate inversion for matching

* The discharge reference is a diode lifted by a follower, so its drain and the feed's drain sit
* near the triangle's centre like the output devices. A plain diode leaves about 7% more discharge than charge.
* The loop has two poles, and the capacitor on discharge_top must stay dominant.
XMdischarge_ref discharge_top discharge_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 ; mult: the kit's mismatch falls as 1/sqrt(l w mult), m alone draws one unit's
XMdischarge_follower vdd discharge_top discharge_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt puts discharge_top near the centre level
XMfollower_sink discharge_ref bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 ; i_copy/8 keeps the follower pole above the loop's crossover
XCdischarge_top discharge_top vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF dominant pole of the lifted diode
XMdischarge discharge_drain discharge_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15 ; fifteen of sixteen, balance code 8 adds the last
XMtrim3 trim3 discharge_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim2 trim2 discharge_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half unit
XMtrim1 trim1 discharge_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; quarter unit
XMtrim0 trim0 discharge_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eighth unit
XMbalance3 discharge_drain balance3 trim3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbalance2 discharge_drain balance2 trim2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbalance1 discharge_drain balance1 trim1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbalance0 discharge_drain balance0 trim0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INTEGRATOR
XMcharge_switch triangle charge_gate charge_drain vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdischarge_switch triangle discharge_on discharge_drain vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdischarge_switch_p triangle discharge_off discharge_drain vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the nfet alone drops 0.3 V near 1.3 V
XMcentre_n triangle hold centre_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l=0.5 against leakage at 125 C
XMcentre_p triangle hold_b centre_level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtriangle triangle vss sky130_fd_pr__cap_mim_m3_1 w=50.3 l=50.3 m=4 ; 20.4 pF puts the threshold near depth code 34 at tt

* COMPARATOR INPUT SELECT
* Both inputs are held on equal capacitors while the comparator decides. Its kick then moves them
* alike, where connected it met 150 kohm on the threshold side and a slewing follower on the pair side.
* The pair source stays on the positive input at both peaks, so the comparator's offset moves both
* thresholds the same way and the depth, set by their difference, does not see it.
XMselect_pn compare_p up_track source_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_pp compare_p up_track_b source_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_sn compare_p down_track source_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_sp compare_p down_track_b source_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_hn compare_n up_track threshold_high vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_hp compare_n up_track_b threshold_high vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_ln compare_n down_track threshold_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMselect_lp compare_n down_track_b threshold_low vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcompare_p compare_p vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, more would load the pair source with its ramp current
XCcompare_n compare_n vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* PEAK COMPARATOR
Xcompare compare_p compare_n strobe_local above vdd vss comparator

* DIRECTION HELD FROM THE STROBE
* A latch takes ramp_up while the strobe is high and holds it past the reversal until the next strobe,
* so beyond keeps its meaning where the logic samples it, just after the reversal. It is also open
* while the triangle is held, which sets it to the upper peak before the first strobe.
XMload_ps load_stack strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ph load_b hold load_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_ns load_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload_nh load_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload_n load load_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMload_p load load_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtake_n direction load ramp_up vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtake_p direction load_b ramp_up vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdirection_n upper_b direction vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdirection_p upper_b direction vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupper_n upper upper_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMupper_p upper upper_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkeep_n direction load_b upper vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkeep_p direction load upper vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECISION SENSE
* Above the threshold is beyond at the upper peak, below it at the lower one.
XMabove_n above_b above vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMabove_p above_b above vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_un beyond_b upper above_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_up beyond_b upper_b above_b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_ln beyond_b upper_b above vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_lp beyond_b upper above vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbeyond_n beyond beyond_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbeyond_p beyond beyond_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw_run_b run_b vss 2f ; wire estimate
Cw_hold hold vss 2f ; wire estimate
Cw_hold_b hold_b vss 3f ; wire estimate
Cw_ramp_b ramp_b vss 3f ; wire estimate
Cw_strobe_b strobe_b vss 2f ; wire estimate
Cw_strobe_local strobe_local vss 4f ; wire estimate
Cw_strobe_mid strobe_mid vss 1f ; wire estimate
Cw_strobe_late_b strobe_late_b vss 1f ; wire estimate
Cw_strobe_after_b strobe_after_b vss 1f ; wire estimate
Cw_up_track up_track vss 2f ; wire estimate
Cw_up_track_b up_track_b vss 2f ; wire estimate
Cw_down_track down_track vss 2f ; wire estimate
Cw_down_track_b down_track_b vss 2f ; wire estimate
Cw_charge_gate charge_gate vss 2f ; wire estimate
Cw_discharge_on discharge_on vss 2f ; wire estimate
Cw_discharge_off discharge_off vss 2f ; wire estimate
Cw_tail_feed tail_feed vss 2f ; wire estimate
Cw_bias_n bias_n vss 5f ; wire estimate
Cw_cascode cascode vss 3f ; wire estimate
Cw_centre_level centre_level vss 5f ; wire estimate
Cw_centre_foot centre_foot vss 2f ; wire estimate
Cw_source_p source_p vss 4f ; wire estimate
Cw_source_n source_n vss 4f ; wire estimate
Cw_tail_p tail_p vss 2f ; wire estimate
Cw_tail_n tail_n vss 2f ; wire estimate
Cw_threshold_high threshold_high vss 3f ; wire estimate
Cw_threshold_low threshold_low vss 3f ; wire estimate
Cw_sink_reference sink_reference vss 2f ; wire estimate
Cw_dac_ref dac_ref vss 4f ; wire estimate
Cw_dac_sum dac_sum vss 5f ; wire estimate
Cw_charge_drain charge_drain vss 2f ; wire estimate
Cw_discharge_ref discharge_ref vss 3f ; wire estimate
Cw_discharge_top discharge_top vss 2f ; wire estimate
Cw_discharge_drain discharge_drain vss 3f ; wire estimate
Cw_triangle triangle vss 5f ; wire estimate
Cw_compare_p compare_p vss 3f ; wire estimate
Cw_compare_n compare_n vss 3f ; wire estimate
Cw_above above vss 2f ; wire estimate
Cw_above_b above_b vss 2f ; wire estimate
Cw_load load vss 2f ; wire estimate
Cw_load_b load_b vss 2f ; wire estimate
Cw_direction direction vss 1f ; wire estimate
Cw_upper upper vss 2f ; wire estimate
Cw_upper_b upper_b vss 2f ; wire estimate
Cw_beyond_b beyond_b vss 1f ; wire estimate
Cw_i_copy i_copy vss 15f ; wire estimate
Cw_mod_p mod_p vss 15f ; wire estimate
Cw_mod_n mod_n vss 15f ; wire estimate
Cw_beyond beyond vss 10f ; wire estimate
Cw_ramp_up ramp_up vss 10f ; wire estimate
Cw_run run vss 10f ; wire estimate
Cw_centre centre vss 10f ; wire estimate
Cw_strobe strobe vss 10f ; wire estimate
.ends triangle_generator

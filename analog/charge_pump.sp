.subckt charge_pump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate strobe high enable bias_pump vdd vss

* MODE DECODE
XMenable_bn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMenable_bp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgear_bn gear_b gear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgear_bp gear_b gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcalibrate_bn calibrate_b calibrate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcalibrate_bp calibrate_b calibrate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wide_run_b = not (enable and gear and not calibrate)
XMwide_run_n1 wide_run_b enable wide_run_x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_run_n2 wide_run_x1 gear wide_run_x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_run_n3 wide_run_x2 calibrate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_run_p1 wide_run_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_run_p2 wide_run_b gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_run_p3 wide_run_b calibrate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_run_in wide_run wide_run_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwide_run_ip wide_run wide_run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wide_park_b = not (enable and not gear and not calibrate)
XMwide_park_n1 wide_park_b enable wide_park_x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_park_n2 wide_park_x1 gear_b wide_park_x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_park_n3 wide_park_x2 calibrate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_park_p1 wide_park_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_park_p2 wide_park_b gear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_park_p3 wide_park_b calibrate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwide_park_in wide_park wide_park_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMwide_park_ip wide_park wide_park_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trial_b = not (enable and calibrate)
XMtrial_n1 trial_b enable trial_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrial_n2 trial_x calibrate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrial_p1 trial_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrial_p2 trial_b calibrate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrial_in trial trial_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtrial_ip trial trial_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer_b = not (enable and (gear or calibrate))
XMsteer_n1 steer_b enable steer_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteer_n2 steer_x gear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteer_n3 steer_x calibrate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteer_p1 steer_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsteer_p2 steer_b gear steer_y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsteer_p3 steer_y calibrate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsteer_in steer steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsteer_ip steer steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* small_run_b = not (enable and not calibrate)
XMsmall_run_n1 small_run_b enable small_run_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_run_n2 small_run_x calibrate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_run_p1 small_run_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_run_p2 small_run_b calibrate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_run_in small_run small_run_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_run_ip small_run small_run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE AND STANDBY CLAMPS
* The bias block sinks 10 uA from this diode; its gate line is bias_pump itself.
XMref_diode bias_pump bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=24.6 ps=24.6 ; 5 units of 2/2, 2 uA each
XMref_off bias_pump enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdown_gate_off down_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail_gate_off tail_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_n_off small_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_p_off small_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long channel, 125 C leakage

* In standby the up sources leak tens of nA at 125 C with their gates at vdd. Their
* common nodes are pulled to vss (and the down ones to vdd) so that every vctrl switch
* sees a reversed gate drive instead of zero.
XMwide_up_park wide_up enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_up_park small_up enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long channel, 125 C leakage
XMwide_down_park wide_down enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down_park small_down enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a short pfet leaks nA at 125 C

* WIDE GEAR SOURCES
XMwide_up_source wide_up bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=24.6 ps=24.6 ; 1:1 with the reference
XMdown_feed down_gate bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=24.6 ps=24.6
XMdown_diode down_gate down_gate vss vss sky130_fd_pr__nfet_01v8 w=104 l=4 nf=104 ad=30.2 as=30.2 pd=209 ps=209 ; 104 units of 1/4
XMdown_main wide_down down_gate vss vss sky130_fd_pr__nfet_01v8 w=85 l=4 nf=85 ad=24.7 as=24.7 pd=171 ps=171 ; 85 units puts the balance near code 16

* DOWN TRIM
XMtrim0_source trim0_x down_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit, 0.96% of 10 uA
XMtrim0_switch wide_down trim0 trim0_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim1_source trim1_x down_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrim1_switch wide_down trim1 trim1_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim2_source trim2_x down_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrim2_switch wide_down trim2 trim2_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim3_source trim3_x down_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMtrim3_switch wide_down trim3 trim3_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrim4_source trim4_x down_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMtrim4_switch wide_down trim4 trim4_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SPREADING GEAR SOURCES
XMsmall_feed small_n bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, 2 uA
XMsmall_n_diode small_n small_n vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 nf=50 ad=14.5 as=14.5 pd=101 ps=101 ; 50 units at 40 nA
XMsmall_p_feed small_p small_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 200 nA
XMsmall_p_diode small_p small_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=24.6 ps=24.6 ; 5 units at 40 nA

* Ten units in series divide the unit current by ten, so the 4 nA needs no sub-minimum width.
XMsmall_down1 small_down small_n small_down_s1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 in series, 4 nA
XMsmall_down2 small_down_s1 small_n small_down_s2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down3 small_down_s2 small_n small_down_s3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down4 small_down_s3 small_n small_down_s4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down5 small_down_s4 small_n small_down_s5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down6 small_down_s5 small_n small_down_s6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down7 small_down_s6 small_n small_down_s7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down8 small_down_s7 small_n small_down_s8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down9 small_down_s8 small_n small_down_s9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down10 small_down_s9 small_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMsmall_up1 small_up small_p small_up_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 in series, 4 nA
XMsmall_up2 small_up_s1 small_p small_up_s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up3 small_up_s2 small_p small_up_s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up4 small_up_s3 small_p small_up_s4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up5 small_up_s4 small_p small_up_s5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up6 small_up_s5 small_p small_up_s6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up7 small_up_s6 small_p small_up_s7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up8 small_up_s7 small_p small_up_s8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up9 small_up_s8 small_p small_up_s9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up10 small_up_s9 small_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIDE UP STEERING
* The vctrl and trial gates are one gate design on one input, so a trial pulse carries the same
* switching charge as a pulse on vctrl.
* gate to vctrl = not (up and wide_run)
XMwide_up_vctrl_n1 wide_up_to_vctrl up wide_up_vctrl_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 50 ps edges on the switch
XMwide_up_vctrl_n2 wide_up_vctrl_x wide_run vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_vctrl_p1 wide_up_to_vctrl up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_vctrl_p2 wide_up_to_vctrl wide_run vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gate to trial = not (up and trial)
XMwide_up_trial_n1 wide_up_to_trial up wide_up_trial_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_trial_n2 wide_up_trial_x trial vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_trial_p1 wide_up_to_trial up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_trial_p2 wide_up_to_trial trial vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* gate to dummy = not ((up_b and steer) or wide_park)
XMwide_up_dn1 wide_up_to_dummy up_b wide_up_dx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_dn2 wide_up_dx steer vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_up_dn3 wide_up_to_dummy wide_park vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwide_up_dp1 wide_up_dy up_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMwide_up_dp2 wide_up_dy steer vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMwide_up_dp3 wide_up_to_dummy wide_park wide_up_dy vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

XMwide_up_vctrl vctrl wide_up_to_vctrl wide_up vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt keeps 10 uA at vctrl 0.5
XMwide_up_dummy dummy wide_up_to_dummy wide_up vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwide_up_trial trial_node wide_up_to_trial wide_up vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica of the vctrl switch

* WIDE DOWN STEERING
* gate to vctrl = not (down_b or wide_run_b)
XMwide_down_vctrl_n1 wide_down_to_vctrl down_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwide_down_vctrl_n2 wide_down_to_vctrl wide_run_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwide_down_vctrl_p1 wide_down_vctrl_y down_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 50 ps edges on the switch
XMwide_down_vctrl_p2 wide_down_to_vctrl wide_run_b wide_down_vctrl_y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gate to trial = not (down_b or trial_b)
XMwide_down_trial_n1 wide_down_to_trial down_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwide_down_trial_n2 wide_down_to_trial trial_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMwide_down_trial_p1 wide_down_trial_y down_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMwide_down_trial_p2 wide_down_to_trial trial_b wide_down_trial_y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gate to dummy = not ((down or steer_b) and wide_park_b)
XMwide_down_dn1 wide_down_to_dummy down wide_down_dx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_down_dn2 wide_down_to_dummy steer_b wide_down_dx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_down_dn3 wide_down_dx wide_park_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMwide_down_dp1 wide_down_dy down vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMwide_down_dp2 wide_down_to_dummy steer_b wide_down_dy vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMwide_down_dp3 wide_down_to_dummy wide_park_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

XMwide_down_vctrl vctrl wide_down_to_vctrl wide_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns on nearer its threshold than a 1 um switch
XMwide_down_dummy dummy wide_down_to_dummy wide_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwide_down_trial trial_node wide_down_to_trial wide_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica of the vctrl switch

* SMALL UP STEERING
XMsmall_up_vn1 small_up_to_vctrl up small_up_vx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_up_vn2 small_up_vx small_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_up_vp1 small_up_to_vctrl up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_up_vp2 small_up_to_vctrl small_run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate to dummy = not ((up_b and small_run) or trial)
XMsmall_up_dn1 small_up_to_dummy up_b small_up_dx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_up_dn2 small_up_dx small_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_up_dn3 small_up_to_dummy trial vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_up_dp1 small_up_dy up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up_dp2 small_up_dy small_run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_up_dp3 small_up_to_dummy trial small_up_dy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMsmall_up_vctrl vctrl small_up_to_vctrl small_up vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_up_dummy dummy small_up_to_dummy small_up vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SMALL DOWN STEERING
XMsmall_down_vn1 small_down_to_vctrl down_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_down_vn2 small_down_to_vctrl small_run_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_down_vp1 small_down_vy down_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_down_vp2 small_down_to_vctrl small_run_b small_down_vy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate to dummy = not ((down or small_run_b) and trial_b)
XMsmall_down_dn1 small_down_to_dummy down small_down_dx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down_dn2 small_down_to_dummy small_run_b small_down_dx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down_dn3 small_down_dx trial_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsmall_down_dp1 small_down_dy down vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_down_dp2 small_down_to_dummy small_run_b small_down_dy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmall_down_dp3 small_down_to_dummy trial_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMsmall_down_vctrl vctrl small_down_to_vctrl small_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsmall_down_dummy dummy small_down_to_dummy small_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REPLICA BUFFER
* Two five-transistor halves in parallel, NMOS input above vctrl 0.7 V and PMOS input
* below 0.95 V, so the dummy node follows vctrl over the whole 0.5 to 1.2 V range.
XMtail_feed tail_gate bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 20 uA
XMtail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMtail_n tail_n tail_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 20 uA, twice the pump step
XMinput_n_plus load_p vctrl tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion at 10 uA
XMinput_n_minus dummy dummy tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMload_p_diode load_p load_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_p_out dummy load_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMtail_p tail_p bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=10 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; 20 uA
XMinput_p_plus load_n vctrl tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; weak inversion at 10 uA
XMinput_p_minus dummy dummy tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMload_n_diode load_n load_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_n_out dummy load_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF holds the dummy node through a steering edge

* TRIAL NODE AND DECISION
* In calibrate the trial node rests on vctrl while strobe is high and integrates while it is
* low; outside calibrate it rests on the dummy node, so its switches leak nothing into vctrl.
* The reset follows strobe by about 10 ns. At strobe rise the comparator decides before the
* node is cleared. At strobe fall the comparator's reset kicks both inputs by tens of mV, and the
* node is released only once vctrl has taken that kick, so a trial starts at the level of vctrl,
* where the pump's source nodes sit as in lock.
XMdelay1_n strobe_d1 strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdelay1_p strobe_d1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRdelay strobe_d1 strobe_slow vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.5 ; 60 kohm
XCdelay strobe_slow vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, 10 ns to half swing
XMdelay2_n strobe_d2 strobe_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdelay2_p strobe_d2 strobe_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset_b = not (trial and strobe delayed)
XMreset_n1 reset_b strobe_d2 reset_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_n2 reset_x trial vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_p1 reset_b strobe_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_p2 reset_b trial vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_in reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMreset_ip reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMreset_switch_n trial_node reset vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_switch_p trial_node reset_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrest_switch_n trial_node trial_b dummy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrest_switch_p trial_node trial dummy vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtrial trial_node vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.5 pF, one trim step over 16 pulses gives 0.9 mV

* The comparator reads vctrl through a sampled twin of the trial node. Wired straight to
* vctrl, its kickback lands on the trial node alone and costs about 70 mV of offset.
XMsample_switch_n trial_reference reset vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsample_switch_p trial_reference reset_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsample_rest_n trial_reference trial_b dummy vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsample_rest_p trial_reference trial dummy vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCreference trial_reference vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

Xdecision trial_node trial_reference strobe high vdd vss comparator

* WIRE LOADS
Cw_up up vss 10f ; wire estimate
Cw_up_b up_b vss 10f ; wire estimate
Cw_down down vss 10f ; wire estimate
Cw_down_b down_b vss 10f ; wire estimate
Cw_vctrl vctrl vss 15f ; wire estimate
Cw_gear gear vss 10f ; wire estimate
Cw_trim4 trim4 vss 10f ; wire estimate
Cw_trim3 trim3 vss 10f ; wire estimate
Cw_trim2 trim2 vss 10f ; wire estimate
Cw_trim1 trim1 vss 10f ; wire estimate
Cw_trim0 trim0 vss 10f ; wire estimate
Cw_calibrate calibrate vss 10f ; wire estimate
Cw_strobe strobe vss 10f ; wire estimate
Cw_enable enable vss 10f ; wire estimate
Cw_bias_pump bias_pump vss 15f ; wire estimate
Cw_enable_b enable_b vss 3f ; wire estimate
Cw_gear_b gear_b vss 2f ; wire estimate
Cw_calibrate_b calibrate_b vss 3f ; wire estimate
Cw_wide_run wide_run vss 3f ; wire estimate
Cw_wide_run_b wide_run_b vss 3f ; wire estimate
Cw_wide_park wide_park vss 2f ; wire estimate
Cw_wide_park_b wide_park_b vss 2f ; wire estimate
Cw_trial trial vss 3f ; wire estimate
Cw_trial_b trial_b vss 3f ; wire estimate
Cw_small_run small_run vss 2f ; wire estimate
Cw_steer steer vss 3f ; wire estimate
Cw_steer_b steer_b vss 3f ; wire estimate
Cw_wide_up_to_trial wide_up_to_trial vss 2f ; wire estimate
Cw_wide_down_to_trial wide_down_to_trial vss 2f ; wire estimate
Cw_small_run_b small_run_b vss 2f ; wire estimate
Cw_down_gate down_gate vss 5f ; wire estimate
Cw_tail_gate tail_gate vss 2f ; wire estimate
Cw_small_n small_n vss 3f ; wire estimate
Cw_small_p small_p vss 3f ; wire estimate
Cw_wide_up wide_up vss 3f ; wire estimate
Cw_small_up small_up vss 2f ; wire estimate
Cw_small_down small_down vss 2f ; wire estimate
Cw_wide_up_to_vctrl wide_up_to_vctrl vss 2f ; wire estimate
Cw_wide_up_to_dummy wide_up_to_dummy vss 2f ; wire estimate
Cw_wide_down_to_vctrl wide_down_to_vctrl vss 2f ; wire estimate
Cw_wide_down_to_dummy wide_down_to_dummy vss 2f ; wire estimate
Cw_small_up_to_vctrl small_up_to_vctrl vss 2f ; wire estimate
Cw_small_up_to_dummy small_up_to_dummy vss 2f ; wire estimate
Cw_small_down_to_vctrl small_down_to_vctrl vss 2f ; wire estimate
Cw_small_down_to_dummy small_down_to_dummy vss 2f ; wire estimate
Cw_dummy dummy vss 5f ; wire estimate
Cw_trial_node trial_node vss 3f ; wire estimate
Cw_trial_reference trial_reference vss 3f ; wire estimate
Cw_load_p load_p vss 2f ; wire estimate
Cw_load_n load_n vss 2f ; wire estimate
Cw_tail_n tail_n vss 2f ; wire estimate
Cw_tail_p tail_p vss 2f ; wire estimate
Cw_strobe_d1 strobe_d1 vss 2f ; wire estimate
Cw_strobe_d2 strobe_d2 vss 2f ; wire estimate
Cw_reset reset vss 2f ; wire estimate
Cw_reset_b reset_b vss 2f ; wire estimate
.ends

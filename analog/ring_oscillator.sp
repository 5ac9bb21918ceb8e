.subckt ring_oscillator bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd vss

* RUN CONTROL
XMRP run_b run vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRS phase1 run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds phase1 low while stopped

* STAGE 1
XMPS1 supply_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the summer's reference
XMPR1 switch_p1 run_b supply_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; opens the pull-up while stopped
XMPI1 phase1 phase3 switch_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI1 phase1 phase3 supply_n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2x Lmin against flicker
XMNS1 supply_n1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the summer's reference

* STAGE 2
XMPS2 supply_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the summer's reference
XMPR2 switch_p2 vss supply_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches the run switch of stage 1
XMPI2 phase2 phase1 switch_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI2 phase2 phase1 supply_n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2x Lmin against flicker
XMNS2 supply_n2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the summer's reference

* STAGE 3
XMPS3 supply_p3 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the summer's reference
XMPR3 switch_p3 vss supply_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches the run switch of stage 1
XMPI3 phase3 phase2 switch_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNI3 phase3 phase2 supply_n3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 2x Lmin against flicker
XMNS3 supply_n3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2x the summer's reference

* BANDS ON PHASE1
XCB1 phase1 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; fixed part, keeps the node linear
XC10 phase1 plate10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XMB10 plate10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC11 phase1 plate11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XMB11 plate11 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC12 phase1 plate12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XMB12 plate12 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC13 phase1 plate13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
XMB13 plate13 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC14 phase1 plate14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
XMB14 plate14 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BANDS ON PHASE2
XCB2 phase2 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; fixed part, keeps the node linear
XC20 phase2 plate20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XMB20 plate20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC21 phase2 plate21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XMB21 plate21 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC22 phase2 plate22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XMB22 plate22 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC23 phase2 plate23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
XMB23 plate23 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC24 phase2 plate24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
XMB24 plate24 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BANDS ON PHASE3
XCB3 phase3 vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; fixed part, keeps the node linear
XC30 phase3 plate30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
XMB30 plate30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC31 phase3 plate31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
XMB31 plate31 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC32 phase3 plate32 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
XMB32 plate32 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC33 phase3 plate33 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
XMB33 plate33 band3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC34 phase3 plate34 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
XMB34 plate34 band4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRES
Cw1 supply_p1 vss 1f ; wire estimate
Cw2 switch_p1 vss 1f ; wire estimate
Cw3 supply_n1 vss 1f ; wire estimate
Cw4 supply_p2 vss 1f ; wire estimate
Cw5 switch_p2 vss 1f ; wire estimate
Cw6 supply_n2 vss 1f ; wire estimate
Cw7 supply_p3 vss 1f ; wire estimate
Cw8 switch_p3 vss 1f ; wire estimate
Cw9 supply_n3 vss 1f ; wire estimate
Cw10 phase1 vss 5f ; wire estimate
Cw11 phase2 vss 5f ; wire estimate
Cw12 phase3 vss 5f ; wire estimate
Cw13 run_b vss 2f ; wire estimate
Cw14 bias_p vss 15f ; wire estimate
Cw15 bias_n vss 15f ; wire estimate

.ends

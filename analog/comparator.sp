.subckt comparator in_p in_n strobe high vdd vss

* STROBE BUFFER
XMstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS INTEGRATOR
* Both integrators feed one latch, so the input common mode can span 0.4 to 1.3 V. Whichever pair conducts first decides.
XMtail_n tail_n strobe vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin_np lower_p in_p tail_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 10 um2 for 1.5 mV pair sigma, wide for gm/ID
XMin_nn lower_n in_n tail_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 10 um2 for 1.5 mV pair sigma, wide for gm/ID
XMcharge_p lower_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcharge_n lower_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS INTEGRATOR FLIP
XMflip_p flipped_p lower_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 um2, little gain ahead of it at high common mode
XMflip_n flipped_n lower_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 um2, little gain ahead of it at high common mode
XMclear_fp flipped_p strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMclear_fn flipped_n strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS INTEGRATOR
XMtail_p tail_p strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMin_pp upper_p in_p tail_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 32 um2 for 1.5 mV pair sigma
XMin_pn upper_n in_n tail_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 32 um2 for 1.5 mV pair sigma
XMclear_up upper_p strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclear_un upper_n strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM LATCH
XMtail_l tail_l strobe vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsense_up source_p upper_p tail_l vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 um2, divided by the integrator gain
XMsense_fn source_p flipped_n tail_l vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense_un source_n upper_n tail_l vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense_fp source_n flipped_p tail_l vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlatch_np latch_p latch_n source_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatch_nn latch_n latch_p source_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatch_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatch_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMreset_lp latch_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_ln latch_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_sp source_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_sn source_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
XMsr_set_n1 set_stack latch_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_set_n2 state state_b set_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_set_p1 state latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_set_p2 state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_clear_n1 clear_stack latch_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_clear_n2 state_b state clear_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_clear_p1 state_b latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr_clear_p2 state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
XMout_n high state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_p high state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw_strobe_b strobe_b vss 3f ; wire estimate
Cw_lower_p lower_p vss 2f ; wire estimate
Cw_lower_n lower_n vss 2f ; wire estimate
Cw_flipped_p flipped_p vss 2f ; wire estimate
Cw_flipped_n flipped_n vss 2f ; wire estimate
Cw_upper_p upper_p vss 2f ; wire estimate
Cw_upper_n upper_n vss 2f ; wire estimate
Cw_latch_p latch_p vss 2f ; wire estimate
Cw_latch_n latch_n vss 2f ; wire estimate
Cw_state state vss 1f ; wire estimate
Cw_state_b state_b vss 1f ; wire estimate
Cw_in_p in_p vss 10f ; wire estimate
Cw_in_n in_n vss 10f ; wire estimate
Cw_strobe strobe vss 10f ; wire estimate
Cw_high high vss 10f ; wire estimate
.ends

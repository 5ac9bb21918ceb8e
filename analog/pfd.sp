.subckt pfd_inverter a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt pfd_nand2 a b y vdd vss scale=1
XMna y a stack vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
XMnb stack b vss vss sky130_fd_pr__nfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
.ends

.subckt pfd_nand3 a b c y vdd vss scale=1
XMna y a upper vss sky130_fd_pr__nfet_01v8 w={2*scale} l=0.15 ad={0.58*scale} as={0.58*scale} pd={4*scale+0.58} ps={4*scale+0.58}
XMnb upper b lower vss sky130_fd_pr__nfet_01v8 w={2*scale} l=0.15 ad={0.58*scale} as={0.58*scale} pd={4*scale+0.58} ps={4*scale+0.58}
XMnc lower c vss vss sky130_fd_pr__nfet_01v8 w={2*scale} l=0.15 ad={0.58*scale} as={0.58*scale} pd={4*scale+0.58} ps={4*scale+0.58}
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*scale} l=0.15 ad={0.435*scale} as={0.435*scale} pd={3*scale+0.58} ps={3*scale+0.58}
.ends

.subckt pfd_clear a b reset y vdd vss
XMna y a stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnb stack b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnr y reset vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpa y a pull vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb y b pull vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr pull reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt pfd_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa y a stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpb stack b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Static flop of six NAND gates with an asynchronous clear. It has no dynamic node to leak through long resets or a stopped clock.
.subckt pfd_flop clock d clear_b q q_b vdd vss scale=1
Xhold data_gate gate_set data_hold vdd vss pfd_nand2 scale={scale}
Xset data_hold clock clear_b gate_set vdd vss pfd_nand3 scale={scale}
Xreset gate_set clock data_gate gate_reset vdd vss pfd_nand3 scale={scale}
Xdata gate_reset d clear_b data_gate vdd vss pfd_nand3 scale={scale}
Xq gate_set q_b q vdd vss pfd_nand2 scale={scale}
Xq_b q gate_reset clear_b q_b vdd vss pfd_nand3 scale={scale}
Cw_data_hold data_hold vss 1f ; wire estimate
Cw_data_gate data_gate vss 1f ; wire estimate
Cw_gate_set gate_set vss 2f ; wire estimate
Cw_gate_reset gate_reset vss 2f ; wire estimate
Cw_q q vss 2f ; wire estimate
Cw_q_b q_b vss 1f ; wire estimate
.ends

* Complementary pair with matched delays, snapped together by a weak cross-coupled pair
.subckt pfd_splitter q out out_b vdd vss
XMi1n inverted q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p inverted q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n out inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2p out inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpassn q vdd passed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stands in for the first inverter's delay
XMpassp q vss passed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3n out_b passed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3p out_b passed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMkeep_1n out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_1p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_2n out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_2p out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_inverted inverted vss 1f ; wire estimate
Cw_passed passed vss 1f ; wire estimate
.ends

.subckt pfd ref_half feedback reset calibrate up up_b down down_b lead in_window vdd vss

* INPUT SELECT
* In calibrate both flops take ref_half, so they set on one edge and the pump sees a pair of
* reset-width pulses. The two paths are the same two-level select, each input on the same gate
* pin in either mode, so the select adds no skew between the flops in lock or in calibrate.
* The inputs enter at the foot of the first gates: an input on the top device of a gate that is
* held off shares charge onto its output and moved one flop's clock by 12 ps.
Xcalibrate_b calibrate calibrate_b vdd vss pfd_inverter
Xref_pass calibrate_b ref_half ref_pass vdd vss pfd_nand2
Xref_calibrate calibrate ref_half ref_calibrate vdd vss pfd_nand2
Xref_select ref_pass ref_calibrate ref_clock vdd vss pfd_nand2 scale=2
Xfeedback_pass calibrate_b feedback feedback_pass vdd vss pfd_nand2
Xfeedback_calibrate calibrate ref_half feedback_calibrate vdd vss pfd_nand2
Xfeedback_select feedback_pass feedback_calibrate feedback_clock vdd vss pfd_nand2 scale=2
Xfeedback_balance1 vss feedback feedback_spare1 vdd vss pfd_nand2 ; feedback carries the three gate loads of ref_half
Xfeedback_balance2 vss feedback feedback_spare2 vdd vss pfd_nand2

* DETECTOR FLOPS
Xref_flop ref_clock vdd clear_b set_up set_up_b vdd vss pfd_flop scale=2 ; 2x gates to shorten the clear path
Xfeedback_flop feedback_clock vdd clear_b set_down set_down_b vdd vss pfd_flop scale=2

* RESET PATH
* One AND-OR-invert gate and the flops' own clear path give the reset delay against dead zone.
Xclear set_up set_down reset clear_b vdd vss pfd_clear

* OUTPUTS
Xup_split set_up up up_b vdd vss pfd_splitter
Xdown_split set_down down down_b vdd vss pfd_splitter

* OUTPUT BALANCE
* Gate loads on the complements match the flag inputs on up and down, so the pairs stay aligned for the pump's switches.
XMbalance_up_n vss up_b vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMbalance_up_p vdd up_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbalance_down_n vss down_b vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMbalance_down_p vdd down_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58

* LEAD FLAG
* The flags load the buffered outputs, which keeps the detector nodes light for a short clear path.
Xlead_flop down up vdd lead lead_b vdd vss pfd_flop

* WINDOW FLAG
* The ramp starts on the first edge and the second edge samples it, so in_window is high when both edges fall inside one ramp time.
* Both ends of the ramp resistor are pulled low between edges. With one end left to the resistor
* alone, the operating point could settle with the resistor's nodes at tens of volts.
Xfirst up down first_b vdd vss pfd_nor2
XMramp_p ramp_top first_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRramp ramp_top ramp vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.6 ; 1 ns window with the MIM below
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMramp_n ramp first_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMramp_top_n ramp_top first_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the resistor rests grounded at both ends
Xlate ramp late_b vdd vss pfd_inverter
Xboth up down both_b vdd vss pfd_nand2
Xboth_clock both_b both vdd vss pfd_inverter
Xreset_b reset reset_b vdd vss pfd_inverter
Xwindow_flop both late_b reset_b in_window window_b vdd vss pfd_flop

* WIRE LOADS
Cw_set_up set_up vss 3f ; wire estimate
Cw_set_down set_down vss 3f ; wire estimate
Cw_both_b both_b vss 2f ; wire estimate
Cw_clear_b clear_b vss 4f ; wire estimate
Cw_first_b first_b vss 2f ; wire estimate
Cw_ramp ramp vss 2f ; wire estimate
Cw_late_b late_b vss 2f ; wire estimate
Cw_both both vss 2f ; wire estimate
Cw_ref_half ref_half vss 15f ; wire estimate
Cw_feedback feedback vss 15f ; wire estimate
Cw_reset reset vss 10f ; wire estimate
Cw_calibrate calibrate vss 10f ; wire estimate
Cw_calibrate_b calibrate_b vss 2f ; wire estimate
Cw_ref_pass ref_pass vss 2f ; wire estimate
Cw_ref_calibrate ref_calibrate vss 2f ; wire estimate
Cw_feedback_pass feedback_pass vss 2f ; wire estimate
Cw_feedback_calibrate feedback_calibrate vss 2f ; wire estimate
Cw_ref_clock ref_clock vss 3f ; wire estimate
Cw_feedback_clock feedback_clock vss 3f ; wire estimate
Cw_feedback_spare1 feedback_spare1 vss 1f ; wire estimate
Cw_feedback_spare2 feedback_spare2 vss 1f ; wire estimate
Cw_up up vss 15f ; wire estimate
Cw_up_b up_b vss 15f ; wire estimate
Cw_down down vss 15f ; wire estimate
Cw_down_b down_b vss 15f ; wire estimate
Cw_lead lead vss 10f ; wire estimate
Cw_in_window in_window vss 10f ; wire estimate
.ends

.subckt divider_flop data clock clock_b clear clear_b q vdd vss

* MASTER, OPEN WHILE CLOCK IS LOW
XM1 master clock_b data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 master clock data vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 master_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 master_b master master_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 master_stack clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 master_keep master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 master_keep master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 master clock master_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 master clock_b master_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE, OPEN WHILE CLOCK IS HIGH
XM11 slave clock master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 slave clock_b master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13 slave_stack slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM14 q clear slave_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM15 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM17 slave_keep q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM18 slave_keep q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM19 slave clock_b slave_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 slave clock slave_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
C1 master vss 1f ; wire estimate
C2 slave vss 1f ; wire estimate
C3 q vss 2f ; wire estimate
.ends

.subckt divider_latch data clock clock_b clear_b q q_b vdd vss

* OPEN WHILE CLOCK IS LOW
XM1 store clock_b data vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 store clock data vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 q_b store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4 q_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM5 q_b store latch_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM6 latch_stack clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM7 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives the clock gate and every hold device
XM8 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM9 store clock q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 store clock_b q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
C1 store vss 1f ; wire estimate
C2 q vss 5f ; wire estimate
C3 q_b vss 5f ; wire estimate
.ends

.subckt divider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 run feedback vdd vss

* RUN RETIMED ON REF_HALF
* The flop clears as soon as run falls and sets on the first ref_half rising edge after run rises.
XM1 run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 run_buffered run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 run_buffered run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 ref_half_b ref_half vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 ref_half_b ref_half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xretime vdd ref_half ref_half_b run_b run_buffered retimed vdd vss divider_flop
XM7 retimed_b retimed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8 retimed_b retimed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SYNCHRONISER INTO CLK
* Two rising-edge flops and a latch open on low clk. The first gated edge is the third clk rising edge
* counted from the one that first samples retimed, and feedback rises from the (N - 1)th gated edge,
* so it comes N clk periods after that sampling edge.
XM9 sync_clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; fourteen transmission gates, sharp edges at the slow corner
XM10 sync_clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM11 sync_clock sync_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM12 sync_clock sync_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xsync1 vdd sync_clock sync_clock_b retimed_b retimed sync1 vdd vss divider_flop
Xsync2 sync1 sync_clock sync_clock_b retimed_b retimed sync2 vdd vss divider_flop
Xenable sync2 sync_clock sync_clock_b retimed enable hold vdd vss divider_latch

* CLOCK GATE
XM13 gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 gate_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 gate_b clk gate_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clk pin load with the synchroniser clock inverter
XM16 gate_stack enable vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM17 clock_gated gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives eight clock gates of the first cell
XM18 clock_gated gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RANGE EXTENSION
* With ratio5 low the last cell is left out of the cycle by holding the modulus input of the fourth cell high.
XM19 ratio5_b ratio5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM20 ratio5_b ratio5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM21 extend_stack modulus_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM22 extend_b ratio5_b extend_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM23 extend_b modulus_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM24 extend_b ratio5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM25 modulus_extended extend_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM26 modulus_extended extend_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TWO-THREE CHAIN
X0 clock_gated modulus_1 ratio0 hold enable clock_1 modulus_0 vdd vss divider_cell
X1 clock_1 modulus_2 ratio1 hold enable clock_2 modulus_1 vdd vss divider_cell
X2 clock_2 modulus_3 ratio2 hold enable clock_3 modulus_2 vdd vss divider_cell
X3 clock_3 modulus_extended ratio3 hold enable clock_4 modulus_3 vdd vss divider_cell
X4 clock_4 vdd ratio4 hold enable clock_5 modulus_4 vdd vss divider_cell

* FEEDBACK FLOP
* A copy of the second cell's modulus flop that holds low instead of high. The hold state starts
* the count with every modulus output high, and this copy keeps that first high level off feedback.
XM27 feedback_sample clock_1 feedback_clocked vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 feedback_clocked modulus_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 feedback_clocked clock_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 feedback_sample modulus_2 feedback_pull vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 feedback_pull clock_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 feedback_precharge clock_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 feedback_precharge feedback_sample feedback_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 feedback_foot clock_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35 feedback_b feedback_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36 feedback_b clock_1 feedback_drive vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM37 feedback_drive feedback_precharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 feedback_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM39 feedback feedback_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; PFD input and wire, about 25 fF
XM40 feedback feedback_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRE LOADS
C1 run_b vss 1f ; wire estimate
C2 ref_half_b vss 1f ; wire estimate
C3 retimed vss 2f ; wire estimate
C4 retimed_b vss 3f ; wire estimate
C5 sync_clock vss 3f ; wire estimate
C6 sync_clock_b vss 3f ; wire estimate
C7 sync1 vss 1f ; wire estimate
C8 sync2 vss 1f ; wire estimate
C9 gate_b vss 2f ; wire estimate
C10 clock_gated vss 5f ; wire estimate
C11 modulus_extended vss 2f ; wire estimate
C12 feedback_sample vss 1f ; wire estimate
C13 feedback_precharge vss 1f ; wire estimate
C14 feedback_b vss 1f ; wire estimate
C15 feedback vss 15f ; wire estimate
.ends

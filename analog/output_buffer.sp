.subckt output_buffer clk clk_out vdd vss

* TAPER
XMP1 drive clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; light load on clk
XMN1 drive clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 clk_out drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 100 fF pad load
XMN2 clk_out drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRES
Cw1 drive vss 3f ; wire estimate
Cw2 clk_out vss 15f ; wire estimate

.ends

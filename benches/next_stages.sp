* Next stages of the blocks that a deck holds without the block that follows them. Each device is the
* following block's own, with its sizes, so the output under test sees the load it sees in the macro.

* PUMP REFERENCE
* The charge pump's reference diode and its standby clamp, which the bias block's bias_pump feeds.
.subckt pump_reference bias_pump enable vdd vss
XMref_diode bias_pump bias_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=24.6 ps=24.6 ; charge_pump's XMref_diode
XMref_off bias_pump enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; charge_pump's XMref_off
Cw_bias_pump bias_pump vss 15f ; charge_pump's wire estimate
.ends

* SUMMER INPUT
* The current summer's devices on i_vi, each into its own diode as in the summer: the cascoded input diode
* with its cascode bias, and the gates of the summer's mirrors. The ring and the modulation path are left out.
.subckt summer_input i_vi vdd vss
XMPI top_i i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCI i_vi k_cascode top_i vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPG sink_gate i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNG sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK k_cascode sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE k_cascode k_cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPK top_k i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKC sum k_cascode top_k vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSD low_s sum vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSC sum cascode low_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMPC cascode i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU dummy i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDM dummy dummy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

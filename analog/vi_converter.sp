.subckt vi_converter vctrl i_vi enable bias_vi vdd vss

* BIAS INPUT
XMPB bias_vi bias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from the bias block
XMPF fixed bias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 15 uA, fixed part of I_vi

* FIXED PART
XMNF fixed fixed vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNO summed fixed vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DEGENERATED INPUT
XMIN summed vctrl source vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; low Vt keeps it on at vctrl 0.5 V
XRDG source vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=25 ; about 80 kohm, (dI/I)/dV near 0.43 per volt

* ENABLE
XMEN i_vi enable summed vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRES
Cw1 fixed vss 2f ; wire estimate
Cw2 summed vss 3f ; wire estimate
Cw3 source vss 2f ; wire estimate
Cw4 i_vi vss 15f ; wire estimate
Cw5 bias_vi vss 10f ; wire estimate

.ends

.subckt vi_converter vctrl i_vi enable bias_vi vdd vss

* BIAS INPUT
XMPB bias_vi bias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from the bias block
XMPF fixed bias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 13.75 uA, fixed part of I_vi

* FIXED PART
XMNF fixed fixed vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNO summed fixed vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DEGENERATED INPUT
* A native input near its zero-temperature-coefficient density holds I_vi at vctrl 0.85 V within 0.9%
* from -40 C at 1.89 V to 125 C at 1.71 V. A low-Vt input in weak inversion lost 100 mV of Vgs over
* that span, which moved the current by 7% at the park level.
XMIN summed vctrl source vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; one device, as a series pair left too little drain headroom at ss
XRDG source vss vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 86 kohm; high_po because ngspice drops xhigh_po's -0.25%/K coefficient, and this one's small positive coefficient offsets what is left of the pair's

* ENABLE
XMEN i_vi enable summed vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide, so it takes under 0.1 V of the input's headroom

* WIRES
Cw1 fixed vss 2f ; wire estimate
Cw2 summed vss 3f ; wire estimate
Cw3 source vss 2f ; wire estimate
Cw4 i_vi vss 15f ; wire estimate
Cw5 bias_vi vss 10f ; wire estimate

.ends

.subckt ring_oscillator bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd vss

* Each stage sources I from a P mirror and sinks 2I through one NMOS switch, so its node slews at +I and -I.
* One device sets the threshold of both edges, so the threshold's shift with current cancels over a period.

* RUN CONTROL
* Stopping cuts the sources of stages 1 and 3 and holds phase1 low, so the ring rests at 0, 1, 0 without
* current and restarts with a rising phase1.
XMRP run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRG gate_p run bias_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, so gate_p's 250 fF follows bias_p within a few ns of release
XMRH gate_p run_b bias_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as wide for the same reason
XMRU gate_p run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS phase1 run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 1
XMPS1 phase1 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.75x the summer's reference, since about 50 fF of wiring a phase slowed the drawn ring to 0.64 of the schematic
XMNW1 phase1 phase3 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; wide and low Vt, so its turn-on is short against the slew
XMNS1 bottom1 bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 m=47 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; 5.875x the summer's reference, scaled by 1.57 with the source; short unit, small junction to share at switch-on

* STAGE 2
XMPS2 phase2 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNW2 phase2 phase1 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNS2 bottom2 bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 m=47 ad=0.203 as=0.203 pd=1.98 ps=1.98

* STAGE 3
XMPS3 phase3 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=11 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNW3 phase3 phase2 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNS3 bottom3 bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 m=47 ad=0.203 as=0.203 pd=1.98 ps=1.98

* BANDS ON PHASE1
* An open band's plate is tied to its own node, so the MIM holds no charge and the plate stays inside the rails
* whatever the start. The tie conducts only in the upper part of the swing, which is enough to set the level.
XC10 phase1 plate10 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 ; 7.9 fF unit, up from 1.5 um because the drawn ring's own load, about 13 units of that size,
* narrowed the band range. The larger unit brings band 31 at the fast corner hot down by about 20%.
XMB10 plate10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 11 ps on-resistance time constant per unit
XMT10 plate10 band0 phase1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size, the ties together cost band 0 about 6% of its speed
XC11 phase1 plate11 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
XMB11 plate11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT11 plate11 band1 phase1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC12 phase1 plate12 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
XMB12 plate12 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT12 plate12 band2 phase1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC13 phase1 plate13 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
XMB13 plate13 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT13 plate13 band3 phase1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC14 phase1 plate14 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16
XMB14 plate14 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT14 plate14 band4 phase1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANDS ON PHASE2
XC20 phase2 plate20 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XMB20 plate20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT20 plate20 band0 phase2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC21 phase2 plate21 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
XMB21 plate21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT21 plate21 band1 phase2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC22 phase2 plate22 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
XMB22 plate22 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT22 plate22 band2 phase2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC23 phase2 plate23 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
XMB23 plate23 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT23 plate23 band3 phase2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC24 phase2 plate24 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16
XMB24 plate24 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT24 plate24 band4 phase2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BANDS ON PHASE3
XC30 phase3 plate30 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XMB30 plate30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT30 plate30 band0 phase3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC31 phase3 plate31 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
XMB31 plate31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT31 plate31 band1 phase3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC32 phase3 plate32 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
XMB32 plate32 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT32 plate32 band2 phase3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC33 phase3 plate33 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
XMB33 plate33 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT33 plate33 band3 phase3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC34 phase3 plate34 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16
XMB34 plate34 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT34 plate34 band4 phase3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends

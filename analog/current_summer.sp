.subckt current_summer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd vss

* CONTROL INVERTERS
XMEP enable_b enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSP spread_off spread_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN spread_off spread_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* V-I INPUT MIRROR
XMPI top_i i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt leaves the V-I drain headroom
XMCI i_vi k_cascode top_i vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, so it stays saturated on half the input's Vgs when hot at 1.71 V
XMPK top_k i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; k = 5
XMKC sum k_cascode top_k vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long, else the conductance of k I_vi takes 3% of each modulation step
XMPC cascode i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG sink_gate i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCE CASCODE BIAS
XMNG sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB source_cascode sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD source_cascode source_cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source drains near 1.5 V

* K CASCODE BIAS
* The k mirror's cascodes get their own bias, nearer the supply than the modulation mirror's. Its diode splits
* the input's Vgs between the mirror and the cascode, so both sides stay saturated hot at 1.71 V and
* top_k follows top_i. With the shared bias the input cascode fell into triode and k rose by 4 to 9%.
XMNK k_cascode sink_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE k_cascode k_cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, for a small Vgs

* MODULATION INPUTS
* mod_n feeds the reference directly, and mod_p through a unit mirror whose diode and output drains
* sit at the same voltage under one cascode bias, so the step gain is 1 within the output conductance.
* Half of this mirror's error reaches the spread, so each side is 72 um2 of units. mod_p is also the drain of
* the triangle's pair, so the units run at a low overdrive and leave that device 0.15 V at its upper peak when
* slow and cold at 1.71 V.
XMQD top_q mod_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=3 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; mod_p 0.9 V slow and cold at 1.71 V
XMQC mod_p source_cascode top_q vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, so it stays saturated under the raised mod_p when hot
XMQO top_o mod_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=3 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOC mirrored_p source_cascode top_o vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEERING
XMS1 sum spread_on mod_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 dummy spread_off mod_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 sum spread_on mirrored_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 dummy spread_off mirrored_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU dummy i_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lets mod_n sink into the dummy
XMDM dummy dummy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; near the sum's level, so mod_n barely moves when steered

* SUM AND COPY
* I_ctrl is summed into a diode of large units, and i_copy and the ring's current are taken from it,
* because the spread follows i_copy/I_ctrl and a ring unit alone gives 9% sigma. Wide cascodes leave
* these units 0.2 V above their saturation voltage, where their gain no longer depends on the drain.
XMNC cascode cascode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so the mirrors below sit near 0.3 V
XMSD low_s sum vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 18 um2 units for 0.6% copy sigma
XMSC sum cascode low_s vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMCO low_c sum vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; I_ctrl/8
XMCC i_copy cascode low_c vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMMP low_p sum vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMMC bias_p cascode low_p vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.35 m=8 ad=0.812 as=0.812 pd=6.18 ps=6.18

* RING REFERENCES
XMDP bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the ring's source unit, I_ctrl
XMPN bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; I_ctrl into the sink reference
XMDN low_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; the ring's sink unit, I_ctrl
XMDC bias_n cascode low_n vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.35 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ENABLE
XMOFFN bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFS sum enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFP bias_p enable vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends

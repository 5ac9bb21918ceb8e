.subckt oscillator i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run
+ clk phase1 phase2 phase3 vdd vss

* CONTROL CURRENT
Xsummer i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable vdd vss current_summer

* RING
Xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 vdd vss ring_oscillator

* CLOCK
Xshaper phase1 phase2 phase3 clk vdd vss edge_shaper

.ends oscillator

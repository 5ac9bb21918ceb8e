.subckt sscg_analog ref bias_in clk_out
+ halver_reset pfd_reset lead in_window
+ gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high pump_enable preset
+ enable spread_on band4 band3 band2 band1 band0 run
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback ref_half
+ ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe beyond
+ vdd vss

* REFERENCE AND DETECTOR
Xhalver ref halver_reset ref_half vdd vss ref_halver
Xpfd ref_half feedback pfd_reset calibrate up up_b down down_b lead in_window vdd vss pfd

* PUMP AND FILTER
Xpump up up_b down down_b vctrl gear trim4 trim3 trim2 trim1 trim0 calibrate pump_strobe pump_high
+ pump_enable bias_pump vdd vss charge_pump
Xfilter vctrl gear preset preset_level vdd vss loop_filter

* CONTROL CURRENT
Xbias bias_in enable bias_pump bias_vi preset_level vdd vss bias
Xvi vctrl i_vi enable bias_vi vdd vss vi_converter

* OSCILLATOR AND OUTPUT
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3
+ vdd vss oscillator
Xbuffer clk clk_out vdd vss output_buffer

* TRIANGLE GENERATOR
Xtriangle i_copy ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe mod_p mod_n beyond vdd vss triangle_generator

* FEEDBACK
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd vss divider

.ends sscg_analog

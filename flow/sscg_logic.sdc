source /opt/signoff/sdc.tcl

# CLOCKS
# The feedback clock is fastest during a band search or after a ratio write, with band 0 at the top of the
# control range divided by 16. The osc bench reads that top as 1459.4 MHz at ff, so feedback is timed at 10.9 ns.
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name feedback -period 10.9 [get_ports feedback]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
set system_inputs [get_ports {reset_n psel penable pwrite paddr[*] pwdata[*]}]
set system_outputs [get_ports {prdata[*] pready locked spreading}]
set analog_status [get_ports {standby lead in_window pump_high beyond}]
set analog_controls [get_ports {halver_reset pfd_reset gear trim[*] calibrate pump_strobe
  pump_enable preset enable spread_on band[*] run ratio[*] divider_run ramp_up triangle_run centre depth[*]
  balance[*] triangle_strobe}]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 $system_inputs
set_input_delay {*}$outside -min 0.1 $system_inputs
set_output_delay {*}$outside -max 6.0 $system_outputs
set_output_delay {*}$outside -min 0.0 $system_outputs
set_output_delay {*}$outside -max 4.0 $analog_controls
set_output_delay {*}$outside -min 0.0 $analog_controls

# ASYNCHRONOUS STATUS INPUTS
# standby and the analog macro's status lines change at any time and enter two-flop synchronisers. Each keeps
# a bound on its wire to the first flop and no hold check.
set_input_delay -clock clk 0.0 $analog_status
set_max_delay -ignore_clock_latency 5.0 -from $analog_status
set_false_path -hold -from $analog_status

# COUNTER HANDSHAKE
# The window request and its acknowledge cross through two-flop synchronisers, and the reset reaches the
# feedback side through its own reset synchroniser. The count is read two reference cycles after the
# acknowledge falls, one feedback cycle after its last change, so its bus needs only a bound against skew.
# The bound into the feedback side is wider because reset_n arrives there 6 ns after the clock's edge.
set_max_delay -ignore_clock_latency 10.0 -from [get_clocks clk] -to [get_clocks feedback]
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks feedback] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks feedback]
set_false_path -hold -from [get_clocks feedback] -to [get_clocks clk]

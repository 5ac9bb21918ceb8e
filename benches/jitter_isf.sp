kimber-spread oscillator cell, charge kicks on the phases and device noise at points of the cycle
.include corner.spice
.include seed.spice
.include kicks.spice
.option method=trap

* VALUES SET BY THE BENCH
.param band = 0
.param vctrl = 0.85
.param step = 6.25e-12
.param stop = 100e-9
.param reference_time = 20e-9
.param points = 16
.param vctrl_delta = 5e-3
.param per_decade = 2
.param noise_start = 1e3
.param noise_stop = 1e9
.param gain_delta = 10e-3
.param gain_stop = 38e-9
.csparam vctrl = {vctrl}
.csparam step = {step}
.csparam stop = {stop}
.csparam reference_time = {reference_time}
.csparam points = {points}
.csparam vctrl_delta = {vctrl_delta}
.csparam per_decade = {per_decade}
.csparam noise_start = {noise_start}
.csparam noise_stop = {noise_stop}
.csparam gain_delta = {gain_delta}
.csparam gain_stop = {gain_stop}
.csparam supply = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl} ac 1

* OSCILLATOR PATH
* The oscillator is reached at its ports alone, because its netlist may be an extracted flat one.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0
+ oscillator
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

* DIVIDER HELD STILL
* Its synchroniser clock inverter and clock gate stand for the idle divider, as in the search deck.
XMsync_p sync_clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_n sync_clock_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsync_load_p sync_clock sync_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_load_n sync_clock sync_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgate_clock_p gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_enable_p gate_b 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_clock_n gate_b clk gate_stack 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgate_enable_n gate_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* LOGIC LEVELS
* Each bench source drives a kit inverter, so a code bit is the inverse of its source.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_on_in spread_on_in 0 {vdd}
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vin_band4 band4_in 0 {vdd * (1 - floor(band / 16) + 2 * floor(band / 32))}
Xband4_drive band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vin_band3 band3_in 0 {vdd * (1 - floor(band / 8) + 2 * floor(band / 16))}
Xband3_drive band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vin_band2 band2_in 0 {vdd * (1 - floor(band / 4) + 2 * floor(band / 8))}
Xband2_drive band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vin_band1 band1_in 0 {vdd * (1 - floor(band / 2) + 2 * floor(band / 4))}
Xband1_drive band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vin_band0 band0_in 0 {vdd * (1 - floor(band) + 2 * floor(band / 2))}
Xband0_drive band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1

* RING RELEASE
* An operating point takes the release at time 0, where the ring stands stopped, so run_hold adds the supply
* to the release before the noise analyses.
Vrun_source run_source run_offset pwl(0 0 1n 0 1.1n {vdd})
Vrun_hold run_offset 0 0
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* TRIANGLE GENERATOR'S INPUT DIODE
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; the triangle generator's input diode

* HOLDS FOR THE NOISE ANALYSES
* Each port meets a held source through a noiseless resistor, open (1e12 ohm) in the transient and closed
* (1e-3 ohm) at a bias point. The current in the source is the port's short-circuit noise current, which a unit
* transresistance turns into the analysis' output voltage.
Rhold1 phase1 hold1 1e12 noisy=0
Vhold1 hold1 0 0
Hsense1 sense1 0 Vhold1 1
Rhold2 phase2 hold2 1e12 noisy=0
Vhold2 hold2 0 0
Hsense2 sense2 0 Vhold2 1
Rhold3 phase3 hold3 1e12 noisy=0
Vhold3 hold3 0 0
Hsense3 sense3 0 Vhold3 1
Rhold4 i_copy hold4 1e12 noisy=0
Vhold4 hold4 0 0
Hsense4 sense4 0 Vhold4 1

.control
set sqrnoise
set filetype=binary
let mid = supply / 2
set mid_text = $&mid

* KICKED TRANSIENT
save v(phase1) v(phase2) v(phase3) v(clk)
tran $&step $&stop 0 $&step
wrdata isf.txt v(phase1) v(phase2) v(phase3) v(clk)
save all

* BIAS POINTS AND THEIR NOISE
* Points evenly spread over one unkicked cycle from the rising clk edge after reference_time. A failed meas keeps its
* old value, so each is cleared first and checked by the bench. At each point the phases are held at the
* point's levels, then i_copy at its own level, found with its hold open. Two operating points, at vctrl and
* vctrl + vctrl_delta, give the held currents and their gain, and four noise analyses the noise current of
* each port. The transient's plot stays, and every other plot is dropped once read.
set transient = $curplot
set reference_text = $&reference_time
let cycle_start = -1
let cycle_end = -1
meas tran cycle_start when v(clk)=$mid_text rise=1 td=$reference_text
meas tran cycle_end when v(clk)=$mid_text rise=9 td=$reference_text
let cycle = (cycle_end - cycle_start) / 8
echo "cycle 0 start $&cycle_start end $&cycle_end"
set start_text = $&cycle_start
set cycle_text = $&cycle
alter rhold1 = 1e-3
alter rhold2 = 1e-3
alter rhold3 = 1e-3
alter vrun_hold dc = $&supply
setplot const
let i = 0
while i lt points
  let at_time = $start_text + i * $cycle_text / points
  set at_text = $&at_time
  set index_text = $&i
  setplot $transient
  let level1 = -1
  let level2 = -1
  let level3 = -1
  meas tran level1 find v(phase1) at=$at_text
  meas tran level2 find v(phase2) at=$at_text
  meas tran level3 find v(phase3) at=$at_text
  echo "point $index_text time $at_text phase1 $&level1 phase2 $&level2 phase3 $&level3"
  alter vhold1 dc = $&level1
  alter vhold2 dc = $&level2
  alter vhold3 dc = $&level3
  alter rhold4 = 1e12
  alter vvctrl dc = $&vctrl
  op
  let copy_level = v(i_copy)
  alter vhold4 dc = $&copy_level
  set copy_text = $&copy_level
  alter rhold4 = 1e-3
  set finished = $curplot
  setplot const
  destroy $finished
  let shift = 0
  while shift lt 2
    let level = vctrl + shift * vctrl_delta
    alter vvctrl dc = $&level
    set shift_text = $&shift
    set level_text = $&level
    op
    let held1 = i(vhold1)
    let held2 = i(vhold2)
    let held3 = i(vhold3)
    let held4 = i(vhold4)
    let node1 = v(phase1)
    let node2 = v(phase2)
    let node3 = v(phase3)
    echo "held $index_text shift $shift_text vctrl $level_text phase1 $&node1 phase2 $&node2 phase3 $&node3 copy $copy_text current1 $&held1 current2 $&held2 current3 $&held3 current4 $&held4"
    set finished = $curplot
    setplot const
    destroy $finished
    let shift = shift + 1
  end
  alter vvctrl dc = $&vctrl
  let port = 1
  while port le 4
    set port_text = $&port
    noise v(sense$port_text) vvctrl dec $&per_decade $&noise_start $&noise_stop 1
    set integrated = $curplot
    setplot previous
    set spectral = $curplot
    set file = noise_{$index_text}_{$port_text}.raw
    write $file
    echo "noise $index_text port $port_text file $file"
    setplot const
    destroy $integrated
    destroy $spectral
    let port = port + 1
  end
  let i = i + 1
end
echo "noise_points = $&i"

* GAIN WITH VCTRL
* Two unkicked runs at vctrl - gain_delta and vctrl + gain_delta, stopped before the first kick, give the
* ring's df/dvctrl over the same window as the kicked run's reference period.
alter rhold1 = 1e12
alter rhold2 = 1e12
alter rhold3 = 1e12
alter rhold4 = 1e12
alter vrun_hold dc = 0
save v(clk)
let side = 0
while side lt 2
  let level = vctrl + (2 * side - 1) * gain_delta
  alter vvctrl dc = $&level
  set side_text = $&side
  set level_text = $&level
  tran $&step $&gain_stop 0 $&step
  set file = gain_{$side_text}.txt
  wrdata $file v(clk)
  echo "gain $side_text vctrl $level_text file $file"
  set finished = $curplot
  setplot const
  destroy $finished
  let side = side + 1
end
echo "gain_runs = $&side"
.endc
.end

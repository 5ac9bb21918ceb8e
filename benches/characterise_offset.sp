characterise: triangle comparator offset, a bisection on the margin held at one strobe a trial
.include corner.spice
.param vctrl_level = 0.85
.param depth_code = 60
.param crossing_upper = 5e-6
.param slope_upper = 15e3
.param crossing_lower = 5e-6
.param slope_lower = -15e3
.param offset_range = 4e-3
.param offset_steps = 3
.param grid_interval = 100e-12
.csparam supply = {vdd}
.csparam crossing_0 = {crossing_upper}
.csparam slope_0 = {slope_upper}
.csparam crossing_1 = {crossing_lower}
.csparam slope_1 = {slope_lower}
.csparam range = {offset_range}
.csparam steps = {offset_steps}
.csparam grid_step = {grid_interval}
* Trapezoidal steps ring undamped in capacitors held by the bench's vctrl source; xmu damps them. KLU
* takes about a tenth off each trial.
.option method=trap xmu=0.49 klu
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_level}

* STATIC CODES
* Each code is a kit inverter driven by a bench source, so a source at 0 sets its bit. The ring is
* stopped, spread_on is high and the integrator runs.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_on_in spread_on_in 0 0
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vrun_in run_in 0 {vdd}
Xrun_drive run_in 0 0 vbench vbench run sky130_fd_sc_hd__inv_1
Vtriangle_run_in triangle_run_in 0 0
Xtriangle_run_drive triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1
Vband4_in band4_in 0 {vdd}
Xband4_drive band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vband3_in band3_in 0 {vdd}
Xband3_drive band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vband2_in band2_in 0 {vdd}
Xband2_drive band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vband1_in band1_in 0 {vdd}
Xband1_drive band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vband0_in band0_in 0 {vdd}
Xband0_drive band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1
Vdepth5_in depth5_in 0 {vdd * (1 - floor(depth_code / 32) + 2 * floor(depth_code / 64))}
Xdepth5_drive depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Vdepth4_in depth4_in 0 {vdd * (1 - floor(depth_code / 16) + 2 * floor(depth_code / 32))}
Xdepth4_drive depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Vdepth3_in depth3_in 0 {vdd * (1 - floor(depth_code / 8) + 2 * floor(depth_code / 16))}
Xdepth3_drive depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Vdepth2_in depth2_in 0 {vdd * (1 - floor(depth_code / 4) + 2 * floor(depth_code / 8))}
Xdepth2_drive depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Vdepth1_in depth1_in 0 {vdd * (1 - floor(depth_code / 2) + 2 * floor(depth_code / 4))}
Xdepth1_drive depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Vdepth0_in depth0_in 0 {vdd * (1 - depth_code + 2 * floor(depth_code / 2))}
Xdepth0_drive depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
Vbalance3_in balance3_in 0 0
Xbalance3_drive balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Vbalance2_in balance2_in 0 {vdd}
Xbalance2_drive balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Vbalance1_in balance1_in 0 {vdd}
Xbalance1_drive balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Vbalance0_in balance0_in 0 {vdd}
Xbalance0_drive balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

* RAMP AND CENTRE
* centre falls at 1 us through 100 ohm and two kit inverters, and the ramp runs from the centre straight
* across the upper threshold. For the lower one ramp_up falls at 0.5 us, while the integrator is held: with
* ramp_up low at the operating point, Newton found a false one at ss and ff despite the node sets.
Vcentre_source centre_source 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Rcentre_source centre_source centre_r 100
Xcentre_first centre_r 0 0 vbench vbench centre_b sky130_fd_sc_hd__inv_1
Xcentre_second centre_b 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vramp_up_source ramp_up_source 0 pwl(0 {vdd} 1 {vdd})
Rramp_up_source ramp_up_source ramp_up_r 100
Xramp_up_first ramp_up_r 0 0 vbench vbench ramp_up_b sky130_fd_sc_hd__inv_1
Xramp_up_second ramp_up_b 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1

* STROBE
* One 10 ns strobe a trial, placed by the bisection.
Vstrobe_source strobe_source 0 pulse(0 {vdd} 1 100p 100p 10n 1 1)
Rstrobe_source strobe_source strobe_r 100
Xstrobe_first strobe_r 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_1
Xstrobe_second strobe_b 0 0 vbench vbench strobe sky130_fd_sc_hd__inv_1

* STEP GRID
* A latch regenerates in tens of picoseconds, and an implicit step of nanoseconds holds it balanced
* until the strobe falls. Each trial gives this source a breakpoint every 100 ps from 2 ns before the
* strobe rises to 4 ns after; ngspice restarts each interval at a tenth of it, so no step exceeds 50 ps.
* The latch has decided by then: a grid on to 4 ns after the strobe's fall gave the same margins and
* decisions at twice the CPU, and its restarts took four fifths of each trial's time steps.
Vgrid grid 0 pwl(0 0 1 0)
Rgrid grid 0 1meg

* NODE SETS
* At ss, Newton found a false operating point with the pair's sources at 2.45 V, above the supply, once
* ramp_up was low. These node sets start every operating point near the real one.
.nodeset v(xtriangle.source_p)=0.57 v(xtriangle.source_n)=0.57 v(xtriangle.threshold_high)=0.62
.nodeset v(xtriangle.threshold_low)=0.51 v(xtriangle.triangle)=1.15 v(xtriangle.centre_level)=1.15

* OPERATING POINT
* Every trial starts from the same operating point. Node sets from it, written by the script, spare
* each trial the source stepping that plain Newton needs otherwise.
.include nodeset.spice

* OSCILLATOR AND TRIANGLE GENERATOR
* Ammeters sit in i_copy, mod_p and mod_n between the oscillator and the triangle generator.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
Vcopy_probe i_copy_t i_copy 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0
Xtriangle i_copy_t ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 strobe mod_p_t mod_n_t beyond vdd 0 triangle_generator
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1
Xbuffer clk clk_out vdd 0 output_buffer ; the stopped clock's next stage
Cload clk_out 0 100f

.control
set wr_singlescale
let half = supply / 2
let side = 0
let trial = 0
let trials = 0
let count = 0
let inside = 0
let inside_read = 0
let beyond_read = 0
let wanted = 0
let beyond_end = 0
let margin = 0
let held = 0
let decision = 0
let unset = 1e3
let grid_count = 1 + floor(6e-9 / grid_step + 0.5)
let grid = vector(2 * grid_count)
let point = 0
save strobe beyond xtriangle.source_p xtriangle.threshold_high xtriangle.threshold_low

* BISECTION ON EACH THRESHOLD
* The margin is the held difference past the threshold; a strobe at the crossing plus margin/slope
* holds about that margin. Each trial halves the bracket; an end of the range that no trial has read
* is tried last, so both ends of the final bracket are decisions. The range sits half a final bracket
* below zero, so a comparator without offset ends in a bracket centred on zero.
while side lt 2
  if side eq 1
    alter @vramp_up_source[pwl] = [ 0 $&supply 0.5u $&supply 0.5001u 0 ]
  end
  let crossing = crossing_0
  let slope = slope_0
  if side eq 1
    let crossing = crossing_1
    let slope = slope_1
  end
  let inside = -range - range / 2 ^ steps
  let beyond_end = range - range / 2 ^ steps
  let inside_read = 0
  let beyond_read = 0
  let trials = 0
  let trial = 0
  while trial lt steps + 2
    let margin = (inside + beyond_end) / 2
    let wanted = 1
    if trial eq steps
      let margin = inside
      let wanted = 1 - inside_read
    end
    if trial eq steps + 1
      let margin = beyond_end
      let wanted = 1 - beyond_read
    end
    if wanted gt 0.5
      let when = crossing + margin / abs(slope)
      let grid_start = when - 2e-9
      let held_at = when - 1e-9
      let decide_at = when + 30e-9
      let stop = when + 40e-9
      alter @vstrobe_source[pulse] = [ 0 $&supply $&when 100p 100p 10n 1 1 ]
      let point = 0
      while point lt grid_count
        let grid[2 * point] = grid_start + point * grid_step
        let grid[2 * point + 1] = 0.01 * (point - 2 * floor(point / 2))
        let point = point + 1
      end
      alter @vgrid[pwl] = [ $&grid ]
      tran 10n $&stop 0 50n
      if side eq 0
        let difference = v(xtriangle.source_p) - v(xtriangle.threshold_high)
      else
        let difference = v(xtriangle.threshold_low) - v(xtriangle.source_p)
      end
* A failed measure keeps its old value, so each starts from an impossible one.
      let held = unset
      let decision = unset
      meas tran held find difference at=$&held_at
      meas tran decision find v(beyond) at=$&decide_at
      echo "offset_margin_$&count = $&held"
      echo "offset_decision_$&count = $&decision"
      set decision_value = "$&decision"
      setplot const
      destroy all
      if $decision_value gt half
        let beyond_end = margin
        let beyond_read = 1
      else
        let inside = margin
        let inside_read = 1
      end
      let trials = trials + 1
      let count = count + 1
    end
    let trial = trial + 1
  end
  echo "offset_trials_$&side = $&trials"
  let side = side + 1
end
.endc
.end

kimber-spread oscillator path with the triangle generator: depth and balance searches over period runs, then the spread
.include corner.spice
.include seed.spice
.option method=trap

* VALUES SET BY THE BENCH
* A band of -1 skips that target.
.param target_1 = 400e6
.param target_2 = 600e6
.param target_3 = 800e6
.param band_1 = 17
.param band_2 = 8
.param band_3 = 2
.param vctrl_1 = 0.79
.param vctrl_2 = 0.85
.param vctrl_3 = 0.85
.param release = 1u
.param segment = 15.36u
.param strobe_lead = 40n
.param max_step = 200n
.param settle_time = 6e-9
.param periods = 10
.param balance_periods = 4
.param steps_per_period = 50
.param first_reversal = {release + segment/2}
.param second_reversal = {release + 3*segment/2}
.param upper_strobe = {first_reversal - strobe_lead}
.param lower_strobe = {second_reversal - strobe_lead}
.csparam target_1 = {target_1}
.csparam target_2 = {target_2}
.csparam target_3 = {target_3}
.csparam band_1 = {band_1}
.csparam band_2 = {band_2}
.csparam band_3 = {band_3}
.csparam vctrl_1 = {vctrl_1}
.csparam vctrl_2 = {vctrl_2}
.csparam vctrl_3 = {vctrl_3}
.csparam release = {release}
.csparam first_reversal = {first_reversal}
.csparam second_reversal = {second_reversal}
.csparam strobe_lead = {strobe_lead}
.csparam cleared_at = {release/2}
.csparam max_step = {max_step}
.csparam settle_time = {settle_time}
.csparam periods = {periods}
.csparam balance_periods = {balance_periods}
.csparam segment = {segment}
.csparam steps_per_period = {steps_per_period}
.csparam supply = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_1}

* OSCILLATOR PATH
* The instances that osc_search.sp shares come first and in its order, so that a mismatch sample draws the
* same values for them in both decks.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

* DIVIDER HELD STILL
* Held still, the divider shows clk its synchroniser clock inverter and its clock gate with enable low. Those
* devices stand for it here, because its 250 idle devices cost three times the rest of the path in CPU;
* osc_divider_load.sp checks that they move the frequency by under 0.01%.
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
Vin_spread_on spread_on_in 0 0
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vin_band4 band4_in 0 {vdd}
Xband4_drive band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vin_band3 band3_in 0 {vdd}
Xband3_drive band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vin_band2 band2_in 0 {vdd}
Xband2_drive band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vin_band1 band1_in 0 {vdd}
Xband1_drive band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vin_band0 band0_in 0 {vdd}
Xband0_drive band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1

* RING RELEASE
* Each source drives two kit inverters behind 100 ohm. In a period run the ring stays stopped. With an extreme
* held it is released at 1 ns from rest, because an open band's plate keeps the level a start leaves.
Vrun_source run_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* TRIANGLE GENERATOR CODES
Vin_depth5 depth5_in 0 {vdd}
Xdepth5_drive depth5_in 0 0 vbench vbench depth5 sky130_fd_sc_hd__inv_1
Vin_depth4 depth4_in 0 {vdd}
Xdepth4_drive depth4_in 0 0 vbench vbench depth4 sky130_fd_sc_hd__inv_1
Vin_depth3 depth3_in 0 {vdd}
Xdepth3_drive depth3_in 0 0 vbench vbench depth3 sky130_fd_sc_hd__inv_1
Vin_depth2 depth2_in 0 {vdd}
Xdepth2_drive depth2_in 0 0 vbench vbench depth2 sky130_fd_sc_hd__inv_1
Vin_depth1 depth1_in 0 {vdd}
Xdepth1_drive depth1_in 0 0 vbench vbench depth1 sky130_fd_sc_hd__inv_1
Vin_depth0 depth0_in 0 {vdd}
Xdepth0_drive depth0_in 0 0 vbench vbench depth0 sky130_fd_sc_hd__inv_1
Vin_balance3 balance3_in 0 {0}
Xbalance3_drive balance3_in 0 0 vbench vbench balance3 sky130_fd_sc_hd__inv_1
Vin_balance2 balance2_in 0 {vdd}
Xbalance2_drive balance2_in 0 0 vbench vbench balance2 sky130_fd_sc_hd__inv_1
Vin_balance1 balance1_in 0 {vdd}
Xbalance1_drive balance1_in 0 0 vbench vbench balance1 sky130_fd_sc_hd__inv_1
Vin_balance0 balance0_in 0 {vdd}
Xbalance0_drive balance0_in 0 0 vbench vbench balance0 sky130_fd_sc_hd__inv_1

* TIMER EDGES
* Each comes from a bench source behind 100 ohm and two kit inverters. In a period run ramp_up reverses at
* each peak, centre releases the triangle at 1 us and the strobe rises strobe_lead ahead of each reversal. With
* an extreme held, centre is low from the start, and ramp_up and the strobe do not move before the first reversal.
Vramp_up_source ramp_up_source 0 pulse({vdd} 0 {first_reversal} 100p 100p {segment} {2*segment})
Rramp_up_source ramp_up_source ramp_up_r 100
Xramp_up_first ramp_up_r 0 0 vbench vbench ramp_up_b sky130_fd_sc_hd__inv_1
Xramp_up_second ramp_up_b 0 0 vbench vbench ramp_up sky130_fd_sc_hd__inv_1
Vcentre_source centre_source 0 pulse(0 0 {release} 100p 100p 1 2)
Rcentre_source centre_source centre_r 100
Xcentre_first centre_r 0 0 vbench vbench centre_b sky130_fd_sc_hd__inv_1
Xcentre_second centre_b 0 0 vbench vbench centre sky130_fd_sc_hd__inv_1
Vstrobe_source strobe_source 0 pulse(0 {vdd} {upper_strobe} 100p 100p 10n {segment})
Rstrobe_source strobe_source strobe_r 100
Xstrobe_first strobe_r 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_2
Xstrobe_second strobe_b 0 0 vbench vbench triangle_strobe sky130_fd_sc_hd__inv_4
Vtriangle_run_in triangle_run_in 0 0
Xtriangle_run_drive triangle_run_in 0 0 vbench vbench triangle_run sky130_fd_sc_hd__inv_1

* STEP GRID
* A latch regenerates in tens of picoseconds, and a step of nanoseconds holds it balanced until the strobe
* falls, so that whatever kick ends the strobe decides. Breakpoints 150 ps apart from 0.3 ns before each strobe
* to 4.5 ns after it hold the step between 15 and 60 ps, because ngspice restarts at a tenth of the spacing after
* each breakpoint. Each pulse gives four of them. A peak 0.5 mV beyond its threshold has its decision settled
* 3.5 ns after the strobe at tt, and the latch holds it from there. Each period run puts both grids at the two
* strobes that it judges.
Vgrid_upper grid_upper 0 pulse(0 0.01 {upper_strobe - 0.3n} 150p 150p 150p 600p 8)
Rgrid_upper grid_upper 0 1meg
Vgrid_lower grid_lower 0 pulse(0 0.01 {lower_strobe - 0.3n} 150p 150p 150p 600p 8)
Rgrid_lower grid_lower 0 1meg

* TRIANGLE GENERATOR
Vcopy_probe i_copy_t i_copy 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0
Xtriangle i_copy_t ramp_up triangle_run centre depth5 depth4 depth3 depth2 depth1 depth0
+ balance3 balance2 balance1 balance0 triangle_strobe mod_p_t mod_n_t beyond vdd 0 triangle_generator
Xbeyond_load beyond 0 0 vbench vbench beyond_b sky130_fd_sc_hd__inv_1

* FORCED INTEGRATOR
* With an extreme held, the depth code is 0, so the integrator's own currents are off, and the bench holds it
* through 1 ohm. In a period run the resistor is 1e15 ohm, so the integrator runs free, and the circuit and
* its mismatch stay the same across both kinds of trial.
Vforce force 0 1.2
Rforce force xtriangle.triangle 1e15

* The xhigh_po model admits a false operating point with the pair's sources above the supply when the
* integrator is forced near an extreme, and Newton steps from the end of a period run can reach one with the
* summer's nodes below ground. These node sets start every operating point near the real one, and each held
* trial reports the sources so that the bench can check them. Gmin stepping can still reach such a point in a
* mismatch sample, so a period, balance or final run with any checked node of the triangle generator above the
* supply or below ground is rerun once with source stepping in its place. The deck reports the rejected run in
* a false_point line, and every run's record carries the span of each checked node after any rerun, so that
* the bench fails a run that stays false.
* Of the oscillator only the ports are set, because its inner nets take other names once it is extracted.
.nodeset v(xtriangle.source_p)=0.57 v(xtriangle.source_n)=0.57 v(xtriangle.threshold_high)=0.62
.nodeset v(xtriangle.threshold_low)=0.51 v(xtriangle.triangle)=1.15 v(xtriangle.centre_level)=1.15
.nodeset v(mod_p)=0.98 v(mod_n)=0.78
.nodeset v(xtriangle.bias_n)=0.57 v(xtriangle.cascode)=0.78

* COMPARATOR STATE
* At an operating point the comparator's output latch rests on its balanced point, about half the supply.
* Held low through the operating point and released at the start, it begins every run with beyond low, so no
* target's search depends on the one before it, and each period run reports beyond before its first strobe.
.ic v(xtriangle.xcompare.state)=0

.control
save clk vcopy_probe#branch vmod_p_probe#branch vmod_n_probe#branch v(xtriangle.triangle) v(xtriangle.source_p) v(xtriangle.source_n) v(xtriangle.threshold_high) v(xtriangle.threshold_low) v(xtriangle.centre_level) v(xtriangle.bias_n) v(xtriangle.cascode) v(beyond) v(depth5) v(depth4) v(depth3) v(depth2) v(depth1) v(depth0) v(balance3) v(balance2) v(balance1) v(balance0)
setplot const
let mid = supply / 2
set mid_text = $&mid
set settle_text = $&settle_time
let period_stop = second_reversal + 0.2e-6
let upper_peak_at = first_reversal
let lower_peak_at = second_reversal
let balance_upper_reversal = first_reversal + 2 * balance_periods * segment
let balance_lower_reversal = balance_upper_reversal - segment
let balance_stop = balance_upper_reversal + 0.2e-6
let depth_grid_upper = first_reversal - strobe_lead - 0.3e-9
let depth_grid_lower = second_reversal - strobe_lead - 0.3e-9
let balance_grid_upper = balance_upper_reversal - strobe_lead - 0.3e-9
let balance_grid_lower = balance_lower_reversal - strobe_lead - 0.3e-9
let decide_clear_at = cleared_at
let missing = 0
let edge_first = 0
let edge_last = 0
let trial = 0
let balance_trial = 0
let false_points = 0
let outside = 0
let rerun = 0
let held_trial = 0
let beyond_upper = 0
let beyond_lower = 0
let copy = 0
let mod_p = 0
let mod_n = 0
let source_p = 0
let source_n = 0
let cleared = 0
let kept_upper = 0
let kept_lower = 0
let applied_depth = 0
let applied_balance = 0
let run_upper_level = 0
let run_lower_level = 0
let targets = vector(3)
let bands = vector(3)
let levels = vector(3)
let targets[0] = target_1
let bands[0] = band_1
let levels[0] = vctrl_1
let targets[1] = target_2
let bands[1] = band_2
let levels[1] = vctrl_2
let targets[2] = target_3
let bands[2] = band_3
let levels[2] = vctrl_3

let k = 0
while k lt 3
  let band = bands[k]
  if band ge 0
    let level = levels[k]
    alter vvctrl dc = $&level
    let bit = 4
    while bit ge 0
      let weight = 2^bit
      let input = supply * (1 - floor(band/weight) + 2*floor(band/(2*weight)))
      alter vin_band$&bit dc = $&input
      let bit = bit - 1
    end

*   SERVO RUNS
*   Spread on, ring stopped, integrator free, the triangle released from its centre level. One loop runs every
*   period run of a target: stage 0 the depth search, stage 1 the balance search, stage 2 the run at the found
*   codes. Trapezoidal steps ring undamped in capacitors held by the bench sources over these long runs, so xmu
*   takes a little damping. At reltol 3e-3 the decisions are the same and the levels move by 10 uV at most, for
*   11% fewer iterations. At 1e-2 they moved by 0.8 mV in a mismatch sample, and one decision changed.
    option xmu=0.49 reltol=3e-3
    alter vin_spread_on dc = $&supply
    alter rforce = 1e15
    alter @vcentre_source[pulse] = [ $&supply 0 $&release 100p 100p 1 2 ]
    alter @vrun_source[pulse] = [ 0 0 1n 100p 100p 1 2 ]
    let stage = 0
    let code_upper = 0
    let code_lower = 0
    let candidate_upper = 0
    let candidate_lower = 0
    let next_upper = 0
    let next_lower = 0
    let bit = 5
    let run = 0
    let runs = 1
    let code = 0
    let failed = 0
    let kept = 0
    let balance_bit = 3
    let balance_code = 8
    while stage lt 3

*     DEPTH SEARCH
*     At balance 8. The comparator's offset moves both thresholds the same way, and the balance search that
*     follows re-centres the triangle on them, so the depth that it converges to is set by the distance between
*     the thresholds. Two searches from code 0 find the deepest code whose upper peak stays inside its threshold
*     and the deepest whose lower peak does, each bit from the top kept when its own check is not beyond; a run
*     serves both while their codes agree. The converged code is their mean, rounded down. As in the logic, a
*     trial is judged at the upper peak that ends the first segment from the centre and at the lower peak after it.
      if stage eq 0
        if run eq 0
          let candidate_upper = code_upper + 2^bit
          let candidate_lower = code_lower + 2^bit
          let runs = 2 - (candidate_upper eq candidate_lower)
          let next_upper = code_upper
          let next_lower = code_lower
        end
        let depth = candidate_upper
        if run eq 1
          let depth = candidate_lower
        end
        let balance = 8
        let stop = period_stop
        let judged_upper = upper_peak_at
        let judged_lower = lower_peak_at
        let grid_upper = depth_grid_upper
        let grid_lower = depth_grid_lower
      end

*     BALANCE SEARCH
*     As in the logic: four trials at the upper search's code, from balance 8 with bits 8, 4, 2 and 1, each
*     released from the centre and judged at the upper peak balance_periods whole periods after the one that ends
*     the first segment. A trial whose peak is beyond keeps its bit. The balance is set one code above the last
*     kept, and the depth to the mean. Both grids sit at the two strobes that it judges.
      if stage eq 1
        let depth = code_upper
        let balance = kept + 2^balance_bit
        let stop = balance_stop
        let judged_upper = balance_upper_reversal
        let judged_lower = balance_lower_reversal
        let grid_upper = balance_grid_upper
        let grid_lower = balance_grid_lower
      end

*     RUN AT THE FOUND CODES
*     The mean depth code and the found balance, judged at the same peaks as a depth trial. Its peaks are the
*     extremes held below.
      if stage eq 2
        let depth = code
        let balance = balance_code
        let stop = period_stop
        let judged_upper = upper_peak_at
        let judged_lower = lower_peak_at
        let grid_upper = depth_grid_upper
        let grid_lower = depth_grid_lower
      end

*     ONE PERIOD RUN
      alter @vgrid_upper[pulse] = [ 0 0.01 $&grid_upper 150p 150p 150p 600p 8 ]
      alter @vgrid_lower[pulse] = [ 0 0.01 $&grid_lower 150p 150p 150p 600p 8 ]
      let index = 5
      while index ge 0
        let weight = 2^index
        let input = supply * (1 - floor(depth/weight) + 2*floor(depth/(2*weight)))
        alter vin_depth$&index dc = $&input
        let index = index - 1
      end
      let index = 3
      while index ge 0
        let weight = 2^index
        let input = supply * (1 - floor(balance/weight) + 2*floor(balance/(2*weight)))
        alter vin_balance$&index dc = $&input
        let index = index - 1
      end
      let upper_at = judged_upper - strobe_lead - 2e-9
      let lower_at = judged_lower - strobe_lead - 2e-9
      let decide_upper_at = judged_upper + 20e-9
      let decide_lower_at = judged_lower + 20e-9
      let centre_at = judged_lower
      if stage eq 1
        let centre_at = judged_upper
      end
      tran 2n $&stop 0 $&max_step

*     FALSE OPERATING POINT
*     The pair's sources and tail biases, both strings' ends, the integrator and the centre level. Each sits
*     well inside the supply in a real run, and each false point of the xhigh_po model seen in these decks put
*     one of them outside it.
      let const.rerun = 0
      while const.rerun lt 2
        set span_text = ""
        let const.outside = 0
        foreach node source_p source_n threshold_high threshold_low triangle centre_level bias_n cascode
          let node_max = vecmax(v(xtriangle.$node))
          let node_min = vecmin(v(xtriangle.$node))
          set span_text = "$span_text {$node}_max $&node_max {$node}_min $&node_min"
          if node_max gt const.supply or node_min lt 0
            let const.outside = const.outside + 1
          end
        end
        if const.outside gt 0 and const.rerun eq 0
          set rejected = $curplot
          setplot const
          destroy $rejected
          echo "false_point $&false_points target $&k stage $&stage outside $&outside$span_text"
          let false_points = false_points + 1
          option gminsteps=0
          tran 2n $&stop 0 $&max_step
          option gminsteps=1
          let const.rerun = 1
        else
          let const.rerun = 2
        end
      end

*     DECISIONS AND LEVELS
*     Each run reports the depth and balance codes read from the block's own inputs.
      let upper_margin = v(xtriangle.source_p) - v(xtriangle.threshold_high)
      let lower_margin = v(xtriangle.threshold_low) - v(xtriangle.source_p)
      let peak = v(xtriangle.triangle)
      let centre = v(xtriangle.centre_level)
      meas tran upper_difference find upper_margin at=$&const.upper_at
      meas tran lower_difference find lower_margin at=$&const.lower_at
      meas tran upper_level find peak at=$&const.judged_upper
      meas tran lower_level find peak at=$&const.judged_lower
      meas tran centre_level find centre at=$&const.centre_at
      let applied_depth = 0
      let applied_balance = 0
      let index = 0
      while index lt 6
        let bit_level = -1
        meas tran bit_level find v(depth$&index) at=$&const.upper_at
        let applied_depth = applied_depth + 2^index * (bit_level gt const.mid)
        if index lt 4
          let bit_level = -1
          meas tran bit_level find v(balance$&index) at=$&const.upper_at
          let applied_balance = applied_balance + 2^index * (bit_level gt const.mid)
        end
        let index = index + 1
      end
      let decision_clear = const.supply
      meas tran decision_clear find v(beyond) at=$&const.decide_clear_at
      meas tran decision_upper find v(beyond) at=$&const.decide_upper_at
      meas tran decision_lower find v(beyond) at=$&const.decide_lower_at
      let const.cleared = decision_clear lt const.mid
      let const.beyond_upper = decision_upper gt const.mid
      let const.beyond_lower = decision_lower gt const.mid
      let const.applied_depth = applied_depth
      let const.applied_balance = applied_balance
      let const.run_upper_level = upper_level
      let const.run_lower_level = lower_level
      set levels_text = "upper_difference $&upper_difference lower_difference $&lower_difference upper_level $&upper_level lower_level $&lower_level centre_level $&centre_level"
      set finished = $curplot
      setplot const
      destroy $finished
      set decisions_text = "cleared $&cleared beyond_upper $&beyond_upper beyond_lower $&beyond_lower"

*     NEXT RUN
      if stage eq 2
        let kept_upper = run_upper_level
        let kept_lower = run_lower_level
        echo "final $&k target $&k vctrl $&level code $&applied_depth balance $&applied_balance $levels_text $decisions_text$span_text"
        let stage = 3
      end
      if stage eq 1
        echo "balance $&balance_trial target $&k vctrl $&level code $&applied_depth balance $&applied_balance $levels_text $decisions_text$span_text"
        if beyond_upper eq 1
          let kept = balance
        end
        let balance_trial = balance_trial + 1
        let balance_bit = balance_bit - 1
        if balance_bit lt 0
          let balance_code = kept + 1 - (kept eq 15)
          echo "balanced $&k code $&code balance $&balance_code kept $&kept"
          let stage = 2
        end
      end
      if stage eq 0
        echo "trial $&trial target $&k vctrl $&level code $&depth $levels_text $decisions_text$span_text"
        if depth eq candidate_upper and beyond_upper eq 0
          let next_upper = depth
        end
        if depth eq candidate_lower and beyond_lower eq 0
          let next_lower = depth
        end
        let trial = trial + 1
        let run = run + 1
        if run ge runs
          let code_upper = next_upper
          let code_lower = next_lower
          let run = 0
          let bit = bit - 1
        end
        if bit lt 0
          let code = floor((code_upper + code_lower) / 2)
          let failed = (code_upper eq 0) + (code_upper eq 63) + (code_lower eq 0) + (code_lower eq 63)
          echo "converged $&k code $&code upper_code $&code_upper lower_code $&code_lower"
          let stage = 1
*         A depth search whose code ends at 0 or 63 fails without a balance search or a run at its codes, and
*         the bench reports it.
          if failed gt 0
            let balance_code = kept + 1
            echo "balanced $&k code $&code balance $&balance_code kept $&kept"
            let stage = 3
          end
        end
      end
    end

*   EXTREMES HELD
*   Spread on, depth code 0, centre low, ring released at 1 ns, integrator held at the judged peaks of the run at
*   the found codes, at the default tolerance.
    option xmu=0.5 reltol=1e-3
    alter vin_spread_on dc = 0
    alter rforce = 1
    alter @vcentre_source[pulse] = [ 0 0 $&release 100p 100p 1 2 ]
    alter @vrun_source[pulse] = [ 0 $&supply 1n 100p 100p 1 2 ]
    let index = 5
    while index ge 0
      alter vin_depth$&index dc = $&supply
      let index = index - 1
    end
    let side = 0
    if failed gt 0
      let side = 2
    end
    while side lt 2
      let forced = kept_upper
      if side eq 1
        let forced = kept_lower
      end
      alter vforce dc = $&forced
      let expected = targets[k]

    *   FREQUENCY OF ONE TRIAL
    *   Rising edges of clk from the second after the settling time, because meas interpolates an edge that
*   straddles td differently from wrdata's samples. A run is sized for 0.8 times the expected frequency, with
    *   steps_per_period at the expected one, and repeated from its own estimate when it held too few edges or ran
    *   more than 1.25 times faster. A count comes from a mean times a length, so it is rounded before it is compared.
        let counted = 0
        let frequency = 0
        let accepted = 0
        let attempt = 0
        while attempt lt 4
          let stop = settle_time + (periods + 3) / (0.8 * expected)
          let step = 1 / (expected * steps_per_period)
          tran 10p $&stop 0 $&step
          let x = v(clk) - const.mid
          let n = length(x)
          let above = x gt 0
          let rises = above[1,n-1] * (1 - above[0,n-2])
          let t = time[1,n-1]
          let t_last = 0
          meas tran t_last when v(clk)=$mid_text rise=last
          let const.counted = 0
          let after = floor(mean(rises * (t ge const.settle_time)) * length(rises) + 0.5)
          if t_last gt const.settle_time and after ge 3
            meas tran t_first when v(clk)=$mid_text rise=2 td=$settle_text
            let const.counted = floor(mean(rises * (t ge t_first)) * length(rises) + 0.5)
            if const.counted ge 3
              let const.frequency = (const.counted - 1) / (t_last - t_first)
              let const.edge_first = t_first
              let const.edge_last = t_last
            end
          end
          set file = held_{$&held_trial}.txt
          wrdata $file v(clk)
          let copy = 0
          let mod_p = 0
          let mod_n = 0
          let source_p = 0
          let source_n = 0
          meas tran source_p avg v(xtriangle.source_p) from=$settle_text to=$&stop
          meas tran source_n avg v(xtriangle.source_n) from=$settle_text to=$&stop
          meas tran copy avg i(vcopy_probe) from=$settle_text to=$&stop
          meas tran mod_p avg i(vmod_p_probe) from=$settle_text to=$&stop
          meas tran mod_n avg i(vmod_n_probe) from=$settle_text to=$&stop
          let const.copy = copy
          let const.mod_p = mod_p
          let const.mod_n = mod_n
          let const.source_p = source_p
          let const.source_n = source_n
          set finished = $curplot
          setplot const
          destroy $finished
          if counted gt periods and frequency lt 1.25 * expected
            let accepted = 1
            let attempt = 4
          else
            if counted ge 3
              let expected = frequency
            else
              let expected = expected / 2
            end
            let attempt = attempt + 1
          end
        end
      if accepted eq 0
        let missing = missing + 1
      end
      echo "held $&held_trial target $&k side $&side band $&band vctrl $&level forced $&forced accepted $&accepted frequency $&frequency copy $&copy mod_p $&mod_p mod_n $&mod_n source_p $&source_p source_n $&source_n first $&edge_first last $&edge_last file $file"
      let held_trial = held_trial + 1
      let side = side + 1
    end
  end
  let k = k + 1
end
echo "missing = $&missing"

* Batch mode would otherwise run the circuit once more after this section.
quit
.endc
.end

held band over temperature and supply, with the drift split into the V-I converter, its fixed current and the ring
.include corner.spice
.include $ROOT/analog/bias.sp
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include $ROOT/analog/edge_shaper.sp
.include $ROOT/analog/oscillator.sp
.include $ROOT/analog/output_buffer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLIES
* Every supply and logic level is altered together when the bench moves between the two ends.
vsupply vdd 0 {vdd}
vbench supply_bench 0 {vdd}

* CONTROLS
vctrl vctrl 0 0.85
venable enable 0 {vdd}
vspread spread_on 0 0
vrun run_source 0 pulse(0 {vdd} 1n 80p 80p 1 2)
rrun run_source run_gate 100
xrun run_gate 0 0 supply_bench supply_bench run_bar sky130_fd_sc_hd__inv_2
xrun2 run_bar 0 0 supply_bench supply_bench run sky130_fd_sc_hd__inv_2
vband4 band4 0 0
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* BIAS INPUT AND TRIANGLE STAND-INS
* The triangle's pair sinks about 3.4 uA from each input; with spread off the summer steers it to its dummy.
ibias supply_bench bias_in 10u
rpump_load vdd bias_pump 50k
imod_p mod_p 0 3.4u
imod_n mod_n 0 3.4u
vcopy supply_bench copy_top 0
xcopy i_copy i_copy copy_top copy_top sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(mod_p)=1.0 v(mod_n)=0.87

* PATH
xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
xvi vctrl i_vi_out enable bias_vi vdd 0 vi_converter
vvi i_vi_out i_vi 0
xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
xbuffer clk clk_out vdd 0 output_buffer
cload clk_out 0 100f

* DIVIDER INPUT
* The held divider costs three quarters of each run's time, and at 800 MHz it moved the frequency by
* under 0.01% against this capacitor, so the capacitor stands in for it here; the start deck keeps the divider.
cdivider clk 0 15f

.control
set num_threads=1
setplot const
let missing = 0
let worst = 100

* RESULTS KEPT ACROSS ANALYSES
* Vectors made after an analysis belong to its plot, so every kept result is declared here first.
let park = 0
let vi_search = 0
let fixed_search = 0
let ctrl_search = 0
let vi_hold = 0
let fixed_hold = 0
let ctrl_hold = 0
let v_equal = 0
let f = 0

* THE TWO ENDS: COLD AT HIGH SUPPLY, HOT AT LOW SUPPLY
let end_temp = vector(2)
let end_supply = vector(2)
let end_temp[0] = -40
let end_supply[0] = 1.89
let end_temp[1] = 125
let end_supply[1] = 1.71

* Found at one end, held at the other, both ways round
foreach way 0 1
  foreach target 400 800
    let search_end = $way
    let hold_end = 1 - $way

    * SEARCH END: PARK LEVEL AND CURRENTS
    let t = end_temp[search_end]
    let s = end_supply[search_end]
    set vsup = $&s
    let h = s/2
    set half = $&h
    option temp = $&t
    alter vsupply dc = $vsup
    alter vbench dc = $vsup
    alter venable dc = $vsup
    alter @vrun[pulse] = [ 0 $vsup 1n 80p 80p 1 2 ]
    alter vctrl dc = 0.85
    op
    let const.park = v(preset_level)
    let const.vi_search = -i(vvi)
    let const.fixed_search = @m.xvi.xmno.msky130_fd_pr__nfet_01v8[id]
    let const.ctrl_search = 8*i(vcopy)
    setplot const
    destroy op1
    alter vctrl dc = $&park

    * BAND SEARCH AT THE PARK LEVEL
    * A binary search gives the slowest band still at or above the target, then the nearer of it and the
    * next band in log frequency is kept, as the search for the nearest centre does.
    let band = 0
    let chosen = 0
    let f_chosen = 0
    let f_pair = vector(2)
    let trials = vector(7)
    let trials[0] = 16
    let trials[1] = 8
    let trials[2] = 4
    let trials[3] = 2
    let trials[4] = 1
    let step = 0
    while step lt 7
      if step lt 5
        let code = band + trials[step]
      else
        let code = band + step - 5
      end
      if code gt 31
        let code = 31
      end
      let b4 = floor(code/16)
      let b3 = floor((code - 16*b4)/8)
      let b2 = floor((code - 16*b4 - 8*b3)/4)
      let b1 = floor((code - 16*b4 - 8*b3 - 4*b2)/2)
      let b0 = code - 16*b4 - 8*b3 - 4*b2 - 2*b1
      let v4 = b4*s
      let v3 = b3*s
      let v2 = b2*s
      let v1 = b1*s
      let v0 = b0*s
      alter vband4 dc = $&v4
      alter vband3 dc = $&v3
      alter vband2 dc = $&v2
      alter vband1 dc = $&v1
      alter vband0 dc = $&v0
      tran 10p 60n 0 25p
      let tper = 0
      meas tran tper trig v(clk) val=$half td=20n rise=1 targ v(clk) val=$half td=20n rise=9
      if tper = 0
        let const.missing = const.missing + 1
        let f = 0
      else
        let f = 8/tper/1e6
      end
      let const.f = f
      setplot const
      destroy tran1
      if step lt 5
        if f ge $target
          let band = code
        end
      else
        let index = step - 5
        set kk = $&index
        let f_pair[$kk] = f
      end
      let step = step + 1
    end
    let chosen = band
    let f_chosen = f_pair[0]
    if abs(ln(f_pair[1]/$target)) lt abs(ln(f_pair[0]/$target))
      if band lt 31
        let chosen = band + 1
        let f_chosen = f_pair[1]
      end
    end
    let f_search = f_chosen

    * HOLD END: CURRENTS, AND THE VCTRL THAT RESTORES THE SEARCH END'S CONTROL CURRENT
    let t = end_temp[hold_end]
    let s = end_supply[hold_end]
    set vsup = $&s
    let h = s/2
    set half = $&h
    option temp = $&t
    alter vsupply dc = $vsup
    alter vbench dc = $vsup
    alter venable dc = $vsup
    alter @vrun[pulse] = [ 0 $vsup 1n 80p 80p 1 2 ]
    op
    let const.vi_hold = -i(vvi)
    let const.fixed_hold = @m.xvi.xmno.msky130_fd_pr__nfet_01v8[id]
    let const.ctrl_hold = 8*i(vcopy)
    setplot const
    destroy op1
    set ctrl_wanted = $&ctrl_search
    dc vctrl 0.2 1.6 0.01
    let ctrl_sweep = 8*i(vcopy)
    let v_found = 0
    meas dc v_found when ctrl_sweep=$ctrl_wanted
    let const.v_equal = v_found
    setplot const
    destroy dc1
    if v_equal = 0
      let missing = missing + 1
    end

    * HOLD END: CHOSEN BAND AT THE PARK LEVEL, THE RANGE ENDS AND EQUAL CONTROL CURRENT
    let c = chosen
    let b4 = floor(c/16)
    let b3 = floor((c - 16*b4)/8)
    let b2 = floor((c - 16*b4 - 8*b3)/4)
    let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
    let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
    let v4 = b4*s
    let v3 = b3*s
    let v2 = b2*s
    let v1 = b1*s
    let v0 = b0*s
    alter vband4 dc = $&v4
    alter vband3 dc = $&v3
    alter vband2 dc = $&v2
    alter vband1 dc = $&v1
    alter vband0 dc = $&v0
    let levels = vector(4)
    let levels[0] = park
    let levels[1] = 0.5
    let levels[2] = 1.2
    let levels[3] = v_equal
    let f_hold = vector(4)
    let k = 0
    while k lt 4
      let vc = levels[k]
      alter vctrl dc = $&vc
      tran 10p 60n 0 25p
      let tper = 0
      meas tran tper trig v(clk) val=$half td=20n rise=1 targ v(clk) val=$half td=20n rise=9
      if tper = 0
        let const.missing = const.missing + 1
        let f = 0
      else
        let f = 8/tper/1e6
      end
      let const.f = f
      setplot const
      destroy tran1
      set kk = $&k
      let f_hold[$kk] = f
      let k = k + 1
    end

    * MARGIN AND DRIFT SPLIT
    * The ring's part is the change at equal control current, with i_copy standing for I_ctrl. The rest is
    * shared between the V-I input, its fixed current and the summer's ratio by their current changes,
    * each weighted by the ring's gain over that change.
    let above = 100*(f_hold[2]/(1.005*$target) - 1)
    let below = 100*(1 - f_hold[1]/(0.995*$target))
    let margin = above
    if below lt above
      let margin = below
    end
    if margin lt worst
      let worst = margin
    end
    let drift = 100*(f_hold[0]/f_search - 1)
    let drift_ring = 100*(f_hold[3]/f_search - 1)
    let drift_current = 100*(f_hold[0]/f_hold[3] - 1)
    let ring_gain = ln(f_hold[0]/f_hold[3])/ln(ctrl_hold/ctrl_search)
    let vi_fixed = 100*ring_gain*(fixed_hold - fixed_search)/vi_search
    let vi_input = 100*ring_gain*((vi_hold - fixed_hold) - (vi_search - fixed_search))/vi_search
    let summer = 100*ring_gain*((ctrl_hold/vi_hold)/(ctrl_search/vi_search) - 1)
    let f_low = f_hold[1]
    let f_high = f_hold[2]
    let ua_fixed_search = 1e6*fixed_search
    let ua_vi_search = 1e6*vi_search
    let ua_fixed_hold = 1e6*fixed_hold
    let ua_vi_hold = 1e6*vi_hold
    echo "held_{$way}_{$target}_band = $&chosen"
    echo "held_{$way}_{$target}_park_v = $&park"
    echo "held_{$way}_{$target}_search_mhz = $&f_search"
    echo "held_{$way}_{$target}_low_mhz = $&f_low"
    echo "held_{$way}_{$target}_high_mhz = $&f_high"
    echo "held_{$way}_{$target}_margin_pct = $&margin"
    echo "held_{$way}_{$target}_drift_pct = $&drift"
    echo "held_{$way}_{$target}_drift_ring_pct = $&drift_ring"
    echo "held_{$way}_{$target}_drift_current_pct = $&drift_current"
    echo "held_{$way}_{$target}_drift_vi_input_pct = $&vi_input"
    echo "held_{$way}_{$target}_drift_vi_fixed_pct = $&vi_fixed"
    echo "held_{$way}_{$target}_drift_summer_pct = $&summer"
    echo "held_{$way}_{$target}_vctrl_equal_v = $&v_equal"
    echo "held_{$way}_{$target}_vi_ua_search = $&ua_vi_search"
    echo "held_{$way}_{$target}_fixed_ua_search = $&ua_fixed_search"
    echo "held_{$way}_{$target}_vi_ua_hold = $&ua_vi_hold"
    echo "held_{$way}_{$target}_fixed_ua_hold = $&ua_fixed_hold"
  end
end
echo "held_band_margin_pct = $&worst"
echo "missing_measures = $&missing"
.endc
.end

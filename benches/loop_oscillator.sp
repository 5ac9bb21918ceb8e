loop bench: band search at the preset level and settled vctrl of the oscillator path
.include corner.spice
.option method=trap klu

.param target = 800e6
.csparam target = {target}
.csparam supply = {vdd}

* SUPPLIES AND BIAS INPUT
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u

* LOGIC LEVELS
* Each code bit comes from a kit inverter, so its bench source sits at 0 V for a 1.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_on_in spread_on_in 0 {vdd}
Xspread_on_drive spread_on_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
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

* RING RELEASE
* The ring leaves its stopped state at 1 ns in every trial, so each trial starts the same way.
Vrun_source run_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* FILTER NODE
Vvctrl vctrl 0 0.85

* OSCILLATOR PATH
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; the triangle generator's input device
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

* DIVIDER INPUT
* The divider's clock pins alone load the shaper: its synchroniser clock inverter with the next inverter,
* and its clock gate held closed, as while the divider is held.
XMsync_clock_p sync_clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_clock_n sync_clock_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsync_next_p sync_clock sync_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_next_n sync_clock sync_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgate_clock_p gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_enable_p gate_b 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_clock_n gate_b clk gate_stack 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgate_enable_n gate_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
setplot const
let half = supply / 2
let stop = 5e-9 + 24 / target
let trials = 0

* PRESET LEVEL
op
let level_now = v(preset_level)
set level_value = "$&level_now"
destroy all
setplot const
let preset = $level_value
echo "preset_level = $&preset"
save v(clk)

* BAND SEARCH
* Five binary steps from band 0 (fastest) keep each bit whose band still runs at or above the target.
* The band found is then compared with its neighbour across the target, and the one whose frequency
* lies nearer the target in ratio is kept. Band 0 is measured if no step kept a bit, and a band that a
* step has measured already is not measured again.
alter vvctrl dc = $&preset
let band = 0
let band_frequency = 0
let neighbour = -1
let neighbour_frequency = 0
let measured = vector(32) * 0
let stage = 0
while stage lt 7
  let code = -1
  if stage lt 5
    let code = band + 2 ^ (4 - stage)
  end
  if stage eq 5
    if band_frequency eq 0
      let code = band
    end
  end
  if stage eq 6
    let neighbour = band + 1
    if band_frequency lt target
      let neighbour = band - 1
    end
    if neighbour le 31
      let code = neighbour
    end
    if code ge 0
      if measured[code] gt 0
        let neighbour_frequency = measured[code]
        let code = -1
      end
    end
  end
  if code ge 0
    let level4 = (1 - floor(code / 16) + 2 * floor(code / 32)) * supply
    let level3 = (1 - floor(code / 8) + 2 * floor(code / 16)) * supply
    let level2 = (1 - floor(code / 4) + 2 * floor(code / 8)) * supply
    let level1 = (1 - floor(code / 2) + 2 * floor(code / 4)) * supply
    let level0 = (1 - code + 2 * floor(code / 2)) * supply
    alter vband4_in dc = $&level4
    alter vband3_in dc = $&level3
    alter vband2_in dc = $&level2
    alter vband1_in dc = $&level1
    alter vband0_in dc = $&level0
    tran 10p $&stop 0 25p
    meas tran edge_first when v(clk)=$&half rise=5 from=5n
    meas tran edge_ninth when v(clk)=$&half rise=9 from=5n
    meas tran edge_last when v(clk)=$&half rise=LAST
    let periods = floor((edge_last - edge_first) / ((edge_ninth - edge_first) / 4) + 0.5)
    let frequency_now = periods / (edge_last - edge_first)
    set frequency_value = "$&frequency_now"
    destroy all
    setplot const
    let frequency = $frequency_value
    let trials = trials + 1
    echo "band_trial = $&code $&frequency"
    let measured[code] = frequency
    if stage lt 5
      if frequency ge target
        let band = code
        let band_frequency = frequency
      end
    end
    if stage eq 5
      let band_frequency = frequency
    end
    if stage eq 6
      let neighbour_frequency = frequency
    end
  end
  let stage = stage + 1
end
let chosen = band
let chosen_frequency = band_frequency
if neighbour_frequency gt 0
  if abs(ln(neighbour_frequency / target)) lt abs(ln(band_frequency / target))
    let chosen = neighbour
    let chosen_frequency = neighbour_frequency
  end
end
echo "band_found = $&band"
echo "band = $&chosen"

* SETTLED VCTRL
* Secant steps from the preset level in the chosen band, until the frequency is within 2e-4 of the target.
let level4 = (1 - floor(chosen / 16) + 2 * floor(chosen / 32)) * supply
let level3 = (1 - floor(chosen / 8) + 2 * floor(chosen / 16)) * supply
let level2 = (1 - floor(chosen / 4) + 2 * floor(chosen / 8)) * supply
let level1 = (1 - floor(chosen / 2) + 2 * floor(chosen / 4)) * supply
let level0 = (1 - chosen + 2 * floor(chosen / 2)) * supply
alter vband4_in dc = $&level4
alter vband3_in dc = $&level3
alter vband2_in dc = $&level2
alter vband1_in dc = $&level1
alter vband0_in dc = $&level0
let vctrl_previous = preset
let frequency_previous = chosen_frequency
echo "secant_point = $&preset $&chosen_frequency"
let vctrl_now = preset + 0.1
if chosen_frequency gt target
  let vctrl_now = preset - 0.1
end
let step = 0
while step lt 7
  alter vvctrl dc = $&vctrl_now
  tran 10p $&stop 0 25p
  meas tran edge_first when v(clk)=$&half rise=5 from=5n
  meas tran edge_ninth when v(clk)=$&half rise=9 from=5n
  meas tran edge_last when v(clk)=$&half rise=LAST
  let periods = floor((edge_last - edge_first) / ((edge_ninth - edge_first) / 4) + 0.5)
  let frequency_now = periods / (edge_last - edge_first)
  set frequency_value = "$&frequency_now"
  destroy all
  setplot const
  let frequency = $frequency_value
  let trials = trials + 1
  echo "secant_point = $&vctrl_now $&frequency"
  if abs(frequency / target - 1) lt 2e-4
    break
  end
  if frequency eq frequency_previous
    break
  end
  let vctrl_next = vctrl_now + (target - frequency) * (vctrl_now - vctrl_previous) / (frequency - frequency_previous)
  if vctrl_next lt 0.3
    let vctrl_next = 0.3
  end
  if vctrl_next gt supply - 0.3
    let vctrl_next = supply - 0.3
  end
  let vctrl_previous = vctrl_now
  let frequency_previous = frequency
  let vctrl_now = vctrl_next
  let step = step + 1
end
echo "oscillator_trials = $&trials"
.endc
.end

oscillator gain at the settled vctrl of the band for the target
.include corner.spice
.option method=trap

.param target = 800e6
.param vctrl_start = 0.85
.csparam supply = {vdd}
.csparam goal = {target}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_start}

* LOGIC LEVELS
* Each level is a kit inverter driven by a bench source, so a source at 0 V gives a high level.
Venable_in enable_in 0 0
Xenable enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_in spread_in 0 {vdd}
Xspread spread_in 0 0 vbench vbench spread_on sky130_fd_sc_hd__inv_1
Vband4_in band4_in 0 {vdd}
Xband4 band4_in 0 0 vbench vbench band4 sky130_fd_sc_hd__inv_1
Vband3_in band3_in 0 {vdd}
Xband3 band3_in 0 0 vbench vbench band3 sky130_fd_sc_hd__inv_1
Vband2_in band2_in 0 {vdd}
Xband2 band2_in 0 0 vbench vbench band2 sky130_fd_sc_hd__inv_1
Vband1_in band1_in 0 {vdd}
Xband1 band1_in 0 0 vbench vbench band1 sky130_fd_sc_hd__inv_1
Vband0_in band0_in 0 {vdd}
Xband0 band0_in 0 0 vbench vbench band0 sky130_fd_sc_hd__inv_1

* RING RELEASE
* The ring leaves its stopped state at 1 ns, so it starts the same way every run.
Vrun_source run_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* OSCILLATOR PATH
* The idle triangle generator is its input diode alone, as in the loop bench. A kit inverter
* stands for the divider's clock input, which does not bear on the ring's frequency.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; the triangle generator's input device
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f
Xdivider_load clk 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_4

.control
set num_threads=1
save v(clk) v(preset_level)
setplot const
let high_level = supply
let half_level = supply / 2
set half = "$&half_level"
let missing = 0

* PARK LEVEL
op
let park_now = v(preset_level)
set park_value = "$&park_now"
setplot const
let park = $park_value
echo "park_level = $&park"
alter vvctrl dc = $&park

* BAND SEARCH
* Five steps from the MSB at the park level; band 0 is fastest, so a bit stays while the
* band still reaches the target. Four periods suffice to tell bands about 6% apart. A band
* with fewer than seven edges after 5 ns runs below 470 MHz and counts as slow.
* As in the logic, the band found is then set against its neighbour across the target, and
* the one nearer the target in ratio is kept. Band 0 is measured if no step kept a bit, and a
* band that a step has measured already is not measured again.
let band = 0
let band_frequency = 0
let neighbour = -1
let neighbour_frequency = 0
let measured = vector(32) * 0
let weight = 16
let stage = 0
while stage lt 7
  let trial = -1
  if stage lt 5
    let trial = band + weight
    let weight = weight / 2
  end
  if stage eq 5
    if band_frequency eq 0
      let trial = band
    end
  end
  if stage eq 6
    let neighbour = band + 1
    if band_frequency lt goal
      let neighbour = band - 1
    end
    if neighbour le 31
      let trial = neighbour
    end
    if trial ge 0
      if measured[trial] gt 0
        let neighbour_frequency = measured[trial]
        let trial = -1
      end
    end
  end
  if trial ge 0
    let level4 = high_level * (1 - floor(trial / 16))
    let level3 = high_level * (1 - (floor(trial / 8) - 2 * floor(trial / 16)))
    let level2 = high_level * (1 - (floor(trial / 4) - 2 * floor(trial / 8)))
    let level1 = high_level * (1 - (floor(trial / 2) - 2 * floor(trial / 4)))
    let level0 = high_level * (1 - (trial - 2 * floor(trial / 2)))
    alter vband4_in dc = $&level4
    alter vband3_in dc = $&level3
    alter vband2_in dc = $&level2
    alter vband1_in dc = $&level1
    alter vband0_in dc = $&level0
    tran 10p 20n 0 25p
    let clock_high = v(clk) gt const.half_level
    let last_index = length(clock_high) - 1
    let before_last = length(clock_high) - 2
    let rising = ((clock_high[1,$&last_index] - clock_high[0,$&before_last]) gt 0.5) * (time[1,$&last_index] gt 5e-9)
    let edges = mean(rising) * length(rising)
    let frequency_now = 0
    if edges ge 7
      let first = -1
      let last = -1
      meas tran first when v(clk)=$half rise=3 td=5n
      meas tran last when v(clk)=$half rise=7 td=5n
      let frequency_now = 4 / (last - first)
    end
    set frequency_value = "$&frequency_now"
    setplot const
    let frequency = $frequency_value
    echo "band_trial = $&trial $&frequency"
    let measured[trial] = frequency
    if stage lt 5
      if frequency ge goal
        let band = trial
        let band_frequency = frequency
      end
    end
    if stage eq 5
      let band_frequency = frequency
    end
    if stage eq 6
      let neighbour_frequency = frequency
    end
    destroy all
  end
  let stage = stage + 1
end
let chosen = band
if neighbour_frequency gt 0
  if abs(ln(neighbour_frequency / goal)) lt abs(ln(band_frequency / goal))
    let chosen = neighbour
  end
end
echo "band_found = $&band"
let band = chosen
echo "band = $&band"
let level4 = high_level * (1 - floor(band / 16))
let level3 = high_level * (1 - (floor(band / 8) - 2 * floor(band / 16)))
let level2 = high_level * (1 - (floor(band / 4) - 2 * floor(band / 8)))
let level1 = high_level * (1 - (floor(band / 2) - 2 * floor(band / 4)))
let level0 = high_level * (1 - (band - 2 * floor(band / 2)))
alter vband4_in dc = $&level4
alter vband3_in dc = $&level3
alter vband2_in dc = $&level2
alter vband1_in dc = $&level1
alter vband0_in dc = $&level0

* SETTLED VCTRL AND GAIN
* Two points 0.1 V either side of the park level and two secant steps find the settled vctrl;
* two points 20 mV either side of it give the gain, and the script interpolates between them.
let points = vector(6)
let freqs = vector(6)
let points[0] = park - 0.1
let points[1] = park + 0.1
let index = 0
repeat 6
  if index eq 2
    let points[2] = points[1] + (goal - freqs[1]) * (points[1] - points[0]) / (freqs[1] - freqs[0])
  end
  if index eq 3
    let points[3] = points[2] + (goal - freqs[2]) * (points[2] - points[1]) / (freqs[2] - freqs[1])
  end
  if index eq 4
    let points[4] = points[3] - 0.02
    let points[5] = points[3] + 0.02
  end
  let vctrl_now = points[index]
  if vctrl_now lt 0.3
    let vctrl_now = 0.3
  end
  if vctrl_now gt high_level - 0.3
    let vctrl_now = high_level - 0.3
  end
  let points[index] = vctrl_now
  alter vvctrl dc = $&vctrl_now
  tran 10p 20n 0 25p
  let first = -1
  let last = -1
  meas tran first when v(clk)=$half rise=3 td=5n
  meas tran last when v(clk)=$half rise=9 td=5n
  let found = (first ge 0) and (last ge 0)
  let frequency_now = 6 / (last - first)
  set found_value = "$&found"
  set frequency_value = "$&frequency_now"
  setplot const
  let missing = missing + 1 - $found_value
  let freqs[index] = $frequency_value
  echo "vctrl_$&index = $&vctrl_now"
  echo "frequency_$&index = $frequency_value"
  let index = index + 1
  destroy all
end
echo "missing_measures = $&missing"
.endc
.end

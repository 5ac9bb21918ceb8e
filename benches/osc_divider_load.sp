kimber-spread oscillator path with the whole divider held still as the shaper's load, against osc_tuning.sp
.include corner.spice
.include seed.spice
.option method=trap
* The tolerance and run sizing of osc_tuning.sp, so that the two decks differ by the divider alone.
.option reltol=2e-3

* VALUES SET BY THE BENCH
.param vctrl_low = 0.5
.param vctrl_high = 1.2
.param vctrl_top = 1.8
.param first_band = 0
.param last_band = 0
.param columns = 1
.param settle_time = 4e-9
.param periods = 6
.param steps_per_period = 50
.csparam vctrl_low = {vctrl_low}
.csparam vctrl_high = {vctrl_high}
.csparam vctrl_top = {vctrl_top}
.csparam first_band = {first_band}
.csparam last_band = {last_band}
.csparam columns = {columns}
.csparam settle_time = {settle_time}
.csparam periods = {periods}
.csparam steps_per_period = {steps_per_period}
.csparam supply = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_low}
Vhalf ref_half 0 0

* LOGIC LEVELS
* Each bench source drives a kit inverter, so a code bit is the inverse of its source.
Venable_in enable_in 0 0
Xenable_drive enable_in 0 0 vbench vbench enable sky130_fd_sc_hd__inv_1
Vspread_on_in spread_on_in 0 {vdd}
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
* The ring starts from rest at 1 ns in every trial, because an open band's plate keeps the level a start leaves.
Vrun_source run_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* OSCILLATOR PATH
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; the triangle generator's input diode
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

* DIVIDER HELD STILL
* The whole divider, ratio 32 and run low, checks the input devices that stand for it in osc_tuning.sp.
Vin_ratio5 ratio5_in 0 0
Xratio5_drive ratio5_in 0 0 vbench vbench ratio5 sky130_fd_sc_hd__inv_1
Vratio_low_in ratio_low_in 0 {vdd}
Xratio_low_drive ratio_low_in 0 0 vbench vbench ratio_low sky130_fd_sc_hd__inv_1
Vdivider_run_in divider_run_in 0 {vdd}
Xdivider_run_drive divider_run_in 0 0 vbench vbench divider_run sky130_fd_sc_hd__inv_1
Xdivider clk ref_half ratio5 ratio_low ratio_low ratio_low ratio_low ratio_low divider_run feedback vdd 0 divider

.control
op
let park_op = v(preset_level)
set park_text = $&park_op
setplot const
let park = $park_text
echo "park_level = $&park"
save clk
let mid = supply / 2
set mid_text = $&mid
set settle_text = $&settle_time
let missing = 0
let edge_first = 0
let edge_last = 0
let trial = 0

* BANDS AT BOTH ENDS, THEN BAND 0 AT THE TOP OF THE CONTROL RANGE
* Each trial is sized from the last one's frequency; a band runs at most 9% slower than the one before.
let expected = 800e6
let column = 0
while column lt columns
  let band = first_band
  if column eq 2
    let band = 0
    let last = 0
  else
    let last = last_band
  end
  if column eq 0
    let level = vctrl_low
  end
  if column eq 1
    let level = vctrl_high
  end
  if column eq 2
    let level = vctrl_top
  end
  alter vvctrl dc = $&level
  while band le last
    let bit = 4
    while bit ge 0
      let weight = 2^bit
      let input = supply * (1 - floor(band/weight) + 2*floor(band/(2*weight)))
      alter vin_band$&bit dc = $&input
      let bit = bit - 1
    end

*   FREQUENCY OF ONE TRIAL
*   Rising edges of clk from the second after the settling time, because meas interpolates an edge that
*   straddles td differently from wrdata's samples. A run is sized for 0.9 times the expected frequency, with
*   steps_per_period at the expected one, and repeated from its own estimate when it held too few edges or ran
*   more than 1.25 times faster. A count comes from a mean times a length, so it is rounded before it is compared.
    let counted = 0
    let frequency = 0
    let accepted = 0
    let attempt = 0
    while attempt lt 4
      let stop = settle_time + (periods + 2.5) / (0.9 * expected)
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
      set file = tune_{$&band}_{$&column}.txt
      wrdata $file v(clk)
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
    echo "trial $&trial band $&band column $&column vctrl $&level frequency $&frequency first $&edge_first last $&edge_last file $file"
    if band eq first_band
      let column_start = frequency
    end
    let expected = frequency
    let trial = trial + 1
    let band = band + 1
  end
  let column = column + 1
  let expected = 1.25 * column_start
end
echo "missing = $&missing"
.endc
.end

kimber-spread oscillator path, band search at the filter's park level and control voltage for a target
.include corner.spice
.include seed.spice
.option method=trap

* VALUES SET BY THE BENCH
* A target of 0 is skipped. A given band of -1 takes the band that the search finds. With ends 0 the search
* alone runs; secant needs the ends. With park_sizing 0 every trial is run and sized from the one before.
.param target_1 = 400e6
.param target_2 = 600e6
.param target_3 = 800e6
.param given_1 = -1
.param given_2 = -1
.param given_3 = -1
.param search = 1
.param ends = 1
.param secant = 1
.param secant_steps = 4
.param park_sizing = 1
.param tolerance = 1e-3
.param vctrl_low = 0.5
.param vctrl_high = 1.2
.param settle_time = 4e-9
.param periods = 6
.param steps_per_period = 50
.csparam target_1 = {target_1}
.csparam target_2 = {target_2}
.csparam target_3 = {target_3}
.csparam given_1 = {given_1}
.csparam given_2 = {given_2}
.csparam given_3 = {given_3}
.csparam search = {search}
.csparam ends = {ends}
.csparam secant = {secant}
.csparam secant_steps = {secant_steps}
.csparam park_sizing = {park_sizing}
.csparam tolerance = {tolerance}
.csparam vctrl_low = {vctrl_low}
.csparam vctrl_high = {vctrl_high}
.csparam settle_time = {settle_time}
.csparam periods = {periods}
.csparam steps_per_period = {steps_per_period}
.csparam supply = {vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_low}

* OSCILLATOR PATH
* The instances that osc_spread.sp shares come first and in its order, so that a mismatch sample draws the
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

* TRIANGLE GENERATOR'S INPUT DIODE
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; the triangle generator's input diode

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

* BANDS MEASURED AT THE PARK LEVEL
* With park_sizing 1, a band measured at the park level is not run again for a later step or target, and its
* trial line names the first run's waveform. The period of the last such band, and the period per band step
* between the last two, size the next trial at the park level, because a run sized from the trial before misses
* the bands that the search jumps to and is run again. Until a second band is known, a band step adds 4.2% of
* the first band's period, as in the tuning tables at tt, ss and ff.
let park_trials = vector(32) * 0 - 1
let park_frequencies = vector(32) * 0
let park_firsts = vector(32) * 0
let park_lasts = vector(32) * 0
let reference_band = -1
let reference_period = 0
let period_step = 0

* TRIALS
* One loop runs every trial; phase says which step of a target's sequence it is.
* 0: binary search from the slowest band, clearing each bit while the band counts at or under the target
* 1: the found band at the park level, when no trial measured it
* 2: its faster neighbour, and the one whose frequency at the park level is nearer the target is chosen
* 3, 4: the chosen band at both ends of the control range, unless ends is 0
* 5: secant steps on vctrl inside the chosen band
* The first trial is sized for the target, and the ends and the secant steps from the trial before them, whatever
* park_sizing says. At the fast bands the ring has not settled after 4 ns, and an end sized otherwise moved by 0.16%.
let targets = vector(3)
let givens = vector(3)
let targets[0] = target_1
let targets[1] = target_2
let targets[2] = target_3
let givens[0] = given_1
let givens[1] = given_2
let givens[2] = given_3
let k = 0
let phase = 6
while k lt 3 and trial lt 60
  if phase eq 6
    let target = targets[k]
    let expected = target
    let band = 31
    let bit = 4
    let known = 0
    let phase = 3
    if search eq 1
      let phase = 0
    end
    let chosen = givens[k]
  end
  if target le 0
    let k = k + 1
    let phase = 6
  else
    let level = park
    if phase eq 0
      let trial_band = band - 2^bit
    end
    if phase eq 1
      let trial_band = band
    end
    if phase eq 2
      let trial_band = band - 1
    end
    if phase eq 3
      let trial_band = chosen
      let level = vctrl_low
    end
    if phase eq 4
      let trial_band = chosen
      let level = vctrl_high
    end
    if phase eq 5
      let trial_band = chosen
      let level = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
      if level lt 0.3
        let level = 0.3
      end
      if level gt supply - 0.3
        let level = supply - 0.3
      end
    end
    alter vvctrl dc = $&level
    let bit_index = 4
    while bit_index ge 0
      let weight = 2^bit_index
      let input = supply * (1 - floor(trial_band/weight) + 2*floor(trial_band/(2*weight)))
      alter vin_band$&bit_index dc = $&input
      let bit_index = bit_index - 1
    end

*   EXPECTED FREQUENCY
    let reused = -1
    if phase le 2 and park_sizing eq 1
      let reused = park_trials[trial_band]
    end
    if park_sizing eq 1 and phase le 2 and reference_band ge 0
      let expected = 1 / (reference_period + period_step * (trial_band - reference_band))
    end

  *   FREQUENCY OF ONE TRIAL
  *   Rising edges of clk from the second after the settling time, because meas interpolates an edge that
*   straddles td differently from wrdata's samples. A run is sized for 0.8 times the expected frequency, with
  *   steps_per_period at the expected one, and repeated from its own estimate when it held too few edges or ran
  *   more than 1.25 times faster. A count comes from a mean times a length, so it is rounded before it is compared.
      let counted = 0
      let frequency = 0
      let accepted = 0
      let attempt = 0
      if reused ge 0
        let frequency = park_frequencies[trial_band]
        let edge_first = park_firsts[trial_band]
        let edge_last = park_lasts[trial_band]
        set file = search_{$&reused}.txt
        let accepted = 1
        let attempt = 4
      end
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
        set file = search_{$&trial}.txt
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
    if phase le 2 and accepted eq 1 and reused lt 0
      let park_trials[$&trial_band] = trial
      let park_frequencies[$&trial_band] = frequency
      let park_firsts[$&trial_band] = edge_first
      let park_lasts[$&trial_band] = edge_last
      if reference_band ge 0 and reference_band ne trial_band
        let period_step = (1 / frequency - reference_period) / (trial_band - reference_band)
      end
      if reference_band lt 0
        let period_step = 0.042 / frequency
      end
      let reference_band = trial_band
      let reference_period = 1 / frequency
    end
    echo "trial $&trial phase $&phase target $&target band $&trial_band vctrl $&level frequency $&frequency first $&edge_first last $&edge_last file $file"
    let trial = trial + 1
    let expected = frequency

*   NEXT STEP
    let next = phase
    if phase eq 0
      if frequency le target
        let band = trial_band
        let band_frequency = frequency
        let known = 1
      end
      let bit = bit - 1
      if bit lt 0
        let next = 1
        if known eq 1
          let next = 2
        end
      end
    end
    if phase eq 1
      let band_frequency = frequency
      let next = 2
    end
    if phase eq 2
      let band_error = abs(ln(band_frequency / target))
      let neighbour_error = abs(ln(frequency / target))
      let found = band
      if neighbour_error lt band_error
        let found = band - 1
      end
      echo "found $&k band $&found"
      if chosen lt 0
        let chosen = found
      end
      let next = 3
      if ends eq 0
        let next = 6
      end
    end
    if next eq 2 and band eq 0
      let band_error = 0
      let found = 0
      echo "found $&k band $&found"
      if chosen lt 0
        let chosen = found
      end
      let next = 3
      if ends eq 0
        let next = 6
      end
    end
    if phase eq 3
      let v0 = level
      let f0 = frequency
      let next = 4
    end
    if phase eq 4
      let v1 = level
      let f1 = frequency
      let steps = 0
      let next = 6
      if secant eq 1
        let next = 5
      end
    end
    if phase eq 5
      let v0 = v1
      let f0 = f1
      let v1 = level
      let f1 = frequency
      let steps = steps + 1
      if abs(frequency / target - 1) lt tolerance or steps ge secant_steps
        let next = 6
      end
    end
    let phase = next
    if phase eq 6
      let k = k + 1
    end
  end
end
echo "missing = $&missing"
.endc
.end

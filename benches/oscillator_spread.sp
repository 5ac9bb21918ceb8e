kimber-spread oscillator cell alone: band and control current for the target, then the servo's extremes held
.include corner.spice
.include seed.spice
.include loads.spice
.include stimulus.spice
.option method=trap

* VALUES SET BY THE BENCH
* The held currents are ratios of the cell's own i_copy: centre_ratio at each input, and threshold_ratio the
* difference between them at either extreme.
.param target = 800e6
.param start_current = 22.8e-6
.param centre_ratio = 0.5
.param threshold_ratio = 0.0390625
.param cascode_ratio = 0.03125
.param servo_steps = 3
.param secant_steps = 4
.param tolerance = 1e-3
.param settle_time = 6e-9
.param periods = 10
.param steps_per_period = 50
.csparam target = {target}
.csparam start_current = {start_current}
.csparam centre_ratio = {centre_ratio}
.csparam threshold_ratio = {threshold_ratio}
.csparam cascode_ratio = {cascode_ratio}
.csparam servo_steps = {servo_steps}
.csparam secant_steps = {secant_steps}
.csparam tolerance = {tolerance}
.csparam settle_time = {settle_time}
.csparam periods = {periods}
.csparam steps_per_period = {steps_per_period}
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* OSCILLATOR CELL
* Ammeters sit in i_vi, i_copy, mod_p and mod_n at the cell's ports.
Xoscillator i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run
+ clk phase1 phase2 phase3 vdd 0 oscillator
Vvi_probe i_vi i_vi_t 0
Vcopy_probe i_copy_t i_copy 0
Vmod_p_probe mod_p mod_p_t 0
Vmod_n_probe mod_n mod_n_t 0

* CLOCK LOAD
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

* DIVIDER HELD STILL
* Held still, the divider shows clk its synchroniser clock inverter and its clock gate with enable low, as in
* the path decks.
XMsync_p sync_clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_n sync_clock_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsync_load_p sync_clock sync_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMsync_load_n sync_clock sync_clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMgate_clock_p gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_enable_p gate_b 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_clock_n gate_b clk gate_stack 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMgate_enable_n gate_stack 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* V-I OUTPUT
* The control current is sunk as the V-I converter sinks it, a long mirror under its wide enable switch.
Ivi_reference vbench vi_reference {start_current}
XMvi_reference vi_reference vi_reference 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMvi_sink vi_summed vi_reference 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMvi_enable i_vi_t enable vi_summed 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRIANGLE GENERATOR'S INPUT DIODE
XMcopy_diode i_copy_t i_copy_t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32 ; the triangle generator's input diode

* MODULATION OUTPUTS
* Each input is sunk as the triangle generator's pair sinks it: a pair unit over a cascode and a tail of the
* same sizes. The tails mirror bench references, which the control loop sets from the measured i_copy. The
* pair's gates sit on a replica of its centre level and the cascodes on a replica of its cascode bias.
Icentre_reference vbench centre_gate {start_current * 0.3}
XMcentre_gate centre_gate centre_gate centre_foot 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcentre_foot centre_foot centre_foot 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Icascode_reference vbench cascode_gate {start_current * 0.01}
XMcascode_gate cascode_gate cascode_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Ip_reference vbench p_reference {start_current * 0.3}
XMp_reference p_reference p_reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_tail p_tail p_reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_cascode p_source cascode_gate p_tail 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp_pair mod_p_t centre_gate p_source 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
In_reference vbench n_reference {start_current * 0.3}
XMn_reference n_reference n_reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn_tail n_tail n_reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn_cascode n_source cascode_gate n_tail 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn_pair mod_n_t centre_gate n_source 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save clk vvi_probe#branch vcopy_probe#branch vmod_p_probe#branch vmod_n_probe#branch
setplot const
let mid = supply / 2
set mid_text = $&mid
set settle_text = $&settle_time
let missing = 0
let edge_first = 0
let edge_last = 0
let trial = 0
let copy = 0
let mod_p = 0
let mod_n = 0
let vi = 0
let op_copy = 0
let op_p = 0
let op_n = 0
let reference_p = start_current * 0.3
let reference_n = start_current * 0.3
let band_frequencies = vector(32) * 0
let band_trials = vector(32) * 0 - 1

* TRIALS
* One loop runs every trial; phase says which step it is.
* 0: binary search from the slowest band at the start current, clearing each bit while the band counts at or
*    under the target
* 1: the found band, when no trial measured it
* 2: its faster neighbour, and the one whose frequency is nearer the target is chosen
* 3: secant steps on the control current inside the chosen band, the first one proportional, each kept within
*    half and twice the start current
* 4, 5: the best current held with the inputs at the upper and then the lower extreme
* Phases 0 to 3 hold both inputs at the centre current. A band already measured at the start current is not run
* again, and its first trial stands for it.
let phase = 0
let band = 31
let bit = 4
let known = 0
let current = start_current
let expected = target
while phase lt 6 and trial lt 20
  let side = 0
  if phase eq 0
    let trial_band = band - 2^bit
  end
  if phase eq 1
    let trial_band = band
  end
  if phase eq 2
    let trial_band = band - 1
  end
  if phase ge 3
    let trial_band = chosen
    if current lt start_current / 2
      let current = start_current / 2
    end
    if current gt 2 * start_current
      let current = 2 * start_current
    end
  end
  if phase eq 4
    let side = 1
  end
  if phase eq 5
    let side = -1
  end
  let reused = -1
  if phase le 2
    let reused = band_trials[trial_band]
  end

  if reused lt 0
    alter ivi_reference dc = $&current
    let index = 4
    while index ge 0
      let weight = 2^index
      let input = supply * (1 - floor(trial_band/weight) + 2*floor(trial_band/(2*weight)))
      set source = vband{$&index}_in
      alter $source dc = $&input
      let index = index - 1
    end

*   HELD CURRENTS
*   Operating points with the ring stopped; each step scales a reference by the ratio of the wanted current,
*   from this step's i_copy, to the measured one.
    let step = 0
    while step lt servo_steps
      alter ip_reference dc = $&reference_p
      alter in_reference dc = $&reference_n
      let centre_current = op_copy * centre_ratio
      if centre_current le 0
        let centre_current = current * 0.3
      end
      let cascode_current = centre_current * cascode_ratio / centre_ratio
      alter icentre_reference dc = $&centre_current
      alter icascode_reference dc = $&cascode_current
      op
      let const.op_copy = i(vcopy_probe)
      let const.op_p = i(vmod_p_probe)
      let const.op_n = i(vmod_n_probe)
      set finished = $curplot
      setplot const
      destroy $finished
      let want_p = op_copy * (centre_ratio + side * threshold_ratio / 2)
      let want_n = op_copy * (centre_ratio - side * threshold_ratio / 2)
      if op_p gt 0 and op_n gt 0
        let reference_p = reference_p * want_p / op_p
        let reference_n = reference_n * want_n / op_n
      end
      let step = step + 1
    end
    alter ip_reference dc = $&reference_p
    alter in_reference dc = $&reference_n

*   FREQUENCY OF ONE TRIAL
*   Rising edges of clk from the second after the settling time, as in the path decks. A run is sized for 0.8
*   times the expected frequency, with steps_per_period at the expected one, and repeated from its own estimate
*   when it held too few edges or ran more than 1.25 times faster.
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
      set file = trial_{$&trial}.txt
      wrdata $file v(clk)
      let copy = 0
      let mod_p = 0
      let mod_n = 0
      let vi = 0
      meas tran copy avg i(vcopy_probe) from=$settle_text to=$&stop
      meas tran mod_p avg i(vmod_p_probe) from=$settle_text to=$&stop
      meas tran mod_n avg i(vmod_n_probe) from=$settle_text to=$&stop
      meas tran vi avg i(vvi_probe) from=$settle_text to=$&stop
      let const.copy = copy
      let const.mod_p = mod_p
      let const.mod_n = mod_n
      let const.vi = vi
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
    if phase le 2
      let band_trials[$&trial_band] = trial
      let band_frequencies[$&trial_band] = frequency
    end
    echo "trial $&trial phase $&phase side $&side band $&trial_band current $&current frequency $&frequency first $&edge_first last $&edge_last copy $&copy mod_p $&mod_p mod_n $&mod_n vi $&vi op_copy $&op_copy op_p $&op_p op_n $&op_n file $file"
    let trial = trial + 1
    let expected = frequency
  else
    let frequency = band_frequencies[trial_band]
  end

* NEXT STEP
  let next = phase
  if phase eq 0
    if frequency le target
      let band = trial_band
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
    let next = 2
  end
  if phase eq 2
    let chosen = band
    if abs(ln(frequency / target)) lt abs(ln(band_frequencies[band] / target))
      let chosen = band - 1
    end
    echo "found 0 band $&chosen"
    let c0 = start_current
    let f0 = band_frequencies[chosen]
    let best_current = c0
    let best_error = abs(f0 / target - 1)
    let current = c0 * target / f0
    let steps = 0
    let next = 3
  end
  if next eq 2 and band eq 0
    let chosen = 0
    echo "found 0 band $&chosen"
    let c0 = start_current
    let f0 = band_frequencies[0]
    let best_current = c0
    let best_error = abs(f0 / target - 1)
    let current = c0 * target / f0
    let steps = 0
    let next = 3
  end
  if phase eq 3
    if abs(frequency / target - 1) lt best_error
      let best_error = abs(frequency / target - 1)
      let best_current = current
    end
    let steps = steps + 1
    if best_error lt tolerance or steps ge secant_steps
      let current = best_current
      echo "chosen 0 band $&chosen current $&current"
      let next = 4
    else
      let c1 = current
      if frequency eq f0
        let current = c1 * target / frequency
      else
        let current = c1 + (target - frequency) * (c1 - c0) / (frequency - f0)
      end
      let c0 = c1
      let f0 = frequency
    end
  end
  if phase eq 4
    let next = 5
  end
  if phase eq 5
    let next = 6
  end
  let phase = next
end
echo "missing = $&missing"
quit
.endc
.end

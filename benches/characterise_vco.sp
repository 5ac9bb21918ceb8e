characterise: oscillator tuning table, every band started from rest at each vctrl point
.include corner.spice
.param vctrl_low = 0.5
.param vctrl_middle = 0.85
.param vctrl_high = 1.2
.param band_first = 0
.param band_count = 32
.csparam supply = {vdd}
.csparam point_0 = {vctrl_low}
.csparam point_1 = {vctrl_middle}
.csparam point_2 = {vctrl_high}
.csparam band_start = {band_first}
.csparam bands = {band_count}
.option method=trap
* At ss, gmin stepping found a false operating point with a node of the detector's window ramp at 13 V,
* so an operating point that plain Newton misses is found by source stepping.
.option gminsteps=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Ibias vbench bias_in 10u
Vvctrl vctrl 0 {vctrl_middle}

* STATIC CODES
* Each code is a kit inverter driven by a bench source, so a source at 0 sets its bit.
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
* run rises at 1 ns through 100 ohm and two kit inverters, so every trial starts the ring from rest.
Vrun_source run_source 0 pwl(0 0 1e-9 0 1.1e-9 {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench run sky130_fd_sc_hd__inv_1

* OSCILLATOR PATH
* The idle triangle generator is its input diode alone. The divider held still is left out: it adds
* under 0.01% to the frequency and 3.6 times the CPU, and the ring deck checks that at each corner.
Xbias bias_in enable bias_pump bias_vi preset_level vdd 0 bias
Xpump_reference bias_pump enable vdd 0 pump_reference
Xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
Xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
XMcopy_diode i_copy i_copy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
Xbuffer clk clk_out vdd 0 output_buffer
Cload clk_out 0 100f

.control
let half = supply / 2
let points = vector(3)
let points[0] = point_0
let points[1] = point_1
let points[2] = point_2
save clk

* TUNING TABLE
* Frequency from the third to the sixth rising clk edge after release, at about 45 time steps a period.
* A band's run stops 15% past the time its neighbour took to reach the sixth edge, since a band is at
* most 12% slower than the one before it and its start from rest takes fewer of its own periods. The
* first band of each point gets eight and a half expected periods. A trial with too few edges runs
* again, longer, so that no measure is left unfound, and keeps its time step: a retry that also took
* 2.5 times the step read two bands at ss 0.6% low. Results pass through strings because every vector
* made after a run is destroyed with it.
let expected = 1.6e-9
let band_zero = expected
let reach = 0
let point = 0
while point lt 3
  let level = points[point]
  alter vvctrl dc = $&level
  let band = band_start
  while band lt band_start + bands
    foreach bit 4 3 2 1 0
      let weight = 2 ^ $bit
      let set = floor(band / weight) - 2 * floor(band / (2 * weight))
      let source = supply * (1 - set)
      alter vband{$bit}_in dc = $&source
    end
    let trial = 32 * point + band
    let stop = 1e-9 + 8.5 * expected
    if band gt band_start
      let stop = 1e-9 + 1.15 * reach
    end
    let attempt = 0
    let rises = 0
    while (rises lt 6) and (attempt lt 3)
      let tmax = expected / 50
      tran 10p $&stop 0 $&tmax
      let samples = length(time)
      let digital = v(clk) gt half
      let change = digital[1,samples-1] - digital[0,samples-2]
      let found = mean(change gt 0.5) * (samples - 1)
      set period_value = 0
      set reach_value = 0
      if found ge 6
        meas tran edge_first when v(clk)=$&half rise=3
        meas tran edge_last when v(clk)=$&half rise=6
        echo "edge_first_$&trial = $&edge_first"
        echo "edge_last_$&trial = $&edge_last"
        let period = (edge_last - edge_first) / 3
        set period_value = "$&period"
        let reached = edge_last - 1e-9
        set reach_value = "$&reached"
      end
      set found_value = "$&found"
      setplot const
      destroy all
      let rises = $found_value
      if rises lt 6
        let stop = 1e-9 + 2.5 * (stop - 1e-9)
      else
        let expected = 1.12 * $period_value
        let reach = $reach_value
      end
      let attempt = attempt + 1
    end
    if band eq band_start
      let band_zero = expected
    end
    let band = band + 1
  end
  let expected = band_zero
  let point = point + 1
end
.endc
.end

kimber-spread divider over a sweep of input frequencies above the oscillator's fastest
.include corner.spice
.include seed.spice
.option method=trap
* KLU takes the same steps and iterations here as the default solver, in 12% less CPU.
.option klu

* VALUES SET BY THE BENCH
* The sweep runs fastest times each factor; a confirm frequency above 0 runs that one frequency alone.
.param fastest = 1.2e9
.param ratio = 16
.param confirm = 0
.param periods = 2
.csparam fastest = {fastest}
.csparam ratio = {ratio}
.csparam confirm = {confirm}
.csparam periods = {periods}
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* RATIO
* Each bench source drives a kit inverter, so a code bit is the inverse of its source.
Vin_ratio5 ratio5_in 0 {vdd}
Xratio5_drive ratio5_in 0 0 vbench vbench ratio5 sky130_fd_sc_hd__inv_1
Vin_ratio4 ratio4_in 0 0
Xratio4_drive ratio4_in 0 0 vbench vbench ratio4 sky130_fd_sc_hd__inv_1
Vin_ratio3 ratio3_in 0 {vdd}
Xratio3_drive ratio3_in 0 0 vbench vbench ratio3 sky130_fd_sc_hd__inv_1
Vin_ratio2 ratio2_in 0 {vdd}
Xratio2_drive ratio2_in 0 0 vbench vbench ratio2 sky130_fd_sc_hd__inv_1
Vin_ratio1 ratio1_in 0 {vdd}
Xratio1_drive ratio1_in 0 0 vbench vbench ratio1 sky130_fd_sc_hd__inv_1
Vin_ratio0 ratio0_in 0 {vdd}
Xratio0_drive ratio0_in 0 0 vbench vbench ratio0 sky130_fd_sc_hd__inv_1

* CLOCKS
* The input clock and ref_half come through 100 ohm and two kit inverters. ref_half rises at 3 ns, so the run
* request of 1 ns is retimed at once.
Vclk_source clk_source 0 pulse(0 {vdd} 0.2n 60p 60p 0.36n 0.8n)
Rclk_source clk_source clk_r 100
Xclk_first clk_r 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_2
Xclk_second clk_b 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4
Vref_half_source ref_half_source 0 pulse(0 {vdd} 3n 100p 100p 19.9n 40n)
Rref_half_source ref_half_source ref_half_r 100
Xref_half_first ref_half_r 0 0 vbench vbench ref_half_b sky130_fd_sc_hd__inv_2
Xref_half_second ref_half_b 0 0 vbench vbench ref_half sky130_fd_sc_hd__inv_4
Vrun_source run_source 0 pwl(0 0 1n 0 1.1n {vdd})
Rrun_source run_source run_r 100
Xrun_first run_r 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1
Xrun_second run_b 0 0 vbench vbench divider_run sky130_fd_sc_hd__inv_1

* DIVIDER AND ITS LOAD
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 divider_run feedback vdd 0 divider
Xfeedback_load feedback 0 0 vbench vbench feedback_b sky130_fd_sc_hd__inv_1

.control
save clk feedback
setplot const
let bit = 5
while bit ge 0
  let weight = 2^bit
  let input = supply * (1 - floor(ratio/weight) + 2*floor(ratio/(2*weight)))
  alter vin_ratio$&bit dc = $&input
  let bit = bit - 1
end
compose factors values 1.1 1.5 2.0
let count = length(factors)
if confirm gt 0
  let count = 1
end
let trial = 0
while trial lt count
  let frequency = fastest * factors[trial]
  if confirm gt 0
    let frequency = confirm
  end
  let period = 1 / frequency
  let edge = 0.15 * period
  if edge gt 60e-12
    let edge = 60e-12
  end
  let high = period / 2 - edge
  alter @vclk_source[pulse] = [ 0 $&supply 0.2e-9 $&edge $&edge $&high $&period ]
  let stop = 5e-9 + (periods + 1) * ratio * period + 3 * period
  let step = 0.03 * period
  tran 5p $&stop 0 $&step
  set file = divider_{$&trial}.txt
  wrdata $file v(clk) v(feedback)
  echo "trial $&trial ratio $&ratio frequency $&frequency file $file"
  set finished = $curplot
  setplot const
  destroy $finished
  let trial = trial + 1
end
.endc
.end

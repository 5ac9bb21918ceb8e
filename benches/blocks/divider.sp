divider bench: ratios 16 to 32, release latency, speed, clk load and power
.include corner.spice
.include $ROOT/analog/ref_halver.sp
.include $ROOT/analog/divider_cell.sp
.include $ROOT/analog/divider.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option method=trap
.param fclk=800e6 phase=0 b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 hold_from=1u hold_to=2u
.csparam supply={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}

* CLK DRIVER STANDING IN FOR THE EDGE SHAPER
Vclk clk_source 0 pulse(0 {vdd} {1n+phase/fclk} 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk clk_source clk_drive 100
Xclk1 clk_drive 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
Xclk2 clk_mid 0 0 vdd vdd clk_shaped sky130_fd_sc_hd__inv_4
Vclk_meter clk_shaped clk 0

* REFERENCE AND HALVER
Vref ref_source 0 pulse(0 {vdd} 1n 60p 60p 9.94n 20n)
Rref ref_source ref_drive 100
Xref1 ref_drive 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_2
Xref2 ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
Vreset reset_source 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
Xreset reset_source 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
Xhalver ref reset ref_half vdd 0 ref_halver
Xpfd_ref ref_half 0 0 vdd vdd pfd_ref_load sky130_fd_sc_hd__inv_4

* RUN AND RATIO
* run rises at 8 ns, so the releasing ref_half edge is the first one, near 21 ns.
Vrun run_source 0 pwl(0 0 8n 0 8.06n {vdd} {hold_from} {vdd} {hold_from+60p} 0 {hold_to} 0 {hold_to+60p} {vdd})
Rrun run_source run_drive 100
Xrun run_drive 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
Vr5 r5 0 {b5*vdd}
Vr4 r4 0 {b4*vdd}
Vr3 r3 0 {b3*vdd}
Vr2 r2 0 {b2*vdd}
Vr1 r1 0 {b1*vdd}
Vr0 r0 0 {b0*vdd}
Xr5 r5 0 0 vdd vdd ratio5 sky130_fd_sc_hd__buf_1
Xr4 r4 0 0 vdd vdd ratio4 sky130_fd_sc_hd__buf_1
Xr3 r3 0 0 vdd vdd ratio3 sky130_fd_sc_hd__buf_1
Xr2 r2 0 0 vdd vdd ratio2 sky130_fd_sc_hd__buf_1
Xr1 r1 0 0 vdd vdd ratio1 sky130_fd_sc_hd__buf_1
Xr0 r0 0 0 vdd vdd ratio0 sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
Xdivider clk ref_half ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 run feedback vdd_divider 0 divider
Xpfd_feedback feedback 0 0 vdd vdd pfd_feedback_load sky130_fd_sc_hd__inv_4

.control
set wr_singlescale
let half = supply/2
let checks_failed = 0

* RESULTS KEPT ACROSS RUNS
* Vectors made after a tran belong to its plot and go with destroy, so every result is declared here first.
let first_latency = 0
let output_delay = 0
let clk_input_ff = 0
let power_uw = 0
let second_latency = 0
let fmax = 0
let stop_sweep = 0

* RELEASE LATENCY OVER FOUR CLK PHASES, 800 MHZ, N = 32
* The first phase also gives the clk pin charge on one rising edge and the supply power.
let period = 1.25n
let latency_min = 1
let latency_max = -1
foreach phase 0 0.25 0.5 0.75
  alterparam fclk = 800e6
  alterparam phase = $phase
  alterparam b5 = 1
  alterparam b4 = 0
  alterparam b3 = 0
  alterparam b2 = 0
  alterparam b1 = 0
  alterparam b0 = 0
  reset
  save v(feedback) v(ref_half) v(xdivider.clock_gated) i(Vclk_meter) i(Vdivider)
  tran 25p 110n
  let release = -1
  let first = -1
  let second = -1
  let third = -1
  meas tran release when v(ref_half)=half rise=1 td=9n
  meas tran first when v(feedback)=half rise=1
  meas tran second when v(feedback)=half rise=2
  let latency = first - release - 32*period
  if release < 0 | first < 0 | second < 0 | abs(second - first - 32*period) > 0.25*period
    let checks_failed = checks_failed + 1
  end
  if latency < latency_min
    let latency_min = latency
  end
  if latency > latency_max
    let latency_max = latency
  end
  if $phase = 0
    let first_latency = latency
    let gated_first = -1
    meas tran gated_first when v(xdivider.clock_gated)=half rise=1
    let output_delay = first - gated_first - 30*period
    let charge_from = 1n + 79.7*period
    let charge_to = 1n + 80.45*period
    meas tran clk_charge integ i(Vclk_meter) from=$&charge_from to=$&charge_to
    meas tran supply_current avg i(Vdivider) from=first to=second
    let clk_input_ff = clk_charge/supply*1e15
    let power_uw = -supply_current*supply*1e6
  end
  destroy all
end

* HOLD AND SECOND RELEASE, 800 MHZ, N = 23
* run falls in the middle of a count and rises again before the ref_half edge at 101 ns, which has
* the same clk phase as the first release.
alterparam fclk = 800e6
alterparam phase = 0
alterparam b5 = 0
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam hold_from = 62n
alterparam hold_to = 90n
reset
save v(feedback) v(ref_half)
tran 25p 165n
let second_release = -1
let second_first = -1
let second_next = -1
meas tran hold_level max v(feedback) from=68n to=101n
meas tran second_release when v(ref_half)=half rise=1 td=92n
meas tran second_first when v(feedback)=half rise=1 td=92n
meas tran second_next when v(feedback)=half rise=2 td=92n
let second_latency = second_first - second_release - 23*period
if second_release < 0 | second_first < 0 | second_next < 0 | hold_level > 0.1*supply
  let checks_failed = checks_failed + 1
end
if abs(second_latency - first_latency) > 20p | abs(second_next - second_first - 23*period) > 0.25*period
  let checks_failed = checks_failed + 1
end
destroy all
alterparam hold_from = 1u
alterparam hold_to = 2u

* SPEED OVER FIVE RATIOS
* Frequencies step up until a ratio fails, the hardest ratios first, and the highest passing one is kept.
* The first feedback edge must come from the (N - 1)th gated clk edge, checked against the output
* delay of the 800 MHz run, because the latency alone cannot tell a count that is one short.
* The feedback pulse lasts two or three clk periods, so above 1.67 GHz it is only held to 1.5 periods.
foreach f 350e6 800e6 1.2e9 1.4e9 1.6e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9
  let freq_fails = 0
  foreach n 31 32 16 17 23
    if stop_sweep = 0
      let nr = $n
      let bit0 = nr - 2*floor(nr/2)
      let bit1 = floor(nr/2) - 2*floor(nr/4)
      let bit2 = floor(nr/4) - 2*floor(nr/8)
      let bit3 = floor(nr/8) - 2*floor(nr/16)
      let bit4 = floor(nr/16) - 2*floor(nr/32)
      let bit5 = floor(nr/32)
      alterparam fclk = $f
      alterparam phase = 0
      alterparam b0 = $&bit0
      alterparam b1 = $&bit1
      alterparam b2 = $&bit2
      alterparam b3 = $&bit3
      alterparam b4 = $&bit4
      alterparam b5 = $&bit5
      reset
      let period = 1/$f
      let tstep = period/40
      let tstop = 23n + 3.6*nr*period
      save v(feedback) v(ref_half) v(xdivider.clock_gated)
      tran $&tstep $&tstop
      let fails = 0
      let release = -1
      meas tran release when v(ref_half)=half rise=1 td=9n
      meas tran held_level max v(feedback) from=2n to=release
      if release < 0 | held_level > 0.1*supply
        let fails = fails + 1
      end
      let gated_first = -1
      meas tran gated_first when v(xdivider.clock_gated)=half rise=1
      let previous = release + nr*period
      let k = 1
      while k <= 3
        let edge = -1
        let fall = -1
        meas tran edge when v(feedback)=half rise=$&k
        meas tran fall when v(feedback)=half fall=$&k
        let width = fall - edge
        let width_floor = 0.9n
        if 1.5*period < width_floor
          let width_floor = 1.5*period
        end
        if edge < 0 | fall < 0 | width < width_floor
          let fails = fails + 1
        end
        if k = 1
          let sweep_latency = edge - release - nr*period
          let sweep_delay = edge - gated_first - (nr - 2)*period
          if sweep_latency < 0 | sweep_latency > latency_max + period | abs(sweep_delay - output_delay) > 0.3*period
            let fails = fails + 1
          end
        else
          if abs(edge - previous - nr*period) > 0.25*period
            let fails = fails + 1
          end
        end
        let previous = edge
        let k = k + 1
      end
      let fmhz = $f/1e6
      echo "sweep f=$&fmhz MHz N=$&nr failures=$&fails"
      let freq_fails = freq_fails + fails
      if fails > 0
        let stop_sweep = 1
      end
      destroy all
    end
  end
  if stop_sweep = 0
    let fmax = $f
  end
end

let fmax_mhz = fmax/1e6
let latency_min_ps = latency_min*1e12
let latency_max_ps = latency_max*1e12
echo "divider_fmax_mhz = $&fmax_mhz"
echo "divider_latency_min_ps = $&latency_min_ps"
echo "divider_latency_max_ps = $&latency_max_ps"
echo "divider_clk_input_ff = $&clk_input_ff"
echo "divider_power_800_uw = $&power_uw"
let second_latency_ps = second_latency*1e12
echo "divider_second_release_latency_ps = $&second_latency_ps"
let output_delay_ps = output_delay*1e12
echo "divider_output_delay_ps = $&output_delay_ps"
echo "divider_checks_failed = $&checks_failed"
.endc
.end

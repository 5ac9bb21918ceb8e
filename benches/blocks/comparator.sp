comparator decisions at +-1 mV and +-100 mV over the input common mode
.include corner.spice
.include $ROOT/analog/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param period=20n

* SUPPLIES
Vdd vdd 0 {vdd}
Vcomparators vdd_core 0 {vdd}

* STROBE DRIVER
Vstrobe strobe_source 0 pulse({vdd} 0 2n 80p 80p 10n {period} 9)
Rstrobe strobe_source strobe_gate 100
Xstrobe strobe_gate 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* DIFFERENTIAL INPUT PATTERN
Vpattern step 0 pwl(0 -0.1 15n -0.1 15.1n 0.001 35n 0.001 35.1n -0.001 55n -0.001 55.1n 0.1 75n 0.1 75.1n -0.001 95n -0.001
+ 95.1n 0.001 115n 0.001 115.1n -0.1 135n -0.1 135.1n 0.001 155n 0.001 155.1n -0.001)
Vlow_cm cm_low 0 0.4
Vmid_cm cm_mid 0 0.85
Vhigh_cm cm_high 0 1.3
Elow in_low cm_low step 0 1
Emid in_mid cm_mid step 0 1
Ehigh in_high cm_high step 0 1

* COMPARATORS UNDER TEST
Xlow in_low cm_low strobe high_low vdd_core 0 comparator
Xmid in_mid cm_mid strobe high_mid vdd_core 0 comparator
Xhigh in_high cm_high strobe high_high vdd_core 0 comparator

* LOGIC LOADS
Xload_low high_low 0 0 vdd vdd load_low sky130_fd_sc_hd__inv_1
Xload_mid high_mid 0 0 vdd vdd load_mid sky130_fd_sc_hd__inv_1
Xload_high high_high 0 0 vdd vdd load_high sky130_fd_sc_hd__inv_1

.control
tran 20p 400n
let half = v(vdd)[0]/2
let expected = vector(10)
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let expected[5] = 0
let expected[6] = 1
let expected[7] = 0
let expected[8] = 1
let expected[9] = 0
let missing = 0
let wrong = 0
foreach name low mid high
  let worst = 0
  let k = 2
  while k le 9
    let start = (k - 1) * 20e-9
    let sample_at = start + 11.5e-9
    let decision = -1
    let level = -1
    meas tran decision trig v(strobe) val=$&half rise=$&k targ v(high_$name) val=$&half td=$&start cross=1
    meas tran level find v(high_$name) at=$&sample_at
    if decision lt 0
      let missing = missing + 1
    end
    if decision gt worst
      let worst = decision
    end
    if (level gt half) ne (expected[k] gt 0.5)
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  echo "decision_time_$name = $&worst"
end
echo "wrong_decisions = $&wrong"
echo "missing_measures = $&missing"

* idle supply current with strobe low
meas tran idle_current avg i(Vcomparators) from=380n to=400n
print idle_current
meas tran held_current avg i(Vcomparators) from=170n to=172n
print held_current
.endc
.end

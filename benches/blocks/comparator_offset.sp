comparator input-referred offset under the kit's mismatch model
.include corner.spice
.param MC_MM_SWITCH=1
.option seed=11
.include $ROOT/analog/comparator.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLIES
Vdd vdd 0 {vdd}

* STROBE DRIVER
Vstrobe strobe_source 0 pulse({vdd} 0 2n 80p 80p 5n 10n)
Rstrobe strobe_source strobe_gate 100
Xstrobe strobe_gate 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_4

* DIFFERENTIAL STAIRCASE OF 0.5 MV STEPS
Vstair step 0 pwl(0 -0.1 7.5n -0.1 7.6n -0.010 17.5n -0.0100 17.6n -0.0095 27.5n -0.0095 27.6n -0.0090
+ 37.5n -0.0090 37.6n -0.0085 47.5n -0.0085 47.6n -0.0080 57.5n -0.0080 57.6n -0.0075 67.5n -0.0075
+ 67.6n -0.0070 77.5n -0.0070 77.6n -0.0065 87.5n -0.0065 87.6n -0.0060 97.5n -0.0060 97.6n -0.0055
+ 107.5n -0.0055 107.6n -0.0050 117.5n -0.0050 117.6n -0.0045 127.5n -0.0045 127.6n -0.0040 137.5n -0.0040
+ 137.6n -0.0035 147.5n -0.0035 147.6n -0.0030 157.5n -0.0030 157.6n -0.0025 167.5n -0.0025 167.6n -0.0020
+ 177.5n -0.0020 177.6n -0.0015 187.5n -0.0015 187.6n -0.0010 197.5n -0.0010 197.6n -0.0005 207.5n -0.0005
+ 207.6n 0.0000 217.5n 0.0000 217.6n 0.0005 227.5n 0.0005 227.6n 0.0010 237.5n 0.0010 237.6n 0.0015
+ 247.5n 0.0015 247.6n 0.0020 257.5n 0.0020 257.6n 0.0025 267.5n 0.0025 267.6n 0.0030 277.5n 0.0030
+ 277.6n 0.0035 287.5n 0.0035 287.6n 0.0040 297.5n 0.0040 297.6n 0.0045 307.5n 0.0045 307.6n 0.0050
+ 317.5n 0.0050 317.6n 0.0055 327.5n 0.0055 327.6n 0.0060 337.5n 0.0060 337.6n 0.0065 347.5n 0.0065
+ 347.6n 0.0070 357.5n 0.0070 357.6n 0.0075 367.5n 0.0075 367.6n 0.0080 377.5n 0.0080 377.6n 0.0085
+ 387.5n 0.0085 387.6n 0.0090 397.5n 0.0090 397.6n 0.0095 407.5n 0.0095 407.6n 0.0100)
Vlow_cm cm_low 0 0.4
Vmid_cm cm_mid 0 0.85
Vhigh_cm cm_high 0 1.3
Elow in_low cm_low step 0 1
Emid in_mid cm_mid step 0 1
Ehigh in_high cm_high step 0 1

* COMPARATOR SAMPLES
Xlow1 in_low cm_low strobe high_low1 vdd 0 comparator
Xlow2 in_low cm_low strobe high_low2 vdd 0 comparator
Xlow3 in_low cm_low strobe high_low3 vdd 0 comparator
Xlow4 in_low cm_low strobe high_low4 vdd 0 comparator
Xlow5 in_low cm_low strobe high_low5 vdd 0 comparator
Xlow6 in_low cm_low strobe high_low6 vdd 0 comparator
Xlow7 in_low cm_low strobe high_low7 vdd 0 comparator
Xlow8 in_low cm_low strobe high_low8 vdd 0 comparator
Xmid1 in_mid cm_mid strobe high_mid1 vdd 0 comparator
Xmid2 in_mid cm_mid strobe high_mid2 vdd 0 comparator
Xmid3 in_mid cm_mid strobe high_mid3 vdd 0 comparator
Xmid4 in_mid cm_mid strobe high_mid4 vdd 0 comparator
Xmid5 in_mid cm_mid strobe high_mid5 vdd 0 comparator
Xmid6 in_mid cm_mid strobe high_mid6 vdd 0 comparator
Xmid7 in_mid cm_mid strobe high_mid7 vdd 0 comparator
Xmid8 in_mid cm_mid strobe high_mid8 vdd 0 comparator
Xhigh1 in_high cm_high strobe high_high1 vdd 0 comparator
Xhigh2 in_high cm_high strobe high_high2 vdd 0 comparator
Xhigh3 in_high cm_high strobe high_high3 vdd 0 comparator
Xhigh4 in_high cm_high strobe high_high4 vdd 0 comparator
Xhigh5 in_high cm_high strobe high_high5 vdd 0 comparator
Xhigh6 in_high cm_high strobe high_high6 vdd 0 comparator
Xhigh7 in_high cm_high strobe high_high7 vdd 0 comparator
Xhigh8 in_high cm_high strobe high_high8 vdd 0 comparator

.control
tran 20p 420n
let half = v(vdd)[0]/2
let missing = 0
foreach name low mid high
  let total = 0
  let square = 0
  let worst = 0
  let i = 1
  while i le 8
    let trip = -1
    meas tran trip when v(high_$name$&i)=$&half rise=1 td=10n
    if trip lt 0
      let missing = missing + 1
    else
      let cycle = floor((trip - 2e-9) / 10e-9)
      let offset = -0.010 + 0.0005 * (cycle - 1) - 0.00025
      let total = total + offset
      let square = square + offset * offset
      if abs(offset) gt worst
        let worst = abs(offset)
      end
    end
    let i = i + 1
  end
  let mean = total / 8
  let sigma = sqrt(square / 8 - mean * mean)
  echo "offset_mean_$name = $&mean"
  echo "offset_sigma_$name = $&sigma"
  echo "offset_worst_$name = $&worst"
end
echo "missing_measures = $&missing"
.endc
.end

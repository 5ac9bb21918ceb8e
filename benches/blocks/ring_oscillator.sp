oscillator path from vctrl to clk_out
.include corner.spice
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include $ROOT/analog/edge_shaper.sp
.include $ROOT/analog/output_buffer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap

* SUPPLIES PER BLOCK
vsv supply_vi 0 {vdd}
vss supply_sum 0 {vdd}
vsr supply_ring 0 {vdd}
vsh supply_shaper 0 {vdd}
vsb supply_buffer 0 {vdd}
vsx supply_bench 0 {vdd}

* CONTROLS
vctrl vctrl 0 0.85
venable enable 0 {vdd}
vspread spread_on 0 {vdd}
vrun run_source 0 pulse(0 {vdd} 1n 80p 80p 1 2)
rrun run_source run_gate 100
xrun run_gate 0 0 supply_bench supply_bench run_bar sky130_fd_sc_hd__inv_2
xrun2 run_bar 0 0 supply_bench supply_bench run sky130_fd_sc_hd__inv_2
vband4 band4 0 0
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* BIAS AND TRIANGLE STAND-INS
* The triangle's pair sinks about 3.4 uA from each input at its centre.
ibias bias_vi 0 10u
imod_p mod_p 0 3.4u
imod_n mod_n 0 3.4u
vcopy supply_bench copy_top 0
xcopy i_copy i_copy copy_top copy_top sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Under ideal sinks the cascoded mod_p diode has a second operating point far below ground, so the
* nodeset starts the operating point near the working one.
.nodeset v(mod_p)=1.0 v(mod_n)=0.87

* PATH
xvi vctrl i_vi enable bias_vi supply_vi 0 vi_converter
xsum i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable supply_sum 0 current_summer
xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 supply_ring 0 ring_oscillator
xshaper phase1 phase2 phase3 clk supply_shaper 0 edge_shaper
* The held divider costs three quarters of each run's time, and at 800 MHz it moved the frequency by
* under 0.01% against this capacitor, so the capacitor stands in for its clk input here.
cdivider clk 0 15f
xbuffer clk clk_out supply_buffer 0 output_buffer
cload clk_out 0 100f

.control
op

* STOPPED STATE
let stopped_ua = -1e6*i(vsr)
echo "ring_stopped_ua = $&stopped_ua"
echo "stopped_phase1_v = $&v(phase1)"
echo "stopped_phase2_v = $&v(phase2)"
echo "stopped_phase3_v = $&v(phase3)"
let supply = v(supply_ring)
let level = supply/2
set vsup = $&supply
set half = $&level
setplot const
let missing = 0
let low_mhz = vector(32)
let high_mhz = vector(32)

* BAND EDGES AT 0.5 AND 1.2 V
let c = 0
while c < 32
  let b4 = floor(c/16)
  let b3 = floor((c - 16*b4)/8)
  let b2 = floor((c - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$vsup
  let v3 = b3*$vsup
  let v2 = b2*$vsup
  let v1 = b1*$vsup
  let v0 = b0*$vsup
  alter vband4 dc = $&v4
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  set code = $&c
  foreach vm 050 120
    let vc = $vm/100
    alter vctrl dc = $&vc
    tran 10p 90n 0 10p
    let tper = 0
    meas tran tper trig v(clk) val=$half td=16n rise=1 targ v(clk) val=$half td=16n rise=11
    if tper = 0
      let const.missing = const.missing + 1
    else
      let f = 10/tper/1e6
      if $vm = 050
        let const.low_mhz[$code] = f
      else
        let const.high_mhz[$code] = f
      end
      echo "freq_mhz_c{$code}_v$vm = $&f"
    end
    destroy tran1
    setplot const
  end
  let c = c + 1
end

* TUNING TABLE AT 0.85 V
alter vctrl dc = 0.85
foreach code 0 4 8 12 16 20 24 28 31
  let c = $code
  let b4 = floor(c/16)
  let b3 = floor((c - 16*b4)/8)
  let b2 = floor((c - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$vsup
  let v3 = b3*$vsup
  let v2 = b2*$vsup
  let v1 = b1*$vsup
  let v0 = b0*$vsup
  alter vband4 dc = $&v4
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  tran 10p 66n 0 10p
  let tper = 0
  meas tran tper trig v(clk) val=$half td=16n rise=1 targ v(clk) val=$half td=16n rise=11
  if tper = 0
    let const.missing = const.missing + 1
  else
    let f = 10/tper/1e6
    echo "freq_mhz_c{$code}_v085 = $&f"
  end
  destroy tran1
  setplot const
end

* COVERAGE OVER N = 16 TO 32
let worst = 100
let n = 16
while n < 33
  let target = 25*n
  let best = -100
  let c = 0
  while c < 32
    let above = 100*(high_mhz[c]/(1.005*target) - 1)
    let below = 100*(1 - low_mhz[c]/(0.995*target))
    let margin = above
    if below < above
      let margin = below
    end
    if margin > best
      let best = margin
    end
    let c = c + 1
  end
  if best < worst
    let worst = best
  end
  let n = n + 1
end
echo "coverage_margin_pct = $&worst"

* INCREMENTAL GAIN AT THE BANDS NEAREST 400, 600 AND 800 MHZ
* The pair's extremes are stood in for by one more microampere on either input; I_ctrl is read
* as eight times i_copy in the same run, so the summer's gain is inside the measured dI.
alter vctrl dc = 0.85
foreach target 400 600 800
  let best = 100
  let pick = 0
  let c = 0
  while c < 32
    let centre = sqrt(low_mhz[c]*high_mhz[c])
    let distance = abs(ln(centre/$target))
    if distance < best
      let best = distance
      let pick = c
    end
    let c = c + 1
  end
  set code = $&pick
  echo "gain_band_c_$target = $code"
  let b4 = floor(pick/16)
  let b3 = floor((pick - 16*b4)/8)
  let b2 = floor((pick - 16*b4 - 8*b3)/4)
  let b1 = floor((pick - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = pick - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$vsup
  let v3 = b3*$vsup
  let v2 = b2*$vsup
  let v1 = b1*$vsup
  let v0 = b0*$vsup
  alter vband4 dc = $&v4
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let step_f = vector(3)
  let step_i = vector(3)
  let k = 0
  foreach sinks 4.4u_3.4u 3.4u_3.4u 3.4u_4.4u
    if k = 0
      alter imod_p dc = 4.4u
      alter imod_n dc = 3.4u
    end
    if k = 1
      alter imod_p dc = 3.4u
      alter imod_n dc = 3.4u
    end
    if k = 2
      alter imod_p dc = 3.4u
      alter imod_n dc = 4.4u
    end
    set kk = $&k
    tran 5p 75n 0 5p
    let tper = 0
    meas tran tper trig v(clk) val=$half td=20n rise=1 targ v(clk) val=$half td=20n rise=21
    meas tran copy_avg avg i(vcopy) from=20n to=75n
    if tper = 0
      let const.missing = const.missing + 1
      let const.step_f[$kk] = 1
      let const.step_i[$kk] = 1
    else
      let const.step_f[$kk] = 20/tper
      let const.step_i[$kk] = 8*copy_avg
    end
    destroy tran1
    setplot const
    let k = k + 1
  end
  alter imod_p dc = 3.4u
  alter imod_n dc = 3.4u
  let gain = ln(step_f[0]/step_f[2])/ln(step_i[0]/step_i[2])
  let fbase = step_f[1]/1e6
  let ictrl_ua = step_i[1]*1e6
  let summer_up = (step_i[0] - step_i[1])/1u
  let summer_down = (step_i[1] - step_i[2])/1u
  echo "gain_$target = $&gain"
  echo "gain_freq_mhz_$target = $&fbase"
  echo "ictrl_ua_$target = $&ictrl_ua"
  echo "summer_gain_mod_p_$target = $&summer_up"
  echo "summer_gain_mod_n_$target = $&summer_down"
end

* KVCO, DUTY AND POWER ON THE 800 MHZ BAND
let kv = vector(2)
let k = 0
foreach vm 080 090
  let vc = $vm/100
  alter vctrl dc = $&vc
  set kk = $&k
  tran 5p 62n 0 5p
  let tper = 0
  meas tran tper trig v(clk) val=$half td=20n rise=1 targ v(clk) val=$half td=20n rise=21
  if tper = 0
    let const.missing = const.missing + 1
    let const.kv[$kk] = 1
  else
    let const.kv[$kk] = 20/tper
  end
  destroy tran1
  setplot const
  let k = k + 1
end
let kvco_rel = ln(kv[1]/kv[0])/0.1
let kvco_mhz = (kv[1] - kv[0])/0.1/1e6
echo "kvco_rel_per_v_800 = $&kvco_rel"
echo "kvco_mhz_per_v_800 = $&kvco_mhz"
alter vctrl dc = 0.85
tran 5p 62n 0 5p
let tperiod = 0
let thigh = 0
let tout = 0
let thigh_out = 0
meas tran trise when v(clk)=$half td=30n rise=1
meas tran tperiod trig v(clk) val=$half td=30n rise=1 targ v(clk) val=$half td=30n rise=11
meas tran thigh trig v(clk) val=$half td=30n rise=1 targ v(clk) val=$half td=$&trise fall=1
meas tran trise_out when v(clk_out)=$half td=30n rise=1
meas tran tout trig v(clk_out) val=$half td=30n rise=1 targ v(clk_out) val=$half td=30n rise=11
meas tran thigh_out trig v(clk_out) val=$half td=30n rise=1 targ v(clk_out) val=$half td=$&trise_out fall=1
meas tran clk_max max v(clk) from=30n to=62n
meas tran clk_min min v(clk) from=30n to=62n
meas tran i_vi avg i(vsv) from=30n to=62n
meas tran i_sum avg i(vss) from=30n to=62n
meas tran i_ring avg i(vsr) from=30n to=62n
meas tran i_shaper avg i(vsh) from=30n to=62n
meas tran i_buffer avg i(vsb) from=30n to=62n
if thigh = 0 or tperiod = 0 or thigh_out = 0 or tout = 0
  let const.missing = const.missing + 1
else
  let duty = 1000*thigh/tperiod
  let duty_out = 1000*thigh_out/tout
  let fpow = 10/tperiod/1e6
  echo "duty_pct_clk_800 = $&duty"
  echo "duty_pct_clk_out_800 = $&duty_out"
  echo "power_freq_mhz_800 = $&fpow"
end
let p_vi_sum = -1e3*$vsup*(i_vi + i_sum)
let p_ring = -1e3*$vsup*i_ring
let p_shaper = -1e3*$vsup*i_shaper
let p_buffer = -1e3*$vsup*i_buffer
echo "clk_high_v = $&clk_max"
echo "clk_low_v = $&clk_min"
echo "power_mw_vi_summer_800 = $&p_vi_sum"
echo "power_mw_ring_800 = $&p_ring"
echo "power_mw_shaper_800 = $&p_shaper"
echo "power_mw_buffer_800 = $&p_buffer"
destroy tran1
setplot const

* FASTEST FREQUENCY, CODE 0 AT VCTRL = VDD
alter vband4 dc = 0
alter vband3 dc = 0
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
alter vctrl dc = $vsup
tran 5p 40n 0 5p
let tper = 0
meas tran tper trig v(clk) val=$half td=20n rise=1 targ v(clk) val=$half td=20n rise=11
if tper = 0
  let const.missing = const.missing + 1
else
  let fmax = 10/tper/1e6
  echo "fastest_mhz = $&fmax"
end
destroy tran1
setplot const
echo "missing_measures = $&missing"
.endc
.end

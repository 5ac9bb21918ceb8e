oscillator path from vctrl to clk_out
.include corner.spice
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include $ROOT/analog/edge_shaper.sp
.include $ROOT/analog/output_buffer.sp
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
vrun run 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vband4 band4 0 0
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* BIAS AND TRIANGLE STAND-INS
ibias bias_vi 0 10u
imod_p mod_p 0 4u
imod_n mod_n 0 4u
vcopy supply_bench copy_top 0
xcopy i_copy i_copy copy_top copy_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PATH
xvi vctrl i_vi enable bias_vi supply_vi 0 vi_converter
xsum i_vi mod_p mod_n spread_on bias_p bias_n i_copy enable supply_sum 0 current_summer
xring bias_p bias_n band4 band3 band2 band1 band0 run phase1 phase2 phase3 supply_ring 0 ring_oscillator
xshaper phase1 phase2 phase3 clk supply_shaper 0 edge_shaper
cdivider clk 0 15f
xbuffer clk clk_out supply_buffer 0 output_buffer
cload clk_out 0 100f

.control
op
let supply = v(supply_ring)
let level = supply/2
set vsup = $&supply
set half = $&level
set missing = 0

* TUNING TABLE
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
  foreach vm 050 085 120
    let vc = $vm/100
    alter vctrl dc = $&vc
    tran 5p 70n 0 20p
    let tper = 0
    meas tran tper trig v(clk) val=$half td=25n rise=1 targ v(clk) val=$half td=25n rise=11
    if tper = 0
      let missing = $missing + 1
      set missing = $&missing
    else
      let f = 10/tper/1e6
      echo "freq_mhz_c{$code}_v$vm = $&f"
    end
  end
end

* INCREMENTAL GAIN
alter vctrl dc = 0.85
foreach code 4 10 22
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
  alter imod_p dc = 4u
  tran 5p 80n 0 20p
  let tbase = 0
  meas tran tbase trig v(clk) val=$half td=25n rise=1 targ v(clk) val=$half td=25n rise=21
  meas tran copy avg i(vcopy) from=25n to=80n
  set tbase = $&tbase
  set ictrl = $&copy
  alter imod_p dc = 5u
  tran 5p 80n 0 20p
  let tstep = 0
  meas tran tstep trig v(clk) val=$half td=25n rise=1 targ v(clk) val=$half td=25n rise=21
  if tstep = 0 or $tbase = 0
    let missing = $missing + 1
    set missing = $&missing
  else
    let ratio = ($tbase/tstep - 1)/(1u/(8*$ictrl))
    let fbase = 20/$tbase/1e6
    let ictrl_ua = 8*$ictrl*1e6
    echo "gain_c{$code} = $&ratio"
    echo "gain_freq_mhz_c{$code} = $&fbase"
    echo "ictrl_ua_c{$code} = $&ictrl_ua"
  end
end
alter imod_p dc = 4u

* POWER AND DUTY
let c = 4
alter vband4 dc = 0
alter vband3 dc = 0
alter vband2 dc = $vsup
alter vband1 dc = 0
alter vband0 dc = 0
tran 5p 70n 0 20p
let thigh = 0
let tperiod = 0
meas tran trise when v(clk)=$half td=30n rise=1
meas tran tperiod trig v(clk) val=$half td=30n rise=1 targ v(clk) val=$half td=30n rise=2
meas tran thigh trig v(clk) val=$half td=30n rise=1 targ v(clk) val=$half td=$&trise fall=1
meas tran i_vi avg i(vsv) from=25n to=70n
meas tran i_sum avg i(vss) from=25n to=70n
meas tran i_ring avg i(vsr) from=25n to=70n
meas tran i_shaper avg i(vsh) from=25n to=70n
meas tran i_buffer avg i(vsb) from=25n to=70n
if thigh = 0 or tperiod = 0
  let missing = $missing + 1
  set missing = $&missing
else
  let duty = 100*thigh/tperiod
  let fpow = 1e-6/tperiod
  echo "duty_pct_c4 = $&duty"
  echo "power_freq_mhz_c4 = $&fpow"
end
let p_vi_sum = -1e3*$vsup*(i_vi + i_sum)
let p_ring_shaper = -1e3*$vsup*(i_ring + i_shaper)
let p_buffer = -1e3*$vsup*i_buffer
echo "power_mw_vi_summer = $&p_vi_sum"
echo "power_mw_ring_shaper = $&p_ring_shaper"
echo "power_mw_buffer = $&p_buffer"
echo "missing_measures = $missing"
.endc
.end

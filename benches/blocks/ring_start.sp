ring frequency started from the operating point and from rest
.include corner.spice
.include $ROOT/analog/vi_converter.sp
.include $ROOT/analog/current_summer.sp
.include $ROOT/analog/ring_oscillator.sp
.include $ROOT/analog/edge_shaper.sp
.include $ROOT/analog/oscillator.sp
.include $ROOT/analog/output_buffer.sp
.include $ROOT/analog/divider_cell.sp
.include $ROOT/analog/divider.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option method=trap
.param b4=0 b3=0 b2=1 b1=0 b0=0 run_low=0 vc=0.85
.csparam supply={vdd}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench supply_bench 0 {vdd}

* CONTROLS
* With run_low at vdd the run line is high from the start, so the transient begins from the operating point.
vctrl vctrl 0 {vc}
venable enable 0 {vdd}
vspread spread_on 0 0
vrun run_source 0 pulse({run_low} {vdd} 1n 80p 80p 1 2)
rrun run_source run_gate 100
xrun run_gate 0 0 supply_bench supply_bench run_bar sky130_fd_sc_hd__inv_2
xrun2 run_bar 0 0 supply_bench supply_bench run sky130_fd_sc_hd__inv_2
vband4 band4 0 {b4*vdd}
vband3 band3 0 {b3*vdd}
vband2 band2 0 {b2*vdd}
vband1 band1 0 {b1*vdd}
vband0 band0 0 {b0*vdd}

* KICK
* A noiseless ring can rest on its operating point for ever, so both starts get the same 1 fC kick.
ikick 0 phase1 pulse(0 20u 2n 20p 20p 30p 1)

* BIAS AND TRIANGLE STAND-INS
ibias bias_vi 0 10u
imod_p mod_p 0 3.4u
imod_n mod_n 0 3.4u
xcopy i_copy i_copy supply_bench supply_bench sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(mod_p)=1.0 v(mod_n)=0.87

* PATH
xvi vctrl i_vi enable bias_vi vdd 0 vi_converter
xosc i_vi mod_p mod_n spread_on enable i_copy band4 band3 band2 band1 band0 run clk phase1 phase2 phase3 vdd 0 oscillator
xbuffer clk clk_out vdd 0 output_buffer
cload clk_out 0 100f

* DIVIDER HELD AS THE SHAPER'S SECOND LOAD
vhalf ref_half 0 0
vratio5 ratio5 0 {vdd}
vratio_low ratio_low 0 0
vdivider_run divider_run 0 0
xdivider clk ref_half ratio5 ratio_low ratio_low ratio_low ratio_low ratio_low divider_run feedback vdd 0 divider

.control
let level = supply/2
set half = $&level
set vsup = $&supply
setplot const
let missing = 0
let worst = 0

* TWO STARTS PER BAND
foreach band 2 16
  let f_start = vector(2)
  let k = 0
  foreach op_start 0 1
    if $band = 2
      alterparam b2 = 1
      alterparam b4 = 0
    else
      alterparam b2 = 0
      alterparam b4 = 1
    end
    if $op_start = 0
      alterparam run_low = 0
    else
      alterparam run_low = $vsup
    end
    reset
    tran 5p 80n 0 5p
    let tper = 0
    meas tran tper trig v(clk) val=$half td=30n rise=1 targ v(clk) val=$half td=30n rise=9
    if tper = 0
      let const.missing = const.missing + 1
    else
      set kk = $&k
      let const.f_start[$kk] = 8/tper/1e6
    end
    destroy tran1
    setplot const
    let k = k + 1
  end
  let from_rest = f_start[0]
  let from_op = f_start[1]
  let difference = 100*(from_op/from_rest - 1)
  echo "start_rest_mhz_band$band = $&from_rest"
  echo "start_op_mhz_band$band = $&from_op"
  echo "start_difference_pct_band$band = $&difference"
  if abs(difference) > worst
    let worst = abs(difference)
  end
end
if missing gt 0
  let worst = 100
end
echo "start_difference_worst_pct = $&worst"
echo "missing_measures = $&missing"
.endc
.end

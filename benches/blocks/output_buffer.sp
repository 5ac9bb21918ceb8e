edge shaper drive through the output buffer
.include corner.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/output_buffer.sp
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbuffer supply_buffer 0 {vdd}

* 800 MHZ SOURCE
vclock source 0 pulse(0 {vdd} 0.2n 80p 80p 545p 1.25n)
rsource source drive_in 100
xdrive drive_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cdivider clk 0 15f

xbuffer clk clk_out supply_buffer 0 output_buffer
cload clk_out 0 100f

.control
tran 2p 20n 0 20p
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
set vlo = $&lo
set vhi = $&hi
set vmid = $&mid
let trise = 0
let tfall = 0
meas tran trise trig v(clk_out) val=$vlo td=10n rise=1 targ v(clk_out) val=$vhi td=10n rise=1
meas tran tfall trig v(clk_out) val=$vhi td=10n fall=1 targ v(clk_out) val=$vlo td=10n fall=1
meas tran tup when v(clk_out)=$vmid td=10n rise=1
meas tran tdown when v(clk_out)=$vmid td=10n fall=1
meas tran ibuf avg i(vbuffer) from=10n to=20n
if trise = 0 or tfall = 0
  echo "missing_measures = 1"
else
  echo "missing_measures = 0"
end
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let power = -1e3*ibuf*v(vdd)[0]
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power"
.endc
.end

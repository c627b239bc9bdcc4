pulsegen block bench
* ----------------------------------------------------------------------------
* pulsegen.sp    Bias, delay line and edge combiner at 50 MHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------

xbias  ibias  test_en  idl  iwin  itail  idet  vdd_int  vss_int  bias
xdelay clk    idl      clkh clkd  vdd_int  vss_int  delay_line
xedge  clk    clkh     clkd data  pulse  steer  vdd_int  vss_int  edge_combiner

* supplies through the package
vvdd   vsup   0        {vdd}
lvdd   vsup   vdd_pkg  0.5n
rvdd   vdd_pkg vdd_int 0.2
vvss   vgnd   0        0
lvss   vgnd   vss_pkg  0.5n
rvss   vss_pkg vss_int 0.2
* top-level decoupling of the IP, 150 pF
cdec   vdd_int vss_int 150p

* bias reference and test enable
ibias  0      ibias    20u
vtest  test_src 0      0
rtest  test_src test_en 50

* bias outputs into stand-ins for the driver replica, window and detector diodes
vtail  itail  0        0.55
vwin   iwin   0        0.55
vdet   idet   0        0.55

* clock, 50 MHz with 50 ps edges
vclk   clk_src 0       pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
rclk   clk_src clk     50
* window CLK input, 10 fF
cwin   clk    0        10f

* data, 1 on the rising edge at 2 ns, 0 at 22 ns
vdata  data_src 0      pulse(0 {vdd} 0 50p 50p 16.95n 40n)
rdata  data_src data   50

* tail_drive inputs, 30 fF each
cpulse pulse  vss_int  30f
csteer steer  vss_int  30f

.option method=gear reltol=1e-4
.save v(clk) v(pulse) v(steer) v(vsup) i(vvdd) i(vtail) i(vwin) i(vdet)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1

* corner supply, whole pattern
tran 0.5p 30n 0 2p
let vnom = v(vsup)[0]
let vh   = vnom/2
let v20  = vnom*0.2
let v80  = vnom*0.8
meas tran t_rise  when v(pulse)=$&vh rise=1 td=1n
meas tran t_fall  when v(pulse)=$&vh fall=1 td=1n
meas tran s_rise  when v(steer)=$&vh rise=1 td=1n
meas tran s_fall  when v(steer)=$&vh fall=1 td=1n
meas tran r20     when v(pulse)=$&v20 rise=1 td=1n
meas tran r80     when v(pulse)=$&v80 rise=1 td=1n
meas tran f80     when v(pulse)=$&v80 fall=1 td=1n
meas tran f20     when v(pulse)=$&v20 fall=1 td=1n
meas tran glitch  max v(pulse) from=11.5n to=15n
meas tran sglitch max v(steer) from=11.5n to=15n
meas tran leak    max v(pulse) from=21.5n to=26n
meas tran iavg    avg i(vvdd) from=16n to=21n
meas tran itl     avg i(vtail) from=16n to=21n
meas tran iwn     avg i(vwin) from=16n to=21n
meas tran idt     avg i(vdet) from=16n to=21n
let width_ps  = (t_fall - t_rise)*1e12
let steer_ps  = (s_fall - s_rise)*1e12
let lead_ps   = (t_rise - s_rise)*1e12
let split     = (s_fall - t_rise)*1e12/width_ps
let rise_ps   = (r80 - r20)*1e12
let fall_ps   = (f20 - f80)*1e12
let idd_ua    = -iavg*1e6
let itail_ua  = itl*1e6
let iwin_ua   = iwn*1e6
let idet_ua   = idt*1e6
let delay_ps  = (t_rise - 2.025e-9)*1e12

* keep the figures, later runs open new plots
set vnom_s = "$&vnom"
set width_ps_s = "$&width_ps"
set steer_ps_s = "$&steer_ps"
set lead_ps_s = "$&lead_ps"
set split_s = "$&split"
set glitch_s = "$&glitch"
set sglitch_s = "$&sglitch"
set leak_s = "$&leak"
set rise_ps_s = "$&rise_ps"
set fall_ps_s = "$&fall_ps"
set delay_ps_s = "$&delay_ps"
set idd_ua_s = "$&idd_ua"
set itail_ua_s = "$&itail_ua"
set iwin_ua_s = "$&iwin_ua"
set idet_ua_s = "$&idet_ua"

* supply sweep on the first edge, 40 mV droop and both ends of the range
let vrun = $vnom_s - 0.04
set vset = "$&vrun"
alterparam vdd = $vset
let vhr = vrun/2
set vh_s = "$&vhr"
reset
tran 0.5p 4n 0 2p
meas tran u_rise when v(pulse)=$vh_s rise=1 td=1n
meas tran u_fall when v(pulse)=$vh_s fall=1 td=1n
let width_droop = (u_fall - u_rise)*1e12
set width_droop_s = "$&width_droop"

let vrun = 1.08
set vset = "$&vrun"
alterparam vdd = $vset
let vhr = vrun/2
set vh_s = "$&vhr"
reset
tran 0.5p 4n 0 2p
meas tran u_rise when v(pulse)=$vh_s rise=1 td=1n
meas tran u_fall when v(pulse)=$vh_s fall=1 td=1n
let width_low = (u_fall - u_rise)*1e12
set width_low_s = "$&width_low"

let vrun = 1.32
set vset = "$&vrun"
alterparam vdd = $vset
let vhr = vrun/2
set vh_s = "$&vhr"
reset
tran 0.5p 4n 0 2p
meas tran u_rise when v(pulse)=$vh_s rise=1 td=1n
meas tran u_fall when v(pulse)=$vh_s fall=1 td=1n
let width_high = (u_fall - u_rise)*1e12
set width_high_s = "$&width_high"
let supply_pct = ($width_high_s - $width_low_s)/$width_ps_s*100

echo "width_ps = $width_ps_s"
echo "steer_ps = $steer_ps_s"
echo "steer_lead_ps = $lead_ps_s"
echo "split = $split_s"
echo "falling_glitch_v = $glitch_s"
echo "steer_glitch_v = $sglitch_s"
echo "ook_leak_v = $leak_s"
echo "pulse_rise_ps = $rise_ps_s"
echo "pulse_fall_ps = $fall_ps_s"
echo "pulse_delay_ps = $delay_ps_s"
echo "idd_ua = $idd_ua_s"
echo "itail_ua = $itail_ua_s"
echo "iwin_ua = $iwin_ua_s"
echo "idet_ua = $idet_ua_s"
echo "width_droop_ps = $width_droop_s"
echo "width_1v08_ps = $width_low_s"
echo "width_1v32_ps = $width_high_s"
echo "supply_coef_pct = $&supply_pct"
.endc

.end

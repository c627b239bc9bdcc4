bobsled-pulse supply bench, all ones at 500 kHz, 0 dB, test mode off
* ----------------------------------------------------------------------------
* supply.sp    Mean supply current in mission mode
* ----------------------------------------------------------------------------

.include $ROOT/spice/bobsled_tx.spice
.include $ROOT/benches/board.spice

* ----------------------------------------------------------------------------
* Supply and board
* ----------------------------------------------------------------------------

vbench  vbench  0  {vdd}
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out  board

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* clock rises at 0.5, 2.5 and 4.5 us, data held at 1
vclk    clk_src   0  pulse(0 {vdd} 0.5u 50p 50p 1u 2u)
vdata   data_src  0  {vdd}
vamp3   amp3_src  0  {vdd}
vamp2   amp2_src  0  {vdd}
vamp1   amp1_src  0  {vdd}
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

.tran 5n 4.5u

.control
save i(vbench) v(vbench)
run

* two whole periods, each with one rising and one falling clock edge
meas tran idd avg i(vbench) from=0.4u to=4.4u

* static part: the clock held high and held low, 0.7 us after each edge
meas tran idd_high avg i(vbench) from=1.2u to=1.45u
meas tran idd_low  avg i(vbench) from=2.2u to=2.45u
meas tran vsupply  avg v(vbench)  from=0.4u to=4.4u

let idd_ua        = -idd*1e6
let idd_static_ua = -(idd_high + idd_low)/2*1e6
let energy_pj     = (idd_ua - idd_static_ua)*1e-6*vsupply/500e3*1e12
echo "idd_ua = $&idd_ua"
echo "idd_static_ua = $&idd_static_ua"
echo "energy_pj = $&energy_pj"
.endc
.end

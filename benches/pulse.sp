bobsled-pulse pulse bench, pattern 1101 at 500 kHz, 0 dB
* ----------------------------------------------------------------------------
* pulse.sp    Whole chain, spectrum and swing of each pulse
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

* clock rises at 0.5, 2.5, 4.5 and 6.5 us, data 1101 changes 0.5 us after a rise
vclk    clk_src   0  pulse(0 {vdd} 0.5u 50p 50p 1u 2u)
vdata   data_src  0  pwl(0 {vdd}  3u {vdd}  3.00005u 0  5u 0  5.00005u {vdd})
vamp3   amp3_src  0  {vdd}
vamp2   amp2_src  0  {vdd}
vamp1   amp1_src  0  {vdd}
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

.tran 1n 7.8u

.control
run
meas tran vdd_idle find v(xb.vdd) at=0.49u
meas tran vdd_min min v(xb.vdd) from=0.5u to=0.51u
let droop = (vdd_idle - vdd_min)*1e3
echo "droop_mv = $&droop"
write pulse.raw v(xb.outp) v(xb.outn) v(xb.clk) v(xb.xip.xdriver.xu0.gsa) v(xb.xip.xdriver.xu0.gsb)
.endc
.end

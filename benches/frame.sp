bobsled-pulse frame bench, 0110001011 sent LSB first at 500 kHz, 0 dB
* ----------------------------------------------------------------------------
* frame.sp    Whole chain sends one 10-bit frame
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

* clock rises at 0.5 + 2k us; the line carries 1101000110, each bit changing
* 0.5 us after the clock falls
vclk    clk_src   0  pulse(0 {vdd} 0.5u 50p 50p 1u 2u)
vdata   data_src  0  pwl(0 {vdd}  3u {vdd}  3.00005u 0  5u 0  5.00005u {vdd}  7u {vdd}  7.00005u 0
+                     13u 0  13.00005u {vdd}  17u {vdd}  17.00005u 0)
vamp3   amp3_src  0  {vdd}
vamp2   amp2_src  0  {vdd}
vamp1   amp1_src  0  {vdd}
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

.tran 5n 19.6u

.control
run
write frame.raw v(xb.outp) v(xb.outn) v(xb.clk)
.endc
.end

bobsled-pulse steps bench, each code after 2 us and after 20 ns of idle
* ----------------------------------------------------------------------------
* steps.sp    Amplitude steps of the switched tail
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

* codes 1111, 0111, 0011 and 0001 in turn; each code sends one pulse 2 us after
* the last one and a second 20 ns later. The first code's first pulse comes
* 200 ns after the operating point, which holds the state of a long idle.
vclk    clk_src   0  pwl(0 0
+   0.20u 0  0.20005u {vdd}  0.205u {vdd}  0.20505u 0  0.22u 0  0.22005u {vdd}  0.225u {vdd}  0.22505u 0
+   2.24u 0  2.24005u {vdd}  2.245u {vdd}  2.24505u 0  2.26u 0  2.26005u {vdd}  2.265u {vdd}  2.26505u 0
+   4.28u 0  4.28005u {vdd}  4.285u {vdd}  4.28505u 0  4.30u 0  4.30005u {vdd}  4.305u {vdd}  4.30505u 0
+   6.32u 0  6.32005u {vdd}  6.325u {vdd}  6.32505u 0  6.34u 0  6.34005u {vdd}  6.345u {vdd}  6.34505u 0)
vdata   data_src  0  {vdd}
vamp3   amp3_src  0  pwl(0 {vdd}  0.70u {vdd}  0.70005u 0)
vamp2   amp2_src  0  pwl(0 {vdd}  2.74u {vdd}  2.74005u 0)
vamp1   amp1_src  0  pwl(0 {vdd}  4.78u {vdd}  4.78005u 0)
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

* 50 ns steps at most through the idle stretches; every edge is a breakpoint
.tran 1n 6.35u 0 50n

.control
save v(xb.outp) v(xb.outn) v(xb.clk)
run
write steps.raw v(xb.outp) v(xb.outn) v(xb.clk)
.endc
.end

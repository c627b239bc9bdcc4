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
* the last one and a second 20 ns later
vclk    clk_src   0  pwl(0 0
+   2.00u 0  2.00005u {vdd}  2.005u {vdd}  2.00505u 0  2.02u 0  2.02005u {vdd}  2.025u {vdd}  2.02505u 0
+   4.04u 0  4.04005u {vdd}  4.045u {vdd}  4.04505u 0  4.06u 0  4.06005u {vdd}  4.065u {vdd}  4.06505u 0
+   6.08u 0  6.08005u {vdd}  6.085u {vdd}  6.08505u 0  6.10u 0  6.10005u {vdd}  6.105u {vdd}  6.10505u 0
+   8.12u 0  8.12005u {vdd}  8.125u {vdd}  8.12505u 0  8.14u 0  8.14005u {vdd}  8.145u {vdd}  8.14505u 0)
vdata   data_src  0  {vdd}
vamp3   amp3_src  0  pwl(0 {vdd}  2.5u {vdd}  2.50005u 0)
vamp2   amp2_src  0  pwl(0 {vdd}  4.5u {vdd}  4.50005u 0)
vamp1   amp1_src  0  pwl(0 {vdd}  6.5u {vdd}  6.50005u 0)
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

* 10 ns steps at most through the idle stretches; every edge is a breakpoint
.tran 1n 8.15u 0 10n

.control
run
write steps.raw v(xb.outp) v(xb.outn) v(xb.clk)
.endc
.end

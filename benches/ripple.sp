bobsled-pulse ripple bench, 50 mVpp 20 MHz square ripple on VDD, 0 dB
* ----------------------------------------------------------------------------
* ripple.sp    Pulse peak against the phase of a supply ripple
* ----------------------------------------------------------------------------

.include $ROOT/spice/bobsled_tx.spice
.include $ROOT/benches/board.spice

* ----------------------------------------------------------------------------
* Supply with ripple, and board
* ----------------------------------------------------------------------------

.param ripple=0.05 tclk=100n

* square ripple of 0.5 ns edges; rising edges centred at 0.25 ns + k 50 ns
vbench  vbench_dc 0  {vdd}
vripple vbench vbench_dc pulse({-ripple/2} {ripple/2} 0 0.5n 0.5n 24.5n 50n)
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out  board

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* one clock edge at tclk, after two whole ripple periods
vclk    clk_src   0  pulse(0 {vdd} {tclk} 50p 50p 10n 1u)
vdata   data_src  0  {vdd}
vamp3   amp3_src  0  {vdd}
vamp2   amp2_src  0  {vdd}
vamp1   amp1_src  0  {vdd}
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

.control
set noaskquit

* ----------------------------------------------------------------------------
* Reference pulse without ripple
* ----------------------------------------------------------------------------

alterparam ripple=0
alterparam tclk=100n
reset
tran 10p 103.5n 97n
meas tran reference max v(xb.outp,xb.outn) from=100n to=103.5n
let worst = 0
let count = 0

* ----------------------------------------------------------------------------
* Phases: eight over the period, then 0.25 ns steps after each edge
* ----------------------------------------------------------------------------

compose phases values 0n 6.25n 12.5n 18.75n 25n 31.25n 37.5n 43.75n
+ 0.5n 0.75n 1n 1.25n 1.5n 1.75n 2n 2.25n
+ 25.5n 25.75n 26n 26.25n 26.5n 26.75n 27n 27.25n
let total = length(phases)
let index = 0
alterparam ripple=0.05
while index < total
  let start = 100n + phases[index]
  alterparam tclk=$&start
  reset
  let stop = start + 3.5n
  let first = start - 3n
  tran 10p $&stop $&first
  meas tran peak max v(xb.outp,xb.outn) from=$&start to=$&stop
  let shift = 20*log10(peak/reference)
  echo "phase $&phases[$&index] s: shift $&shift dB"
  if abs(shift) > abs(worst)
    let worst = shift
  end
  let count = count + 1
  let index = index + 1
end

let peak_shift_db = abs(worst)
let phases_run = count
echo "phases_run = $&phases_run"
echo "peak_shift_db = $&peak_shift_db"
.endc
.end

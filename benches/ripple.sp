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

* square ripple of 0.5 ns edges, falling edges centred at 25.25 ns + k 50 ns and
* rising edges at 50.25 ns + k 50 ns; it starts at zero, so the operating point
* and VBN begin at the supply's mean
vbench  vbench_dc 0  {vdd}
vripple vbench vbench_dc pwl(0 0  0.25n {ripple/2}  0.5n {ripple/2}  25n {ripple/2}  25.5n {-ripple/2}
+                            50n {-ripple/2}  50.5n {ripple/2}) r=0.5n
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

* Each tran makes a new plot, so the loop keeps its state in shell variables.
alterparam ripple=0
alterparam tclk=100e-9
reset
tran 1n 103.5n 97n 1n
let vdiff = v(xb.outp) - v(xb.outn)
meas tran reference max vdiff from=100n to=103.5n
if reference < 0.05
  echo "ripple bench: the reference pulse is missing"
  quit 1
end
set reference_v = "$&reference"
set worst_db = "0"
set count = "0"

* ----------------------------------------------------------------------------
* Phases: eight over the period, then 0.25 ns steps after each edge
* ----------------------------------------------------------------------------

alterparam ripple=0.05
foreach phase 0 6.25e-9 12.5e-9 18.75e-9 25e-9 31.25e-9 37.5e-9 43.75e-9 0.5e-9 0.75e-9 1e-9 1.25e-9 1.5e-9 1.75e-9 2e-9 2.25e-9 25.5e-9 25.75e-9 26e-9 26.25e-9 26.5e-9 26.75e-9 27e-9 27.25e-9
  let start = 100e-9 + $phase
  let stop = start + 3.5e-9
  let first = start - 3e-9
  set start_v = "$&start"
  set stop_v = "$&stop"
  set first_v = "$&first"
  alterparam tclk=$start_v
  reset
  tran 1n $stop_v $first_v 1n
  let vdiff = v(xb.outp) - v(xb.outn)
  meas tran peak max vdiff from=$start_v to=$stop_v
  if peak < 0.05
    echo "ripple bench: the pulse is missing at phase $phase"
    quit 1
  end
  let shift = 20*log10(peak/$reference_v)
  let phase_ns = $phase*1e9
  echo "phase $&phase_ns ns, shift $&shift dB"
  let worst = $worst_db
  if abs(shift) > abs(worst)
    set worst_db = "$&shift"
  end
  let counted = $count + 1
  set count = "$&counted"
end

let peak_shift_db = abs($worst_db)
echo "phases_run = $count"
echo "peak_shift_db = $&peak_shift_db"
.endc
.end

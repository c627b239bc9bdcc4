bobsled-pulse ripple bench, 50 mVpp 20 MHz square ripple on VDD, 0 dB
* ----------------------------------------------------------------------------
* ripple.sp    Pulse peak against the phase of a supply ripple
* ----------------------------------------------------------------------------

.include $ROOT/spice/bobsled_tx.spice
.include $ROOT/benches/board.spice

* ----------------------------------------------------------------------------
* Supply with ripple, and board
* ----------------------------------------------------------------------------

* One transient: two reference pulses on a quiet supply at 150 and 200 ns,
* then the ripple from 224.25 ns and one pulse in a ripple period at each
* phase. The square has 0.5 ns edges; falling edges start at 249.25 ns +
* k 50 ns and rising edges at 274.25 ns + k 50 ns, so a pulse at 274.25 ns +
* k 50 ns + phase sits at that phase after a rising edge. It starts at zero,
* so the operating point and VBN begin at the supply's mean.
.param ripple=0.05
vbench  vbench_dc 0  {vdd}
vripple vbench vbench_dc pwl(0 0  0.25n {ripple/2}  0.5n {ripple/2}  25n {ripple/2}  25.5n {-ripple/2}
+                            50n {-ripple/2}  50.5n {ripple/2}) r=0.5n td=224.25n
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out  board

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The package loop rings with the decoupling, and each edge's overshoot peaks
* about 1.5 ns after it, so the phases cover 1 to 2 ns after a falling edge and
* 1.25 to 1.75 ns after a rising edge. A pulse 50 ns after another comes out
* 1.25 dB above one after a long idle, so each measured pulse comes 50.25 ns
* after the one before, as the reference pulse at 200 ns comes 50 ns after its
* own. The pulse at 475.25 ns is not measured; it leads the rising phases.
* The first falling edge comes half a ripple period after the start, and the
* phase at 26 ns reads about 0.1 dB further from the reference there than a
* full run of ripple periods gives.
vclk    clk_src   0  pwl(
+   0 0  150n 0 150.05n {vdd} 160.05n {vdd} 160.1n 0  200n 0 200.05n {vdd} 210.05n {vdd} 210.1n 0
+   250.25n 0 250.3n {vdd} 260.3n {vdd} 260.35n 0  300.5n 0 300.55n {vdd} 310.55n {vdd} 310.6n 0
+   350.75n 0 350.8n {vdd} 360.8n {vdd} 360.85n 0  401n 0 401.05n {vdd} 411.05n {vdd} 411.1n 0
+   451.25n 0 451.3n {vdd} 461.3n {vdd} 461.35n 0  475.25n 0 475.3n {vdd} 485.3n {vdd} 485.35n 0
+   525.5n 0 525.55n {vdd} 535.55n {vdd} 535.6n 0  575.75n 0 575.8n {vdd} 585.8n {vdd} 585.85n 0
+   626n 0 626.05n {vdd} 636.05n {vdd} 636.1n 0)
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
save v(xb.outp) v(xb.outn)
* 2 ns steps at most between pulses; every clock and ripple edge is a breakpoint
tran 1n 629.5n 0 2n
let vdiff = v(xb.outp) - v(xb.outn)

* ----------------------------------------------------------------------------
* Reference pulses without ripple
* ----------------------------------------------------------------------------

let early = 0
meas tran early max vdiff from=150n to=153.5n
let reference = 0
meas tran reference max vdiff from=200n to=203.5n
if early < 0.05
  echo "ripple bench: the reference pulse at 150 ns is missing"
  quit 1
end
if reference < 0.05
  echo "ripple bench: the reference pulse at 200 ns is missing"
  quit 1
end
let memory = 20*log10(reference/early)
echo "reference at 200 ns over the one at 150 ns: $&memory dB"

* ----------------------------------------------------------------------------
* Phases: five after the falling edge, three after the rising edge
* ----------------------------------------------------------------------------

compose starts values 250.25e-9 300.5e-9 350.75e-9 401e-9 451.25e-9 525.5e-9 575.75e-9 626e-9
compose phases values 26 26.25 26.5 26.75 27 1.25 1.5 1.75
let worst = 0
let index = 0
while index < length(starts)
  let start = starts[index]
  let stop = start + 3.5e-9
  set start_v = "$&start"
  set stop_v = "$&stop"
  let peak = 0
  meas tran peak max vdiff from=$start_v to=$stop_v
  let phase = phases[index]
  if peak < 0.05
    echo "ripple bench: the pulse is missing at phase $&phase ns"
    quit 1
  end
  let shift = 20*log10(peak/reference)
  echo "phase $&phase ns, shift $&shift dB"
  if abs(shift) > abs(worst)
    let worst = shift
  end
  let index = index + 1
end

let peak_shift_db = abs(worst)
echo "phases_run = $&index"
echo "peak_shift_db = $&peak_shift_db"
.endc
.end

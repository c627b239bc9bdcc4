bobsled-pulse ripple bench, 50 mVpp 20 MHz square ripple on VDD, 0 dB
* ----------------------------------------------------------------------------
* ripple.sp    Pulse peak against the phase of a supply ripple
* ----------------------------------------------------------------------------

.include $ROOT/spice/bobsled_tx.spice
.include $ROOT/benches/board.spice

* ----------------------------------------------------------------------------
* Supply with ripple, and board
* ----------------------------------------------------------------------------

* One transient: three reference pulses on a quiet supply at 100, 150 and
* 200 ns, then the ripple from 225 ns and one pulse in each ripple period at
* its own phase. The square has 0.5 ns edges; falling edges start at
* 250 ns + k 50 ns and rising edges at 275 ns + k 50 ns, so a pulse at
* 275 ns + k 50 ns + phase sits at that phase after a rising edge. It starts
* at zero, so the operating point and VBN begin at the supply's mean.
.param ripple=0.05
vbench  vbench_dc 0  {vdd}
vripple vbench vbench_dc pwl(0 0  0.25n {ripple/2}  0.5n {ripple/2}  25n {ripple/2}  25.5n {-ripple/2}
+                            50n {-ripple/2}  50.5n {ripple/2}) r=0.5n td=225n
xb vbench clk_src data_src amp3_src amp2_src amp1_src amp0_src ten_src vth_src
+  cmpclk_src cmp_out  board

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Phases rise through the run, so each pulse comes 50 to 56.25 ns after the
* one before, and the reference pulse at 200 ns 50 ns after its own; the
* first phase runs once more at the end, two periods after the last.
vclk    clk_src   0  pwl(
+   0 0  100n 0 100.05n {vdd} 110.05n {vdd} 110.1n 0  150n 0 150.05n {vdd} 160.05n {vdd} 160.1n 0
+   200n 0 200.05n {vdd} 210.05n {vdd} 210.1n 0  275n 0 275.05n {vdd} 285.05n {vdd} 285.1n 0
+   325.5n 0 325.55n {vdd} 335.55n {vdd} 335.6n 0  375.75n 0 375.8n {vdd} 385.8n {vdd} 385.85n 0
+   426n 0 426.05n {vdd} 436.05n {vdd} 436.1n 0  476.25n 0 476.3n {vdd} 486.3n {vdd} 486.35n 0
+   526.5n 0 526.55n {vdd} 536.55n {vdd} 536.6n 0  576.75n 0 576.8n {vdd} 586.8n {vdd} 586.85n 0
+   627n 0 627.05n {vdd} 637.05n {vdd} 637.1n 0  677.25n 0 677.3n {vdd} 687.3n {vdd} 687.35n 0
+   731.25n 0 731.3n {vdd} 741.3n {vdd} 741.35n 0  787.5n 0 787.55n {vdd} 797.55n {vdd} 797.6n 0
+   843.75n 0 843.8n {vdd} 853.8n {vdd} 853.85n 0  900n 0 900.05n {vdd} 910.05n {vdd} 910.1n 0
+   950.5n 0 950.55n {vdd} 960.55n {vdd} 960.6n 0  1000.75n 0 1000.8n {vdd} 1010.8n {vdd} 1010.85n 0
+   1051n 0 1051.05n {vdd} 1061.05n {vdd} 1061.1n 0  1101.25n 0 1101.3n {vdd} 1111.3n {vdd} 1111.35n 0
+   1151.5n 0 1151.55n {vdd} 1161.55n {vdd} 1161.6n 0  1201.75n 0 1201.8n {vdd} 1211.8n {vdd} 1211.85n 0
+   1252n 0 1252.05n {vdd} 1262.05n {vdd} 1262.1n 0  1302.25n 0 1302.3n {vdd} 1312.3n {vdd} 1312.35n 0
+   1356.25n 0 1356.3n {vdd} 1366.3n {vdd} 1366.35n 0  1412.5n 0 1412.55n {vdd} 1422.55n {vdd} 1422.6n 0
+   1468.75n 0 1468.8n {vdd} 1478.8n {vdd} 1478.85n 0  1525n 0 1525.05n {vdd} 1535.05n {vdd} 1535.1n 0)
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
tran 1n 1528.5n 0 2n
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
* Phases: eight over the period, then 0.25 ns steps after each edge
* ----------------------------------------------------------------------------

compose starts values 275e-9 325.5e-9 375.75e-9 426e-9 476.25e-9 526.5e-9 576.75e-9 627e-9
+ 677.25e-9 731.25e-9 787.5e-9 843.75e-9 900e-9 950.5e-9 1000.75e-9 1051e-9 1101.25e-9
+ 1151.5e-9 1201.75e-9 1252e-9 1302.25e-9 1356.25e-9 1412.5e-9 1468.75e-9 1525e-9
compose phases values 0 0.5 0.75 1 1.25 1.5 1.75 2 2.25 6.25 12.5 18.75 25 25.5 25.75 26
+ 26.25 26.5 26.75 27 27.25 31.25 37.5 43.75 0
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

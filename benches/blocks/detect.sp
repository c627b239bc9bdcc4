* detect bench: window, detector and comparator in test mode
* ----------------------------------------------------------------------------
* detect.sp    Test-mode window, detector and comparator
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period    = 20n
.param edge0     = 5n
.param strobe    = 10n
.param ten_on    = 20n
.param code_m6   = 420n
.param code_0    = 720n
.param code_back = 1020n
.param tstop     = 1220n
.param ring_m6   = 103m
.param ring_0    = 193m

* ----------------------------------------------------------------------------
* Supply through the package
* ----------------------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Lvdd     vdd_src  vdd_pkg  0.5n
Rvdd     vdd_pkg  vdd      0.2
Vground  vss_src  0        0
Lvss     vss_src  vss_pkg  0.5n
Rvss     vss_pkg  vss      0.2

* ----------------------------------------------------------------------------
* Tester clocks and test enable, 50 ohm and 50 ps edges
* ----------------------------------------------------------------------------
Vclk     clk_src  0  PULSE(0 {vdd} {edge0} 50p 50p {period/2-50p} {period})
Rclk     clk_src  clk  50
Vcmpclk  cmp_src  0  PULSE(0 {vdd} {edge0+strobe} 50p 50p {period/4-50p} {period})
Rcmpclk  cmp_src  cmp_clk  50
Vten     ten_src  0  PWL(0 0 {ten_on} 0 {ten_on+50p} {vdd})
Rten     ten_src  test_en  50

* ----------------------------------------------------------------------------
* Bias cell stand-in, 10 uA each, zero while TEST_EN is low
* ----------------------------------------------------------------------------
Iwin     vdd  iwin  PWL(0 0 {ten_on} 0 {ten_on+1n} 10u)
Idet     vdd  idet  PWL(0 0 {ten_on} 0 {ten_on+1n} 10u)

* ----------------------------------------------------------------------------
* OUTP and OUTN stand-ins: a differential ring of 6.5 GHz on VDD, tau 0.5 ns,
* from 0.3 ns after each rising CLK edge; pulses off, -6 dB, 0 dB, then off
* ----------------------------------------------------------------------------
* First peaks of 103 and 193 mV a side stand for the -6 dB and 0 dB codes at
* ff_hot, the chain's largest ring. The chain swung 383.2 and 716.7 mV pp
* differential there 20 ns after the previous pulse (steps bench, extracted
* driver, CI run of the README). Half of it is on each output, and a ring
* of tau 0.5 ns swings 1.857 times its first peak.
Bwave    wave  0  V = (time < code_m6 ? 0 : (time < code_0 ? ring_m6 : (time < code_back ? ring_0 : 0)))
+                 / 0.927 * exp(-(time-edge0-0.3n - period*floor((time-edge0-0.3n)/period)) / 0.5n)
+                 * sin(2*pi*6.5g*(time-edge0-0.3n - period*floor((time-edge0-0.3n)/period)))
+                 * (time > edge0+0.3n ? 1 : 0)
Bring    ring   0  V = v(vdd) + v(wave)
Bringn   ringn  0  V = v(vdd) - v(wave)
Rring    ring   outp  5
Rringn   ringn  outn  5

* ----------------------------------------------------------------------------
* Tester threshold stand-in: VDET averaged over 20 ns, then 2.5 mV above it,
* 2.5 mV below it for three strobes so that OUT toggles on a small overdrive
* ----------------------------------------------------------------------------
Esense   sense  0  vdet  0  1
Rsense   sense  avg  20k
Csense   avg    0    1p
Bvth     vth_src  0  V = v(avg) + ((time > 300n && time < 360n) ? -2.5m : 2.5m)
Rvth     vth_src  vth  50
Cvth     vth      0    22p

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
x1  clk  test_en  iwin  win  vdd  vss  window
x2  outp  outn  win  test_en  idet  vdet  vdd  vss  detector
x3  vdet  vth  cmp_clk  test_en  cmp_out  vdd  vss  comparator

* sequencer input and wire, estimate
Cout     cmp_out  vss  10f

* 60 periods, 147 to 155 s of CPU a corner on one thread (signoff sim of
* this bench at tt, ss_cold and ff_hot, schematic)
.options method=gear reltol=1e-4
.tran 20p {tstop}
.save v(vdd_src) v(vss) v(clk) v(win) v(vdet) v(vth) v(cmp_clk) v(cmp_out) v(test_en) i(Vsupply)
+      v(ring) v(outp) v(ringn) v(outn) v(x2.gatep)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
run

* logic signals as fractions of the supply
let clk_n     = v(clk)/v(vdd_src)
let win_n     = v(win)/v(vdd_src)
let cmp_clk_n = v(cmp_clk)/v(vdd_src)
let out_n     = v(cmp_out)/v(vdd_src)

* hold node against the chip's VSS
let vhold     = v(vdet)-v(vss)

* sentinel for every measure
foreach name win_rise win_fall vdet_off vdet_off_5 vdet_entry vdet_m6 vdet_m6_5 vdet_m6_new vdet_0db
  let $name = 9e99
end
foreach name vdet_0db_5 vdet_0db_new vdet_back_new gate_ref gate_peak cmp_rise cmp_fall kp_off_ref kp_off_max
  let $name = 9e99
end
foreach name kp_off_min kp_0db_ref kp_0db_max kp_0db_min kn_ref kn_max kn_min ip_max ip_min
  let $name = 9e99
end
foreach name vp_max vp_min in_max in_min vn_max vn_min idd_off idd_on
  let $name = 9e99
end

* window after the tenth rising CLK edge
meas tran win_rise  TRIG clk_n VAL=0.5 RISE=10 TARG win_n VAL=0.5 RISE=10
meas tran win_fall  TRIG clk_n VAL=0.5 RISE=10 TARG win_n VAL=0.5 FALL=10

* hold node before the strobes: settled at the end of each code, after the
* tester's 6 entry pulses, and after 5 pulses of each new code
meas tran vdet_off     FIND v(vdet) AT=414.5n
meas tran vdet_off_5   FIND v(vdet) AT=314.5n
meas tran vdet_entry   FIND v(vdet) AT=134.5n
meas tran vdet_m6      FIND v(vdet) AT=714.5n
meas tran vdet_m6_5    FIND v(vdet) AT=614.5n
meas tran vdet_m6_new  FIND v(vdet) AT=514.5n
meas tran vdet_0db     FIND v(vdet) AT=1014.5n
meas tran vdet_0db_5   FIND v(vdet) AT=914.5n
meas tran vdet_0db_new FIND v(vdet) AT=814.5n
meas tran vdet_back_new FIND v(vdet) AT=1114.5n

* ring at the follower gate, first peak of a -6 dB pulse
meas tran gate_ref  FIND v(x2.gatep) AT=705.3n
meas tran gate_peak MAX  v(x2.gatep) FROM=705.3n TO=705.45n

* CMP_CLK to OUT at 2.5 mV overdrive, both directions
meas tran cmp_rise TRIG cmp_clk_n VAL=0.5 TD=300n RISE=1 TARG out_n VAL=0.5 TD=300n RISE=1
meas tran cmp_fall TRIG cmp_clk_n VAL=0.5 TD=360n RISE=1 TARG out_n VAL=0.5 TD=360n FALL=1

* kickback over the last strobe of a code, window excluded; the chip's VSS
* bounces with the package at every edge, so VDET is taken against it
meas tran kp_off_ref FIND vhold AT=414.8n
meas tran kp_off_max MAX  vhold FROM=415n TO=424.9n
meas tran kp_off_min MIN  vhold FROM=415n TO=424.9n
meas tran kp_0db_ref FIND vhold AT=994.8n
meas tran kp_0db_max MAX  vhold FROM=995n TO=1004.9n
meas tran kp_0db_min MIN  vhold FROM=995n TO=1004.9n
meas tran kn_ref     FIND v(vth)  AT=414.8n
meas tran kn_max     MAX  v(vth)  FROM=415n TO=424.9n
meas tran kn_min     MIN  v(vth)  FROM=415n TO=424.9n

* load of each output at 0 dB, from the ring current through its 5 ohm
let ip = (v(ring)-v(outp))/5
let in = (v(ringn)-v(outn))/5
meas tran ip_max MAX ip      FROM=1005.3n TO=1006.3n
meas tran ip_min MIN ip      FROM=1005.3n TO=1006.3n
meas tran vp_max MAX v(outp) FROM=1005.3n TO=1006.3n
meas tran vp_min MIN v(outp) FROM=1005.3n TO=1006.3n
meas tran in_max MAX in      FROM=1005.3n TO=1006.3n
meas tran in_min MIN in      FROM=1005.3n TO=1006.3n
meas tran vn_max MAX v(outn) FROM=1005.3n TO=1006.3n
meas tran vn_min MIN v(outn) FROM=1005.3n TO=1006.3n

* supply current, TEST_EN low and quiet, then pulses off
meas tran idd_off AVG i(Vsupply) FROM=8n TO=14n
meas tran idd_on  AVG i(Vsupply) FROM=385n TO=405n

* A failed meas keeps its old value, the sentinel, so no figure is printed
* unless every measure of this run succeeded.
let failed = 0
foreach name win_rise win_fall vdet_off vdet_off_5 vdet_entry vdet_m6 vdet_m6_5 vdet_m6_new vdet_0db
  let value = $name
  if value > 1e98
    echo "error: measure $name failed"
    let failed = 1
  end
end
foreach name vdet_0db_5 vdet_0db_new vdet_back_new gate_ref gate_peak cmp_rise cmp_fall kp_off_ref kp_off_max
  let value = $name
  if value > 1e98
    echo "error: measure $name failed"
    let failed = 1
  end
end
foreach name kp_off_min kp_0db_ref kp_0db_max kp_0db_min kn_ref kn_max kn_min ip_max ip_min
  let value = $name
  if value > 1e98
    echo "error: measure $name failed"
    let failed = 1
  end
end
foreach name vp_max vp_min in_max in_min vn_max vn_min idd_off idd_on
  let value = $name
  if value > 1e98
    echo "error: measure $name failed"
    let failed = 1
  end
end
if failed > 0
  quit 1
end

* Settling is the worst distance 5 pulses after a code change from the level
* that code settles to, and the return to pulses off is held to the first
* pulses-off level. Drift is the move over each code's last 5 pulses.
let settle_m6   = abs(vdet_m6_new-vdet_m6)
let settle_0db  = abs(vdet_0db_new-vdet_0db)
let settle_off  = abs(vdet_back_new-vdet_off)
let settle_uv   = max(max(settle_m6, settle_0db), settle_off)*1e6
let drift_off   = abs(vdet_off-vdet_off_5)
let drift_m6    = abs(vdet_m6-vdet_m6_5)
let drift_0db   = abs(vdet_0db-vdet_0db_5)
let drift_uv    = max(max(drift_off, drift_m6), drift_0db)*1e6

let window_ns   = (win_fall-win_rise)*1e9
let vdet_off_mv = vdet_off*1e3
let gate_mv     = (gate_peak-gate_ref)*1e3
let rise_m6_mv  = (vdet_m6-vdet_off)*1e3
let rise_0_mv   = (vdet_0db-vdet_m6)*1e3
let vdet_0db_mv = vdet_0db*1e3
let entry_mv    = abs(vdet_off-vdet_entry)*1e3
let cmp_delay_ns  = max(cmp_rise, cmp_fall)*1e9
let kick_off      = max(abs(kp_off_max-kp_off_ref), abs(kp_off_min-kp_off_ref))
let kick_0db      = max(abs(kp_0db_max-kp_0db_ref), abs(kp_0db_min-kp_0db_ref))
let kick_inn      = max(abs(kn_max-kn_ref), abs(kn_min-kn_ref))
let kickback_mv   = max(max(kick_off, kick_0db), kick_inn)*1e3
let load_p_ff     = (ip_max-ip_min)/(2*pi*6.5e9*(vp_max-vp_min))*1e15
let load_n_ff     = (in_max-in_min)/(2*pi*6.5e9*(vn_max-vn_min))*1e15
* difference of the two loads against the tank's 8.1 pF a side
let load_imbalance_pct = abs(load_p_ff-load_n_ff)/8100*100
let idd_off_ua    = abs(idd_off)*1e6
let idd_on_ua     = abs(idd_on)*1e6

echo "settle_uv = $&settle_uv"
echo "drift_uv = $&drift_uv"
echo "window_ns = $&window_ns"
echo "vdet_off_mv = $&vdet_off_mv"
echo "gate_mv = $&gate_mv"
echo "rise_m6_mv = $&rise_m6_mv"
echo "rise_0_mv = $&rise_0_mv"
echo "vdet_0db_mv = $&vdet_0db_mv"
echo "entry_mv = $&entry_mv"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "kickback_mv = $&kickback_mv"
echo "load_p_ff = $&load_p_ff"
echo "load_n_ff = $&load_n_ff"
echo "load_imbalance_pct = $&load_imbalance_pct"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
.endc

.end

* comparator bench: noise, kickback and decision time in the chain
* ----------------------------------------------------------------------------
* comparator.sp    Comparator noise, kickback and decision time
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period = 20n
.param edge0  = 5n
.param ten_on = 20n
.param tstop  = 265n

* CLK fall with no strobe, then the test strobes at the CLK fall, as the
* sequencer gives them
.param ts0 = 175n
.param ts1 = 195n
.param ts2 = 215n
.param ts3 = 235n
.param ts4 = 255n

* overdrive VDET - VTH: large for setting the latch, small for timing
.param big   = 5m
.param small = 0.1m

* ----------------------------------------------------------------------------
* Supply through the package, with the top level's decoupling lumped
* ----------------------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Lvdd     vdd_src  vdd_pkg  0.5n
Rvdd     vdd_pkg  vdd      0.2
Vground  vss_src  0        0
Lvss     vss_src  vss_pkg  0.5n
Rvss     vss_pkg  vss      0.2

* 151 pF of MOS decoupling and the 2.6 ohm, 453 pF damping branch
xdecap   vss   vdd   vss  vss  sg13_lv_nmos  w=5995u   l=2u  ng=550
xrdamp   vdd   damp  vss  rppd  w=100u  l=1u  b=0
xdamp    vss   damp  vss  vss  sg13_lv_nmos  w=17985u  l=2u  ng=1650

* ----------------------------------------------------------------------------
* Tester clocks, test enable and bias reference, 50 ohm and 50 ps edges
* ----------------------------------------------------------------------------
Vclk     clk_src  0  PULSE(0 {vdd} {edge0} 50p 50p {period/2-50p} {period})
Rclk     clk_src  clk  50
Vcmpclk  cmp_src  0  PULSE(0 {vdd} {ts1} 50p 50p {period/2-50p} {period})
Rcmpclk  cmp_src  cmp_clk  50
Vten     ten_src  0  PWL(0 0 {ten_on} 0 {ten_on+50p} {vdd})
Rten     ten_src  test_en  50
Ibias    vdd  ibias  20u

* ----------------------------------------------------------------------------
* Pulses off: OUTP and OUTN at the supply through the tank's 5 ohm
* ----------------------------------------------------------------------------
Routp    vdd  outp  5
Routn    vdd  outn  5

* ----------------------------------------------------------------------------
* Tester threshold, 50 ohm and 22 pF
* ----------------------------------------------------------------------------

* The tester copies the hold level from 4 ns after each CLK edge, once the
* window has closed, to 0.2 ns before the strobe, and sets VTH below it by
* the overdrive. Its source adds the slope of that level times the 1.1 ns of
* the 50 ohm and 22 pF, so that VTH follows the copy without lag and each
* strobe sees its own overdrive while VDET still creeps up after the entry
* into test mode.
Ecopy    copy     0  vdet  0  1
Shold    copy     held  track  0  sample
Cheld    held     0  1p
Vtrack   track    0  PULSE(0 1 {edge0+4n} 10p 10p {5.8n} {period})
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e12

Vdrive   drive    0  PWL(0 {big}
+                        {ts1-10n} {big}     {ts1-9.9n} {-big}
+                        {ts2-10n} {-big}    {ts2-9.9n} {small}
+                        {ts3-10n} {small}   {ts3-9.9n} {big}
+                        {ts4-10n} {big}     {ts4-9.9n} {-small})
Bvth     vth_src  0  V = v(held) - v(drive) + 1.1n*ddt(v(held) - v(drive))
Rvth     vth_src  vth  50
Cvth     vth      0    22p

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
x1  ibias  test_en  idl  iwin  itail  idet  vdd  vss  bias
x2  clk  test_en  iwin  win  vdd  vss  window
x3  outp  outn  win  test_en  idet  vdet  vdd  vss  detector
x4  vdet  vth  cmp_clk  test_en  cmp_out  vdd  vss  comparator

* hold node wire and sequencer input, estimates
Cwire    vdet     vss  3f
Cout     cmp_out  vss  10f

* ----------------------------------------------------------------------------
* Noise estimate
* ----------------------------------------------------------------------------

* ngspice has no periodic noise, so each phase is biased at its own operating
* point and its noise integrated over its own band. The parts below copy the
* comparator's devices (xschem/comparator.sch) at the same sizes: the
* sampling switches and capacitors (MNSP, MNSN, CSP, CSN) tracking, and the
* tail and input pair (MPTL, MPIP, MPIN) evaluating, with the pair's drains
* held at half the threshold voltage and read as a current difference.
Vnvdd    nvdd   0  {vdd}

* sampled inputs, tracking at the hold level
Vnp      nin    0  DC 0.17 AC 1
Vnn      nref   0  DC 0.17
xnsp     nin    nvdd  nsp  0  sg13_lv_nmos  w=0.3u  l=0.13u
xnsn     nref   nvdd  nsn  0  sg13_lv_nmos  w=0.3u  l=0.13u
xncp     nsp    0  cap_cmim  w=10u  l=10u
xncn     nsn    0  cap_cmim  w=10u  l=10u

* input pair, integrating
xntail   ntail  0     nvdd   nvdd  sg13_lv_pmos  w=4u  l=0.13u
xnpp     nxp    ngp   ntail  nvdd  sg13_lv_pmos  w=8u  l=0.4u
xnpn     nxn    ngn   ntail  nvdd  sg13_lv_pmos  w=8u  l=0.4u
Vngp     ngp    0  DC 0.17 AC 1
Vngn     ngn    0  DC 0.17
Vnxp     nxp    0  DC 0.2
Vnxn     nxn    0  DC 0.2
Hnp      ndiff  nmid  Vnxp  1
Hnn      nmid   0     Vnxn  -1

.options method=gear reltol=1e-4
.tran 20p {tstop}
.save v(vdd_src) v(vss) v(vdet) v(vth) v(cmp_clk) v(cmp_out)
+     v(x4.evb) v(x4.xp) v(x4.xn)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
run

let cmp_clk_n = v(cmp_clk)/v(vdd_src)
let out_n     = v(cmp_out)/v(vdd_src)
let evb_n     = v(x4.evb)/v(vdd_src)
let vhold     = v(vdet)-v(vss)
let drains    = (v(x4.xp)+v(x4.xn))/2

* overdrive at each timed strobe, and the output before it
meas tran vdet_2  FIND v(vdet)  AT=214.9n
meas tran vth_2   FIND v(vth)   AT=214.9n
meas tran vdet_4  FIND v(vdet)  AT=254.9n
meas tran vth_4   FIND v(vth)   AT=254.9n
meas tran before_2 FIND out_n   AT=214.9n
meas tran after_2  FIND out_n   AT=224.9n
meas tran before_4 FIND out_n   AT=254.9n
meas tran after_4  FIND out_n   AT=264.9n

* CMP_CLK rising edge to CMP_OUT at half the supply
meas tran clk_2  WHEN cmp_clk_n=0.5 RISE=1 TD=214n
meas tran out_2  WHEN out_n=0.5     RISE=1 TD=214n
meas tran clk_4  WHEN cmp_clk_n=0.5 RISE=1 TD=254n
meas tran out_4  WHEN out_n=0.5     FALL=1 TD=254n

* kickback from just before each strobe to the next CLK edge, and the same
* span at a CLK fall with no strobe (the window's own share)
meas tran kw_ref  FIND vhold AT=174.9n
meas tran kw_max  MAX  vhold FROM=174.9n TO=184.99n
meas tran kw_min  MIN  vhold FROM=174.9n TO=184.99n
meas tran kp1_ref FIND vhold AT=194.9n
meas tran kp1_max MAX  vhold FROM=194.9n TO=204.99n
meas tran kp1_min MIN  vhold FROM=194.9n TO=204.99n
meas tran kp2_ref FIND vhold AT=214.9n
meas tran kp2_max MAX  vhold FROM=214.9n TO=224.99n
meas tran kp2_min MIN  vhold FROM=214.9n TO=224.99n
meas tran kp3_ref FIND vhold AT=234.9n
meas tran kp3_max MAX  vhold FROM=234.9n TO=244.99n
meas tran kp3_min MIN  vhold FROM=234.9n TO=244.99n
meas tran kp4_ref FIND vhold AT=254.9n
meas tran kp4_max MAX  vhold FROM=254.9n TO=264.99n
meas tran kp4_min MIN  vhold FROM=254.9n TO=264.99n
meas tran kn1_ref FIND v(vth) AT=194.9n
meas tran kn1_max MAX  v(vth) FROM=194.9n TO=204.99n
meas tran kn1_min MIN  v(vth) FROM=194.9n TO=204.99n
meas tran kn2_ref FIND v(vth) AT=214.9n
meas tran kn2_max MAX  v(vth) FROM=214.9n TO=224.99n
meas tran kn2_min MIN  v(vth) FROM=214.9n TO=224.99n
meas tran kn3_ref FIND v(vth) AT=234.9n
meas tran kn3_max MAX  v(vth) FROM=234.9n TO=244.99n
meas tran kn3_min MIN  v(vth) FROM=234.9n TO=244.99n
meas tran kn4_ref FIND v(vth) AT=254.9n
meas tran kn4_max MAX  v(vth) FROM=254.9n TO=264.99n
meas tran kn4_min MIN  v(vth) FROM=254.9n TO=264.99n

* noise copies at the hold level, the pair's threshold from its operating point
alter vngp dc = vdet_2
alter vngn dc = vdet_2
alter vnp  dc = vdet_2
alter vnn  dc = vdet_2
op
let vth_pair = abs(@n.xnpp.nsg13_lv_pmos[vth])
setplot tran1

* integration time at the small overdrive: tail on to the drains one
* threshold voltage up
meas tran eval_2  WHEN evb_n=0.5 FALL=1 TD=214n
meas tran eval_4  WHEN evb_n=0.5 FALL=1 TD=254n
meas tran rise_2  WHEN drains=op1.vth_pair RISE=1 TD=214n
meas tran rise_4  WHEN drains=op1.vth_pair RISE=1 TD=254n

let od_rise_uv  = (vdet_2-vth_2)*1e6
let od_fall_uv  = (vdet_4-vth_4)*1e6
let dec_rise_ns = (out_2-clk_2)*1e9
let dec_fall_ns = (out_4-clk_4)*1e9
let t_int       = max(rise_2-eval_2, rise_4-eval_4)
let hold_mv     = vdet_2*1e3

let kp1 = max(abs(kp1_max-kp1_ref), abs(kp1_min-kp1_ref))
let kp2 = max(abs(kp2_max-kp2_ref), abs(kp2_min-kp2_ref))
let kp3 = max(abs(kp3_max-kp3_ref), abs(kp3_min-kp3_ref))
let kp4 = max(abs(kp4_max-kp4_ref), abs(kp4_min-kp4_ref))
let kn1 = max(abs(kn1_max-kn1_ref), abs(kn1_min-kn1_ref))
let kn2 = max(abs(kn2_max-kn2_ref), abs(kn2_min-kn2_ref))
let kn3 = max(abs(kn3_max-kn3_ref), abs(kn3_min-kn3_ref))
let kn4 = max(abs(kn4_max-kn4_ref), abs(kn4_min-kn4_ref))
let kick_vdet_uv = max(max(kp1, kp2), max(kp3, kp4))*1e6
let kick_vth_uv  = max(max(kn1, kn2), max(kn3, kn4))*1e6
let kick_window_uv = max(abs(kw_max-kw_ref), abs(kw_min-kw_ref))*1e6

echo "kick_vdet_uv = $&kick_vdet_uv"
echo "kick_vth_uv = $&kick_vth_uv"
echo "kick_window_uv = $&kick_window_uv"
echo "hold_mv = $&hold_mv"
echo "overdrive_rise_uv = $&od_rise_uv"
echo "overdrive_fall_uv = $&od_fall_uv"

* a decision counts only if it came at its own strobe, within the period
if (before_2 < 0.5) & (after_2 > 0.5) & (before_4 > 0.5) & (after_4 < 0.5)
  let decision_ns = max(dec_rise_ns, dec_fall_ns)
  echo "decision_rise_ns = $&dec_rise_ns"
  echo "decision_fall_ns = $&dec_fall_ns"
  echo "decision_ns = $&decision_ns"
else
  echo "comparator: no decision at the small overdrive, decision_ns not measured"
end

* pair noise up to the integrator's noise bandwidth, sampled noise over all
let f_high = 1/(2*t_int)
let v_half = op1.vth_pair/2
alter vnxp dc = v_half
alter vnxn dc = v_half
delete all
save all
noise v(ndiff) vngp dec 20 1k $&f_high
setplot noise2
let pair_noise = inoise_total
setplot tran1
noise v(nsp, nsn) vnp dec 20 1k 100g
setplot noise4
let sampled_noise = onoise_total
let noise_uv   = sqrt(sampled_noise^2 + noise2.pair_noise^2)*1e6
let pair_uv    = noise2.pair_noise*1e6
let sampled_uv = sampled_noise*1e6
let t_int_ps   = tran1.t_int*1e12
echo "t_int_ps = $&t_int_ps"
echo "noise_pair_uv = $&pair_uv"
echo "noise_sampled_uv = $&sampled_uv"
echo "noise_uv = $&noise_uv"
.endc

.end

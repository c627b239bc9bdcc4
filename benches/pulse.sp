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

* clock rises at 0.5, 2.5, 4.5 and 6.5 us; data 1101 changes 0.5 us after a
* rise, while the clock is high, falling at 3 us and rising at 5 us, so the
* pulse at 6.5 us follows a change in each direction. A burst of six pulses at
* the 50 MHz test rate follows from 6.52 us, for the memory figures.
vclk    clk_src   0  pwl(0 0  0.5u 0  0.50005u {vdd}  1.5u {vdd}  1.50005u 0
+                      2.5u 0  2.50005u {vdd}  3.5u {vdd}  3.50005u 0
+                      4.5u 0  4.50005u {vdd}  5.5u {vdd}  5.50005u 0
+                      6.5u 0  6.50005u {vdd}  6.51u {vdd}  6.51005u 0
+                      6.52u 0  6.52005u {vdd}  6.53u {vdd}  6.53005u 0
+                      6.54u 0  6.54005u {vdd}  6.55u {vdd}  6.55005u 0
+                      6.56u 0  6.56005u {vdd}  6.57u {vdd}  6.57005u 0
+                      6.58u 0  6.58005u {vdd}  6.59u {vdd}  6.59005u 0
+                      6.60u 0  6.60005u {vdd}  6.61u {vdd}  6.61005u 0
+                      6.62u 0  6.62005u {vdd}  6.63u {vdd}  6.63005u 0)
vdata   data_src  0  pwl(0 {vdd}  3u {vdd}  3.00005u 0  5u 0  5.00005u {vdd})
vamp3   amp3_src  0  {vdd}
vamp2   amp2_src  0  {vdd}
vamp1   amp1_src  0  {vdd}
vamp0   amp0_src  0  {vdd}
vten    ten_src   0  0
vvth    vth_src   0  0
vcmpclk cmpclk_src 0 0

* 10 ns steps at most through the idle stretches; every edge is a breakpoint
.tran 1n 6.64u 0 10n

.control

* ----------------------------------------------------------------------------
* Unit probes, one unit of every group
* ----------------------------------------------------------------------------

* Device currents of the source MCS and the pair slices MPP and MPN of units
* xu0, xu1, xu2 and xu4 (groups 0 to 3), in the merged extracted driver, whose
* traced units carry these names (bobsled/fingers.py). The extraction has no
* rail resistance, so every unit's rails are the IP's VDD and VSS pins.
save v(xb.outp) v(xb.outn) v(xb.clk) v(xb.vdd) v(xb.vss)
+ v(xb.xip.xdriver.xu0_x) v(xb.xip.xdriver.xu1_x) v(xb.xip.xdriver.xu2_x) v(xb.xip.xdriver.xu4_x)
+ @n.xb.xip.xdriver.xu0_xmcs.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu0_xmcs.nsg13_lv_nmos[vdss]
+ @n.xb.xip.xdriver.xu0_xmpp.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu0_xmpn.nsg13_lv_nmos[ids]
+ @n.xb.xip.xdriver.xu1_xmcs.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu1_xmcs.nsg13_lv_nmos[vdss]
+ @n.xb.xip.xdriver.xu1_xmpp.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu1_xmpn.nsg13_lv_nmos[ids]
+ @n.xb.xip.xdriver.xu2_xmcs.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu2_xmcs.nsg13_lv_nmos[vdss]
+ @n.xb.xip.xdriver.xu2_xmpp.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu2_xmpn.nsg13_lv_nmos[ids]
+ @n.xb.xip.xdriver.xu4_xmcs.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu4_xmcs.nsg13_lv_nmos[vdss]
+ @n.xb.xip.xdriver.xu4_xmpp.nsg13_lv_nmos[ids] @n.xb.xip.xdriver.xu4_xmpn.nsg13_lv_nmos[ids]

run

meas tran vdd_idle find v(xb.vdd) at=0.49u
meas tran vdd_min min v(xb.vdd) from=0.5u to=0.51u
let droop = (vdd_idle - vdd_min)*1e3
echo "droop_mv = $&droop"

let cs_u0    = @n.xb.xip.xdriver.xu0_xmcs.nsg13_lv_nmos[ids]
let pp_u0    = @n.xb.xip.xdriver.xu0_xmpp.nsg13_lv_nmos[ids]
let pn_u0    = @n.xb.xip.xdriver.xu0_xmpn.nsg13_lv_nmos[ids]
let vds_u0   = v(xb.xip.xdriver.xu0_x)
let vdsat_u0 = @n.xb.xip.xdriver.xu0_xmcs.nsg13_lv_nmos[vdss]
let vdd_u0   = v(xb.vdd)
let vss_u0   = v(xb.vss)
let cs_u1    = @n.xb.xip.xdriver.xu1_xmcs.nsg13_lv_nmos[ids]
let pp_u1    = @n.xb.xip.xdriver.xu1_xmpp.nsg13_lv_nmos[ids]
let pn_u1    = @n.xb.xip.xdriver.xu1_xmpn.nsg13_lv_nmos[ids]
let vds_u1   = v(xb.xip.xdriver.xu1_x)
let vdsat_u1 = @n.xb.xip.xdriver.xu1_xmcs.nsg13_lv_nmos[vdss]
let vdd_u1   = v(xb.vdd)
let vss_u1   = v(xb.vss)
let cs_u2    = @n.xb.xip.xdriver.xu2_xmcs.nsg13_lv_nmos[ids]
let pp_u2    = @n.xb.xip.xdriver.xu2_xmpp.nsg13_lv_nmos[ids]
let pn_u2    = @n.xb.xip.xdriver.xu2_xmpn.nsg13_lv_nmos[ids]
let vds_u2   = v(xb.xip.xdriver.xu2_x)
let vdsat_u2 = @n.xb.xip.xdriver.xu2_xmcs.nsg13_lv_nmos[vdss]
let vdd_u2   = v(xb.vdd)
let vss_u2   = v(xb.vss)
let cs_u4    = @n.xb.xip.xdriver.xu4_xmcs.nsg13_lv_nmos[ids]
let pp_u4    = @n.xb.xip.xdriver.xu4_xmpp.nsg13_lv_nmos[ids]
let pn_u4    = @n.xb.xip.xdriver.xu4_xmpn.nsg13_lv_nmos[ids]
let vds_u4   = v(xb.xip.xdriver.xu4_x)
let vdsat_u4 = @n.xb.xip.xdriver.xu4_xmcs.nsg13_lv_nmos[vdss]
let vdd_u4   = v(xb.vdd)
let vss_u4   = v(xb.vss)
write pulse.raw v(xb.outp) v(xb.outn) v(xb.clk)
+ cs_u0 pp_u0 pn_u0 vds_u0 vdsat_u0 vdd_u0 vss_u0 cs_u1 pp_u1 pn_u1 vds_u1 vdsat_u1 vdd_u1 vss_u1
+ cs_u2 pp_u2 pn_u2 vds_u2 vdsat_u2 vdd_u2 vss_u2 cs_u4 pp_u4 pn_u4 vds_u4 vdsat_u4 vdd_u4 vss_u4
.endc
.end

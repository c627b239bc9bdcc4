output block bench
* ----------------------------------------------------------------------------
* output.sp    Tail drive, driver and tank at every code
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------

xtail   pulse steer amp3 amp2 amp1 amp0 g3 g2 g1 g0 p3 p2 p1 p0 n3 n2 n1 n0
+       vdd_int vss_int  tail_drive
xdriver g3 g2 g1 g0 p3 p2 p1 p0 n3 n2 n1 n0 itail outp outn vdd_int vss_int
+       driver
xtank   outp outn vdd_int vss_int  tank

* antenna, 100 ohm differential
rant    outp   outn     100

* top-level wire estimates and the detector input on OUTP
cwoutp  outp   vss_int  40f
cwoutn  outn   vss_int  40f
cdetin  outp   vss_int  30f

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vvdd    vsup    0        {vdd}
lvdd    vsup    vdd_pkg  0.5n
rvdd    vdd_pkg vdd_int  0.2
vvss    vgnd    0        0
lvss    vgnd    vss_pkg  0.5n
rvss    vss_pkg vss_int  0.2

* stand-in for the top level's 150 pF of MOS decoupling
xdc0    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc1    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc2    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc3    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc4    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc5    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc6    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc7    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc8    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc9    vss_int vdd_int vss_int vss_int  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1

* ITAIL from the bias cell, pushed into the driver replica
iitail  vdd_int itail    20u

* ----------------------------------------------------------------------------
* Pulse and steer
* ----------------------------------------------------------------------------

* Pulses at 5 ns (warm-up), then each code after 2 us and after 20 ns of
* idle: 1111 at 2005/2025 ns, 0111 at 4025/4045 ns, 0011 at 6045/6065 ns,
* 0001 at 8065/8085 ns. PULSE is 85 ps and STEER 42 ps wide at 50 %.
.param tr = 30p
.param wp = 85p
.param ws = 42p
vpsrc   psrc   0  pwl(0 0
+  5n 0 {5n+tr} {vdd} {5n+wp} {vdd} {5n+wp+tr} 0
+  2005n 0 {2005n+tr} {vdd} {2005n+wp} {vdd} {2005n+wp+tr} 0
+  2025n 0 {2025n+tr} {vdd} {2025n+wp} {vdd} {2025n+wp+tr} 0
+  4025n 0 {4025n+tr} {vdd} {4025n+wp} {vdd} {4025n+wp+tr} 0
+  4045n 0 {4045n+tr} {vdd} {4045n+wp} {vdd} {4045n+wp+tr} 0
+  6045n 0 {6045n+tr} {vdd} {6045n+wp} {vdd} {6045n+wp+tr} 0
+  6065n 0 {6065n+tr} {vdd} {6065n+wp} {vdd} {6065n+wp+tr} 0
+  8065n 0 {8065n+tr} {vdd} {8065n+wp} {vdd} {8065n+wp+tr} 0
+  8085n 0 {8085n+tr} {vdd} {8085n+wp} {vdd} {8085n+wp+tr} 0)
vssrc   ssrc   0  pwl(0 0
+  5n 0 {5n+tr} {vdd} {5n+ws} {vdd} {5n+ws+tr} 0
+  2005n 0 {2005n+tr} {vdd} {2005n+ws} {vdd} {2005n+ws+tr} 0
+  2025n 0 {2025n+tr} {vdd} {2025n+ws} {vdd} {2025n+ws+tr} 0
+  4025n 0 {4025n+tr} {vdd} {4025n+ws} {vdd} {4025n+ws+tr} 0
+  4045n 0 {4045n+tr} {vdd} {4045n+ws} {vdd} {4045n+ws+tr} 0
+  6045n 0 {6045n+tr} {vdd} {6045n+ws} {vdd} {6045n+ws+tr} 0
+  6065n 0 {6065n+tr} {vdd} {6065n+ws} {vdd} {6065n+ws+tr} 0
+  8065n 0 {8065n+tr} {vdd} {8065n+ws} {vdd} {8065n+ws+tr} 0
+  8085n 0 {8085n+tr} {vdd} {8085n+ws} {vdd} {8085n+ws+tr} 0)
rpsrc   psrc   pin      50
rssrc   ssrc   sin      50

* edge_combiner stand-in, an inverter pair on the bench's own supply
vbench  vbench 0        {vdd}
xpi1p   pmid   pin  vbench vbench  sg13_lv_pmos  w=4u   l=0.13u  ng=1  m=1
xpi1n   pmid   pin  0      0       sg13_lv_nmos  w=2u   l=0.13u  ng=1  m=1
xpi2p   pulse  pmid vbench vbench  sg13_lv_pmos  w=12u  l=0.13u  ng=3  m=1
xpi2n   pulse  pmid 0      0       sg13_lv_nmos  w=6u   l=0.13u  ng=2  m=1
xsi1p   smid   sin  vbench vbench  sg13_lv_pmos  w=4u   l=0.13u  ng=1  m=1
xsi1n   smid   sin  0      0       sg13_lv_nmos  w=2u   l=0.13u  ng=1  m=1
xsi2p   steer  smid vbench vbench  sg13_lv_pmos  w=12u  l=0.13u  ng=3  m=1
xsi2n   steer  smid 0      0       sg13_lv_nmos  w=6u   l=0.13u  ng=2  m=1

* top-level wire estimates
cwpulse pulse  0        8f
cwsteer steer  0        8f

* ----------------------------------------------------------------------------
* Amplitude code
* ----------------------------------------------------------------------------

vamp3   a3src  0  pwl(0 {vdd} 2035n {vdd} 2035.05n 0)
vamp2   a2src  0  pwl(0 {vdd} 4055n {vdd} 4055.05n 0)
vamp1   a1src  0  pwl(0 {vdd} 6075n {vdd} 6075.05n 0)
vamp0   a0src  0  {vdd}
ramp3   a3src  amp3     50
ramp2   a2src  amp2     50
ramp1   a1src  amp1     50
ramp0   a0src  amp0     50

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vdd_int) v(vss_int) v(vsup) i(vvdd) v(itail) v(pulse) v(steer)
+ v(xdriver.xu0.gsw) v(xdriver.xu0.pg) v(xdriver.xu0.ng) v(xdriver.xu0.x)
+ v(xdriver.xu7.gsw) v(xdriver.xu7.pg) v(xdriver.xu7.ng) v(xdriver.xu7.x)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 8090n

* swing of each pulse
let vdiff = v(outp) - v(outn)
meas tran hi8l  max vdiff from=2005n to=2008n
meas tran lo8l  min vdiff from=2005n to=2008n
meas tran hi8s  max vdiff from=2025n to=2028n
meas tran lo8s  min vdiff from=2025n to=2028n
meas tran hi4l  max vdiff from=4025n to=4028n
meas tran lo4l  min vdiff from=4025n to=4028n
meas tran hi4s  max vdiff from=4045n to=4048n
meas tran lo4s  min vdiff from=4045n to=4048n
meas tran hi2l  max vdiff from=6045n to=6048n
meas tran lo2l  min vdiff from=6045n to=6048n
meas tran hi2s  max vdiff from=6065n to=6068n
meas tran lo2s  min vdiff from=6065n to=6068n
meas tran hi1l  max vdiff from=8065n to=8068n
meas tran lo1l  min vdiff from=8065n to=8068n
meas tran hi1s  max vdiff from=8085n to=8088n
meas tran lo1s  min vdiff from=8085n to=8088n
let vpp8l = hi8l - lo8l
let vpp8s = hi8s - lo8s
let vpp4l = hi4l - lo4l
let vpp4s = hi4s - lo4s
let vpp2l = hi2l - lo2l
let vpp2s = hi2s - lo2s
let vpp1l = hi1l - lo1l
let vpp1s = hi1s - lo1s

let vpp_mv = 1000 * vpp8s
if vpp8l < vpp8s
  let vpp_mv = 1000 * vpp8l
end
let vpp_1111_mv = 1000 * vpp8s
let vpp_0111_mv = 1000 * vpp4s
let vpp_0011_mv = 1000 * vpp2s
let vpp_0001_mv = 1000 * vpp1s
let vpp_1111_2us_mv = 1000 * vpp8l
let vpp_0111_2us_mv = 1000 * vpp4l
let vpp_0011_2us_mv = 1000 * vpp2l
let vpp_0001_2us_mv = 1000 * vpp1l
print vpp_mv vpp_1111_mv vpp_0111_mv vpp_0011_mv vpp_0001_mv
print vpp_1111_2us_mv vpp_0111_2us_mv vpp_0011_2us_mv vpp_0001_2us_mv

* steps, the worst of both idles against 6.02 dB
let step_0_6_20ns_db   = 20 * log10(vpp8s / vpp4s)
let step_6_12_20ns_db  = 20 * log10(vpp4s / vpp2s)
let step_12_18_20ns_db = 20 * log10(vpp2s / vpp1s)
let step_0_6_2us_db    = 20 * log10(vpp8l / vpp4l)
let step_6_12_2us_db   = 20 * log10(vpp4l / vpp2l)
let step_12_18_2us_db  = 20 * log10(vpp2l / vpp1l)
let step_0_6_db   = step_0_6_20ns_db
let step_6_12_db  = step_6_12_20ns_db
let step_12_18_db = step_12_18_20ns_db
if abs(step_0_6_2us_db - 6.02) > abs(step_0_6_db - 6.02)
  let step_0_6_db = step_0_6_2us_db
end
if abs(step_6_12_2us_db - 6.02) > abs(step_6_12_db - 6.02)
  let step_6_12_db = step_6_12_2us_db
end
if abs(step_12_18_2us_db - 6.02) > abs(step_12_18_db - 6.02)
  let step_12_18_db = step_12_18_2us_db
end
print step_0_6_20ns_db step_6_12_20ns_db step_12_18_20ns_db
print step_0_6_2us_db step_6_12_2us_db step_12_18_2us_db
print step_0_6_db step_6_12_db step_12_18_db

* ring frequency, four periods after the 0 dB pulse
meas tran tz1 when vdiff=0 cross=1 td=2025.5n
meas tran tz9 when vdiff=0 cross=9 td=2025.5n
let f0_ghz = 4 / (tz9 - tz1) / 1e9
print f0_ghz

* gate timing of the 0 dB pulse, unit 0 and unit 7
meas tran vdd_pre find v(vdd_int, vss_int) at=2025n
let vmid = vdd_pre / 2
let v20  = vdd_pre * 0.2
let v80  = vdd_pre * 0.8
meas tran tgr0 when v(xdriver.xu0.gsw)=$&vmid rise=1 td=2025n
meas tran tgf0 when v(xdriver.xu0.gsw)=$&vmid fall=1 td=2025n
meas tran tpr0 when v(xdriver.xu0.pg)=$&vmid  rise=1 td=2025n
meas tran tpf0 when v(xdriver.xu0.pg)=$&vmid  fall=1 td=2025n
meas tran tnr0 when v(xdriver.xu0.ng)=$&vmid  rise=1 td=2025n
meas tran tnf0 when v(xdriver.xu0.ng)=$&vmid  fall=1 td=2025n
meas tran tgr7 when v(xdriver.xu7.gsw)=$&vmid rise=1 td=2025n
meas tran tgf7 when v(xdriver.xu7.gsw)=$&vmid fall=1 td=2025n
meas tran tpf7 when v(xdriver.xu7.pg)=$&vmid  fall=1 td=2025n
meas tran tnr7 when v(xdriver.xu7.ng)=$&vmid  rise=1 td=2025n
let width_ps    = (tgf0 - tgr0) * 1e12
let width_u7_ps = (tgf7 - tgr7) * 1e12
let delay_rise_ps = (tgr0 - 2025n - 15p) * 1e12
let delay_fall_ps = (tgf0 - 2025n - 85p - 15p) * 1e12
let split_pct    = 100 * ((tpf0 + tnr0) / 2 - tgr0) / (tgf0 - tgr0)
let split_u7_pct = 100 * ((tpf7 + tnr7) / 2 - tgr7) / (tgf7 - tgr7)
let mbb_ps    = (tpf0 - tnr0) * 1e12
let mbb_u7_ps = (tpf7 - tnr7) * 1e12
let p_lead_ps = (tgr0 - tpr0) * 1e12
let n_lag_ps  = (tnf0 - tgf0) * 1e12
print width_ps width_u7_ps delay_rise_ps delay_fall_ps
print split_pct split_u7_pct mbb_ps mbb_u7_ps p_lead_ps n_lag_ps

* 20 to 80 % edges at the pair and switch gates
meas tran epr0 trig v(xdriver.xu0.pg)=$&v20 rise=1 td=2025n targ v(xdriver.xu0.pg)=$&v80 rise=1 td=2025n
meas tran epf0 trig v(xdriver.xu0.pg)=$&v80 fall=1 td=2025n targ v(xdriver.xu0.pg)=$&v20 fall=1 td=2025n
meas tran enr0 trig v(xdriver.xu0.ng)=$&v20 rise=1 td=2025n targ v(xdriver.xu0.ng)=$&v80 rise=1 td=2025n
meas tran enf0 trig v(xdriver.xu0.ng)=$&v80 fall=1 td=2025n targ v(xdriver.xu0.ng)=$&v20 fall=1 td=2025n
meas tran egr0 trig v(xdriver.xu0.gsw)=$&v20 rise=1 td=2025n targ v(xdriver.xu0.gsw)=$&v80 rise=1 td=2025n
meas tran egf0 trig v(xdriver.xu0.gsw)=$&v80 fall=1 td=2025n targ v(xdriver.xu0.gsw)=$&v20 fall=1 td=2025n
meas tran epr7 trig v(xdriver.xu7.pg)=$&v20 rise=1 td=2025n targ v(xdriver.xu7.pg)=$&v80 rise=1 td=2025n
meas tran epf7 trig v(xdriver.xu7.pg)=$&v80 fall=1 td=2025n targ v(xdriver.xu7.pg)=$&v20 fall=1 td=2025n
meas tran enr7 trig v(xdriver.xu7.ng)=$&v20 rise=1 td=2025n targ v(xdriver.xu7.ng)=$&v80 rise=1 td=2025n
meas tran enf7 trig v(xdriver.xu7.ng)=$&v80 fall=1 td=2025n targ v(xdriver.xu7.ng)=$&v20 fall=1 td=2025n
let edge_ps = 1e12 * max(max(max(epr0, epf0), max(enr0, enf0)), max(max(epr7, epf7), max(enr7, enf7)))
let edge_switch_ps = 1e12 * max(egr0, egf0)
print edge_ps edge_switch_ps

* internal supply droop at the end of the 0 dB pulse
meas tran vdd_end find v(vdd_int, vss_int) at=$&tgf0
meas tran vdd_low min  v(vdd_int, vss_int) from=2025n to=2026n
let droop_mv     = 1000 * (vdd_pre - vdd_end)
let droop_max_mv = 1000 * (vdd_pre - vdd_low)
print droop_mv droop_max_mv

* current source drain during the 0 dB pulse, after the tail node has settled
let tcs_from = tgr7 + 40p
meas tran vx0_min min v(xdriver.xu0.x, vss_int) from=$&tcs_from to=$&tgf0
meas tran vx7_min min v(xdriver.xu7.x, vss_int) from=$&tcs_from to=$&tgf0
meas tran vbn     find v(itail, vss_int) at=2025n
let vds_cs_min_mv = 1000 * min(vx0_min, vx7_min)
let vbn_mv = 1000 * vbn
print vds_cs_min_mv vbn_mv

* static supply current before the first measured pulse
meas tran idd_avg avg i(vvdd) from=1000n to=1900n
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc

.end

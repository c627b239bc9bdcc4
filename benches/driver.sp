bobsled-pulse driver bench, drawn driver alone, one pulse at the 0 dB code
* ----------------------------------------------------------------------------
* driver.sp    Extracted driver into the tank and 100 ohm
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, package and decoupling
* ----------------------------------------------------------------------------

vbench  vbench   0        {vdd}
lvdd    vbench   vdd_pkg  0.5n
rvdd    vdd_pkg  vdd      0.2
lvss    0        vss_pkg  0.5n
rvss    vss_pkg  vss      0.2

* 1 pF of pad at each package node; without it the extraction of one device
* a finger stops the transient within 40 ps with a time step too small at
* vdd_pkg, a node that held only an inductor and a resistor
cpad_vdd  vdd_pkg  0  1p
cpad_vss  vss_pkg  0  1p

* the IP's own decoupling, as at the top level: 151 pF of MOS and the
* 2.6 ohm, 453 pF damping branch
xdc0   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc1   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc2   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc3   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc4   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc5   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc6   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc7   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc8   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc9   vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc10  vss vdd vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xrdamp vdd damp vss  rppd  w=100u  l=1u  m=1  b=0
xdd0   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd1   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd2   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd3   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd4   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd5   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd6   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd7   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd8   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd9   vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd10  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd11  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd12  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd13  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd14  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd15  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd16  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd17  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd18  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd19  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd20  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd21  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd22  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd23  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd24  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd25  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd26  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd27  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd28  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd29  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd30  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd31  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd32  vss damp vss vss  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1

* ----------------------------------------------------------------------------
* Driver, tank and antenna
* ----------------------------------------------------------------------------

xdut  g3 g2 g1 g0 e3 e2 e1 e0 p3 p2 p1 p0 n3 n2 n1 n0 itail drv_outp drv_outn
+     drv_vdd drv_vss  driver

* drawn metal from each driver pin to its farthest unit, as at the top level
rdrv_outp  outp  drv_outp  0.513
rdrv_outn  outn  drv_outn  0.515
rdrv_vdd   vdd   drv_vdd   0.057
rdrv_vss   vss   drv_vss   0.070

* tail reference from the bench, as the bias block's copy of IBIAS
itail vbench itail 20u

* wires to the off-core tank, as at the top level
cw_outp outp vss 40f
cw_outn outn vss 40f

xl    outp  outn  vdd  tank_inductor
xcp0  outp  vss   cap_cmim  w=32u  l=32u  m=1
xcp1  outp  vss   cap_cmim  w=32u  l=32u  m=1
xcp2  outp  vss   cap_cmim  w=32u  l=32u  m=1
xcp3  outp  vss   cap_cmim  w=32u  l=32u  m=1
xcn0  outn  vss   cap_cmim  w=32u  l=32u  m=1
xcn1  outn  vss   cap_cmim  w=32u  l=32u  m=1
xcn2  outn  vss   cap_cmim  w=32u  l=32u  m=1
xcn3  outn  vss   cap_cmim  w=32u  l=32u  m=1
rant  outp  outn  100

* ----------------------------------------------------------------------------
* Stimulus: the chain's timing for one clock edge at 0.2 ns, 30 ps edges
* ----------------------------------------------------------------------------

* START rises at the edge, STOP falls 85 ps later; P and N cross high at
* the middle of the pulse, P opening 80 ps ahead of START. N closes 70 ps
* after STOP, three gates after the end tap as in the edge combiner, because
* a narrower N window does not pass the unit's inverters at ss_cold.
vg  g_src  0  pwl(0 0  0.2n 0  0.23n {vdd}  1.2n {vdd}  1.23n 0)
ve  e_src  0  pwl(0 {vdd}  0.285n {vdd}  0.315n 0)
vp  p_src  0  pwl(0 0  0.12n 0  0.15n {vdd}  0.235n {vdd}  0.265n 0)
vn  n_src  0  pwl(0 0  0.22n 0  0.25n {vdd}  0.355n {vdd}  0.385n 0)

* 50 ohm source impedance at every group input, all groups on (0 dB)
rg3 g_src g3 50
rg2 g_src g2 50
rg1 g_src g1 50
rg0 g_src g0 50
re3 e_src e3 50
re2 e_src e2 50
re1 e_src e1 50
re0 e_src e0 50
rp3 p_src p3 50
rp2 p_src p2 50
rp1 p_src p1 50
rp0 p_src p0 50
rn3 n_src n3 50
rn2 n_src n2 50
rn1 n_src n1 50
rn0 n_src n0 50

* With the pad capacitance above, the 1 Gohm shunt on every node carried the
* extraction of one device a finger through at tt; without the shunt it
* stopped at once. It draws 1 nA, and the ring has decayed by 2.5 ns.
.options rshunt=1e9
.tran 1p 2.5n

.control
save v(outp) v(outn)
run

* old values stay in place when a measure fails, so none is printed then
let vmax = -1e9
let vmin = 1e9
let vdiff = v(outp) - v(outn)
meas tran vmax max vdiff from=0.2n to=2.5n
meas tran vmin min vdiff from=0.2n to=2.5n
if vmax > vmin
  let vpp_mv = (vmax - vmin) * 1e3
  echo "vpp_mv = $&vpp_mv"
else
  echo "driver bench: the swing measure failed"
end
.endc
.end

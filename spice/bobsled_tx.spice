* ----------------------------------------------------------------------------
* bobsled_tx.spice    Transmitter output IP, top level
* ----------------------------------------------------------------------------

.subckt bobsled_tx VDD VSS IBIAS CLK DATA AMP3 AMP2 AMP1 AMP0 TEST_EN VTH CMP_CLK
+ CMP_OUT OUTP OUTN

* ----------------------------------------------------------------------------
* Bias and timing
* ----------------------------------------------------------------------------

xbias    IBIAS TEST_EN IDL IWIN ITAIL IDET VDD VSS                  bias
xdelay   CLK IDL CLKH CLKD VDD VSS                                  delay_line
xcomb    CLK CLKH CLKD DATA START STOP PSTEER NSTEER VDD VSS        edge_combiner

* ----------------------------------------------------------------------------
* Tail drive and driver
* ----------------------------------------------------------------------------

xtail    START STOP PSTEER NSTEER AMP3 AMP2 AMP1 AMP0
+        G3 G2 G1 G0 E3 E2 E1 E0 P3 P2 P1 P0 N3 N2 N1 N0 VDD VSS     tail_drive
xdriver  G3 G2 G1 G0 E3 E2 E1 E0 P3 P2 P1 P0 N3 N2 N1 N0 ITAIL DRV_OUTP DRV_OUTN
+        DRV_VDD DRV_VSS driver

* drawn metal from each driver pin to its farthest unit, computed from the
* widths and via cuts of the layout; the supplies' values are the drop at
* the farthest unit over the whole current, every unit drawing its share
rdrv_outp  OUTP  DRV_OUTP  0.513
rdrv_outn  OUTN  DRV_OUTN  0.515
rdrv_vdd   VDD   DRV_VDD   0.057
rdrv_vss   VSS   DRV_VSS   0.070

* ----------------------------------------------------------------------------
* Test mode
* ----------------------------------------------------------------------------

xwindow  CLK TEST_EN IWIN WIN VDD VSS                               window
xdet     OUTP OUTN WIN TEST_EN IDET VDET VDD VSS                    detector
xcmp     VDET VTH CMP_CLK TEST_EN CMP_OUT VDD VSS                   comparator

* ----------------------------------------------------------------------------
* Wire estimates between blocks
* ----------------------------------------------------------------------------

cw_clkh   CLKH   VSS  4f
cw_clkd   CLKD   VSS  4f
cw_clk    CLK    VSS  15f
cw_outp   OUTP   VSS  40f
cw_outn   OUTN   VSS  40f
cw_vdet   VDET   VSS  3f

* ----------------------------------------------------------------------------
* Supply decoupling
* ----------------------------------------------------------------------------

* 151 pF of thin-oxide MOS capacitance (13.7 pF each), split so that the 2 um
* channel stays fast against the 100 ps pulse.
xdc0  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc1  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc2  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc3  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc4  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc5  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc6  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc7  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc8  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc9  VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdc10 VSS VDD VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1

* Damping of the package resonance (1 nH with the decoupling, near 0.4 GHz):
* a separate branch of 2.6 ohm, the characteristic impedance, and 453 pF,
* which cuts the overshoot of a supply step from 78 % to about 23 %.
xrdamp VDD   DAMP  VSS  rppd  w=100u  l=1u  m=1  b=0
xdd0   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd1   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd2   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd3   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd4   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd5   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd6   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd7   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd8   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd9   VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd10  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd11  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd12  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd13  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd14  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd15  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd16  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd17  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd18  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd19  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd20  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd21  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd22  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd23  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd24  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd25  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd26  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd27  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd28  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd29  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd30  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd31  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1
xdd32  VSS DAMP VSS VSS  sg13_lv_nmos  w=545u  l=2u  ng=50  m=1

.ends bobsled_tx

* ----------------------------------------------------------------------------
* board.spice    Bench board: package, sources, tank and antenna
* ----------------------------------------------------------------------------

.subckt board VBENCH CLK_SRC DATA_SRC AMP3_SRC AMP2_SRC AMP1_SRC AMP0_SRC TEN_SRC
+ VTH_SRC CMPCLK_SRC CMP_OUT

* ----------------------------------------------------------------------------
* Package, 0.5 nH and 0.2 ohm in each rail
* ----------------------------------------------------------------------------

lvdd  VBENCH  vdd_pkg  0.5n
rvdd  vdd_pkg VDD      0.2
lvss  0       vss_pkg  0.5n
rvss  vss_pkg VSS      0.2

* ----------------------------------------------------------------------------
* Bench reference current
* ----------------------------------------------------------------------------

ibias VBENCH IBIAS 20u

* ----------------------------------------------------------------------------
* Source impedance of every driven input
* ----------------------------------------------------------------------------

rclk    CLK_SRC    CLK     50
rdata   DATA_SRC   DATA    50
ramp3   AMP3_SRC   AMP3    50
ramp2   AMP2_SRC   AMP2    50
ramp1   AMP1_SRC   AMP1    50
ramp0   AMP0_SRC   AMP0    50
rten    TEN_SRC    TEST_EN 50
rcmpclk CMPCLK_SRC CMP_CLK 50

* tester threshold: 50 ohm and a 22 pF filter at the pin, which settles
* within one strobe interval so that VTH can step between strobes
rvth    VTH_SRC    VTH     50
cvth    VTH        0       22p

* ----------------------------------------------------------------------------
* IP, tank and antenna
* ----------------------------------------------------------------------------

xip   VDD VSS IBIAS CLK DATA AMP3 AMP2 AMP1 AMP0 TEST_EN VTH CMP_CLK CMP_OUT OUTP OUTN
+     bobsled_tx
xtank OUTP OUTN VDD VSS  tank
rant  OUTP OUTN  100

.ends board

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
detector.sch    Windowed full-wave source-follower peak detector
------------------------------------------------------------} -160 -640 0 0 0.3 0.3 {}
C {ipin.sym} 1100 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} 1100 260 0 0 {name=p2 lab=INN}
C {ipin.sym} 1480 -340 0 0 {name=p3 lab=WIN}
C {ipin.sym} -120 -340 0 0 {name=p4 lab=TEST_EN}
C {ipin.sym} -120 0 0 0 {name=p5 lab=IDET}
C {opin.sym} 2200 0 0 0 {name=p6 lab=VDET}
C {iopin.sym} -120 -520 0 1 {name=p7 lab=VDD}
C {iopin.sym} -120 -480 0 1 {name=p8 lab=VSS}
T {Enable inverter} -60 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=VSS}
N -120 -340 -60 -340 {lab=TEST_EN}
N -20 -400 -60 -400 {lab=TEST_EN}
N -60 -400 -60 -340 {lab=TEST_EN}
N -60 -340 -60 -280 {lab=TEST_EN}
N -60 -280 -20 -280 {lab=TEST_EN}
N 20 -370 20 -340 {lab=ENB}
N 20 -340 20 -310 {lab=ENB}
N 20 -340 100 -340 {lab=ENB}
C {lab_pin.sym} 100 -340 0 1 {name=l5 lab=ENB}
T {Bias mirror and follower replica} -60 -200 0 0 0.3 0.3 {}
N -120 0 -60 0 {lab=IDET}
N -60 0 20 0 {lab=IDET}
N 20 0 20 30 {lab=IDET}
N -20 60 -60 60 {lab=IDET}
N -60 60 -60 0 {lab=IDET}
N 20 0 220 0 {lab=IDET}
N 220 0 220 30 {lab=IDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNDI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
T {10 uA diode} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 220 90 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l10 lab=VSS}
T {mirror off in mission mode} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNRM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l11 lab=IDET}
C {lab_pin.sym} 420 90 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPRD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l15 lab=VDD}
N 420 -70 420 -20 {lab=MIRP}
N 420 -20 420 30 {lab=MIRP}
N 380 -100 360 -100 {lab=MIRP}
N 360 -100 360 -20 {lab=MIRP}
N 360 -20 420 -20 {lab=MIRP}
C {lab_wire.sym} 360 -20 0 0 {name=p9 sig_type=std_logic lab=MIRP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l16 lab=TEST_EN}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l18 lab=VDD}
N 420 -20 620 -20 {lab=MIRP}
N 620 -20 620 -70 {lab=MIRP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPRM l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=VDD}
N 620 -20 760 -20 {lab=MIRP}
N 760 -20 760 -100 {lab=MIRP}
N 760 -100 780 -100 {lab=MIRP}
T {20 uA into the replica} 840 -160 0 0 0.2 0.2 {}
N 820 -70 820 0 {lab=BIAS}
N 820 0 820 30 {lab=BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNRP l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l21 lab=VSS}
N 780 60 760 60 {lab=BIAS}
N 760 60 760 0 {lab=BIAS}
N 760 0 820 0 {lab=BIAS}
T {current density of the follower pair} 840 80 0 0 0.2 0.2 {}
N 820 90 820 110 {lab=REPS}
N 820 110 820 130 {lab=REPS}
C {lab_wire.sym} 820 110 0 0 {name=p10 sig_type=std_logic lab=REPS}
C {sg13g2_pr/rppd.sym} 820 160 0 0 {name=RREP w=0.5u l=17.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 190 0 1 {name=l22 lab=VSS}
T {sets VDET with pulses off} 840 150 0 0 0.2 0.2 {}
N 820 0 1200 0 {lab=BIAS}
C {lab_wire.sym} 1000 0 0 0 {name=p11 sig_type=std_logic lab=BIAS}
T {Coupling and follower pair} 1060 -320 0 0 0.3 0.3 {}
N 1100 -260 1200 -260 {lab=INP}
N 1200 -260 1200 -230 {lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CCPP model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
T {coupling near 0.92 to the gate} 1220 -230 0 0 0.2 0.2 {}
N 1200 -170 1200 -140 {lab=GATEP}
N 1200 -140 1300 -140 {lab=GATEP}
N 1120 -140 1200 -140 {lab=GATEP}
N 1200 -140 1200 -90 {lab=GATEP}
C {capa.sym} 1120 -110 0 0 {name=CWGATP m=1 value=1f}
C {lab_wire.sym} 1120 -140 0 0 {name=p14 sig_type=std_logic lab=GATEP}
C {lab_pin.sym} 1120 -80 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -60 2 0 {name=RGATP w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm, 60 MHz corner with the coupling} 1220 -60 0 0 0.2 0.2 {}
N 1200 -30 1200 0 {lab=BIAS}
N 1200 0 1200 30 {lab=BIAS}
C {sg13g2_pr/rppd.sym} 1200 60 0 0 {name=RGATN w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 90 1200 140 {lab=GATEN}
N 1200 140 1300 140 {lab=GATEN}
N 1120 140 1200 140 {lab=GATEN}
N 1200 140 1200 170 {lab=GATEN}
C {capa.sym} 1120 170 0 0 {name=CWGATN m=1 value=1f}
C {lab_wire.sym} 1120 140 0 0 {name=p15 sig_type=std_logic lab=GATEN}
C {lab_pin.sym} 1120 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CCPN model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
N 1200 230 1200 260 {lab=INN}
N 1200 260 1100 260 {lab=INN}
T {same as the INP side, so both outputs see one load} 1220 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -140 0 0 {name=MNFP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1340 -140 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 140 0 0 {name=MNFN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1340 140 0 1 {name=l28 lab=VSS}
T {10 uA each at rest, deep subthreshold} 1360 -200 0 0 0.2 0.2 {}
N 1340 -110 1400 -110 {lab=SRC}
N 1400 -110 1400 0 {lab=SRC}
N 1340 170 1400 170 {lab=SRC}
N 1400 170 1400 0 {lab=SRC}
N 1400 0 1460 0 {lab=SRC}
N 1460 0 1580 0 {lab=SRC}
C {lab_wire.sym} 1520 0 0 0 {name=p12 sig_type=std_logic lab=SRC}
C {capa.sym} 1460 30 0 0 {name=CWSRC m=1 value=2f}
C {lab_pin.sym} 1460 60 0 0 {name=l29 lab=VSS}
T {wire estimates} 1060 240 0 0 0.2 0.2 {}
T {Window inverter} 1540 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPWI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=MNWI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1620 -400 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1620 -250 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1620 -280 0 1 {name=l33 lab=VSS}
N 1480 -340 1540 -340 {lab=WIN}
N 1580 -400 1540 -400 {lab=WIN}
N 1540 -400 1540 -340 {lab=WIN}
N 1540 -340 1540 -280 {lab=WIN}
N 1540 -280 1580 -280 {lab=WIN}
N 1620 -370 1620 -340 {lab=WINB}
N 1620 -340 1620 -310 {lab=WINB}
N 1620 -340 1700 -340 {lab=WINB}
C {lab_pin.sym} 1700 -340 0 1 {name=l34 lab=WINB}
T {Sink} 1500 240 0 0 0.3 0.3 {}
T {on through the test mode, so the source} 1600 20 0 0 0.2 0.2 {}
T {does not float up between windows} 1600 40 0 0 0.2 0.2 {}
N 1580 0 1580 30 {lab=SRC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MNSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 60 0 0 {name=l35 lab=TEST_EN}
C {lab_pin.sym} 1580 60 0 1 {name=l36 lab=VSS}
N 1580 90 1580 120 {lab=SINK}
N 1580 120 1580 150 {lab=SINK}
C {lab_wire.sym} 1580 120 0 0 {name=p13 sig_type=std_logic lab=SINK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=MNSK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 180 0 0 {name=l37 lab=IDET}
C {lab_pin.sym} 1580 210 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1580 180 0 1 {name=l39 lab=VSS}
T {20 uA, twice IDET} 1600 200 0 0 0.2 0.2 {}
T {Hold} 1760 -240 0 0 0.3 0.3 {}
N 1580 0 1580 -120 {lab=SRC}
N 1580 -120 1720 -120 {lab=SRC}
N 1720 -120 1720 -90 {lab=SRC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -60 0 0 {name=MNHS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -60 0 0 {name=l40 lab=WIN}
C {lab_pin.sym} 1720 -60 0 1 {name=l41 lab=VSS}
T {low source impedance at 6.5 GHz} 1740 -110 0 0 0.2 0.2 {}
N 1720 -30 1720 0 {lab=VDET}
N 1720 0 1820 0 {lab=VDET}
N 1820 0 1820 30 {lab=VDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MNHD l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 60 0 0 {name=l42 lab=WINB}
C {lab_pin.sym} 1820 60 0 1 {name=l43 lab=VSS}
N 1820 90 1880 90 {lab=VDET}
N 1880 90 1880 0 {lab=VDET}
N 1820 0 1880 0 {lab=VDET}
T {half-size dummy takes} 1760 120 0 0 0.2 0.2 {}
T {the injected charge} 1760 140 0 0 0.2 0.2 {}
N 1880 0 1960 0 {lab=VDET}
C {sg13g2_pr/cap_cmim.sym} 1960 30 0 0 {name=CHOLD model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 60 0 0 {name=l44 lab=VDD}
T {0.5 pF hold, the least for fast settling,} 1900 180 0 0 0.2 0.2 {}
T {on VDD, the rail about which OUTP and} 1900 200 0 0 0.2 0.2 {}
T {OUTN ring, so the supply's droop after} 1900 220 0 0 0.2 0.2 {}
T {a pulse does not lower the held level} 1900 240 0 0 0.2 0.2 {}
N 1960 0 2080 0 {lab=VDET}
N 2080 0 2080 30 {lab=VDET}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 60 0 0 {name=MNHR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 60 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 2080 90 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2080 60 0 1 {name=l47 lab=VSS}
T {hold at VSS in mission mode} 2040 120 0 0 0.2 0.2 {}
N 2080 0 2200 0 {lab=VDET}

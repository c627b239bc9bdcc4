v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    Cascoded bias mirrors and test-mode gating
------------------------------------------------------------} -240 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 300 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} 1480 60 0 0 {name=p2 lab=TEST_EN}
C {opin.sym} 920 220 0 0 {name=p3 lab=IDL}
C {opin.sym} 1120 320 0 0 {name=p4 lab=IWIN}
C {opin.sym} 720 220 0 0 {name=p5 lab=ITAIL}
C {opin.sym} 1320 320 0 0 {name=p6 lab=IDET}
C {iopin.sym} -200 -120 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 -80 0 1 {name=p8 lab=VSS}
T {NMOS reference} -60 520 0 0 0.3 0.3 {}
N -200 300 20 300 {lab=IBIAS}
N 20 300 20 340 {lab=IBIAS}
N 20 340 20 370 {lab=IBIAS}
N -20 400 -60 400 {lab=IBIAS}
N -60 400 -60 340 {lab=IBIAS}
N -60 340 20 340 {lab=IBIAS}
N -60 400 -60 480 {lab=IBIAS}
N -60 480 160 480 {lab=IBIAS}
N 160 480 160 400 {lab=IBIAS}
N 160 400 180 400 {lab=IBIAS}
N 160 480 360 480 {lab=IBIAS}
N 360 480 360 400 {lab=IBIAS}
N 360 400 380 400 {lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 420 430 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l6 lab=VSS}
T {diode, 20 uA from the bench} -100 560 0 0 0.2 0.2 {}
T {10 uA into the PMOS master} 120 560 0 0 0.2 0.2 {}
T {5 uA for the cascode gate} 340 560 0 0 0.2 0.2 {}
T {PMOS master} 140 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MP0C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 220 120 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=VDD}
N 220 30 220 60 {lab=X0}
N 220 60 220 90 {lab=X0}
C {lab_wire.sym} 220 60 0 0 {name=p9 sig_type=std_logic lab=X0}
N 220 150 220 200 {lab=VBP}
N 220 200 220 370 {lab=VBP}
N 180 0 140 0 {lab=VBP}
N 140 0 140 200 {lab=VBP}
N 140 200 220 200 {lab=VBP}
C {lab_pin.sym} 140 200 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=VBPC}
N 380 0 360 0 {lab=VBPC}
N 360 0 360 60 {lab=VBPC}
N 360 60 420 60 {lab=VBPC}
N 420 30 420 60 {lab=VBPC}
N 420 60 420 370 {lab=VBPC}
C {lab_pin.sym} 420 60 0 1 {name=l14 lab=VBPC}
T {unit source, 10 uA} 240 -20 0 0 0.2 0.2 {}
T {cascode, same as outputs} 240 110 0 0 0.2 0.2 {}
T {weak diode,} 440 20 0 0 0.2 0.2 {}
T {cascode gate low} 440 40 0 0 0.2 0.2 {}
T {Outputs} 640 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPT l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=MPTC l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 680 120 0 0 {name=l16 lab=VBPC}
C {lab_pin.sym} 720 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 720 120 0 1 {name=l19 lab=VDD}
N 720 30 720 60 {lab=XT}
N 720 60 720 90 {lab=XT}
C {lab_wire.sym} 720 60 0 0 {name=p10 sig_type=std_logic lab=XT}
N 720 150 720 220 {lab=ITAIL}
T {ITAIL 20 uA,} 640 260 0 0 0.2 0.2 {}
T {two units} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPD l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MPDC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 880 120 0 0 {name=l21 lab=VBPC}
C {lab_pin.sym} 920 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l24 lab=VDD}
N 920 30 920 60 {lab=XD}
N 920 60 920 90 {lab=XD}
C {lab_wire.sym} 920 60 0 0 {name=p11 sig_type=std_logic lab=XD}
N 920 150 920 220 {lab=IDL}
T {IDL 6 uA; the delay line} 840 360 0 0 0.2 0.2 {}
T {adds its own share from VDD} 840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPW l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MPWC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 240 0 0 {name=MPWS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 1080 120 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 1080 240 0 0 {name=l27 lab=TEST_B}
C {lab_pin.sym} 1120 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1120 120 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1120 240 0 1 {name=l31 lab=VDD}
N 1120 30 1120 60 {lab=XW}
N 1120 60 1120 90 {lab=XW}
C {lab_wire.sym} 1120 60 0 0 {name=p12 sig_type=std_logic lab=XW}
N 1120 150 1120 180 {lab=YW}
N 1120 180 1120 210 {lab=YW}
C {lab_wire.sym} 1120 180 0 0 {name=p13 sig_type=std_logic lab=YW}
N 1120 270 1120 320 {lab=IWIN}
T {IWIN 10 uA, one unit} 1040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPE l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=MPEC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=MPES l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 1280 120 0 0 {name=l33 lab=VBPC}
C {lab_pin.sym} 1280 240 0 0 {name=l34 lab=TEST_B}
C {lab_pin.sym} 1320 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1320 120 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 240 0 1 {name=l38 lab=VDD}
N 1320 30 1320 60 {lab=XE}
N 1320 60 1320 90 {lab=XE}
C {lab_wire.sym} 1320 60 0 0 {name=p14 sig_type=std_logic lab=XE}
N 1320 150 1320 180 {lab=YE}
N 1320 180 1320 210 {lab=YE}
C {lab_wire.sym} 1320 180 0 0 {name=p15 sig_type=std_logic lab=YE}
N 1320 270 1320 320 {lab=IDET}
T {IDET 10 uA, one unit} 1240 400 0 0 0.2 0.2 {}
T {switches off when TEST_EN is 0} 1040 420 0 0 0.2 0.2 {}
T {Test enable} 1500 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1620 150 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1620 120 0 1 {name=l42 lab=VSS}
N 1480 60 1540 60 {lab=TEST_EN}
N 1580 0 1540 0 {lab=TEST_EN}
N 1540 0 1540 60 {lab=TEST_EN}
N 1540 60 1540 120 {lab=TEST_EN}
N 1540 120 1580 120 {lab=TEST_EN}
N 1620 30 1620 60 {lab=TEST_B}
N 1620 60 1620 90 {lab=TEST_B}
N 1620 60 1700 60 {lab=TEST_B}
C {lab_pin.sym} 1700 60 0 1 {name=l43 lab=TEST_B}
T {switch gate, active low} 1640 200 0 0 0.2 0.2 {}

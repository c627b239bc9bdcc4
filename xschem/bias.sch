v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=TEST_EN}
C {opin.sym} -400 -480 0 0 {name=p3 lab=IDL}
C {opin.sym} -400 -420 0 0 {name=p4 lab=IWIN}
C {opin.sym} -400 -360 0 0 {name=p5 lab=ITAIL}
C {opin.sym} -400 -300 0 0 {name=p6 lab=IDET}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=VSS}
T {------------------------------------------------------------
bias.sch    Cascoded bias mirrors and test-mode gating
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {NMOS reference} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode, 20 uA from the bench} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l8 lab=VSS}
T {10 uA into the PMOS master} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l9 lab=VBPC}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 470 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l12 lab=VSS}
T {5 uA for the cascode gate} 40 420 0 0 0.2 0.2 {}
T {PMOS master} 340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=X0}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VDD}
T {unit source, 10 uA} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MP0C l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l17 lab=X0}
C {lab_pin.sym} 380 220 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 420 250 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 420 220 0 0 {name=l20 lab=VDD}
T {cascode, same as outputs} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 440 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 420 470 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 420 440 0 0 {name=l24 lab=VDD}
T {weak diode, cascode gate low} 440 420 0 0 0.2 0.2 {}
T {Outputs} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPT l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=XT}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=VDD}
T {ITAIL 20 uA, two units} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPTC l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l29 lab=XT}
C {lab_pin.sym} 780 220 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 820 250 0 0 {name=l31 lab=ITAIL}
C {lab_pin.sym} 820 220 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 440 0 0 {name=MPD l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 440 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 820 470 0 0 {name=l35 lab=XD}
C {lab_pin.sym} 820 440 0 0 {name=l36 lab=VDD}
T {IDL 6 uA; the delay line adds its own share from VDD} 840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MPDC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l37 lab=XD}
C {lab_pin.sym} 780 660 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 820 690 0 0 {name=l39 lab=IDL}
C {lab_pin.sym} 820 660 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MPW l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 880 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 820 910 0 0 {name=l43 lab=XW}
C {lab_pin.sym} 820 880 0 0 {name=l44 lab=VDD}
T {IWIN 10 uA, one unit} 840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MPWC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l45 lab=XW}
C {lab_pin.sym} 780 1100 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 820 1130 0 0 {name=l47 lab=YW}
C {lab_pin.sym} 820 1100 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1320 0 0 {name=MPWS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1290 0 0 {name=l49 lab=YW}
C {lab_pin.sym} 780 1320 0 0 {name=l50 lab=TEST_B}
C {lab_pin.sym} 820 1350 0 0 {name=l51 lab=IWIN}
C {lab_pin.sym} 820 1320 0 0 {name=l52 lab=VDD}
T {off when TEST_EN is 0} 840 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1540 0 0 {name=MPE l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1510 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 780 1540 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 820 1570 0 0 {name=l55 lab=XE}
C {lab_pin.sym} 820 1540 0 0 {name=l56 lab=VDD}
T {IDET 10 uA, one unit} 840 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPEC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=XE}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=VBPC}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=YE}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MPES l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l61 lab=YE}
C {lab_pin.sym} 1180 220 0 0 {name=l62 lab=TEST_B}
C {lab_pin.sym} 1220 250 0 0 {name=l63 lab=IDET}
C {lab_pin.sym} 1220 220 0 0 {name=l64 lab=VDD}
T {off when TEST_EN is 0} 1240 200 0 0 0.2 0.2 {}
T {Test enable} 1540 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l66 lab=TEST_EN}
C {lab_pin.sym} 1620 30 0 0 {name=l67 lab=TEST_B}
C {lab_pin.sym} 1620 0 0 0 {name=l68 lab=VDD}
T {switch gate, active low} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l69 lab=TEST_B}
C {lab_pin.sym} 1580 220 0 0 {name=l70 lab=TEST_EN}
C {lab_pin.sym} 1620 250 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 220 0 0 {name=l72 lab=VSS}

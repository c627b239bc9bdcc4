v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=IDL}
C {opin.sym} -400 -480 0 0 {name=p3 lab=CLKH}
C {opin.sym} -400 -420 0 0 {name=p4 lab=CLKD}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
T {------------------------------------------------------------
delay_line.sch    Current-starved delay with supply tracking
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {Starving bias} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IDL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {diode, IDL plus tracking current} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=0.5u l=350u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 0 250 0 0 {name=l6 lab=IDL}
T {about 40 % of the starving current, 4 uA at 1.2 V, so the tap tracks VDD} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l7 lab=VP}
C {lab_pin.sym} -20 440 0 0 {name=l8 lab=IDL}
C {lab_pin.sym} 20 470 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l10 lab=VSS}
T {copy to the PMOS diode} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=l12 lab=VP}
C {lab_pin.sym} 20 690 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 20 660 0 0 {name=l14 lab=VDD}
T {PMOS starving diode} 40 640 0 0 0.2 0.2 {}
T {Input buffer} 340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=D0}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=VDD}
T {about 4 fF at IN} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MNIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l19 lab=D0}
C {lab_pin.sym} 380 220 0 0 {name=l20 lab=IN}
C {lab_pin.sym} 420 250 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 220 0 0 {name=l22 lab=VSS}
T {CLKD starved stage 1} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPSD1 l=0.5u w=7.7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=VP}
C {lab_pin.sym} 820 30 0 0 {name=l25 lab=AD1}
C {lab_pin.sym} 820 0 0 0 {name=l26 lab=VDD}
T {starving source, sets the 85 ps tail pulse at tt} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 220 0 0 {name=MPWD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l27 lab=AD1}
C {lab_pin.sym} 780 220 0 0 {name=l28 lab=D0}
C {lab_pin.sym} 820 250 0 0 {name=l29 lab=DD1}
C {lab_pin.sym} 820 220 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MNWD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l31 lab=DD1}
C {lab_pin.sym} 780 440 0 0 {name=l32 lab=D0}
C {lab_pin.sym} 820 470 0 0 {name=l33 lab=BD1}
C {lab_pin.sym} 820 440 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MNSD1 l=0.5u w=3.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l35 lab=BD1}
C {lab_pin.sym} 780 660 0 0 {name=l36 lab=IDL}
C {lab_pin.sym} 820 690 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 660 0 0 {name=l38 lab=VSS}
T {starving sink} 840 640 0 0 0.2 0.2 {}
T {CLKD starved stage 2} 1140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPSD2 l=0.5u w=7.7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l40 lab=VP}
C {lab_pin.sym} 1220 30 0 0 {name=l41 lab=AD2}
C {lab_pin.sym} 1220 0 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MPWD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l43 lab=AD2}
C {lab_pin.sym} 1180 220 0 0 {name=l44 lab=DD1}
C {lab_pin.sym} 1220 250 0 0 {name=l45 lab=DD2}
C {lab_pin.sym} 1220 220 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNWD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l47 lab=DD2}
C {lab_pin.sym} 1180 440 0 0 {name=l48 lab=DD1}
C {lab_pin.sym} 1220 470 0 0 {name=l49 lab=BD2}
C {lab_pin.sym} 1220 440 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNSD2 l=0.5u w=3.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=BD2}
C {lab_pin.sym} 1180 660 0 0 {name=l52 lab=IDL}
C {lab_pin.sym} 1220 690 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MPTD1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l56 lab=DD2}
C {lab_pin.sym} 1220 910 0 0 {name=l57 lab=ED1}
C {lab_pin.sym} 1220 880 0 0 {name=l58 lab=VDD}
T {light load on the starved node} 1240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNTD1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l59 lab=ED1}
C {lab_pin.sym} 1180 1100 0 0 {name=l60 lab=DD2}
C {lab_pin.sym} 1220 1130 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MPTD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1180 1320 0 0 {name=l64 lab=ED1}
C {lab_pin.sym} 1220 1350 0 0 {name=l65 lab=ED2}
C {lab_pin.sym} 1220 1320 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=MNTD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=l67 lab=ED2}
C {lab_pin.sym} 1180 1540 0 0 {name=l68 lab=ED1}
C {lab_pin.sym} 1220 1570 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 1540 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPTD3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l72 lab=ED2}
C {lab_pin.sym} 1620 30 0 0 {name=l73 lab=CLKD}
C {lab_pin.sym} 1620 0 0 0 {name=l74 lab=VDD}
T {sharp edge at the XOR select} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MNTD3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l75 lab=CLKD}
C {lab_pin.sym} 1580 220 0 0 {name=l76 lab=ED2}
C {lab_pin.sym} 1620 250 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1620 220 0 0 {name=l78 lab=VSS}
T {CLKH starved stage 1} 1940 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPSH1 l=0.5u w=9.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l80 lab=VP}
C {lab_pin.sym} 2020 30 0 0 {name=l81 lab=AH1}
C {lab_pin.sym} 2020 0 0 0 {name=l82 lab=VDD}
T {starving source, mid tap at the centre of GSW} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=MPWH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l83 lab=AH1}
C {lab_pin.sym} 1980 220 0 0 {name=l84 lab=D0}
C {lab_pin.sym} 2020 250 0 0 {name=l85 lab=DH1}
C {lab_pin.sym} 2020 220 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 440 0 0 {name=MNWH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=l87 lab=DH1}
C {lab_pin.sym} 1980 440 0 0 {name=l88 lab=D0}
C {lab_pin.sym} 2020 470 0 0 {name=l89 lab=BH1}
C {lab_pin.sym} 2020 440 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=MNSH1 l=0.5u w=4.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l91 lab=BH1}
C {lab_pin.sym} 1980 660 0 0 {name=l92 lab=IDL}
C {lab_pin.sym} 2020 690 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2020 660 0 0 {name=l94 lab=VSS}
T {starving sink} 2040 640 0 0 0.2 0.2 {}
T {CLKH starved stage 2} 2340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPSH2 l=0.5u w=9.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l96 lab=VP}
C {lab_pin.sym} 2420 30 0 0 {name=l97 lab=AH2}
C {lab_pin.sym} 2420 0 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=MPWH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 0 {name=l99 lab=AH2}
C {lab_pin.sym} 2380 220 0 0 {name=l100 lab=DH1}
C {lab_pin.sym} 2420 250 0 0 {name=l101 lab=DH2}
C {lab_pin.sym} 2420 220 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=MNWH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 0 {name=l103 lab=DH2}
C {lab_pin.sym} 2380 440 0 0 {name=l104 lab=DH1}
C {lab_pin.sym} 2420 470 0 0 {name=l105 lab=BH2}
C {lab_pin.sym} 2420 440 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=MNSH2 l=0.5u w=4.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l107 lab=BH2}
C {lab_pin.sym} 2380 660 0 0 {name=l108 lab=IDL}
C {lab_pin.sym} 2420 690 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2420 660 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 880 0 0 {name=MPTH1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 2380 880 0 0 {name=l112 lab=DH2}
C {lab_pin.sym} 2420 910 0 0 {name=l113 lab=EH1}
C {lab_pin.sym} 2420 880 0 0 {name=l114 lab=VDD}
T {light load on the starved node} 2440 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MNTH1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l115 lab=EH1}
C {lab_pin.sym} 2380 1100 0 0 {name=l116 lab=DH2}
C {lab_pin.sym} 2420 1130 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2420 1100 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=MPTH2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 2380 1320 0 0 {name=l120 lab=EH1}
C {lab_pin.sym} 2420 1350 0 0 {name=l121 lab=EH2}
C {lab_pin.sym} 2420 1320 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1540 0 0 {name=MNTH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 0 {name=l123 lab=EH2}
C {lab_pin.sym} 2380 1540 0 0 {name=l124 lab=EH1}
C {lab_pin.sym} 2420 1570 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2420 1540 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPTH3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l128 lab=EH2}
C {lab_pin.sym} 2820 30 0 0 {name=l129 lab=CLKH}
C {lab_pin.sym} 2820 0 0 0 {name=l130 lab=VDD}
T {sharp edge at the XOR select} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=MNTH3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 0 {name=l131 lab=CLKH}
C {lab_pin.sym} 2780 220 0 0 {name=l132 lab=EH2}
C {lab_pin.sym} 2820 250 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2820 220 0 0 {name=l134 lab=VSS}
C {capa.sym} 2800 440 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 410 0 0 {name=l135 lab=CLKH}
C {lab_pin.sym} 2800 470 0 0 {name=l136 lab=VSS}
T {wire estimate} 2830 420 0 0 0.2 0.2 {}
C {capa.sym} 2800 660 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2800 630 0 0 {name=l137 lab=CLKD}
C {lab_pin.sym} 2800 690 0 0 {name=l138 lab=VSS}
T {wire estimate} 2830 640 0 0 0.2 0.2 {}

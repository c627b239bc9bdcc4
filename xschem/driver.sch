v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch    Eight-unit switched tail and steering pair} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=G3}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=G2}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=G1}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=G0}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=P3}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=P2}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=P1}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=P0}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=N3}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=N2}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=N1}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=N0}
C {ipin.sym} -600 -120 0 0 {name=p13 lab=ITAIL}
C {iopin.sym} -600 -80 0 0 {name=p14 lab=OUTP}
C {iopin.sym} -600 -40 0 0 {name=p15 lab=OUTN}
C {iopin.sym} -600 0 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p17 lab=VSS}
C {xschem/driver_unit.sym} -200 -200 0 0 {name=xu0}
C {lab_pin.sym} -320 -200 0 0 {name=l18 lab=G0}
C {lab_pin.sym} -320 -160 0 0 {name=l19 lab=P0}
C {lab_pin.sym} -320 -120 0 0 {name=l20 lab=N0}
C {lab_pin.sym} -320 -80 0 0 {name=l21 lab=ITAIL}
C {lab_pin.sym} -80 -200 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} -80 -160 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} -80 -120 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -80 -80 0 0 {name=l25 lab=VSS}
T {one instance a unit, so every unit draws its own mismatch} -300 -290 0 0 0.20 0.20 {}
C {xschem/driver_unit.sym} 200 -200 0 0 {name=xu1}
C {lab_pin.sym} 80 -200 0 0 {name=l26 lab=G1}
C {lab_pin.sym} 80 -160 0 0 {name=l27 lab=P1}
C {lab_pin.sym} 80 -120 0 0 {name=l28 lab=N1}
C {lab_pin.sym} 80 -80 0 0 {name=l29 lab=ITAIL}
C {lab_pin.sym} 320 -200 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 320 -160 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 320 -120 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 320 -80 0 0 {name=l33 lab=VSS}
C {xschem/driver_unit.sym} 600 -200 0 0 {name=xu2}
C {lab_pin.sym} 480 -200 0 0 {name=l34 lab=G2}
C {lab_pin.sym} 480 -160 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 480 -120 0 0 {name=l36 lab=N2}
C {lab_pin.sym} 480 -80 0 0 {name=l37 lab=ITAIL}
C {lab_pin.sym} 720 -200 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 720 -160 0 0 {name=l39 lab=OUTN}
C {lab_pin.sym} 720 -120 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 720 -80 0 0 {name=l41 lab=VSS}
C {xschem/driver_unit.sym} 1000 -200 0 0 {name=xu3}
C {lab_pin.sym} 880 -200 0 0 {name=l42 lab=G2}
C {lab_pin.sym} 880 -160 0 0 {name=l43 lab=P2}
C {lab_pin.sym} 880 -120 0 0 {name=l44 lab=N2}
C {lab_pin.sym} 880 -80 0 0 {name=l45 lab=ITAIL}
C {lab_pin.sym} 1120 -200 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 1120 -160 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 1120 -120 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1120 -80 0 0 {name=l49 lab=VSS}
C {xschem/driver_unit.sym} -200 300 0 0 {name=xu4}
C {lab_pin.sym} -320 300 0 0 {name=l50 lab=G3}
C {lab_pin.sym} -320 340 0 0 {name=l51 lab=P3}
C {lab_pin.sym} -320 380 0 0 {name=l52 lab=N3}
C {lab_pin.sym} -320 420 0 0 {name=l53 lab=ITAIL}
C {lab_pin.sym} -80 300 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} -80 340 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} -80 380 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} -80 420 0 0 {name=l57 lab=VSS}
C {xschem/driver_unit.sym} 200 300 0 0 {name=xu5}
C {lab_pin.sym} 80 300 0 0 {name=l58 lab=G3}
C {lab_pin.sym} 80 340 0 0 {name=l59 lab=P3}
C {lab_pin.sym} 80 380 0 0 {name=l60 lab=N3}
C {lab_pin.sym} 80 420 0 0 {name=l61 lab=ITAIL}
C {lab_pin.sym} 320 300 0 0 {name=l62 lab=OUTP}
C {lab_pin.sym} 320 340 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 320 380 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 320 420 0 0 {name=l65 lab=VSS}
C {xschem/driver_unit.sym} 600 300 0 0 {name=xu6}
C {lab_pin.sym} 480 300 0 0 {name=l66 lab=G3}
C {lab_pin.sym} 480 340 0 0 {name=l67 lab=P3}
C {lab_pin.sym} 480 380 0 0 {name=l68 lab=N3}
C {lab_pin.sym} 480 420 0 0 {name=l69 lab=ITAIL}
C {lab_pin.sym} 720 300 0 0 {name=l70 lab=OUTP}
C {lab_pin.sym} 720 340 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} 720 380 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 720 420 0 0 {name=l73 lab=VSS}
C {xschem/driver_unit.sym} 1000 300 0 0 {name=xu7}
C {lab_pin.sym} 880 300 0 0 {name=l74 lab=G3}
C {lab_pin.sym} 880 340 0 0 {name=l75 lab=P3}
C {lab_pin.sym} 880 380 0 0 {name=l76 lab=N3}
C {lab_pin.sym} 880 420 0 0 {name=l77 lab=ITAIL}
C {lab_pin.sym} 1120 300 0 0 {name=l78 lab=OUTP}
C {lab_pin.sym} 1120 340 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 1120 380 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1120 420 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l82 lab=ITAIL}
C {lab_pin.sym} 1580 -300 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1620 -270 0 0 {name=l84 lab=RT}
C {lab_pin.sym} 1620 -300 0 0 {name=l85 lab=VSS}
T {unit over 300, ITAIL sets VBN} 1640 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MRS l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l86 lab=RT}
C {lab_pin.sym} 1580 -100 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1620 -70 0 0 {name=l88 lab=RX}
C {lab_pin.sym} 1620 -100 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MRC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l90 lab=RX}
C {lab_pin.sym} 1580 100 0 0 {name=l91 lab=ITAIL}
C {lab_pin.sym} 1620 130 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l93 lab=VSS}
T {ITAIL node is VBN} 1700 60 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MDC0 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l95 lab=ITAIL}
C {lab_pin.sym} 2020 430 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l97 lab=VSS}
T {7 x 4.6 pF, 32 pF at ss_cold} 2040 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=MDC1 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 370 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2140 400 0 0 {name=l99 lab=ITAIL}
C {lab_pin.sym} 2180 430 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2180 400 0 0 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 400 0 0 {name=MDC2 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 370 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2300 400 0 0 {name=l103 lab=ITAIL}
C {lab_pin.sym} 2340 430 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 2340 400 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 400 0 0 {name=MDC3 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 370 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 2460 400 0 0 {name=l107 lab=ITAIL}
C {lab_pin.sym} 2500 430 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2500 400 0 0 {name=l109 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 400 0 0 {name=MDC4 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 370 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 2620 400 0 0 {name=l111 lab=ITAIL}
C {lab_pin.sym} 2660 430 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2660 400 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MDC5 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2780 400 0 0 {name=l115 lab=ITAIL}
C {lab_pin.sym} 2820 430 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 2820 400 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 400 0 0 {name=MDC6 l=4u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 370 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2940 400 0 0 {name=l119 lab=ITAIL}
C {lab_pin.sym} 2980 430 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 2980 400 0 0 {name=l121 lab=VSS}
C {capa.sym} 2000 -500 0 0 {name=CW00 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -530 0 0 {name=l122 lab=G3}
C {lab_pin.sym} 2000 -470 0 0 {name=l123 lab=VSS}
C {capa.sym} 2120 -500 0 0 {name=CW01 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2120 -530 0 0 {name=l124 lab=P3}
C {lab_pin.sym} 2120 -470 0 0 {name=l125 lab=VSS}
C {capa.sym} 2240 -500 0 0 {name=CW02 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2240 -530 0 0 {name=l126 lab=N3}
C {lab_pin.sym} 2240 -470 0 0 {name=l127 lab=VSS}
C {capa.sym} 2360 -500 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2360 -530 0 0 {name=l128 lab=G2}
C {lab_pin.sym} 2360 -470 0 0 {name=l129 lab=VSS}
C {capa.sym} 2480 -500 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2480 -530 0 0 {name=l130 lab=P2}
C {lab_pin.sym} 2480 -470 0 0 {name=l131 lab=VSS}
C {capa.sym} 2600 -500 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -530 0 0 {name=l132 lab=N2}
C {lab_pin.sym} 2600 -470 0 0 {name=l133 lab=VSS}
C {capa.sym} 2720 -500 0 0 {name=CW20 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2720 -530 0 0 {name=l134 lab=G1}
C {lab_pin.sym} 2720 -470 0 0 {name=l135 lab=VSS}
C {capa.sym} 2840 -500 0 0 {name=CW21 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2840 -530 0 0 {name=l136 lab=P1}
C {lab_pin.sym} 2840 -470 0 0 {name=l137 lab=VSS}
C {capa.sym} 2960 -500 0 0 {name=CW22 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2960 -530 0 0 {name=l138 lab=N1}
C {lab_pin.sym} 2960 -470 0 0 {name=l139 lab=VSS}
C {capa.sym} 3080 -500 0 0 {name=CW30 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3080 -530 0 0 {name=l140 lab=G0}
C {lab_pin.sym} 3080 -470 0 0 {name=l141 lab=VSS}
C {capa.sym} 3200 -500 0 0 {name=CW31 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 -530 0 0 {name=l142 lab=P0}
C {lab_pin.sym} 3200 -470 0 0 {name=l143 lab=VSS}
C {capa.sym} 3320 -500 0 0 {name=CW32 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3320 -530 0 0 {name=l144 lab=N0}
C {lab_pin.sym} 3320 -470 0 0 {name=l145 lab=VSS}
T {wire estimates, 5 fF a unit} 2000 -580 0 0 0.20 0.20 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch    Eight-unit switched tail and steering pair} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -1600 -800 0 0 {name=p1 lab=G3}
C {ipin.sym} -1600 -760 0 0 {name=p2 lab=G2}
C {ipin.sym} -1600 -720 0 0 {name=p3 lab=G1}
C {ipin.sym} -1600 -680 0 0 {name=p4 lab=G0}
C {ipin.sym} -1600 -640 0 0 {name=p5 lab=E3}
C {ipin.sym} -1600 -600 0 0 {name=p6 lab=E2}
C {ipin.sym} -1600 -560 0 0 {name=p7 lab=E1}
C {ipin.sym} -1600 -520 0 0 {name=p8 lab=E0}
C {ipin.sym} -1600 -480 0 0 {name=p9 lab=P3}
C {ipin.sym} -1600 -440 0 0 {name=p10 lab=P2}
C {ipin.sym} -1600 -400 0 0 {name=p11 lab=P1}
C {ipin.sym} -1600 -360 0 0 {name=p12 lab=P0}
C {ipin.sym} -1600 -320 0 0 {name=p13 lab=N3}
C {ipin.sym} -1600 -280 0 0 {name=p14 lab=N2}
C {ipin.sym} -1600 -240 0 0 {name=p15 lab=N1}
C {ipin.sym} -1600 -200 0 0 {name=p16 lab=N0}
C {ipin.sym} -1600 -160 0 0 {name=p17 lab=ITAIL}
C {iopin.sym} -1600 -120 0 0 {name=p18 lab=OUTP}
C {iopin.sym} -1600 -80 0 0 {name=p19 lab=OUTN}
C {iopin.sym} -1600 -40 0 0 {name=p20 lab=VDD}
C {iopin.sym} -1600 0 0 0 {name=p21 lab=VSS}
C {xschem/driver_unit.sym} -1000 -200 0 0 {name=xu0}
C {lab_pin.sym} -880 -40 0 1 {name=lvr0 lab=VR}
C {lab_pin.sym} -1120 -200 0 0 {name=l22 lab=G0}
C {lab_pin.sym} -1120 -160 0 0 {name=l23 lab=E0}
C {lab_pin.sym} -1120 -120 0 0 {name=l24 lab=P0}
C {lab_pin.sym} -1120 -80 0 0 {name=l25 lab=N0}
C {lab_pin.sym} -1120 -40 0 0 {name=l26 lab=ITAIL}
C {lab_pin.sym} -880 -200 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} -880 -160 0 0 {name=l28 lab=OUTN}
C {lab_pin.sym} -880 -120 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -880 -80 0 0 {name=l30 lab=VSS}
C {xschem/driver_unit.sym} -600 -200 0 0 {name=xu1}
C {lab_pin.sym} -480 -40 0 1 {name=lvr1 lab=VR}
C {lab_pin.sym} -720 -200 0 0 {name=l31 lab=G1}
C {lab_pin.sym} -720 -160 0 0 {name=l32 lab=E1}
C {lab_pin.sym} -720 -120 0 0 {name=l33 lab=P1}
C {lab_pin.sym} -720 -80 0 0 {name=l34 lab=N1}
C {lab_pin.sym} -720 -40 0 0 {name=l35 lab=ITAIL}
C {lab_pin.sym} -480 -200 0 0 {name=l36 lab=OUTP}
C {lab_pin.sym} -480 -160 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} -480 -120 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -480 -80 0 0 {name=l39 lab=VSS}
C {xschem/driver_unit.sym} -200 -200 0 0 {name=xu2}
C {lab_pin.sym} -80 -40 0 1 {name=lvr2 lab=VR}
C {lab_pin.sym} -320 -200 0 0 {name=l40 lab=G2}
C {lab_pin.sym} -320 -160 0 0 {name=l41 lab=E2}
C {lab_pin.sym} -320 -120 0 0 {name=l42 lab=P2}
C {lab_pin.sym} -320 -80 0 0 {name=l43 lab=N2}
C {lab_pin.sym} -320 -40 0 0 {name=l44 lab=ITAIL}
C {lab_pin.sym} -80 -200 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} -80 -160 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} -80 -120 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -80 -80 0 0 {name=l48 lab=VSS}
C {xschem/driver_unit.sym} 200 -200 0 0 {name=xu3}
C {lab_pin.sym} 320 -40 0 1 {name=lvr3 lab=VR}
C {lab_pin.sym} 80 -200 0 0 {name=l49 lab=G2}
C {lab_pin.sym} 80 -160 0 0 {name=l50 lab=E2}
C {lab_pin.sym} 80 -120 0 0 {name=l51 lab=P2}
C {lab_pin.sym} 80 -80 0 0 {name=l52 lab=N2}
C {lab_pin.sym} 80 -40 0 0 {name=l53 lab=ITAIL}
C {lab_pin.sym} 320 -200 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 320 -160 0 0 {name=l55 lab=OUTN}
C {lab_pin.sym} 320 -120 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 320 -80 0 0 {name=l57 lab=VSS}
C {xschem/driver_unit.sym} 600 -200 0 0 {name=xu4}
C {lab_pin.sym} 720 -40 0 1 {name=lvr4 lab=VR}
C {lab_pin.sym} 480 -200 0 0 {name=l58 lab=G3}
C {lab_pin.sym} 480 -160 0 0 {name=l59 lab=E3}
C {lab_pin.sym} 480 -120 0 0 {name=l60 lab=P3}
C {lab_pin.sym} 480 -80 0 0 {name=l61 lab=N3}
C {lab_pin.sym} 480 -40 0 0 {name=l62 lab=ITAIL}
C {lab_pin.sym} 720 -200 0 0 {name=l63 lab=OUTP}
C {lab_pin.sym} 720 -160 0 0 {name=l64 lab=OUTN}
C {lab_pin.sym} 720 -120 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 720 -80 0 0 {name=l66 lab=VSS}
C {xschem/driver_unit.sym} 1000 -200 0 0 {name=xu5}
C {lab_pin.sym} 1120 -40 0 1 {name=lvr5 lab=VR}
C {lab_pin.sym} 880 -200 0 0 {name=l67 lab=G3}
C {lab_pin.sym} 880 -160 0 0 {name=l68 lab=E3}
C {lab_pin.sym} 880 -120 0 0 {name=l69 lab=P3}
C {lab_pin.sym} 880 -80 0 0 {name=l70 lab=N3}
C {lab_pin.sym} 880 -40 0 0 {name=l71 lab=ITAIL}
C {lab_pin.sym} 1120 -200 0 0 {name=l72 lab=OUTP}
C {lab_pin.sym} 1120 -160 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 1120 -120 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1120 -80 0 0 {name=l75 lab=VSS}
C {xschem/driver_unit.sym} 1400 -200 0 0 {name=xu6}
C {lab_pin.sym} 1520 -40 0 1 {name=lvr6 lab=VR}
C {lab_pin.sym} 1280 -200 0 0 {name=l76 lab=G3}
C {lab_pin.sym} 1280 -160 0 0 {name=l77 lab=E3}
C {lab_pin.sym} 1280 -120 0 0 {name=l78 lab=P3}
C {lab_pin.sym} 1280 -80 0 0 {name=l79 lab=N3}
C {lab_pin.sym} 1280 -40 0 0 {name=l80 lab=ITAIL}
C {lab_pin.sym} 1520 -200 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 1520 -160 0 0 {name=l82 lab=OUTN}
C {lab_pin.sym} 1520 -120 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1520 -80 0 0 {name=l84 lab=VSS}
C {xschem/driver_unit.sym} 1800 -200 0 0 {name=xu7}
C {lab_pin.sym} 1920 -40 0 1 {name=lvr7 lab=VR}
C {lab_pin.sym} 1680 -200 0 0 {name=l85 lab=G3}
C {lab_pin.sym} 1680 -160 0 0 {name=l86 lab=E3}
C {lab_pin.sym} 1680 -120 0 0 {name=l87 lab=P3}
C {lab_pin.sym} 1680 -80 0 0 {name=l88 lab=N3}
C {lab_pin.sym} 1680 -40 0 0 {name=l89 lab=ITAIL}
C {lab_pin.sym} 1920 -200 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1920 -160 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 1920 -120 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1920 -80 0 0 {name=l93 lab=VSS}
T {separate instances, so each unit draws its own mismatch} -1000 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 300 0 0 {name=MRP l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 270 0 0 {name=l94 lab=ITAIL}
C {lab_pin.sym} -1020 300 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} -980 330 0 0 {name=l96 lab=RT}
C {lab_pin.sym} -980 300 0 0 {name=l97 lab=VSS}
T {pair slice, on} -960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 300 0 0 {name=MRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 270 0 0 {name=l98 lab=RT}
C {lab_pin.sym} -820 300 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} -780 330 0 0 {name=l100 lab=RY}
C {lab_pin.sym} -780 300 0 0 {name=l101 lab=VSS}
T {both switches, on} -760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l102 lab=RY}
C {lab_pin.sym} -620 300 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -580 330 0 0 {name=l104 lab=RX}
C {lab_pin.sym} -580 300 0 0 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MRC l=1u w=1.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l106 lab=RX}
C {lab_pin.sym} -420 300 0 0 {name=l107 lab=ITAIL}
C {lab_pin.sym} -380 330 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} -380 300 0 0 {name=l109 lab=VSS}
T {source, diode} -360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MDC0 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} -220 300 0 0 {name=l111 lab=ITAIL}
C {lab_pin.sym} -180 330 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} -180 300 0 0 {name=l113 lab=VSS}
T {30 pF of MOS decoupling on VBN} -160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 700 0 0 {name=MRF l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 670 0 0 {name=lrf1 lab=VDD}
C {lab_pin.sym} -1020 700 0 0 {name=lrf2 lab=VDD}
C {lab_pin.sym} -980 730 0 0 {name=lrf3 lab=VR}
C {lab_pin.sym} -980 700 0 0 {name=lrf4 lab=VSS}
T {VR, the cut-off level of a pair slice with its gate at VDD} -960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 850 0 0 {name=MRS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 820 0 0 {name=lrs1 lab=VR}
C {lab_pin.sym} -1020 850 0 0 {name=lrs2 lab=ITAIL}
C {lab_pin.sym} -980 880 0 0 {name=lrs3 lab=VSS}
C {lab_pin.sym} -980 850 0 0 {name=lrs4 lab=VSS}
T {6 uA sink, 1:3.3 of the replica} -960 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 850 0 0 {name=MDR0 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 820 0 0 {name=ldr1 lab=VSS}
C {lab_pin.sym} -820 850 0 0 {name=ldr2 lab=VR}
C {lab_pin.sym} -780 880 0 0 {name=ldr3 lab=VSS}
C {lab_pin.sym} -780 850 0 0 {name=ldr4 lab=VSS}
T {holds VR against the kick of the tail nodes} -760 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 850 0 0 {name=MDR1 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 820 0 0 {name=ldr5 lab=VSS}
C {lab_pin.sym} -620 850 0 0 {name=ldr6 lab=VR}
C {lab_pin.sym} -580 880 0 0 {name=ldr7 lab=VSS}
C {lab_pin.sym} -580 850 0 0 {name=ldr8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 850 0 0 {name=MDR2 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 820 0 0 {name=ldr9 lab=VSS}
C {lab_pin.sym} -420 850 0 0 {name=ldr10 lab=VR}
C {lab_pin.sym} -380 880 0 0 {name=ldr11 lab=VSS}
C {lab_pin.sym} -380 850 0 0 {name=ldr12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 850 0 0 {name=MDR3 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 820 0 0 {name=ldr13 lab=VSS}
C {lab_pin.sym} -220 850 0 0 {name=ldr14 lab=VR}
C {lab_pin.sym} -180 880 0 0 {name=ldr15 lab=VSS}
C {lab_pin.sym} -180 850 0 0 {name=ldr16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MDC1 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l115 lab=ITAIL}
C {lab_pin.sym} 20 330 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MDC2 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l119 lab=ITAIL}
C {lab_pin.sym} 220 330 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MDC3 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l123 lab=ITAIL}
C {lab_pin.sym} 420 330 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l125 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MDC4 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l127 lab=ITAIL}
C {lab_pin.sym} 620 330 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l129 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MDC5 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l131 lab=ITAIL}
C {lab_pin.sym} 820 330 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MDC6 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l135 lab=ITAIL}
C {lab_pin.sym} 1020 330 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l137 lab=VSS}

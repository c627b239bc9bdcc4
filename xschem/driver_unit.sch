v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_unit.sch    One switched unit of the driver tail} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=G}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=P}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=N}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MG1P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l9 lab=GB}
C {lab_pin.sym} -220 -300 0 0 {name=l10 lab=G}
C {lab_pin.sym} -180 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -300 0 0 {name=l12 lab=VDD}
T {first stage, quarter of final} -160 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=MG1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -210 0 0 {name=l13 lab=GB}
C {lab_pin.sym} -220 -180 0 0 {name=l14 lab=G}
C {lab_pin.sym} -180 -150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 -180 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MG2P l=0.13u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l17 lab=GSW}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=GB}
C {lab_pin.sym} 20 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=VDD}
T {30 ps edge into switch gate} 40 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MG2N l=0.13u w=13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l21 lab=GSW}
C {lab_pin.sym} -20 -180 0 0 {name=l22 lab=GB}
C {lab_pin.sym} 20 -150 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -180 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MP1P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l25 lab=PB}
C {lab_pin.sym} -220 0 0 0 {name=l26 lab=P}
C {lab_pin.sym} -180 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -180 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 120 0 0 {name=MP1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 90 0 0 {name=l29 lab=PB}
C {lab_pin.sym} -220 120 0 0 {name=l30 lab=P}
C {lab_pin.sym} -180 150 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -180 120 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l33 lab=PG}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=VDD}
T {30 ps edge into pair gate} 40 -50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MP2N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l37 lab=PG}
C {lab_pin.sym} -20 120 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 20 150 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 120 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MN1P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l41 lab=NB}
C {lab_pin.sym} -220 300 0 0 {name=l42 lab=N}
C {lab_pin.sym} -180 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -180 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 420 0 0 {name=MN1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 390 0 0 {name=l45 lab=NB}
C {lab_pin.sym} -220 420 0 0 {name=l46 lab=N}
C {lab_pin.sym} -180 450 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -180 420 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MN2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=NG}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN2N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l53 lab=NG}
C {lab_pin.sym} -20 420 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 20 450 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MPP l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 380 -300 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 420 -270 0 0 {name=l59 lab=T}
C {lab_pin.sym} 420 -300 0 0 {name=l60 lab=VSS}
T {tail node near 0.4 V at ss_cold} 440 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MPN l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 580 -300 0 0 {name=l62 lab=NG}
C {lab_pin.sym} 620 -270 0 0 {name=l63 lab=T}
C {lab_pin.sym} 620 -300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSW l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l65 lab=T}
C {lab_pin.sym} 380 0 0 0 {name=l66 lab=GSW}
C {lab_pin.sym} 420 30 0 0 {name=l67 lab=X}
C {lab_pin.sym} 420 0 0 0 {name=l68 lab=VSS}
T {0.1 V at 6 mA, ss_cold} 440 -50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MCS l=0.13u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l69 lab=X}
C {lab_pin.sym} 380 300 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 420 330 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l72 lab=VSS}
T {6 mA, 300 x replica} 440 250 0 0 0.20 0.20 {}
C {capa.sym} 800 0 0 0 {name=CW0 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -30 0 0 {name=l73 lab=GSW}
C {lab_pin.sym} 800 30 0 0 {name=l74 lab=VSS}
C {capa.sym} 920 0 0 0 {name=CW1 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 -30 0 0 {name=l75 lab=PG}
C {lab_pin.sym} 920 30 0 0 {name=l76 lab=VSS}
C {capa.sym} 1040 0 0 0 {name=CW2 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 -30 0 0 {name=l77 lab=NG}
C {lab_pin.sym} 1040 30 0 0 {name=l78 lab=VSS}
C {capa.sym} 1160 0 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 -30 0 0 {name=l79 lab=T}
C {lab_pin.sym} 1160 30 0 0 {name=l80 lab=VSS}
T {wire estimates} 800 -80 0 0 0.20 0.20 {}

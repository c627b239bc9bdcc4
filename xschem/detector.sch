v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector.sch    Windowed source-follower peak detector} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=WIN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=TEST_EN}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IDET}
C {opin.sym} -400 -140 0 0 {name=p5 lab=VDET}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {enable inverter} -100 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=TEST_EN}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=TEST_EN}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=VSS}
T {bias mirror} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=IDET}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IDET}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
T {10 uA diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=IDET}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
T {mirror off in mission mode} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNRM l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=MIRP}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IDET}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPRD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=MIRP}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=MIRP}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l25 lab=MIRP}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=TEST_EN}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPRM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l29 lab=BIAS}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=MIRP}
C {lab_pin.sym} 2020 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l32 lab=VDD}
T {10 uA into the replica} 2040 40 0 0 0.2 0.2 {}
T {follower replica} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNRP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=BIAS}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=BIAS}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=REPS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {matches the follower} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RREP w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l37 lab=REPS}
C {lab_pin.sym} 400 330 0 0 {name=l38 lab=VSS}
T {VDET near 0.2 V with pulses off} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RGATE w=0.5u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l39 lab=BIAS}
C {lab_pin.sym} 800 330 0 0 {name=l40 lab=GATE}
T {about 40 kohm, isolates the gate} 840 340 0 0 0.2 0.2 {}
T {coupling and follower} -100 490 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CCPL model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=IN}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=GATE}
T {coupling near 0.88 to the gate} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNFO l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=GATE}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=SRC}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=VSS}
T {deep subthreshold at 10 uA} 440 640 0 0 0.2 0.2 {}
C {capa.sym} 800 600 0 0 {name=CWGATE m=1 value=1f}
C {lab_pin.sym} 800 570 0 0 {name=l47 lab=GATE}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=VSS}
T {wire estimate} 840 640 0 0 0.2 0.2 {}
C {capa.sym} 1200 600 0 0 {name=CWSRC m=1 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l49 lab=SRC}
C {lab_pin.sym} 1200 630 0 0 {name=l50 lab=VSS}
T {wire estimate} 1240 640 0 0 0.2 0.2 {}
T {window inverter} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPWI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=WINB}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=WIN}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNWI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l55 lab=WINB}
C {lab_pin.sym} 380 900 0 0 {name=l56 lab=WIN}
C {lab_pin.sym} 420 930 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l58 lab=VSS}
T {windowed sink} -100 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l59 lab=SRC}
C {lab_pin.sym} -20 1200 0 0 {name=l60 lab=WIN}
C {lab_pin.sym} 20 1230 0 0 {name=l61 lab=SINK}
C {lab_pin.sym} 20 1200 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNSK l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l63 lab=SINK}
C {lab_pin.sym} 380 1200 0 0 {name=l64 lab=IDET}
C {lab_pin.sym} 420 1230 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l66 lab=VSS}
T {1:1 copy of IDET} 440 1240 0 0 0.2 0.2 {}
T {hold} -100 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNHS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l67 lab=SRC}
C {lab_pin.sym} -20 1500 0 0 {name=l68 lab=WIN}
C {lab_pin.sym} 20 1530 0 0 {name=l69 lab=VDET}
C {lab_pin.sym} 20 1500 0 0 {name=l70 lab=VSS}
T {low source impedance at 6.5 GHz} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNHD l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l71 lab=VDET}
C {lab_pin.sym} 380 1500 0 0 {name=l72 lab=WINB}
C {lab_pin.sym} 420 1530 0 0 {name=l73 lab=VDET}
C {lab_pin.sym} 420 1500 0 0 {name=l74 lab=VSS}
T {half-size dummy takes the injected charge} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CHOLD model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l75 lab=VDET}
C {lab_pin.sym} 800 1530 0 0 {name=l76 lab=VSS}
T {0.5 pF hold, the least for fast settling} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNHR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l77 lab=VDET}
C {lab_pin.sym} 1180 1500 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1220 1530 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l80 lab=VSS}
T {hold at VSS in mission mode} 1240 1540 0 0 0.2 0.2 {}

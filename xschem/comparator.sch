v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch    StrongARM comparator with set-reset latch} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=TEST_EN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUT}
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
T {gated clock input} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=CLKA}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VDD}
T {CLK input near 2 fF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPCB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=CLKA}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=TEST_EN}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=CLKA}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=NCLK}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=NCLK}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=TEST_EN}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPCI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l25 lab=CLKI}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=CLKA}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNCI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 lab=CLKI}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=CLKA}
C {lab_pin.sym} 2020 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l32 lab=VSS}
T {evaluate delay} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPL1 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=LAG1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=CLKI}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNL1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=LAG1}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=CLKI}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPL2 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l41 lab=LAG2}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=LAG1}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNL2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=LAG2}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=LAG1}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPL3 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l49 lab=LAG3}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=LAG2}
C {lab_pin.sym} 1620 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNL3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=LAG3}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=LAG2}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MPL4 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l57 lab=LAG4}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=LAG3}
C {lab_pin.sym} 2420 270 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNL4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=LAG4}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=LAG3}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VSS}
T {evaluate and track phases} -100 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=EVB}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=CLKI}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VDD}
T {evaluate after the inputs are isolated} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l69 lab=EVB}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=LAG4}
C {lab_pin.sym} 420 570 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=EVB}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=CLKI}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=EVN}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=EVN}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=LAG4}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l81 lab=TRKP}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=CLKI}
C {lab_pin.sym} 1620 570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=VDD}
T {track only after the reset} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l85 lab=TRK}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=LAG4}
C {lab_pin.sym} 2020 570 0 0 {name=l87 lab=TRKP}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=TRK}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=CLKI}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=TRK}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=LAG4}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=VSS}
T {input isolation} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=INP}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=TRK}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=GP}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
T {small switch, little charge injection} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=INN}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=TRK}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=GN}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l105 lab=GP}
C {lab_pin.sym} 800 930 0 0 {name=l106 lab=VSS}
T {sample cap, kT/C and kickback} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l107 lab=GN}
C {lab_pin.sym} 1200 930 0 0 {name=l108 lab=VSS}
T {input pair and tail} -100 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPTL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=TAIL}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=EVB}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNTR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l113 lab=TAIL}
C {lab_pin.sym} 380 1200 0 0 {name=l114 lab=EVB}
C {lab_pin.sym} 420 1230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l116 lab=VSS}
T {tail parked at VSS in reset} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPIP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l117 lab=XP}
C {lab_pin.sym} 780 1200 0 0 {name=l118 lab=GP}
C {lab_pin.sym} 820 1170 0 0 {name=l119 lab=TAIL}
C {lab_pin.sym} 820 1200 0 0 {name=l120 lab=VDD}
T {PMOS pair, VDET near VSS} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPIN l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l121 lab=XN}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=GN}
C {lab_pin.sym} 1220 1170 0 0 {name=l123 lab=TAIL}
C {lab_pin.sym} 1220 1200 0 0 {name=l124 lab=VDD}
T {integration caps} -100 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CXP model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l125 lab=XP}
C {lab_pin.sym} 0 1530 0 0 {name=l126 lab=VSS}
T {slows integration, lowers noise} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CXN model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l127 lab=XN}
C {lab_pin.sym} 400 1530 0 0 {name=l128 lab=VSS}
T {latch} -100 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l129 lab=OP}
C {lab_pin.sym} -20 1800 0 0 {name=l130 lab=ON}
C {lab_pin.sym} 20 1770 0 0 {name=l131 lab=XP}
C {lab_pin.sym} 20 1800 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l133 lab=ON}
C {lab_pin.sym} 380 1800 0 0 {name=l134 lab=OP}
C {lab_pin.sym} 420 1770 0 0 {name=l135 lab=XN}
C {lab_pin.sym} 420 1800 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l137 lab=OP}
C {lab_pin.sym} 780 1800 0 0 {name=l138 lab=ON}
C {lab_pin.sym} 820 1830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l141 lab=ON}
C {lab_pin.sym} 1180 1800 0 0 {name=l142 lab=OP}
C {lab_pin.sym} 1220 1830 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l144 lab=VSS}
T {reset} -100 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l145 lab=XP}
C {lab_pin.sym} -20 2100 0 0 {name=l146 lab=EVB}
C {lab_pin.sym} 20 2130 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MNRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l149 lab=XN}
C {lab_pin.sym} 380 2100 0 0 {name=l150 lab=EVB}
C {lab_pin.sym} 420 2130 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 420 2100 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MNROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l153 lab=OP}
C {lab_pin.sym} 780 2100 0 0 {name=l154 lab=EVB}
C {lab_pin.sym} 820 2130 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 820 2100 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MNRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l157 lab=ON}
C {lab_pin.sym} 1180 2100 0 0 {name=l158 lab=EVB}
C {lab_pin.sym} 1220 2130 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l160 lab=VSS}
T {set-reset latch} -100 2290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPQA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l161 lab=QPA}
C {lab_pin.sym} -20 2400 0 0 {name=l162 lab=OP}
C {lab_pin.sym} 20 2370 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 20 2400 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPQB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l165 lab=QPB}
C {lab_pin.sym} 380 2400 0 0 {name=l166 lab=QB}
C {lab_pin.sym} 420 2370 0 0 {name=l167 lab=QPA}
C {lab_pin.sym} 420 2400 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPQC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l169 lab=Q}
C {lab_pin.sym} 780 2400 0 0 {name=l170 lab=ENB}
C {lab_pin.sym} 820 2370 0 0 {name=l171 lab=QPB}
C {lab_pin.sym} 820 2400 0 0 {name=l172 lab=VDD}
T {cleared in mission mode} 840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNQA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l173 lab=Q}
C {lab_pin.sym} 1180 2400 0 0 {name=l174 lab=OP}
C {lab_pin.sym} 1220 2430 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l177 lab=Q}
C {lab_pin.sym} 1580 2400 0 0 {name=l178 lab=QB}
C {lab_pin.sym} 1620 2430 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 2400 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNQC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l181 lab=Q}
C {lab_pin.sym} 1980 2400 0 0 {name=l182 lab=ENB}
C {lab_pin.sym} 2020 2430 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l184 lab=VSS}
T {set-reset latch complement} -100 2590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPBA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l185 lab=QBPA}
C {lab_pin.sym} -20 2700 0 0 {name=l186 lab=ON}
C {lab_pin.sym} 20 2670 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 20 2700 0 0 {name=l188 lab=VDD}
T {same load as the set side} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=MPBB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2730 0 0 {name=l189 lab=QBPB}
C {lab_pin.sym} 380 2700 0 0 {name=l190 lab=Q}
C {lab_pin.sym} 420 2670 0 0 {name=l191 lab=QBPA}
C {lab_pin.sym} 420 2700 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MPBC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2730 0 0 {name=l193 lab=QB}
C {lab_pin.sym} 780 2700 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 820 2670 0 0 {name=l195 lab=QBPB}
C {lab_pin.sym} 820 2700 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MNBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l197 lab=QB}
C {lab_pin.sym} 1180 2700 0 0 {name=l198 lab=ON}
C {lab_pin.sym} 1220 2730 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MNBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l201 lab=QB}
C {lab_pin.sym} 1580 2700 0 0 {name=l202 lab=Q}
C {lab_pin.sym} 1620 2730 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1620 2700 0 0 {name=l204 lab=VSS}
T {output buffer} -100 2890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l205 lab=QN}
C {lab_pin.sym} -20 3000 0 0 {name=l206 lab=Q}
C {lab_pin.sym} 20 2970 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 20 3000 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l209 lab=QN}
C {lab_pin.sym} 380 3000 0 0 {name=l210 lab=Q}
C {lab_pin.sym} 420 3030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 420 3000 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3030 0 0 {name=l213 lab=OUT}
C {lab_pin.sym} 780 3000 0 0 {name=l214 lab=QN}
C {lab_pin.sym} 820 2970 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 820 3000 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l217 lab=OUT}
C {lab_pin.sym} 1180 3000 0 0 {name=l218 lab=QN}
C {lab_pin.sym} 1220 3030 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1220 3000 0 0 {name=l220 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_drive.sch    Pulse and steering gating of the tail groups} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=PULSE}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=STEER}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=AMP3}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=AMP2}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=AMP1}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=AMP0}
C {opin.sym} -800 -360 0 0 {name=p7 lab=G3}
C {opin.sym} -800 -320 0 0 {name=p8 lab=G2}
C {opin.sym} -800 -280 0 0 {name=p9 lab=G1}
C {opin.sym} -800 -240 0 0 {name=p10 lab=G0}
C {opin.sym} -800 -200 0 0 {name=p11 lab=P3}
C {opin.sym} -800 -160 0 0 {name=p12 lab=P2}
C {opin.sym} -800 -120 0 0 {name=p13 lab=P1}
C {opin.sym} -800 -80 0 0 {name=p14 lab=P0}
C {opin.sym} -800 -40 0 0 {name=p15 lab=N3}
C {opin.sym} -800 0 0 0 {name=p16 lab=N2}
C {opin.sym} -800 40 0 0 {name=p17 lab=N1}
C {opin.sym} -800 80 0 0 {name=p18 lab=N0}
C {iopin.sym} -800 120 0 0 {name=p19 lab=VDD}
C {iopin.sym} -800 160 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MI1P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -270 0 0 {name=l21 lab=PULSEB}
C {lab_pin.sym} -520 -300 0 0 {name=l22 lab=PULSE}
C {lab_pin.sym} -480 -330 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -480 -300 0 0 {name=l24 lab=VDD}
T {under 30 fF on PULSE} -460 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -180 0 0 {name=MI1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -210 0 0 {name=l25 lab=PULSEB}
C {lab_pin.sym} -520 -180 0 0 {name=l26 lab=PULSE}
C {lab_pin.sym} -480 -150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -480 -180 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MI2P l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 0 {name=l29 lab=PULSED}
C {lab_pin.sym} -320 -300 0 0 {name=l30 lab=PULSEB}
C {lab_pin.sym} -280 -330 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -280 -300 0 0 {name=l32 lab=VDD}
T {fans out to twelve NAND3} -260 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=MI2N l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 0 {name=l33 lab=PULSED}
C {lab_pin.sym} -320 -180 0 0 {name=l34 lab=PULSEB}
C {lab_pin.sym} -280 -150 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -280 -180 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=MS1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 30 0 0 {name=l37 lab=STEERB}
C {lab_pin.sym} -520 0 0 0 {name=l38 lab=STEER}
C {lab_pin.sym} -480 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -480 0 0 0 {name=l40 lab=VDD}
T {one stage early, N makes first} -460 -50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 120 0 0 {name=MS1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 90 0 0 {name=l41 lab=STEERB}
C {lab_pin.sym} -520 120 0 0 {name=l42 lab=STEER}
C {lab_pin.sym} -480 150 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -480 120 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MS2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l45 lab=STEERD}
C {lab_pin.sym} -320 0 0 0 {name=l46 lab=STEERB}
C {lab_pin.sym} -280 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -280 0 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=MS2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l49 lab=STEERD}
C {lab_pin.sym} -320 120 0 0 {name=l50 lab=STEERB}
C {lab_pin.sym} -280 150 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} -280 120 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MG3P0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l53 lab=GB3}
C {lab_pin.sym} -20 -300 0 0 {name=l54 lab=PULSED}
C {lab_pin.sym} 20 -330 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l56 lab=VDD}
T {NAND3, 4 units} 40 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=MG3P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -270 0 0 {name=l57 lab=GB3}
C {lab_pin.sym} 130 -300 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 170 -330 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 170 -300 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MG3P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l61 lab=GB3}
C {lab_pin.sym} 280 -300 0 0 {name=l62 lab=AMP3}
C {lab_pin.sym} 320 -330 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MG3N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l65 lab=GB3}
C {lab_pin.sym} -20 -100 0 0 {name=l66 lab=PULSED}
C {lab_pin.sym} 20 -70 0 0 {name=l67 lab=GS3a}
C {lab_pin.sym} 20 -100 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MG3N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l69 lab=GS3a}
C {lab_pin.sym} -20 0 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l71 lab=GS3b}
C {lab_pin.sym} 20 0 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MG3N2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l73 lab=GS3b}
C {lab_pin.sym} -20 100 0 0 {name=l74 lab=AMP3}
C {lab_pin.sym} 20 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=MG3OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -70 0 0 {name=l77 lab=G3}
C {lab_pin.sym} 430 -100 0 0 {name=l78 lab=GB3}
C {lab_pin.sym} 470 -130 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 470 -100 0 0 {name=l80 lab=VDD}
T {pre-driver, 4 unit load} 490 -150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 20 0 0 {name=MG3ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -10 0 0 {name=l81 lab=G3}
C {lab_pin.sym} 430 20 0 0 {name=l82 lab=GB3}
C {lab_pin.sym} 470 50 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 470 20 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MP3P0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 0 {name=l85 lab=PB3}
C {lab_pin.sym} 680 -300 0 0 {name=l86 lab=PULSED}
C {lab_pin.sym} 720 -330 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 720 -300 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -300 0 0 {name=MP3P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -270 0 0 {name=l89 lab=PB3}
C {lab_pin.sym} 830 -300 0 0 {name=l90 lab=STEERD}
C {lab_pin.sym} 870 -330 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 870 -300 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP3P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=l93 lab=PB3}
C {lab_pin.sym} 980 -300 0 0 {name=l94 lab=AMP3}
C {lab_pin.sym} 1020 -330 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1020 -300 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MP3N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l97 lab=PB3}
C {lab_pin.sym} 680 -100 0 0 {name=l98 lab=PULSED}
C {lab_pin.sym} 720 -70 0 0 {name=l99 lab=PS3a}
C {lab_pin.sym} 720 -100 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MP3N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l101 lab=PS3a}
C {lab_pin.sym} 680 0 0 0 {name=l102 lab=STEERD}
C {lab_pin.sym} 720 30 0 0 {name=l103 lab=PS3b}
C {lab_pin.sym} 720 0 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MP3N2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l105 lab=PS3b}
C {lab_pin.sym} 680 100 0 0 {name=l106 lab=AMP3}
C {lab_pin.sym} 720 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -100 0 0 {name=MP3OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -70 0 0 {name=l109 lab=P3}
C {lab_pin.sym} 1130 -100 0 0 {name=l110 lab=PB3}
C {lab_pin.sym} 1170 -130 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1170 -100 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 20 0 0 {name=MP3ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -10 0 0 {name=l113 lab=P3}
C {lab_pin.sym} 1130 20 0 0 {name=l114 lab=PB3}
C {lab_pin.sym} 1170 50 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1170 20 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MN3P0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 0 {name=l117 lab=NB3}
C {lab_pin.sym} 1380 -300 0 0 {name=l118 lab=PULSED}
C {lab_pin.sym} 1420 -330 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1420 -300 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -300 0 0 {name=MN3P1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -270 0 0 {name=l121 lab=NB3}
C {lab_pin.sym} 1530 -300 0 0 {name=l122 lab=STEERB}
C {lab_pin.sym} 1570 -330 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1570 -300 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MN3P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -270 0 0 {name=l125 lab=NB3}
C {lab_pin.sym} 1680 -300 0 0 {name=l126 lab=AMP3}
C {lab_pin.sym} 1720 -330 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1720 -300 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN3N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l129 lab=NB3}
C {lab_pin.sym} 1380 -100 0 0 {name=l130 lab=PULSED}
C {lab_pin.sym} 1420 -70 0 0 {name=l131 lab=NS3a}
C {lab_pin.sym} 1420 -100 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN3N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l133 lab=NS3a}
C {lab_pin.sym} 1380 0 0 0 {name=l134 lab=STEERB}
C {lab_pin.sym} 1420 30 0 0 {name=l135 lab=NS3b}
C {lab_pin.sym} 1420 0 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN3N2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l137 lab=NS3b}
C {lab_pin.sym} 1380 100 0 0 {name=l138 lab=AMP3}
C {lab_pin.sym} 1420 130 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -100 0 0 {name=MN3OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 -70 0 0 {name=l141 lab=N3}
C {lab_pin.sym} 1830 -100 0 0 {name=l142 lab=NB3}
C {lab_pin.sym} 1870 -130 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1870 -100 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 20 0 0 {name=MN3ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -10 0 0 {name=l145 lab=N3}
C {lab_pin.sym} 1830 20 0 0 {name=l146 lab=NB3}
C {lab_pin.sym} 1870 50 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1870 20 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MG2P0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l149 lab=GB2}
C {lab_pin.sym} 2080 -300 0 0 {name=l150 lab=PULSED}
C {lab_pin.sym} 2120 -330 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2120 -300 0 0 {name=l152 lab=VDD}
T {NAND3, 2 units} 2140 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -300 0 0 {name=MG2P1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -270 0 0 {name=l153 lab=GB2}
C {lab_pin.sym} 2230 -300 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 2270 -330 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2270 -300 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MG2P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 0 {name=l157 lab=GB2}
C {lab_pin.sym} 2380 -300 0 0 {name=l158 lab=AMP2}
C {lab_pin.sym} 2420 -330 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2420 -300 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MG2N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l161 lab=GB2}
C {lab_pin.sym} 2080 -100 0 0 {name=l162 lab=PULSED}
C {lab_pin.sym} 2120 -70 0 0 {name=l163 lab=GS2a}
C {lab_pin.sym} 2120 -100 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MG2N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l165 lab=GS2a}
C {lab_pin.sym} 2080 0 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l167 lab=GS2b}
C {lab_pin.sym} 2120 0 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MG2N2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l169 lab=GS2b}
C {lab_pin.sym} 2080 100 0 0 {name=l170 lab=AMP2}
C {lab_pin.sym} 2120 130 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -100 0 0 {name=MG2OP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 -70 0 0 {name=l173 lab=G2}
C {lab_pin.sym} 2530 -100 0 0 {name=l174 lab=GB2}
C {lab_pin.sym} 2570 -130 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 2570 -100 0 0 {name=l176 lab=VDD}
T {pre-driver, 2 unit load} 2590 -150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 20 0 0 {name=MG2ON l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 -10 0 0 {name=l177 lab=G2}
C {lab_pin.sym} 2530 20 0 0 {name=l178 lab=GB2}
C {lab_pin.sym} 2570 50 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 2570 20 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MP2P0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 0 {name=l181 lab=PB2}
C {lab_pin.sym} 2780 -300 0 0 {name=l182 lab=PULSED}
C {lab_pin.sym} 2820 -330 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 2820 -300 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -300 0 0 {name=MP2P1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 -270 0 0 {name=l185 lab=PB2}
C {lab_pin.sym} 2930 -300 0 0 {name=l186 lab=STEERD}
C {lab_pin.sym} 2970 -330 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2970 -300 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=MP2P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -270 0 0 {name=l189 lab=PB2}
C {lab_pin.sym} 3080 -300 0 0 {name=l190 lab=AMP2}
C {lab_pin.sym} 3120 -330 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 3120 -300 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MP2N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l193 lab=PB2}
C {lab_pin.sym} 2780 -100 0 0 {name=l194 lab=PULSED}
C {lab_pin.sym} 2820 -70 0 0 {name=l195 lab=PS2a}
C {lab_pin.sym} 2820 -100 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MP2N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l197 lab=PS2a}
C {lab_pin.sym} 2780 0 0 0 {name=l198 lab=STEERD}
C {lab_pin.sym} 2820 30 0 0 {name=l199 lab=PS2b}
C {lab_pin.sym} 2820 0 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MP2N2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l201 lab=PS2b}
C {lab_pin.sym} 2780 100 0 0 {name=l202 lab=AMP2}
C {lab_pin.sym} 2820 130 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2820 100 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -100 0 0 {name=MP2OP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -70 0 0 {name=l205 lab=P2}
C {lab_pin.sym} 3230 -100 0 0 {name=l206 lab=PB2}
C {lab_pin.sym} 3270 -130 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 3270 -100 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 20 0 0 {name=MP2ON l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -10 0 0 {name=l209 lab=P2}
C {lab_pin.sym} 3230 20 0 0 {name=l210 lab=PB2}
C {lab_pin.sym} 3270 50 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 3270 20 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MN2P0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 0 {name=l213 lab=NB2}
C {lab_pin.sym} 3480 -300 0 0 {name=l214 lab=PULSED}
C {lab_pin.sym} 3520 -330 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 3520 -300 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -300 0 0 {name=MN2P1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 -270 0 0 {name=l217 lab=NB2}
C {lab_pin.sym} 3630 -300 0 0 {name=l218 lab=STEERB}
C {lab_pin.sym} 3670 -330 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 3670 -300 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MN2P2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -270 0 0 {name=l221 lab=NB2}
C {lab_pin.sym} 3780 -300 0 0 {name=l222 lab=AMP2}
C {lab_pin.sym} 3820 -330 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 3820 -300 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=MN2N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -130 0 0 {name=l225 lab=NB2}
C {lab_pin.sym} 3480 -100 0 0 {name=l226 lab=PULSED}
C {lab_pin.sym} 3520 -70 0 0 {name=l227 lab=NS2a}
C {lab_pin.sym} 3520 -100 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MN2N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l229 lab=NS2a}
C {lab_pin.sym} 3480 0 0 0 {name=l230 lab=STEERB}
C {lab_pin.sym} 3520 30 0 0 {name=l231 lab=NS2b}
C {lab_pin.sym} 3520 0 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=MN2N2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 0 {name=l233 lab=NS2b}
C {lab_pin.sym} 3480 100 0 0 {name=l234 lab=AMP2}
C {lab_pin.sym} 3520 130 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 3520 100 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 -100 0 0 {name=MN2OP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3970 -70 0 0 {name=l237 lab=N2}
C {lab_pin.sym} 3930 -100 0 0 {name=l238 lab=NB2}
C {lab_pin.sym} 3970 -130 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 3970 -100 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 20 0 0 {name=MN2ON l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -10 0 0 {name=l241 lab=N2}
C {lab_pin.sym} 3930 20 0 0 {name=l242 lab=NB2}
C {lab_pin.sym} 3970 50 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 3970 20 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MG1P0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -270 0 0 {name=l245 lab=GB1}
C {lab_pin.sym} 4180 -300 0 0 {name=l246 lab=PULSED}
C {lab_pin.sym} 4220 -330 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 4220 -300 0 0 {name=l248 lab=VDD}
T {NAND3, 1 unit} 4240 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 -300 0 0 {name=MG1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4370 -270 0 0 {name=l249 lab=GB1}
C {lab_pin.sym} 4330 -300 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 4370 -330 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 4370 -300 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=MG1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -270 0 0 {name=l253 lab=GB1}
C {lab_pin.sym} 4480 -300 0 0 {name=l254 lab=AMP1}
C {lab_pin.sym} 4520 -330 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 4520 -300 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -100 0 0 {name=MG1N0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -130 0 0 {name=l257 lab=GB1}
C {lab_pin.sym} 4180 -100 0 0 {name=l258 lab=PULSED}
C {lab_pin.sym} 4220 -70 0 0 {name=l259 lab=GS1a}
C {lab_pin.sym} 4220 -100 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MG1N1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l261 lab=GS1a}
C {lab_pin.sym} 4180 0 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 4220 30 0 0 {name=l263 lab=GS1b}
C {lab_pin.sym} 4220 0 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MG1N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 0 {name=l265 lab=GS1b}
C {lab_pin.sym} 4180 100 0 0 {name=l266 lab=AMP1}
C {lab_pin.sym} 4220 130 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 4220 100 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 -100 0 0 {name=MG1OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4670 -70 0 0 {name=l269 lab=G1}
C {lab_pin.sym} 4630 -100 0 0 {name=l270 lab=GB1}
C {lab_pin.sym} 4670 -130 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 4670 -100 0 0 {name=l272 lab=VDD}
T {pre-driver, 1 unit load} 4690 -150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 20 0 0 {name=MG1ON l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4670 -10 0 0 {name=l273 lab=G1}
C {lab_pin.sym} 4630 20 0 0 {name=l274 lab=GB1}
C {lab_pin.sym} 4670 50 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 4670 20 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -300 0 0 {name=MP1P0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -270 0 0 {name=l277 lab=PB1}
C {lab_pin.sym} 4880 -300 0 0 {name=l278 lab=PULSED}
C {lab_pin.sym} 4920 -330 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 4920 -300 0 0 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5050 -300 0 0 {name=MP1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5070 -270 0 0 {name=l281 lab=PB1}
C {lab_pin.sym} 5030 -300 0 0 {name=l282 lab=STEERD}
C {lab_pin.sym} 5070 -330 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 5070 -300 0 0 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -300 0 0 {name=MP1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -270 0 0 {name=l285 lab=PB1}
C {lab_pin.sym} 5180 -300 0 0 {name=l286 lab=AMP1}
C {lab_pin.sym} 5220 -330 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 5220 -300 0 0 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -100 0 0 {name=MP1N0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -130 0 0 {name=l289 lab=PB1}
C {lab_pin.sym} 4880 -100 0 0 {name=l290 lab=PULSED}
C {lab_pin.sym} 4920 -70 0 0 {name=l291 lab=PS1a}
C {lab_pin.sym} 4920 -100 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=MP1N1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 0 {name=l293 lab=PS1a}
C {lab_pin.sym} 4880 0 0 0 {name=l294 lab=STEERD}
C {lab_pin.sym} 4920 30 0 0 {name=l295 lab=PS1b}
C {lab_pin.sym} 4920 0 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=MP1N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 70 0 0 {name=l297 lab=PS1b}
C {lab_pin.sym} 4880 100 0 0 {name=l298 lab=AMP1}
C {lab_pin.sym} 4920 130 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 4920 100 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5350 -100 0 0 {name=MP1OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5370 -70 0 0 {name=l301 lab=P1}
C {lab_pin.sym} 5330 -100 0 0 {name=l302 lab=PB1}
C {lab_pin.sym} 5370 -130 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 5370 -100 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5350 20 0 0 {name=MP1ON l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5370 -10 0 0 {name=l305 lab=P1}
C {lab_pin.sym} 5330 20 0 0 {name=l306 lab=PB1}
C {lab_pin.sym} 5370 50 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 5370 20 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -300 0 0 {name=MN1P0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 0 {name=l309 lab=NB1}
C {lab_pin.sym} 5580 -300 0 0 {name=l310 lab=PULSED}
C {lab_pin.sym} 5620 -330 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 5620 -300 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5750 -300 0 0 {name=MN1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5770 -270 0 0 {name=l313 lab=NB1}
C {lab_pin.sym} 5730 -300 0 0 {name=l314 lab=STEERB}
C {lab_pin.sym} 5770 -330 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 5770 -300 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 -300 0 0 {name=MN1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -270 0 0 {name=l317 lab=NB1}
C {lab_pin.sym} 5880 -300 0 0 {name=l318 lab=AMP1}
C {lab_pin.sym} 5920 -330 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 5920 -300 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -100 0 0 {name=MN1N0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -130 0 0 {name=l321 lab=NB1}
C {lab_pin.sym} 5580 -100 0 0 {name=l322 lab=PULSED}
C {lab_pin.sym} 5620 -70 0 0 {name=l323 lab=NS1a}
C {lab_pin.sym} 5620 -100 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MN1N1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l325 lab=NS1a}
C {lab_pin.sym} 5580 0 0 0 {name=l326 lab=STEERB}
C {lab_pin.sym} 5620 30 0 0 {name=l327 lab=NS1b}
C {lab_pin.sym} 5620 0 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 100 0 0 {name=MN1N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 70 0 0 {name=l329 lab=NS1b}
C {lab_pin.sym} 5580 100 0 0 {name=l330 lab=AMP1}
C {lab_pin.sym} 5620 130 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 5620 100 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6050 -100 0 0 {name=MN1OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6070 -70 0 0 {name=l333 lab=N1}
C {lab_pin.sym} 6030 -100 0 0 {name=l334 lab=NB1}
C {lab_pin.sym} 6070 -130 0 0 {name=l335 lab=VDD}
C {lab_pin.sym} 6070 -100 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6050 20 0 0 {name=MN1ON l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6070 -10 0 0 {name=l337 lab=N1}
C {lab_pin.sym} 6030 20 0 0 {name=l338 lab=NB1}
C {lab_pin.sym} 6070 50 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 6070 20 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -300 0 0 {name=MG0P0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -270 0 0 {name=l341 lab=GB0}
C {lab_pin.sym} 6280 -300 0 0 {name=l342 lab=PULSED}
C {lab_pin.sym} 6320 -330 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 6320 -300 0 0 {name=l344 lab=VDD}
T {NAND3, 1 unit} 6340 -350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6450 -300 0 0 {name=MG0P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6470 -270 0 0 {name=l345 lab=GB0}
C {lab_pin.sym} 6430 -300 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 6470 -330 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 6470 -300 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -300 0 0 {name=MG0P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -270 0 0 {name=l349 lab=GB0}
C {lab_pin.sym} 6580 -300 0 0 {name=l350 lab=AMP0}
C {lab_pin.sym} 6620 -330 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 6620 -300 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 -100 0 0 {name=MG0N0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -130 0 0 {name=l353 lab=GB0}
C {lab_pin.sym} 6280 -100 0 0 {name=l354 lab=PULSED}
C {lab_pin.sym} 6320 -70 0 0 {name=l355 lab=GS0a}
C {lab_pin.sym} 6320 -100 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=MG0N1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 0 {name=l357 lab=GS0a}
C {lab_pin.sym} 6280 0 0 0 {name=l358 lab=VDD}
C {lab_pin.sym} 6320 30 0 0 {name=l359 lab=GS0b}
C {lab_pin.sym} 6320 0 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 100 0 0 {name=MG0N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 70 0 0 {name=l361 lab=GS0b}
C {lab_pin.sym} 6280 100 0 0 {name=l362 lab=AMP0}
C {lab_pin.sym} 6320 130 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 6320 100 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 -100 0 0 {name=MG0OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6770 -70 0 0 {name=l365 lab=G0}
C {lab_pin.sym} 6730 -100 0 0 {name=l366 lab=GB0}
C {lab_pin.sym} 6770 -130 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 6770 -100 0 0 {name=l368 lab=VDD}
T {pre-driver, 1 unit load} 6790 -150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 20 0 0 {name=MG0ON l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 -10 0 0 {name=l369 lab=G0}
C {lab_pin.sym} 6730 20 0 0 {name=l370 lab=GB0}
C {lab_pin.sym} 6770 50 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 6770 20 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 -300 0 0 {name=MP0P0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 -270 0 0 {name=l373 lab=PB0}
C {lab_pin.sym} 6980 -300 0 0 {name=l374 lab=PULSED}
C {lab_pin.sym} 7020 -330 0 0 {name=l375 lab=VDD}
C {lab_pin.sym} 7020 -300 0 0 {name=l376 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7150 -300 0 0 {name=MP0P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7170 -270 0 0 {name=l377 lab=PB0}
C {lab_pin.sym} 7130 -300 0 0 {name=l378 lab=STEERD}
C {lab_pin.sym} 7170 -330 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 7170 -300 0 0 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 -300 0 0 {name=MP0P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -270 0 0 {name=l381 lab=PB0}
C {lab_pin.sym} 7280 -300 0 0 {name=l382 lab=AMP0}
C {lab_pin.sym} 7320 -330 0 0 {name=l383 lab=VDD}
C {lab_pin.sym} 7320 -300 0 0 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -100 0 0 {name=MP0N0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -130 0 0 {name=l385 lab=PB0}
C {lab_pin.sym} 6980 -100 0 0 {name=l386 lab=PULSED}
C {lab_pin.sym} 7020 -70 0 0 {name=l387 lab=PS0a}
C {lab_pin.sym} 7020 -100 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 0 0 0 {name=MP0N1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 0 {name=l389 lab=PS0a}
C {lab_pin.sym} 6980 0 0 0 {name=l390 lab=STEERD}
C {lab_pin.sym} 7020 30 0 0 {name=l391 lab=PS0b}
C {lab_pin.sym} 7020 0 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 100 0 0 {name=MP0N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 70 0 0 {name=l393 lab=PS0b}
C {lab_pin.sym} 6980 100 0 0 {name=l394 lab=AMP0}
C {lab_pin.sym} 7020 130 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 7020 100 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7450 -100 0 0 {name=MP0OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7470 -70 0 0 {name=l397 lab=P0}
C {lab_pin.sym} 7430 -100 0 0 {name=l398 lab=PB0}
C {lab_pin.sym} 7470 -130 0 0 {name=l399 lab=VDD}
C {lab_pin.sym} 7470 -100 0 0 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7450 20 0 0 {name=MP0ON l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7470 -10 0 0 {name=l401 lab=P0}
C {lab_pin.sym} 7430 20 0 0 {name=l402 lab=PB0}
C {lab_pin.sym} 7470 50 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 7470 20 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7700 -300 0 0 {name=MN0P0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7720 -270 0 0 {name=l405 lab=NB0}
C {lab_pin.sym} 7680 -300 0 0 {name=l406 lab=PULSED}
C {lab_pin.sym} 7720 -330 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 7720 -300 0 0 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7850 -300 0 0 {name=MN0P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7870 -270 0 0 {name=l409 lab=NB0}
C {lab_pin.sym} 7830 -300 0 0 {name=l410 lab=STEERB}
C {lab_pin.sym} 7870 -330 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 7870 -300 0 0 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -300 0 0 {name=MN0P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8020 -270 0 0 {name=l413 lab=NB0}
C {lab_pin.sym} 7980 -300 0 0 {name=l414 lab=AMP0}
C {lab_pin.sym} 8020 -330 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 8020 -300 0 0 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 -100 0 0 {name=MN0N0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -130 0 0 {name=l417 lab=NB0}
C {lab_pin.sym} 7680 -100 0 0 {name=l418 lab=PULSED}
C {lab_pin.sym} 7720 -70 0 0 {name=l419 lab=NS0a}
C {lab_pin.sym} 7720 -100 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 0 0 0 {name=MN0N1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 -30 0 0 {name=l421 lab=NS0a}
C {lab_pin.sym} 7680 0 0 0 {name=l422 lab=STEERB}
C {lab_pin.sym} 7720 30 0 0 {name=l423 lab=NS0b}
C {lab_pin.sym} 7720 0 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7700 100 0 0 {name=MN0N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7720 70 0 0 {name=l425 lab=NS0b}
C {lab_pin.sym} 7680 100 0 0 {name=l426 lab=AMP0}
C {lab_pin.sym} 7720 130 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 7720 100 0 0 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8150 -100 0 0 {name=MN0OP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8170 -70 0 0 {name=l429 lab=N0}
C {lab_pin.sym} 8130 -100 0 0 {name=l430 lab=NB0}
C {lab_pin.sym} 8170 -130 0 0 {name=l431 lab=VDD}
C {lab_pin.sym} 8170 -100 0 0 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8150 20 0 0 {name=MN0ON l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8170 -10 0 0 {name=l433 lab=N0}
C {lab_pin.sym} 8130 20 0 0 {name=l434 lab=NB0}
C {lab_pin.sym} 8170 50 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} 8170 20 0 0 {name=l436 lab=VSS}
T {G uses a NAND3 with one input tied high, so G, P and N see the same gate count and load} -500 -450 0 0 0.20 0.20 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_drive.sch    Amplitude gating of the four edge signals} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -1600 -800 0 0 {name=p1 lab=START}
C {ipin.sym} -1600 -760 0 0 {name=p2 lab=STOP}
C {ipin.sym} -1600 -720 0 0 {name=p3 lab=PSTEER}
C {ipin.sym} -1600 -680 0 0 {name=p4 lab=NSTEER}
C {ipin.sym} -1600 -640 0 0 {name=p5 lab=AMP3}
C {ipin.sym} -1600 -600 0 0 {name=p6 lab=AMP2}
C {ipin.sym} -1600 -560 0 0 {name=p7 lab=AMP1}
C {ipin.sym} -1600 -520 0 0 {name=p8 lab=AMP0}
C {opin.sym} -1600 -480 0 0 {name=p9 lab=G3}
C {opin.sym} -1600 -440 0 0 {name=p10 lab=G2}
C {opin.sym} -1600 -400 0 0 {name=p11 lab=G1}
C {opin.sym} -1600 -360 0 0 {name=p12 lab=G0}
C {opin.sym} -1600 -320 0 0 {name=p13 lab=E3}
C {opin.sym} -1600 -280 0 0 {name=p14 lab=E2}
C {opin.sym} -1600 -240 0 0 {name=p15 lab=E1}
C {opin.sym} -1600 -200 0 0 {name=p16 lab=E0}
C {opin.sym} -1600 -160 0 0 {name=p17 lab=P3}
C {opin.sym} -1600 -120 0 0 {name=p18 lab=P2}
C {opin.sym} -1600 -80 0 0 {name=p19 lab=P1}
C {opin.sym} -1600 -40 0 0 {name=p20 lab=P0}
C {opin.sym} -1600 0 0 0 {name=p21 lab=N3}
C {opin.sym} -1600 40 0 0 {name=p22 lab=N2}
C {opin.sym} -1600 80 0 0 {name=p23 lab=N1}
C {opin.sym} -1600 120 0 0 {name=p24 lab=N0}
C {iopin.sym} -1600 160 0 0 {name=p25 lab=VDD}
C {iopin.sym} -1600 200 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MG3P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -1020 -600 0 0 {name=l28 lab=START}
C {lab_pin.sym} -980 -570 0 0 {name=l29 lab=GB3}
C {lab_pin.sym} -980 -600 0 0 {name=l30 lab=VDD}
T {4 units, sizes scale with the units} -960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -600 0 0 {name=MG3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 -630 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -870 -600 0 0 {name=l32 lab=AMP3}
C {lab_pin.sym} -830 -570 0 0 {name=l33 lab=GB3}
C {lab_pin.sym} -830 -600 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -480 0 0 {name=MG3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -510 0 0 {name=l35 lab=GB3}
C {lab_pin.sym} -1020 -480 0 0 {name=l36 lab=START}
C {lab_pin.sym} -980 -450 0 0 {name=l37 lab=MG3_0}
C {lab_pin.sym} -980 -480 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -380 0 0 {name=MG3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -410 0 0 {name=l39 lab=MG3_0}
C {lab_pin.sym} -1020 -380 0 0 {name=l40 lab=AMP3}
C {lab_pin.sym} -980 -350 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -980 -380 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MG3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -630 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -620 -600 0 0 {name=l44 lab=GB3}
C {lab_pin.sym} -580 -570 0 0 {name=l45 lab=G3}
C {lab_pin.sym} -580 -600 0 0 {name=l46 lab=VDD}
T {fanout near 3 into the unit inverters} -560 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -480 0 0 {name=MG3ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -510 0 0 {name=l47 lab=G3}
C {lab_pin.sym} -620 -480 0 0 {name=l48 lab=GB3}
C {lab_pin.sym} -580 -450 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -580 -480 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -100 0 0 {name=ME3P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -130 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -1020 -100 0 0 {name=l52 lab=STOP}
C {lab_pin.sym} -980 -70 0 0 {name=l53 lab=EB3}
C {lab_pin.sym} -980 -100 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -100 0 0 {name=ME3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 -130 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} -870 -100 0 0 {name=l56 lab=AMP3}
C {lab_pin.sym} -830 -70 0 0 {name=l57 lab=EB3}
C {lab_pin.sym} -830 -100 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 20 0 0 {name=ME3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -10 0 0 {name=l59 lab=EB3}
C {lab_pin.sym} -1020 20 0 0 {name=l60 lab=STOP}
C {lab_pin.sym} -980 50 0 0 {name=l61 lab=ME3_0}
C {lab_pin.sym} -980 20 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 120 0 0 {name=ME3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 90 0 0 {name=l63 lab=ME3_0}
C {lab_pin.sym} -1020 120 0 0 {name=l64 lab=AMP3}
C {lab_pin.sym} -980 150 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -980 120 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=ME3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} -620 -100 0 0 {name=l68 lab=EB3}
C {lab_pin.sym} -580 -70 0 0 {name=l69 lab=E3}
C {lab_pin.sym} -580 -100 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 20 0 0 {name=ME3ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -10 0 0 {name=l71 lab=E3}
C {lab_pin.sym} -620 20 0 0 {name=l72 lab=EB3}
C {lab_pin.sym} -580 50 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -580 20 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 400 0 0 {name=MP3P0 l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 370 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} -1020 400 0 0 {name=l76 lab=PSTEER}
C {lab_pin.sym} -980 430 0 0 {name=l77 lab=PB3}
C {lab_pin.sym} -980 400 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 400 0 0 {name=MP3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 370 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} -870 400 0 0 {name=l80 lab=AMP3}
C {lab_pin.sym} -830 430 0 0 {name=l81 lab=PB3}
C {lab_pin.sym} -830 400 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 520 0 0 {name=MP3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 490 0 0 {name=l83 lab=PB3}
C {lab_pin.sym} -1020 520 0 0 {name=l84 lab=PSTEER}
C {lab_pin.sym} -980 550 0 0 {name=l85 lab=MP3_0}
C {lab_pin.sym} -980 520 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 620 0 0 {name=MP3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 590 0 0 {name=l87 lab=MP3_0}
C {lab_pin.sym} -1020 620 0 0 {name=l88 lab=AMP3}
C {lab_pin.sym} -980 650 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} -980 620 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=MP3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} -620 400 0 0 {name=l92 lab=PB3}
C {lab_pin.sym} -580 430 0 0 {name=l93 lab=P3}
C {lab_pin.sym} -580 400 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 520 0 0 {name=MP3ON l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 490 0 0 {name=l95 lab=P3}
C {lab_pin.sym} -620 520 0 0 {name=l96 lab=PB3}
C {lab_pin.sym} -580 550 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -580 520 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 900 0 0 {name=MN3P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 870 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} -1020 900 0 0 {name=l100 lab=NSTEER}
C {lab_pin.sym} -980 930 0 0 {name=l101 lab=NB3}
C {lab_pin.sym} -980 900 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 900 0 0 {name=MN3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -830 870 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -870 900 0 0 {name=l104 lab=AMP3}
C {lab_pin.sym} -830 930 0 0 {name=l105 lab=NB3}
C {lab_pin.sym} -830 900 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1020 0 0 {name=MN3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 990 0 0 {name=l107 lab=NB3}
C {lab_pin.sym} -1020 1020 0 0 {name=l108 lab=NSTEER}
C {lab_pin.sym} -980 1050 0 0 {name=l109 lab=MN3_0}
C {lab_pin.sym} -980 1020 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1120 0 0 {name=MN3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1090 0 0 {name=l111 lab=MN3_0}
C {lab_pin.sym} -1020 1120 0 0 {name=l112 lab=AMP3}
C {lab_pin.sym} -980 1150 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} -980 1120 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MN3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 870 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} -620 900 0 0 {name=l116 lab=NB3}
C {lab_pin.sym} -580 930 0 0 {name=l117 lab=N3}
C {lab_pin.sym} -580 900 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1020 0 0 {name=MN3ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 990 0 0 {name=l119 lab=N3}
C {lab_pin.sym} -620 1020 0 0 {name=l120 lab=NB3}
C {lab_pin.sym} -580 1050 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} -580 1020 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MG2P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} -320 -600 0 0 {name=l124 lab=START}
C {lab_pin.sym} -280 -570 0 0 {name=l125 lab=GB2}
C {lab_pin.sym} -280 -600 0 0 {name=l126 lab=VDD}
T {2 units, sizes scale with the units} -260 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -600 0 0 {name=MG2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -630 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} -170 -600 0 0 {name=l128 lab=AMP2}
C {lab_pin.sym} -130 -570 0 0 {name=l129 lab=GB2}
C {lab_pin.sym} -130 -600 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -480 0 0 {name=MG2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -510 0 0 {name=l131 lab=GB2}
C {lab_pin.sym} -320 -480 0 0 {name=l132 lab=START}
C {lab_pin.sym} -280 -450 0 0 {name=l133 lab=MG2_0}
C {lab_pin.sym} -280 -480 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=MG2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -410 0 0 {name=l135 lab=MG2_0}
C {lab_pin.sym} -320 -380 0 0 {name=l136 lab=AMP2}
C {lab_pin.sym} -280 -350 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} -280 -380 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MG2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 80 -600 0 0 {name=l140 lab=GB2}
C {lab_pin.sym} 120 -570 0 0 {name=l141 lab=G2}
C {lab_pin.sym} 120 -600 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -480 0 0 {name=MG2ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -510 0 0 {name=l143 lab=G2}
C {lab_pin.sym} 80 -480 0 0 {name=l144 lab=GB2}
C {lab_pin.sym} 120 -450 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 120 -480 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=ME2P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} -320 -100 0 0 {name=l148 lab=STOP}
C {lab_pin.sym} -280 -70 0 0 {name=l149 lab=EB2}
C {lab_pin.sym} -280 -100 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -100 0 0 {name=ME2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} -170 -100 0 0 {name=l152 lab=AMP2}
C {lab_pin.sym} -130 -70 0 0 {name=l153 lab=EB2}
C {lab_pin.sym} -130 -100 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 20 0 0 {name=ME2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -10 0 0 {name=l155 lab=EB2}
C {lab_pin.sym} -320 20 0 0 {name=l156 lab=STOP}
C {lab_pin.sym} -280 50 0 0 {name=l157 lab=ME2_0}
C {lab_pin.sym} -280 20 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=ME2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 90 0 0 {name=l159 lab=ME2_0}
C {lab_pin.sym} -320 120 0 0 {name=l160 lab=AMP2}
C {lab_pin.sym} -280 150 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} -280 120 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=ME2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l164 lab=EB2}
C {lab_pin.sym} 120 -70 0 0 {name=l165 lab=E2}
C {lab_pin.sym} 120 -100 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=ME2ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l167 lab=E2}
C {lab_pin.sym} 80 20 0 0 {name=l168 lab=EB2}
C {lab_pin.sym} 120 50 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 120 20 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=MP2P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} -320 400 0 0 {name=l172 lab=PSTEER}
C {lab_pin.sym} -280 430 0 0 {name=l173 lab=PB2}
C {lab_pin.sym} -280 400 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 400 0 0 {name=MP2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 370 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} -170 400 0 0 {name=l176 lab=AMP2}
C {lab_pin.sym} -130 430 0 0 {name=l177 lab=PB2}
C {lab_pin.sym} -130 400 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 520 0 0 {name=MP2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 490 0 0 {name=l179 lab=PB2}
C {lab_pin.sym} -320 520 0 0 {name=l180 lab=PSTEER}
C {lab_pin.sym} -280 550 0 0 {name=l181 lab=MP2_0}
C {lab_pin.sym} -280 520 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MP2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 590 0 0 {name=l183 lab=MP2_0}
C {lab_pin.sym} -320 620 0 0 {name=l184 lab=AMP2}
C {lab_pin.sym} -280 650 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} -280 620 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MP2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l188 lab=PB2}
C {lab_pin.sym} 120 430 0 0 {name=l189 lab=P2}
C {lab_pin.sym} 120 400 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MP2ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 0 {name=l191 lab=P2}
C {lab_pin.sym} 80 520 0 0 {name=l192 lab=PB2}
C {lab_pin.sym} 120 550 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 120 520 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 900 0 0 {name=MN2P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 870 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} -320 900 0 0 {name=l196 lab=NSTEER}
C {lab_pin.sym} -280 930 0 0 {name=l197 lab=NB2}
C {lab_pin.sym} -280 900 0 0 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 900 0 0 {name=MN2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 870 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} -170 900 0 0 {name=l200 lab=AMP2}
C {lab_pin.sym} -130 930 0 0 {name=l201 lab=NB2}
C {lab_pin.sym} -130 900 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1020 0 0 {name=MN2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 990 0 0 {name=l203 lab=NB2}
C {lab_pin.sym} -320 1020 0 0 {name=l204 lab=NSTEER}
C {lab_pin.sym} -280 1050 0 0 {name=l205 lab=MN2_0}
C {lab_pin.sym} -280 1020 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1120 0 0 {name=MN2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1090 0 0 {name=l207 lab=MN2_0}
C {lab_pin.sym} -320 1120 0 0 {name=l208 lab=AMP2}
C {lab_pin.sym} -280 1150 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} -280 1120 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MN2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 80 900 0 0 {name=l212 lab=NB2}
C {lab_pin.sym} 120 930 0 0 {name=l213 lab=N2}
C {lab_pin.sym} 120 900 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1020 0 0 {name=MN2ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 990 0 0 {name=l215 lab=N2}
C {lab_pin.sym} 80 1020 0 0 {name=l216 lab=NB2}
C {lab_pin.sym} 120 1050 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 120 1020 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MG1P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l220 lab=START}
C {lab_pin.sym} 420 -570 0 0 {name=l221 lab=GB1}
C {lab_pin.sym} 420 -600 0 0 {name=l222 lab=VDD}
T {1 unit, sizes scale with the units} 440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -600 0 0 {name=MG1P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -630 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 530 -600 0 0 {name=l224 lab=AMP1}
C {lab_pin.sym} 570 -570 0 0 {name=l225 lab=GB1}
C {lab_pin.sym} 570 -600 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MG1N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 0 {name=l227 lab=GB1}
C {lab_pin.sym} 380 -480 0 0 {name=l228 lab=START}
C {lab_pin.sym} 420 -450 0 0 {name=l229 lab=MG1_0}
C {lab_pin.sym} 420 -480 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MG1N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 0 {name=l231 lab=MG1_0}
C {lab_pin.sym} 380 -380 0 0 {name=l232 lab=AMP1}
C {lab_pin.sym} 420 -350 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 420 -380 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MG1OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l236 lab=GB1}
C {lab_pin.sym} 820 -570 0 0 {name=l237 lab=G1}
C {lab_pin.sym} 820 -600 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MG1ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 0 {name=l239 lab=G1}
C {lab_pin.sym} 780 -480 0 0 {name=l240 lab=GB1}
C {lab_pin.sym} 820 -450 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 820 -480 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=ME1P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l244 lab=STOP}
C {lab_pin.sym} 420 -70 0 0 {name=l245 lab=EB1}
C {lab_pin.sym} 420 -100 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=ME1P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 530 -100 0 0 {name=l248 lab=AMP1}
C {lab_pin.sym} 570 -70 0 0 {name=l249 lab=EB1}
C {lab_pin.sym} 570 -100 0 0 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=ME1N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l251 lab=EB1}
C {lab_pin.sym} 380 20 0 0 {name=l252 lab=STOP}
C {lab_pin.sym} 420 50 0 0 {name=l253 lab=ME1_0}
C {lab_pin.sym} 420 20 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=ME1N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l255 lab=ME1_0}
C {lab_pin.sym} 380 120 0 0 {name=l256 lab=AMP1}
C {lab_pin.sym} 420 150 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 420 120 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=ME1OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l260 lab=EB1}
C {lab_pin.sym} 820 -70 0 0 {name=l261 lab=E1}
C {lab_pin.sym} 820 -100 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=ME1ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l263 lab=E1}
C {lab_pin.sym} 780 20 0 0 {name=l264 lab=EB1}
C {lab_pin.sym} 820 50 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP1P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l268 lab=PSTEER}
C {lab_pin.sym} 420 430 0 0 {name=l269 lab=PB1}
C {lab_pin.sym} 420 400 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MP1P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 370 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 530 400 0 0 {name=l272 lab=AMP1}
C {lab_pin.sym} 570 430 0 0 {name=l273 lab=PB1}
C {lab_pin.sym} 570 400 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MP1N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l275 lab=PB1}
C {lab_pin.sym} 380 520 0 0 {name=l276 lab=PSTEER}
C {lab_pin.sym} 420 550 0 0 {name=l277 lab=MP1_0}
C {lab_pin.sym} 420 520 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MP1N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 0 {name=l279 lab=MP1_0}
C {lab_pin.sym} 380 620 0 0 {name=l280 lab=AMP1}
C {lab_pin.sym} 420 650 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 420 620 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP1OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l284 lab=PB1}
C {lab_pin.sym} 820 430 0 0 {name=l285 lab=P1}
C {lab_pin.sym} 820 400 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MP1ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l287 lab=P1}
C {lab_pin.sym} 780 520 0 0 {name=l288 lab=PB1}
C {lab_pin.sym} 820 550 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MN1P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l292 lab=NSTEER}
C {lab_pin.sym} 420 930 0 0 {name=l293 lab=NB1}
C {lab_pin.sym} 420 900 0 0 {name=l294 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 900 0 0 {name=MN1P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 870 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 530 900 0 0 {name=l296 lab=AMP1}
C {lab_pin.sym} 570 930 0 0 {name=l297 lab=NB1}
C {lab_pin.sym} 570 900 0 0 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MN1N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l299 lab=NB1}
C {lab_pin.sym} 380 1020 0 0 {name=l300 lab=NSTEER}
C {lab_pin.sym} 420 1050 0 0 {name=l301 lab=MN1_0}
C {lab_pin.sym} 420 1020 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MN1N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l303 lab=MN1_0}
C {lab_pin.sym} 380 1120 0 0 {name=l304 lab=AMP1}
C {lab_pin.sym} 420 1150 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 420 1120 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MN1OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l308 lab=NB1}
C {lab_pin.sym} 820 930 0 0 {name=l309 lab=N1}
C {lab_pin.sym} 820 900 0 0 {name=l310 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=MN1ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l311 lab=N1}
C {lab_pin.sym} 780 1020 0 0 {name=l312 lab=NB1}
C {lab_pin.sym} 820 1050 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 820 1020 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MG0P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1080 -600 0 0 {name=l316 lab=START}
C {lab_pin.sym} 1120 -570 0 0 {name=l317 lab=GB0}
C {lab_pin.sym} 1120 -600 0 0 {name=l318 lab=VDD}
T {1 unit, sizes scale with the units} 1140 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -600 0 0 {name=MG0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -630 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 1230 -600 0 0 {name=l320 lab=AMP0}
C {lab_pin.sym} 1270 -570 0 0 {name=l321 lab=GB0}
C {lab_pin.sym} 1270 -600 0 0 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=MG0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 0 {name=l323 lab=GB0}
C {lab_pin.sym} 1080 -480 0 0 {name=l324 lab=START}
C {lab_pin.sym} 1120 -450 0 0 {name=l325 lab=MG0_0}
C {lab_pin.sym} 1120 -480 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=MG0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 0 {name=l327 lab=MG0_0}
C {lab_pin.sym} 1080 -380 0 0 {name=l328 lab=AMP0}
C {lab_pin.sym} 1120 -350 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1120 -380 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MG0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l332 lab=GB0}
C {lab_pin.sym} 1520 -570 0 0 {name=l333 lab=G0}
C {lab_pin.sym} 1520 -600 0 0 {name=l334 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=MG0ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 0 {name=l335 lab=G0}
C {lab_pin.sym} 1480 -480 0 0 {name=l336 lab=GB0}
C {lab_pin.sym} 1520 -450 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1520 -480 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=ME0P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l339 lab=VDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l340 lab=STOP}
C {lab_pin.sym} 1120 -70 0 0 {name=l341 lab=EB0}
C {lab_pin.sym} 1120 -100 0 0 {name=l342 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=ME0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 1230 -100 0 0 {name=l344 lab=AMP0}
C {lab_pin.sym} 1270 -70 0 0 {name=l345 lab=EB0}
C {lab_pin.sym} 1270 -100 0 0 {name=l346 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=ME0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -10 0 0 {name=l347 lab=EB0}
C {lab_pin.sym} 1080 20 0 0 {name=l348 lab=STOP}
C {lab_pin.sym} 1120 50 0 0 {name=l349 lab=ME0_0}
C {lab_pin.sym} 1120 20 0 0 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=ME0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l351 lab=ME0_0}
C {lab_pin.sym} 1080 120 0 0 {name=l352 lab=AMP0}
C {lab_pin.sym} 1120 150 0 0 {name=l353 lab=VSS}
C {lab_pin.sym} 1120 120 0 0 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=ME0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l356 lab=EB0}
C {lab_pin.sym} 1520 -70 0 0 {name=l357 lab=E0}
C {lab_pin.sym} 1520 -100 0 0 {name=l358 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=ME0ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -10 0 0 {name=l359 lab=E0}
C {lab_pin.sym} 1480 20 0 0 {name=l360 lab=EB0}
C {lab_pin.sym} 1520 50 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 1520 20 0 0 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MP0P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l364 lab=PSTEER}
C {lab_pin.sym} 1120 430 0 0 {name=l365 lab=PB0}
C {lab_pin.sym} 1120 400 0 0 {name=l366 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=MP0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l367 lab=VDD}
C {lab_pin.sym} 1230 400 0 0 {name=l368 lab=AMP0}
C {lab_pin.sym} 1270 430 0 0 {name=l369 lab=PB0}
C {lab_pin.sym} 1270 400 0 0 {name=l370 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MP0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l371 lab=PB0}
C {lab_pin.sym} 1080 520 0 0 {name=l372 lab=PSTEER}
C {lab_pin.sym} 1120 550 0 0 {name=l373 lab=MP0_0}
C {lab_pin.sym} 1120 520 0 0 {name=l374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=MP0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 590 0 0 {name=l375 lab=MP0_0}
C {lab_pin.sym} 1080 620 0 0 {name=l376 lab=AMP0}
C {lab_pin.sym} 1120 650 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 1120 620 0 0 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l380 lab=PB0}
C {lab_pin.sym} 1520 430 0 0 {name=l381 lab=P0}
C {lab_pin.sym} 1520 400 0 0 {name=l382 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MP0ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l383 lab=P0}
C {lab_pin.sym} 1480 520 0 0 {name=l384 lab=PB0}
C {lab_pin.sym} 1520 550 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l386 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MN0P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} 1080 900 0 0 {name=l388 lab=NSTEER}
C {lab_pin.sym} 1120 930 0 0 {name=l389 lab=NB0}
C {lab_pin.sym} 1120 900 0 0 {name=l390 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MN0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 1230 900 0 0 {name=l392 lab=AMP0}
C {lab_pin.sym} 1270 930 0 0 {name=l393 lab=NB0}
C {lab_pin.sym} 1270 900 0 0 {name=l394 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1020 0 0 {name=MN0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 990 0 0 {name=l395 lab=NB0}
C {lab_pin.sym} 1080 1020 0 0 {name=l396 lab=NSTEER}
C {lab_pin.sym} 1120 1050 0 0 {name=l397 lab=MN0_0}
C {lab_pin.sym} 1120 1020 0 0 {name=l398 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1120 0 0 {name=MN0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1090 0 0 {name=l399 lab=MN0_0}
C {lab_pin.sym} 1080 1120 0 0 {name=l400 lab=AMP0}
C {lab_pin.sym} 1120 1150 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 1120 1120 0 0 {name=l402 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MN0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 1480 900 0 0 {name=l404 lab=NB0}
C {lab_pin.sym} 1520 930 0 0 {name=l405 lab=N0}
C {lab_pin.sym} 1520 900 0 0 {name=l406 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=MN0ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 990 0 0 {name=l407 lab=N0}
C {lab_pin.sym} 1480 1020 0 0 {name=l408 lab=NB0}
C {lab_pin.sym} 1520 1050 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 1520 1020 0 0 {name=l410 lab=VSS}

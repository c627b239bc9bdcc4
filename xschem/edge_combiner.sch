v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge_combiner.sch    Edges of the tail pulse and the steering windows} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -1600 -800 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1600 -760 0 0 {name=p2 lab=CLKH}
C {ipin.sym} -1600 -720 0 0 {name=p3 lab=CLKD}
C {ipin.sym} -1600 -680 0 0 {name=p4 lab=DATA}
C {opin.sym} -1600 -640 0 0 {name=p5 lab=START}
C {opin.sym} -1600 -600 0 0 {name=p6 lab=STOP}
C {opin.sym} -1600 -560 0 0 {name=p7 lab=PSTEER}
C {opin.sym} -1600 -520 0 0 {name=p8 lab=NSTEER}
C {iopin.sym} -1600 -480 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1600 -440 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -600 0 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -630 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -1220 -600 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} -1180 -570 0 0 {name=l13 lab=CLK1}
C {lab_pin.sym} -1180 -600 0 0 {name=l14 lab=VDD}
T {about 4 fF at CLK} -1160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -480 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -510 0 0 {name=l15 lab=CLK1}
C {lab_pin.sym} -1220 -480 0 0 {name=l16 lab=CLK}
C {lab_pin.sym} -1180 -450 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -1180 -480 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MC2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -1020 -600 0 0 {name=l20 lab=CLK1}
C {lab_pin.sym} -980 -570 0 0 {name=l21 lab=CLK2}
C {lab_pin.sym} -980 -600 0 0 {name=l22 lab=VDD}
T {CLK2 opens PSTEER well ahead of START} -960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -480 0 0 {name=MC2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -510 0 0 {name=l23 lab=CLK2}
C {lab_pin.sym} -1020 -480 0 0 {name=l24 lab=CLK1}
C {lab_pin.sym} -980 -450 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -980 -480 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MC3P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -820 -600 0 0 {name=l28 lab=CLK2}
C {lab_pin.sym} -780 -570 0 0 {name=l29 lab=CLK3}
C {lab_pin.sym} -780 -600 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -480 0 0 {name=MC3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -510 0 0 {name=l31 lab=CLK3}
C {lab_pin.sym} -820 -480 0 0 {name=l32 lab=CLK2}
C {lab_pin.sym} -780 -450 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -780 -480 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MC4P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -630 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -620 -600 0 0 {name=l36 lab=CLK3}
C {lab_pin.sym} -580 -570 0 0 {name=l37 lab=CLK4}
C {lab_pin.sym} -580 -600 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -480 0 0 {name=MC4N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -510 0 0 {name=l39 lab=CLK4}
C {lab_pin.sym} -620 -480 0 0 {name=l40 lab=CLK3}
C {lab_pin.sym} -580 -450 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -580 -480 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MC5P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -420 -600 0 0 {name=l44 lab=CLK4}
C {lab_pin.sym} -380 -570 0 0 {name=l45 lab=CLK5}
C {lab_pin.sym} -380 -600 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -480 0 0 {name=MC5N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -510 0 0 {name=l47 lab=CLK5}
C {lab_pin.sym} -420 -480 0 0 {name=l48 lab=CLK4}
C {lab_pin.sym} -380 -450 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -380 -480 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MC6P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -220 -600 0 0 {name=l52 lab=CLK5}
C {lab_pin.sym} -180 -570 0 0 {name=l53 lab=CLKI}
C {lab_pin.sym} -180 -600 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -480 0 0 {name=MC6N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -510 0 0 {name=l55 lab=CLKI}
C {lab_pin.sym} -220 -480 0 0 {name=l56 lab=CLK5}
C {lab_pin.sym} -180 -450 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} -180 -480 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MC7P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l60 lab=CLKI}
C {lab_pin.sym} 20 -570 0 0 {name=l61 lab=CLKJ1}
C {lab_pin.sym} 20 -600 0 0 {name=l62 lab=VDD}
T {four more stages put START after PSTEER rises} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MC7N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 0 {name=l63 lab=CLKJ1}
C {lab_pin.sym} -20 -480 0 0 {name=l64 lab=CLKI}
C {lab_pin.sym} 20 -450 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 -480 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MC8P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l68 lab=CLKJ1}
C {lab_pin.sym} 220 -570 0 0 {name=l69 lab=CLKJ2}
C {lab_pin.sym} 220 -600 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MC8N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 0 {name=l71 lab=CLKJ2}
C {lab_pin.sym} 180 -480 0 0 {name=l72 lab=CLKJ1}
C {lab_pin.sym} 220 -450 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 220 -480 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MC9P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l76 lab=CLKJ2}
C {lab_pin.sym} 420 -570 0 0 {name=l77 lab=CLKJ3}
C {lab_pin.sym} 420 -600 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MC9N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 0 {name=l79 lab=CLKJ3}
C {lab_pin.sym} 380 -480 0 0 {name=l80 lab=CLKJ2}
C {lab_pin.sym} 420 -450 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 420 -480 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MC10P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l84 lab=CLKJ3}
C {lab_pin.sym} 620 -570 0 0 {name=l85 lab=CLKJ}
C {lab_pin.sym} 620 -600 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MC10N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 0 {name=l87 lab=CLKJ}
C {lab_pin.sym} 580 -480 0 0 {name=l88 lab=CLKJ3}
C {lab_pin.sym} 620 -450 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 620 -480 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -200 0 0 {name=MA1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -230 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} -1220 -200 0 0 {name=l92 lab=DATA}
C {lab_pin.sym} -1180 -170 0 0 {name=l93 lab=DATAB}
C {lab_pin.sym} -1180 -200 0 0 {name=l94 lab=VDD}
T {about 2 fF at DATA} -1160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -80 0 0 {name=MA1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -110 0 0 {name=l95 lab=DATAB}
C {lab_pin.sym} -1220 -80 0 0 {name=l96 lab=DATA}
C {lab_pin.sym} -1180 -50 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -1180 -80 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -200 0 0 {name=MA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -230 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} -1020 -200 0 0 {name=l100 lab=DATAB}
C {lab_pin.sym} -980 -170 0 0 {name=l101 lab=DATAI}
C {lab_pin.sym} -980 -200 0 0 {name=l102 lab=VDD}
T {feeds three gates} -960 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -80 0 0 {name=MA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -110 0 0 {name=l103 lab=DATAI}
C {lab_pin.sym} -1020 -80 0 0 {name=l104 lab=DATAB}
C {lab_pin.sym} -980 -50 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} -980 -80 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MSP0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l108 lab=CLKJ}
C {lab_pin.sym} 20 -170 0 0 {name=l109 lab=STARTB}
C {lab_pin.sym} 20 -200 0 0 {name=l110 lab=VDD}
T {START = CLK . DATA, rises at the clock edge} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=MSP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 130 -200 0 0 {name=l112 lab=DATAI}
C {lab_pin.sym} 170 -170 0 0 {name=l113 lab=STARTB}
C {lab_pin.sym} 170 -200 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MSN0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l115 lab=STARTB}
C {lab_pin.sym} -20 -80 0 0 {name=l116 lab=CLKJ}
C {lab_pin.sym} 20 -50 0 0 {name=l117 lab=MS_0}
C {lab_pin.sym} 20 -80 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MSN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l119 lab=MS_0}
C {lab_pin.sym} -20 20 0 0 {name=l120 lab=DATAI}
C {lab_pin.sym} 20 50 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 20 20 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MSOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l124 lab=STARTB}
C {lab_pin.sym} 420 -170 0 0 {name=l125 lab=START}
C {lab_pin.sym} 420 -200 0 0 {name=l126 lab=VDD}
T {drives four group gates} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MSON l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -110 0 0 {name=l127 lab=START}
C {lab_pin.sym} 380 -80 0 0 {name=l128 lab=STARTB}
C {lab_pin.sym} 420 -50 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 420 -80 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MTP0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l132 lab=DATAB}
C {lab_pin.sym} 20 230 0 0 {name=l133 lab=MT_0}
C {lab_pin.sym} 20 200 0 0 {name=l134 lab=VDD}
T {STOP = not CLKD . DATA, falls at the end tap; a zero bit switches no gate} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MTP1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l135 lab=MT_0}
C {lab_pin.sym} 130 200 0 0 {name=l136 lab=CLKD}
C {lab_pin.sym} 170 230 0 0 {name=l137 lab=STOP1}
C {lab_pin.sym} 170 200 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MTN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l139 lab=STOP1}
C {lab_pin.sym} -20 320 0 0 {name=l140 lab=CLKD}
C {lab_pin.sym} 20 350 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MTN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l143 lab=STOP1}
C {lab_pin.sym} -20 420 0 0 {name=l144 lab=DATAB}
C {lab_pin.sym} 20 450 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MT2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l148 lab=STOP1}
C {lab_pin.sym} 420 230 0 0 {name=l149 lab=STOP2}
C {lab_pin.sym} 420 200 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MT2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l151 lab=STOP2}
C {lab_pin.sym} 380 320 0 0 {name=l152 lab=STOP1}
C {lab_pin.sym} 420 350 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MTOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l156 lab=STOP2}
C {lab_pin.sym} 620 230 0 0 {name=l157 lab=STOP}
C {lab_pin.sym} 620 200 0 0 {name=l158 lab=VDD}
T {drives four group gates} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MTON l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l159 lab=STOP}
C {lab_pin.sym} 580 320 0 0 {name=l160 lab=STOP2}
C {lab_pin.sym} 620 350 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 620 320 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 600 0 0 {name=MH1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 570 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} -1220 600 0 0 {name=l164 lab=CLKH}
C {lab_pin.sym} -1180 630 0 0 {name=l165 lab=CLKHB}
C {lab_pin.sym} -1180 600 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 720 0 0 {name=MH1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 690 0 0 {name=l167 lab=CLKHB}
C {lab_pin.sym} -1220 720 0 0 {name=l168 lab=CLKH}
C {lab_pin.sym} -1180 750 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} -1180 720 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPP0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l220 lab=CLKHB}
C {lab_pin.sym} 20 630 0 0 {name=l221 lab=PSTEERB}
C {lab_pin.sym} 20 600 0 0 {name=l222 lab=VDD}
T {PSTEER = CLK2 . DATA . not CLKH} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1000 0 0 {name=ML1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 970 0 0 {name=l400 lab=VDD}
C {lab_pin.sym} -1220 1000 0 0 {name=l401 lab=CLKD}
C {lab_pin.sym} -1180 1030 0 0 {name=l402 lab=CLKDL1}
C {lab_pin.sym} -1180 1000 0 0 {name=l403 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1120 0 0 {name=ML1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 1090 0 0 {name=l404 lab=CLKDL1}
C {lab_pin.sym} -1220 1120 0 0 {name=l405 lab=CLKD}
C {lab_pin.sym} -1180 1150 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} -1180 1120 0 0 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 1000 0 0 {name=ML2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 970 0 0 {name=l420 lab=VDD}
C {lab_pin.sym} -1020 1000 0 0 {name=l421 lab=CLKDL1}
C {lab_pin.sym} -980 1030 0 0 {name=l422 lab=CLKDL2}
C {lab_pin.sym} -980 1000 0 0 {name=l423 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1120 0 0 {name=ML2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1090 0 0 {name=l424 lab=CLKDL2}
C {lab_pin.sym} -1020 1120 0 0 {name=l425 lab=CLKDL1}
C {lab_pin.sym} -980 1150 0 0 {name=l426 lab=VSS}
C {lab_pin.sym} -980 1120 0 0 {name=l427 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1000 0 0 {name=ML3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 970 0 0 {name=l430 lab=VDD}
C {lab_pin.sym} -820 1000 0 0 {name=l431 lab=CLKDL2}
C {lab_pin.sym} -780 1030 0 0 {name=l432 lab=CLKDLB}
C {lab_pin.sym} -780 1000 0 0 {name=l433 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1120 0 0 {name=ML3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1090 0 0 {name=l434 lab=CLKDLB}
C {lab_pin.sym} -820 1120 0 0 {name=l435 lab=CLKDL2}
C {lab_pin.sym} -780 1150 0 0 {name=l436 lab=VSS}
C {lab_pin.sym} -780 1120 0 0 {name=l437 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 600 0 0 {name=MPP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 130 600 0 0 {name=l224 lab=CLK2}
C {lab_pin.sym} 170 630 0 0 {name=l225 lab=PSTEERB}
C {lab_pin.sym} 170 600 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l228 lab=DATAI}
C {lab_pin.sym} 320 630 0 0 {name=l229 lab=PSTEERB}
C {lab_pin.sym} 320 600 0 0 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MPN0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l231 lab=PSTEERB}
C {lab_pin.sym} -20 720 0 0 {name=l232 lab=CLKHB}
C {lab_pin.sym} 20 750 0 0 {name=l233 lab=MP_0}
C {lab_pin.sym} 20 720 0 0 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MPN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l235 lab=MP_0}
C {lab_pin.sym} -20 820 0 0 {name=l236 lab=CLK2}
C {lab_pin.sym} 20 850 0 0 {name=l237 lab=MP_1}
C {lab_pin.sym} 20 820 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MPN2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l239 lab=MP_1}
C {lab_pin.sym} -20 920 0 0 {name=l240 lab=DATAI}
C {lab_pin.sym} 20 950 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 20 920 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l244 lab=PSTEERB}
C {lab_pin.sym} 520 630 0 0 {name=l245 lab=PSTEER}
C {lab_pin.sym} 520 600 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MPON l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l247 lab=PSTEER}
C {lab_pin.sym} 480 720 0 0 {name=l248 lab=PSTEERB}
C {lab_pin.sym} 520 750 0 0 {name=l249 lab=VSS}
C {lab_pin.sym} 520 720 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MNP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l252 lab=CLKH}
C {lab_pin.sym} 20 1030 0 0 {name=l253 lab=NSTEERB}
C {lab_pin.sym} 20 1000 0 0 {name=l254 lab=VDD}
T {NSTEER = CLKH . DATA . not CLKD, closed three stages after the end tap} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1000 0 0 {name=MNP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 970 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 130 1000 0 0 {name=l256 lab=CLKDLB}
C {lab_pin.sym} 170 1030 0 0 {name=l257 lab=NSTEERB}
C {lab_pin.sym} 170 1000 0 0 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MNP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l260 lab=DATAI}
C {lab_pin.sym} 320 1030 0 0 {name=l261 lab=NSTEERB}
C {lab_pin.sym} 320 1000 0 0 {name=l262 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNN0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l263 lab=NSTEERB}
C {lab_pin.sym} -20 1120 0 0 {name=l264 lab=CLKH}
C {lab_pin.sym} 20 1150 0 0 {name=l265 lab=MN_0}
C {lab_pin.sym} 20 1120 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MNN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l267 lab=MN_0}
C {lab_pin.sym} -20 1220 0 0 {name=l268 lab=CLKDLB}
C {lab_pin.sym} 20 1250 0 0 {name=l269 lab=MN_1}
C {lab_pin.sym} 20 1220 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNN2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l271 lab=MN_1}
C {lab_pin.sym} -20 1320 0 0 {name=l272 lab=DATAI}
C {lab_pin.sym} 20 1350 0 0 {name=l273 lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MNOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l275 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l276 lab=NSTEERB}
C {lab_pin.sym} 520 1030 0 0 {name=l277 lab=NSTEER}
C {lab_pin.sym} 520 1000 0 0 {name=l278 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1120 0 0 {name=MNON l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1090 0 0 {name=l279 lab=NSTEER}
C {lab_pin.sym} 480 1120 0 0 {name=l280 lab=NSTEERB}
C {lab_pin.sym} 520 1150 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 520 1120 0 0 {name=l282 lab=VSS}
C {capa.sym} 1000 -200 0 0 {name=C283 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -230 0 0 {name=l284 lab=START}
C {lab_pin.sym} 1000 -170 0 0 {name=l285 lab=VSS}
T {wire estimates} 1020 -250 0 0 0.2 0.2 {}
C {capa.sym} 1120 -200 0 0 {name=C286 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 -230 0 0 {name=l287 lab=STOP}
C {lab_pin.sym} 1120 -170 0 0 {name=l288 lab=VSS}
C {capa.sym} 1240 -200 0 0 {name=C289 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 -230 0 0 {name=l290 lab=PSTEER}
C {lab_pin.sym} 1240 -170 0 0 {name=l291 lab=VSS}
C {capa.sym} 1360 -200 0 0 {name=C292 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 -230 0 0 {name=l293 lab=NSTEER}
C {lab_pin.sym} 1360 -170 0 0 {name=l294 lab=VSS}

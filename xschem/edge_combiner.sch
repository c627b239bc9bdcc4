v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=CLKH}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=CLKD}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=DATA}
C {opin.sym} -400 -360 0 0 {name=p5 lab=PULSE}
C {opin.sym} -400 -300 0 0 {name=p6 lab=STEER}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=VSS}
T {------------------------------------------------------------
edge_combiner.sch    XOR, AND and OOK edge-combining pulse generator
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {Clock and data buffers} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CLK1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {about 4 fF at CLK} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=CLK1}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPC2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=CLK1}
C {lab_pin.sym} 20 470 0 0 {name=l11 lab=CLK2}
C {lab_pin.sym} 20 440 0 0 {name=l12 lab=VDD}
T {six stages, a little over the delay line} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNC2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=CLK2}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=CLK1}
C {lab_pin.sym} 20 690 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPC3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l18 lab=CLK2}
C {lab_pin.sym} 20 910 0 0 {name=l19 lab=CLK3}
C {lab_pin.sym} 20 880 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l21 lab=CLK3}
C {lab_pin.sym} -20 1100 0 0 {name=l22 lab=CLK2}
C {lab_pin.sym} 20 1130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPC4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=l26 lab=CLK3}
C {lab_pin.sym} 20 1350 0 0 {name=l27 lab=CLK4}
C {lab_pin.sym} 20 1320 0 0 {name=l28 lab=VDD}
T {STEER starts two stages early} 40 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNC4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l29 lab=CLK4}
C {lab_pin.sym} -20 1540 0 0 {name=l30 lab=CLK3}
C {lab_pin.sym} 20 1570 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=CLK4}
C {lab_pin.sym} 420 30 0 0 {name=l35 lab=CLK5}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MNC5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l37 lab=CLK5}
C {lab_pin.sym} 380 220 0 0 {name=l38 lab=CLK4}
C {lab_pin.sym} 420 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 220 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MPC6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 440 0 0 {name=l42 lab=CLK5}
C {lab_pin.sym} 420 470 0 0 {name=l43 lab=CLKI}
C {lab_pin.sym} 420 440 0 0 {name=l44 lab=VDD}
T {one node feeds XOR and AND} 440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MNC6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=CLKI}
C {lab_pin.sym} 380 660 0 0 {name=l46 lab=CLK5}
C {lab_pin.sym} 420 690 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 660 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MPC7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 380 880 0 0 {name=l50 lab=CLKI}
C {lab_pin.sym} 420 910 0 0 {name=l51 lab=CLKN}
C {lab_pin.sym} 420 880 0 0 {name=l52 lab=VDD}
T {late complement, guards the falling edge} 440 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MNC7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l53 lab=CLKN}
C {lab_pin.sym} 380 1100 0 0 {name=l54 lab=CLKI}
C {lab_pin.sym} 420 1130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1320 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 380 1320 0 0 {name=l58 lab=DATA}
C {lab_pin.sym} 420 1350 0 0 {name=l59 lab=DATAB}
C {lab_pin.sym} 420 1320 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l61 lab=DATAB}
C {lab_pin.sym} 380 1540 0 0 {name=l62 lab=DATA}
C {lab_pin.sym} 420 1570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 1540 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=DATAB}
C {lab_pin.sym} 820 30 0 0 {name=l67 lab=DATAI}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l69 lab=DATAI}
C {lab_pin.sym} 780 220 0 0 {name=l70 lab=DATAB}
C {lab_pin.sym} 820 250 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 220 0 0 {name=l72 lab=VSS}
T {PULSE path} 1140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l74 lab=CLKD}
C {lab_pin.sym} 1220 30 0 0 {name=l75 lab=TBP}
C {lab_pin.sym} 1220 0 0 0 {name=l76 lab=VDD}
T {select complement} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l77 lab=TBP}
C {lab_pin.sym} 1180 220 0 0 {name=l78 lab=CLKD}
C {lab_pin.sym} 1220 250 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 220 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l81 lab=XRP}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=TBP}
C {lab_pin.sym} 1220 470 0 0 {name=l83 lab=CLKI}
C {lab_pin.sym} 1220 440 0 0 {name=l84 lab=VSS}
T {passes the clock, tap low} 1240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MPP1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l85 lab=CLKI}
C {lab_pin.sym} 1180 660 0 0 {name=l86 lab=CLKD}
C {lab_pin.sym} 1220 690 0 0 {name=l87 lab=XRP}
C {lab_pin.sym} 1220 660 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l89 lab=XRP}
C {lab_pin.sym} 1180 880 0 0 {name=l90 lab=CLKD}
C {lab_pin.sym} 1220 910 0 0 {name=l91 lab=CLKN}
C {lab_pin.sym} 1220 880 0 0 {name=l92 lab=VSS}
T {passes its complement, tap high} 1240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l93 lab=CLKN}
C {lab_pin.sym} 1180 1100 0 0 {name=l94 lab=TBP}
C {lab_pin.sym} 1220 1130 0 0 {name=l95 lab=XRP}
C {lab_pin.sym} 1220 1100 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=MPP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 1320 0 0 {name=l98 lab=XRP}
C {lab_pin.sym} 1220 1350 0 0 {name=l99 lab=FP}
C {lab_pin.sym} 1220 1320 0 0 {name=l100 lab=VDD}
T {NAND3 of XOR, CLK and DATA} 1240 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=MPP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 1540 0 0 {name=l102 lab=CLKI}
C {lab_pin.sym} 1220 1570 0 0 {name=l103 lab=FP}
C {lab_pin.sym} 1220 1540 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l106 lab=DATAI}
C {lab_pin.sym} 1620 30 0 0 {name=l107 lab=FP}
C {lab_pin.sym} 1620 0 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MNP6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l109 lab=FP}
C {lab_pin.sym} 1580 220 0 0 {name=l110 lab=XRP}
C {lab_pin.sym} 1620 250 0 0 {name=l111 lab=QP}
C {lab_pin.sym} 1620 220 0 0 {name=l112 lab=VSS}
T {XOR input nearest the output} 1640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MNP7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l113 lab=QP}
C {lab_pin.sym} 1580 440 0 0 {name=l114 lab=CLKI}
C {lab_pin.sym} 1620 470 0 0 {name=l115 lab=GP}
C {lab_pin.sym} 1620 440 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MNP8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l117 lab=GP}
C {lab_pin.sym} 1580 660 0 0 {name=l118 lab=DATAI}
C {lab_pin.sym} 1620 690 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 660 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=MPPB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1580 880 0 0 {name=l122 lab=FP}
C {lab_pin.sym} 1620 910 0 0 {name=l123 lab=KP}
C {lab_pin.sym} 1620 880 0 0 {name=l124 lab=VDD}
T {taper to the output stage} 1640 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MNPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l125 lab=KP}
C {lab_pin.sym} 1580 1100 0 0 {name=l126 lab=FP}
C {lab_pin.sym} 1620 1130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MPPC l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1580 1320 0 0 {name=l130 lab=KP}
C {lab_pin.sym} 1620 1350 0 0 {name=l131 lab=LP}
C {lab_pin.sym} 1620 1320 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1540 0 0 {name=MNPC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 0 {name=l133 lab=LP}
C {lab_pin.sym} 1580 1540 0 0 {name=l134 lab=KP}
C {lab_pin.sym} 1620 1570 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1540 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPPO l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l138 lab=LP}
C {lab_pin.sym} 2020 30 0 0 {name=l139 lab=PULSE}
C {lab_pin.sym} 2020 0 0 0 {name=l140 lab=VDD}
T {drives 30 fF in 25 ps} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=MNPO l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l141 lab=PULSE}
C {lab_pin.sym} 1980 220 0 0 {name=l142 lab=LP}
C {lab_pin.sym} 2020 250 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 220 0 0 {name=l144 lab=VSS}
C {capa.sym} 2000 440 0 0 {name=CWP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 410 0 0 {name=l145 lab=PULSE}
C {lab_pin.sym} 2000 470 0 0 {name=l146 lab=VSS}
T {wire estimate} 2030 420 0 0 0.2 0.2 {}
T {STEER path} 2340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l148 lab=CLKH}
C {lab_pin.sym} 2420 30 0 0 {name=l149 lab=TBS}
C {lab_pin.sym} 2420 0 0 0 {name=l150 lab=VDD}
T {select complement} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MNST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 0 {name=l151 lab=TBS}
C {lab_pin.sym} 2380 220 0 0 {name=l152 lab=CLKH}
C {lab_pin.sym} 2420 250 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 2420 220 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=MNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 0 {name=l155 lab=XRS}
C {lab_pin.sym} 2380 440 0 0 {name=l156 lab=TBS}
C {lab_pin.sym} 2420 470 0 0 {name=l157 lab=CLK4}
C {lab_pin.sym} 2420 440 0 0 {name=l158 lab=VSS}
T {passes the clock, tap low} 2440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=MPS1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l159 lab=CLK4}
C {lab_pin.sym} 2380 660 0 0 {name=l160 lab=CLKH}
C {lab_pin.sym} 2420 690 0 0 {name=l161 lab=XRS}
C {lab_pin.sym} 2420 660 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 0 {name=l163 lab=XRS}
C {lab_pin.sym} 2380 880 0 0 {name=l164 lab=CLKH}
C {lab_pin.sym} 2420 910 0 0 {name=l165 lab=CLK5}
C {lab_pin.sym} 2420 880 0 0 {name=l166 lab=VSS}
T {passes its complement, tap high} 2440 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MPS2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l167 lab=CLK5}
C {lab_pin.sym} 2380 1100 0 0 {name=l168 lab=TBS}
C {lab_pin.sym} 2420 1130 0 0 {name=l169 lab=XRS}
C {lab_pin.sym} 2420 1100 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=MPS6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 2380 1320 0 0 {name=l172 lab=XRS}
C {lab_pin.sym} 2420 1350 0 0 {name=l173 lab=FS}
C {lab_pin.sym} 2420 1320 0 0 {name=l174 lab=VDD}
T {NAND3 of XOR, CLK and DATA} 2440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1540 0 0 {name=MPS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 2380 1540 0 0 {name=l176 lab=CLK4}
C {lab_pin.sym} 2420 1570 0 0 {name=l177 lab=FS}
C {lab_pin.sym} 2420 1540 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPS8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l180 lab=DATAI}
C {lab_pin.sym} 2820 30 0 0 {name=l181 lab=FS}
C {lab_pin.sym} 2820 0 0 0 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=MNS6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 0 {name=l183 lab=FS}
C {lab_pin.sym} 2780 220 0 0 {name=l184 lab=XRS}
C {lab_pin.sym} 2820 250 0 0 {name=l185 lab=QS}
C {lab_pin.sym} 2820 220 0 0 {name=l186 lab=VSS}
T {XOR input nearest the output} 2840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 440 0 0 {name=MNS7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 410 0 0 {name=l187 lab=QS}
C {lab_pin.sym} 2780 440 0 0 {name=l188 lab=CLK4}
C {lab_pin.sym} 2820 470 0 0 {name=l189 lab=GS}
C {lab_pin.sym} 2820 440 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 660 0 0 {name=MNS8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l191 lab=GS}
C {lab_pin.sym} 2780 660 0 0 {name=l192 lab=DATAI}
C {lab_pin.sym} 2820 690 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 2820 660 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 880 0 0 {name=MPSB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 850 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 2780 880 0 0 {name=l196 lab=FS}
C {lab_pin.sym} 2820 910 0 0 {name=l197 lab=KS}
C {lab_pin.sym} 2820 880 0 0 {name=l198 lab=VDD}
T {taper to the output stage} 2840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=MNSB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 0 {name=l199 lab=KS}
C {lab_pin.sym} 2780 1100 0 0 {name=l200 lab=FS}
C {lab_pin.sym} 2820 1130 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2820 1100 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1320 0 0 {name=MPSC l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1290 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2780 1320 0 0 {name=l204 lab=KS}
C {lab_pin.sym} 2820 1350 0 0 {name=l205 lab=LS}
C {lab_pin.sym} 2820 1320 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1540 0 0 {name=MNSC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1510 0 0 {name=l207 lab=LS}
C {lab_pin.sym} 2780 1540 0 0 {name=l208 lab=KS}
C {lab_pin.sym} 2820 1570 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 2820 1540 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPSO l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l212 lab=LS}
C {lab_pin.sym} 3220 30 0 0 {name=l213 lab=STEER}
C {lab_pin.sym} 3220 0 0 0 {name=l214 lab=VDD}
T {drives 30 fF in 25 ps} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 220 0 0 {name=MNSO l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 190 0 0 {name=l215 lab=STEER}
C {lab_pin.sym} 3180 220 0 0 {name=l216 lab=LS}
C {lab_pin.sym} 3220 250 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 3220 220 0 0 {name=l218 lab=VSS}
C {capa.sym} 3200 440 0 0 {name=CWS m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3200 410 0 0 {name=l219 lab=STEER}
C {lab_pin.sym} 3200 470 0 0 {name=l220 lab=VSS}
T {wire estimate} 3230 420 0 0 0.2 0.2 {}

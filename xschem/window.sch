v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window.sch    Test-mode window one-shot} -400 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=TEST_EN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=IWIN}
C {opin.sym} -400 -180 0 0 {name=p4 lab=WIN}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VDD}
T {CLK input under 10 fF with the xnor} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=TEST_EN}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNCA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=CLKB}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=NCLK}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=NCLK}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=TEST_EN}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPCI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l25 lab=CLKI}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=CLKB}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNCI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 lab=CLKI}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=CLKB}
C {lab_pin.sym} 2020 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l32 lab=VSS}
T {starving mirror} -100 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNDI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=IWIN}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=IWIN}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
T {10 uA diode} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=IWIN}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
T {mirror off in mission mode} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNMI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=STARVE}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=IWIN}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
T {1:1 copy of IWIN} 840 340 0 0 0.2 0.2 {}
T {starved stage} -100 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=PREN}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l49 lab=RAMP}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=CLKI}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=PREN}
C {lab_pin.sym} 420 600 0 0 {name=l52 lab=VDD}
T {fast precharge} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l53 lab=RAMP}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=CLKI}
C {lab_pin.sym} 820 630 0 0 {name=l55 lab=STARVE}
C {lab_pin.sym} 820 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNRL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=RAMP}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1220 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l60 lab=VSS}
T {CLKD held high in mission mode} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CRAMP model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l61 lab=RAMP}
C {lab_pin.sym} 1600 630 0 0 {name=l62 lab=VSS}
T {sets the window width} 1640 640 0 0 0.2 0.2 {}
T {delayed clock} -100 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l63 lab=DLY1}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=RAMP}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l67 lab=DLY1}
C {lab_pin.sym} 380 900 0 0 {name=l68 lab=RAMP}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l71 lab=DLY2}
C {lab_pin.sym} 780 900 0 0 {name=l72 lab=DLY1}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l75 lab=DLY2}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=DLY1}
C {lab_pin.sym} 1220 930 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l79 lab=CLKD}
C {lab_pin.sym} 1580 900 0 0 {name=l80 lab=DLY2}
C {lab_pin.sym} 1620 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l83 lab=CLKD}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=DLY2}
C {lab_pin.sym} 2020 930 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l86 lab=VSS}
T {xnor of clock and delayed clock} -100 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l87 lab=XORPA}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=CLKB}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=VDD}
T {raw CLK falls the xnor at once} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l91 lab=XNOR}
C {lab_pin.sym} 380 1200 0 0 {name=l92 lab=DLY2}
C {lab_pin.sym} 420 1170 0 0 {name=l93 lab=XORPA}
C {lab_pin.sym} 420 1200 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPXC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l95 lab=XORPB}
C {lab_pin.sym} 780 1200 0 0 {name=l96 lab=CLK}
C {lab_pin.sym} 820 1170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPXD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 lab=XNOR}
C {lab_pin.sym} 1180 1200 0 0 {name=l100 lab=CLKD}
C {lab_pin.sym} 1220 1170 0 0 {name=l101 lab=XORPB}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNXA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l103 lab=XNOR}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=CLK}
C {lab_pin.sym} 1620 1230 0 0 {name=l105 lab=XORNA}
C {lab_pin.sym} 1620 1200 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l107 lab=XORNA}
C {lab_pin.sym} 1980 1200 0 0 {name=l108 lab=DLY2}
C {lab_pin.sym} 2020 1230 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNXC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l111 lab=XNOR}
C {lab_pin.sym} 2380 1200 0 0 {name=l112 lab=CLKB}
C {lab_pin.sym} 2420 1230 0 0 {name=l113 lab=XORNB}
C {lab_pin.sym} 2420 1200 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNXD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l115 lab=XORNB}
C {lab_pin.sym} 2780 1200 0 0 {name=l116 lab=CLKD}
C {lab_pin.sym} 2820 1230 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l118 lab=VSS}
T {and with clock} -100 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPWA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l119 lab=WINP}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=CLKB}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l122 lab=VDD}
T {CLKB leads the xnor at the falling edge} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPWB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l123 lab=WIN}
C {lab_pin.sym} 380 1500 0 0 {name=l124 lab=XNOR}
C {lab_pin.sym} 420 1470 0 0 {name=l125 lab=WINP}
C {lab_pin.sym} 420 1500 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNWA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l127 lab=WIN}
C {lab_pin.sym} 780 1500 0 0 {name=l128 lab=CLKB}
C {lab_pin.sym} 820 1530 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNWB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l131 lab=WIN}
C {lab_pin.sym} 1180 1500 0 0 {name=l132 lab=XNOR}
C {lab_pin.sym} 1220 1530 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l134 lab=VSS}
C {capa.sym} 1600 1500 0 0 {name=CWIRE m=1 value=5f}
C {lab_pin.sym} 1600 1470 0 0 {name=l135 lab=WIN}
C {lab_pin.sym} 1600 1530 0 0 {name=l136 lab=VSS}
T {wire estimate} 1640 1540 0 0 0.2 0.2 {}

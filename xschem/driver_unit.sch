v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_unit.sch    One switched unit of the driver tail} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -1600 -800 0 0 {name=p1 lab=G}
C {ipin.sym} -1600 -760 0 0 {name=p2 lab=E}
C {ipin.sym} -1600 -720 0 0 {name=p3 lab=P}
C {ipin.sym} -1600 -680 0 0 {name=p4 lab=N}
C {ipin.sym} -1600 -640 0 0 {name=p5 lab=VBN}
C {ipin.sym} -1600 -440 0 0 {name=p10 lab=VR}
C {iopin.sym} -1600 -600 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -1600 -560 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -1600 -520 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1600 -480 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MG1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -1020 -600 0 0 {name=l11 lab=G}
C {lab_pin.sym} -980 -570 0 0 {name=l12 lab=GB}
C {lab_pin.sym} -980 -600 0 0 {name=l13 lab=VDD}
T {own final inverters in every unit} -960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -480 0 0 {name=MG1N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -510 0 0 {name=l14 lab=GB}
C {lab_pin.sym} -1020 -480 0 0 {name=l15 lab=G}
C {lab_pin.sym} -980 -450 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -980 -480 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MG2P l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -820 -600 0 0 {name=l19 lab=GB}
C {lab_pin.sym} -780 -570 0 0 {name=l20 lab=GSA}
C {lab_pin.sym} -780 -600 0 0 {name=l21 lab=VDD}
T {drives a 200 um switch gate in about 30 ps} -760 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -480 0 0 {name=MG2N l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -510 0 0 {name=l22 lab=GSA}
C {lab_pin.sym} -820 -480 0 0 {name=l23 lab=GB}
C {lab_pin.sym} -780 -450 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -780 -480 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=ME1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -1020 -300 0 0 {name=l27 lab=E}
C {lab_pin.sym} -980 -270 0 0 {name=l28 lab=EB}
C {lab_pin.sym} -980 -300 0 0 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -180 0 0 {name=ME1N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -210 0 0 {name=l30 lab=EB}
C {lab_pin.sym} -1020 -180 0 0 {name=l31 lab=E}
C {lab_pin.sym} -980 -150 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -980 -180 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=ME2P l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -330 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -820 -300 0 0 {name=l35 lab=EB}
C {lab_pin.sym} -780 -270 0 0 {name=l36 lab=GSB}
C {lab_pin.sym} -780 -300 0 0 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -180 0 0 {name=ME2N l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -210 0 0 {name=l38 lab=GSB}
C {lab_pin.sym} -820 -180 0 0 {name=l39 lab=EB}
C {lab_pin.sym} -780 -150 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} -780 -180 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 0 0 0 {name=MP1P l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -1020 0 0 0 {name=l43 lab=P}
C {lab_pin.sym} -980 30 0 0 {name=l44 lab=PB}
C {lab_pin.sym} -980 0 0 0 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 120 0 0 {name=MP1N l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 90 0 0 {name=l46 lab=PB}
C {lab_pin.sym} -1020 120 0 0 {name=l47 lab=P}
C {lab_pin.sym} -980 150 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} -980 120 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=MP2P l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -820 0 0 0 {name=l51 lab=PB}
C {lab_pin.sym} -780 30 0 0 {name=l52 lab=PG}
C {lab_pin.sym} -780 0 0 0 {name=l53 lab=VDD}
T {drives a 150 um pair gate} -760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 120 0 0 {name=MP2N l=0.13u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 90 0 0 {name=l54 lab=PG}
C {lab_pin.sym} -820 120 0 0 {name=l55 lab=PB}
C {lab_pin.sym} -780 150 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} -780 120 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 300 0 0 {name=MN1P l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 270 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} -1020 300 0 0 {name=l59 lab=N}
C {lab_pin.sym} -980 330 0 0 {name=l60 lab=NB}
C {lab_pin.sym} -980 300 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 420 0 0 {name=MN1N l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 390 0 0 {name=l62 lab=NB}
C {lab_pin.sym} -1020 420 0 0 {name=l63 lab=N}
C {lab_pin.sym} -980 450 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} -980 420 0 0 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 300 0 0 {name=MN2P l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 270 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -820 300 0 0 {name=l67 lab=NB}
C {lab_pin.sym} -780 330 0 0 {name=l68 lab=NG}
C {lab_pin.sym} -780 300 0 0 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 420 0 0 {name=MN2N l=0.13u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 390 0 0 {name=l70 lab=NG}
C {lab_pin.sym} -820 420 0 0 {name=l71 lab=NB}
C {lab_pin.sym} -780 450 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} -780 420 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MPP l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} -20 -600 0 0 {name=l75 lab=PG}
C {lab_pin.sym} 20 -570 0 0 {name=l76 lab=T}
C {lab_pin.sym} 20 -600 0 0 {name=l77 lab=VSS}
T {tail node near 0.4 V at ss_cold} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MPN l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l78 lab=OUTN}
C {lab_pin.sym} 180 -600 0 0 {name=l79 lab=NG}
C {lab_pin.sym} 220 -570 0 0 {name=l80 lab=T}
C {lab_pin.sym} 220 -600 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSA l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l82 lab=T}
C {lab_pin.sym} -20 -300 0 0 {name=l83 lab=GSA}
C {lab_pin.sym} 20 -270 0 0 {name=l84 lab=Y}
C {lab_pin.sym} 20 -300 0 0 {name=l85 lab=VSS}
T {START switch; two in series, 0.12 V at 6 mA} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSB l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l86 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l87 lab=GSB}
C {lab_pin.sym} 20 30 0 0 {name=l88 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l89 lab=VSS}
T {STOP switch; the pulse is their overlap} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCS l=1u w=500u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l90 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l91 lab=VB}
C {lab_pin.sym} 20 330 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l93 lab=VSS}
T {6 mA, 300 x replica} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MKP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l141 lab=GSA}
C {lab_pin.sym} 420 -270 0 0 {name=l142 lab=KG}
C {lab_pin.sym} 420 -300 0 0 {name=l143 lab=VDD}
T {keeper off only while both switches conduct} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MKP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l145 lab=GSB}
C {lab_pin.sym} 520 -270 0 0 {name=l146 lab=KG}
C {lab_pin.sym} 520 -300 0 0 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MKN0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l148 lab=KG}
C {lab_pin.sym} 380 -180 0 0 {name=l149 lab=GSA}
C {lab_pin.sym} 420 -150 0 0 {name=l150 lab=KS}
C {lab_pin.sym} 420 -180 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MKN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l152 lab=KS}
C {lab_pin.sym} 380 -100 0 0 {name=l153 lab=GSB}
C {lab_pin.sym} 420 -70 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MK l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l156 lab=VR}
C {lab_pin.sym} 180 -450 0 0 {name=l157 lab=KG}
C {lab_pin.sym} 220 -420 0 0 {name=l158 lab=T}
C {lab_pin.sym} 220 -450 0 0 {name=l159 lab=VSS}
T {holds T at VR, the cut-off level of the open pair, outside the pulse} 240 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MKB l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l184 lab=VR}
C {lab_pin.sym} 180 -800 0 0 {name=l185 lab=KA}
C {lab_pin.sym} 220 -770 0 0 {name=l186 lab=T}
C {lab_pin.sym} 220 -800 0 0 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MKIP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l189 lab=KG}
C {lab_pin.sym} 620 -270 0 0 {name=l190 lab=KA}
C {lab_pin.sym} 620 -300 0 0 {name=l191 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -180 0 0 {name=MKIN l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l192 lab=KA}
C {lab_pin.sym} 580 -180 0 0 {name=l193 lab=KG}
C {lab_pin.sym} 620 -150 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 620 -180 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MDL2 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l161 lab=VB}
C {lab_pin.sym} 820 330 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MDL3 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l165 lab=VB}
C {lab_pin.sym} 1020 330 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 420 0 0 {name=RB w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 390 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 200 450 0 0 {name=l113 lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MDL0 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l115 lab=VB}
C {lab_pin.sym} 420 330 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l117 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MDL1 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l119 lab=VB}
C {lab_pin.sym} 620 330 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l121 lab=VSS}

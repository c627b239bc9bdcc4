v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_unit.sch    One switched unit of the driver tail} -1200 -1200 0 0 0.4 0.4 {}
C {ipin.sym} -1140 -640 0 0 {name=p1 lab=G}
C {ipin.sym} -1140 -340 0 0 {name=p2 lab=E}
C {ipin.sym} -1140 -40 0 0 {name=p3 lab=P}
C {ipin.sym} -1140 260 0 0 {name=p4 lab=N}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=VBN}
C {iopin.sym} 20 -1000 0 0 {name=p6 lab=OUTP}
C {iopin.sym} 220 -1000 0 0 {name=p7 lab=OUTN}
C {iopin.sym} -1140 -1080 0 0 {name=p8 lab=VDD}
C {iopin.sym} -1140 -1040 0 0 {name=p9 lab=VSS}
C {ipin.sym} 420 -780 0 0 {name=p10 lab=VR}
T {Final inverters, own in every unit} -1040 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -700 0 0 {name=MG1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -580 0 0 {name=MG1N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -700 0 0 {name=MG2P l=0.13u w=170u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -580 0 0 {name=MG2N l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a 300 um switch gate} -760 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -400 0 0 {name=ME1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -280 0 0 {name=ME1N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=ME2P l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -280 0 0 {name=ME2N l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down, so the STOP switch opens fast} -760 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -100 0 0 {name=MP1P l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 20 0 0 {name=MP1N l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -100 0 0 {name=MP2P l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 20 0 0 {name=MP2N l=0.13u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a 200 um pair gate} -760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 200 0 0 {name=MN1P l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 320 0 0 {name=MN1N l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 200 0 0 {name=MN2P l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 320 0 0 {name=MN2N l=0.13u w=48u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1140 -640 -1020 -640 {lab=G}
N -1020 -700 -1020 -640 {lab=G}
N -1020 -640 -1020 -580 {lab=G}
N -980 -670 -980 -640 {lab=GB}
N -980 -640 -980 -610 {lab=GB}
N -980 -640 -820 -640 {lab=GB}
N -820 -700 -820 -640 {lab=GB}
N -820 -640 -820 -580 {lab=GB}
N -780 -670 -780 -640 {lab=GSA}
N -780 -640 -780 -610 {lab=GSA}
N -1140 -340 -1020 -340 {lab=E}
N -1020 -400 -1020 -340 {lab=E}
N -1020 -340 -1020 -280 {lab=E}
N -980 -370 -980 -340 {lab=EB}
N -980 -340 -980 -310 {lab=EB}
N -980 -340 -820 -340 {lab=EB}
N -820 -400 -820 -340 {lab=EB}
N -820 -340 -820 -280 {lab=EB}
N -780 -370 -780 -340 {lab=GSB}
N -780 -340 -780 -310 {lab=GSB}
N -1140 -40 -1020 -40 {lab=P}
N -1020 -100 -1020 -40 {lab=P}
N -1020 -40 -1020 20 {lab=P}
N -980 -70 -980 -40 {lab=PB}
N -980 -40 -980 -10 {lab=PB}
N -980 -40 -820 -40 {lab=PB}
N -820 -100 -820 -40 {lab=PB}
N -820 -40 -820 20 {lab=PB}
N -780 -70 -780 -40 {lab=PG}
N -780 -40 -780 -10 {lab=PG}
N -1140 260 -1020 260 {lab=N}
N -1020 200 -1020 260 {lab=N}
N -1020 260 -1020 320 {lab=N}
N -980 230 -980 260 {lab=NB}
N -980 260 -980 290 {lab=NB}
N -980 260 -820 260 {lab=NB}
N -820 200 -820 260 {lab=NB}
N -820 260 -820 320 {lab=NB}
N -780 230 -780 260 {lab=NG}
N -780 260 -780 290 {lab=NG}
C {lab_pin.sym} -980 -730 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -980 -700 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -980 -550 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -980 -580 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -780 -730 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -780 -700 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -780 -550 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -780 -580 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -980 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -980 -400 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -980 -250 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -980 -280 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -780 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -780 -400 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -780 -250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -780 -280 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -980 -130 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -980 -100 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -980 50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -980 20 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -780 -130 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -780 -100 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -780 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -780 20 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -980 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -980 200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -980 350 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -980 320 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} -780 170 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -780 200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -780 350 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -780 320 0 1 {name=l32 lab=VSS}
T {Tail stack: pair slice, START and STOP switches, source} -40 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MPP l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=MPN l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail node near 0.45 V at ss_cold} 240 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MSA l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
T {START switch, triode; its gate ramp shapes the current} 40 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MSB l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
T {STOP switch, triode; the pulse is the overlap of the two ramps} 40 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MCS l=1u w=2000u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 x replica, L of 1 um for 2 % mismatch; 0.17 V of Vdsat at the peak, still in triode there} 40 -420 0 0 0.2 0.2 {}
N 20 -1000 20 -930 {lab=OUTP}
N 220 -1000 220 -930 {lab=OUTN}
N 20 -870 220 -870 {lab=T}
N 20 -870 20 -730 {lab=T}
N 20 -670 20 -580 {lab=Y}
N 20 -520 20 -430 {lab=X}
N -780 -640 -600 -640 {lab=GSA}
N -600 -640 -600 -700 {lab=GSA}
N -600 -700 -20 -700 {lab=GSA}
N -780 -340 -560 -340 {lab=GSB}
N -560 -340 -560 -550 {lab=GSB}
N -560 -550 -20 -550 {lab=GSB}
N -780 -40 -520 -40 {lab=PG}
N -520 -40 -520 -900 {lab=PG}
N -520 -900 -20 -900 {lab=PG}
N -780 260 -480 260 {lab=NG}
N -480 260 -480 -960 {lab=NG}
N -480 -960 180 -960 {lab=NG}
N 180 -960 180 -900 {lab=NG}
C {lab_pin.sym} 20 -900 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 220 -900 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -550 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 -370 0 0 {name=l38 lab=VSS}
T {Source bias through a local filter} -360 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -460 0 0 {name=RB w=1u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1 kohm, so each unit's drain kick stays on its own gate} -400 -360 0 0 0.2 0.2 {}
N -200 -520 -200 -490 {lab=VBN}
N -200 -430 -200 -400 {lab=VB}
N -200 -400 -20 -400 {lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MDL0 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MDL1 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MDL2 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MDL3 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
T {17 pF of MOS decoupling on VB} 200 -280 0 0 0.2 0.2 {}
N -200 -400 -200 -120 {lab=VB}
N -200 -120 180 -120 {lab=VB}
N 180 -120 380 -120 {lab=VB}
N 380 -120 580 -120 {lab=VB}
N 580 -120 780 -120 {lab=VB}
N 180 -200 180 -120 {lab=VB}
N 380 -200 380 -120 {lab=VB}
N 580 -200 580 -120 {lab=VB}
N 780 -200 780 -120 {lab=VB}
C {lab_pin.sym} 220 -230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 420 -230 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 -170 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 620 -230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 -230 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l50 lab=VSS}
T {Tail keeper} 400 -1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MK l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MKB l=0.13u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds T at VR, the cut-off level of the open pair, outside the pulse} 440 -1060 0 0 0.2 0.2 {}
N 220 -870 300 -870 {lab=T}
N 300 -870 300 -640 {lab=T}
N 300 -640 420 -640 {lab=T}
N 420 -640 420 -670 {lab=T}
N 420 -640 620 -640 {lab=T}
N 620 -640 620 -670 {lab=T}
N 420 -780 420 -730 {lab=VR}
N 420 -780 620 -780 {lab=VR}
N 620 -780 620 -730 {lab=VR}
C {lab_pin.sym} 420 -700 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 -700 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MKP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -900 0 0 {name=MKP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -780 0 0 {name=MKN0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -680 0 0 {name=MKN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off only while both switches conduct} 940 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -900 0 0 {name=MKIP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -780 0 0 {name=MKIN l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -870 920 -840 {lab=KG}
N 920 -840 1070 -840 {lab=KG}
N 1070 -870 1070 -840 {lab=KG}
N 920 -840 920 -810 {lab=KG}
N 920 -750 920 -710 {lab=KS}
N 1070 -840 1230 -840 {lab=KG}
N 1230 -900 1230 -840 {lab=KG}
N 1230 -840 1230 -780 {lab=KG}
N 1270 -870 1270 -840 {lab=KA}
N 1270 -840 1270 -810 {lab=KA}
C {lab_pin.sym} 880 -900 0 0 {name=l53 lab=GSA}
C {lab_pin.sym} 880 -780 0 0 {name=l54 lab=GSA}
C {lab_pin.sym} 1030 -900 0 0 {name=l55 lab=GSB}
C {lab_pin.sym} 880 -680 0 0 {name=l56 lab=GSB}
C {lab_pin.sym} 920 -930 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 920 -900 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1070 -930 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1070 -900 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 920 -780 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 920 -680 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 920 -650 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1270 -930 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1270 -900 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1270 -750 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1270 -780 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 380 -700 0 0 {name=l68 lab=KG}
C {lab_pin.sym} 580 -700 0 0 {name=l69 lab=KA}
C {lab_pin.sym} 1230 -840 0 1 {name=l70 lab=KG}
C {lab_pin.sym} 1270 -840 0 1 {name=l71 lab=KA}
C {lab_pin.sym} -980 -640 0 1 {name=l84 lab=GB}
C {lab_pin.sym} -980 -340 0 1 {name=l85 lab=EB}
C {lab_pin.sym} -980 -40 0 1 {name=l86 lab=PB}
C {lab_pin.sym} -980 260 0 1 {name=l87 lab=NB}
C {lab_pin.sym} -780 -640 0 1 {name=l88 lab=GSA}
C {lab_pin.sym} -780 -340 0 1 {name=l89 lab=GSB}
C {lab_pin.sym} -780 -40 0 1 {name=l90 lab=PG}
C {lab_pin.sym} -780 260 0 1 {name=l91 lab=NG}
C {lab_pin.sym} 300 -870 0 1 {name=l92 lab=T}
C {lab_pin.sym} 20 -670 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 20 -520 0 1 {name=l94 lab=X}
C {lab_pin.sym} -200 -400 0 0 {name=l95 lab=VB}
C {lab_pin.sym} 920 -750 0 1 {name=l96 lab=KS}
T {Local supply decoupling} -1040 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 560 0 0 {name=MDD l=2u w=2400u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 50 pF for the pulse and gate charge drawn before the current peak} -760 500 0 0 0.2 0.2 {}
T {fingers of 25 um: no part more than 20 um from a substrate tie} -760 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -820 560 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -780 530 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} -780 560 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -780 590 0 1 {name=l100 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch    StrongARM comparator with set-reset latch
------------------------------------------------------------} -160 -640 0 0 0.3 0.3 {}
C {ipin.sym} 160 900 0 0 {name=p1 lab=INP}
C {ipin.sym} 560 900 0 0 {name=p2 lab=INN}
C {ipin.sym} 160 60 0 0 {name=p3 lab=CLK}
C {ipin.sym} -120 -340 0 0 {name=p4 lab=TEST_EN}
C {opin.sym} 1840 1620 0 0 {name=p5 lab=OUT}
C {iopin.sym} -120 -520 0 1 {name=p6 lab=VDD}
C {iopin.sym} -120 -480 0 1 {name=p7 lab=VSS}
T {Enable inverter} -60 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=VSS}
N -120 -340 -60 -340 {lab=TEST_EN}
N -20 -400 -60 -400 {lab=TEST_EN}
N -60 -400 -60 -340 {lab=TEST_EN}
N -60 -340 -60 -280 {lab=TEST_EN}
N -60 -280 -20 -280 {lab=TEST_EN}
N 20 -370 20 -340 {lab=ENB}
N 20 -340 20 -310 {lab=ENB}
N 20 -340 100 -340 {lab=ENB}
C {lab_pin.sym} 100 -340 0 1 {name=l5 lab=ENB}
T {Gated clock input} 200 -160 0 0 0.3 0.3 {}
T {CLK input near 2 fF} 160 -100 0 0 0.2 0.2 {}
N 160 60 240 60 {lab=CLK}
N 280 0 240 0 {lab=CLK}
N 240 0 240 60 {lab=CLK}
N 240 60 240 120 {lab=CLK}
N 240 120 280 120 {lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPCB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=TEST_EN}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 0 0 1 {name=l10 lab=VDD}
N 320 30 320 60 {lab=CLKA}
N 480 30 480 60 {lab=CLKA}
N 320 60 480 60 {lab=CLKA}
N 320 60 320 90 {lab=CLKA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=VSS}
N 320 150 320 180 {lab=NCLK}
N 320 180 320 210 {lab=NCLK}
C {lab_wire.sym} 320 180 0 0 {name=p8 sig_type=std_logic lab=NCLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l12 lab=TEST_EN}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l14 lab=VSS}
N 480 60 600 60 {lab=CLKA}
C {lab_wire.sym} 540 60 0 0 {name=p9 sig_type=std_logic lab=CLKA}
N 620 0 600 0 {lab=CLKA}
N 600 0 600 60 {lab=CLKA}
N 600 60 600 120 {lab=CLKA}
N 600 120 620 120 {lab=CLKA}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPCI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MNCI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 660 120 0 1 {name=l18 lab=VSS}
N 660 30 660 60 {lab=CLKI}
N 660 60 660 90 {lab=CLKI}
N 660 60 860 60 {lab=CLKI}
C {lab_pin.sym} 760 60 0 0 {name=l19 lab=CLKI}
T {Evaluate delay} 840 -160 0 0 0.3 0.3 {}
N 880 0 860 0 {lab=CLKI}
N 860 0 860 60 {lab=CLKI}
N 860 60 860 120 {lab=CLKI}
N 860 120 880 120 {lab=CLKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPL1 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNL1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l23 lab=VSS}
N 920 30 920 60 {lab=LAG1}
N 920 60 920 90 {lab=LAG1}
N 920 60 1060 60 {lab=LAG1}
C {lab_wire.sym} 990 60 0 0 {name=p10 sig_type=std_logic lab=LAG1}
N 1080 0 1060 0 {lab=LAG1}
N 1060 0 1060 60 {lab=LAG1}
N 1060 60 1060 120 {lab=LAG1}
N 1060 120 1080 120 {lab=LAG1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPL2 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MNL2 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l27 lab=VSS}
N 1120 30 1120 60 {lab=LAG2}
N 1120 60 1120 90 {lab=LAG2}
N 1120 60 1260 60 {lab=LAG2}
C {lab_wire.sym} 1190 60 0 0 {name=p11 sig_type=std_logic lab=LAG2}
N 1280 0 1260 0 {lab=LAG2}
N 1260 0 1260 60 {lab=LAG2}
N 1260 60 1260 120 {lab=LAG2}
N 1260 120 1280 120 {lab=LAG2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPL3 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MNL3 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1320 120 0 1 {name=l31 lab=VSS}
N 1320 30 1320 60 {lab=LAG3}
N 1320 60 1320 90 {lab=LAG3}
N 1320 60 1460 60 {lab=LAG3}
C {lab_wire.sym} 1390 60 0 0 {name=p12 sig_type=std_logic lab=LAG3}
N 1480 0 1460 0 {lab=LAG3}
N 1460 0 1460 60 {lab=LAG3}
N 1460 60 1460 120 {lab=LAG3}
N 1460 120 1480 120 {lab=LAG3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPL4 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MNL4 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1520 120 0 1 {name=l35 lab=VSS}
N 1520 30 1520 60 {lab=LAG4}
N 1520 60 1520 90 {lab=LAG4}
N 1520 60 1600 60 {lab=LAG4}
C {lab_pin.sym} 1600 60 0 1 {name=l36 lab=LAG4}
T {Evaluate and track phases} 200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l37 lab=CLKI}
C {lab_pin.sym} 320 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=VDD}
T {evaluate after the inputs are isolated} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=MPEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 400 0 0 {name=l40 lab=LAG4}
C {lab_pin.sym} 480 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 480 400 0 1 {name=l42 lab=VDD}
N 320 430 320 460 {lab=EVB}
N 480 430 480 460 {lab=EVB}
N 320 460 480 460 {lab=EVB}
N 320 460 320 490 {lab=EVB}
N 480 460 600 460 {lab=EVB}
C {lab_pin.sym} 600 460 0 1 {name=l43 lab=EVB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l44 lab=CLKI}
C {lab_pin.sym} 320 520 0 1 {name=l45 lab=VSS}
N 320 550 320 580 {lab=EVN}
N 320 580 320 610 {lab=EVN}
C {lab_wire.sym} 320 580 0 0 {name=p13 sig_type=std_logic lab=EVN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MNEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 640 0 0 {name=l46 lab=LAG4}
C {lab_pin.sym} 320 670 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 640 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l49 lab=CLKI}
C {lab_pin.sym} 820 370 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l51 lab=VDD}
T {track only after the reset} 760 340 0 0 0.2 0.2 {}
T {MNTA 2u: TRK falls fast, in step with DUMG} 560 740 0 0 0.2 0.2 {}
N 820 430 820 460 {lab=TRKP}
N 820 460 820 490 {lab=TRKP}
C {lab_wire.sym} 820 460 0 0 {name=p14 sig_type=std_logic lab=TRKP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MPTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 520 0 0 {name=l52 lab=LAG4}
C {lab_pin.sym} 820 520 0 1 {name=l53 lab=VDD}
N 820 550 820 600 {lab=TRK}
N 820 600 820 650 {lab=TRK}
N 820 600 980 600 {lab=TRK}
N 980 600 980 650 {lab=TRK}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MNTA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 0 {name=l54 lab=CLKI}
C {lab_pin.sym} 820 710 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 680 0 0 {name=MNTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 680 0 0 {name=l57 lab=LAG4}
C {lab_pin.sym} 980 710 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 980 680 0 1 {name=l59 lab=VSS}
N 980 600 1100 600 {lab=TRK}
C {lab_pin.sym} 1100 600 0 1 {name=l60 lab=TRK}
T {Dummy drive} 1160 380 0 0 0.3 0.3 {}
T {weak pull-up (0.45u long), so that DUMG rises as TRK falls} 1160 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 540 0 0 {name=l167 lab=CLKA}
N 1160 540 1200 540 {lab=CLKA}
N 1220 480 1200 480 {lab=CLKA}
N 1200 480 1200 540 {lab=CLKA}
N 1200 540 1200 600 {lab=CLKA}
N 1200 600 1220 600 {lab=CLKA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 480 0 0 {name=MPDG l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 450 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1260 480 0 1 {name=l169 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=MNDG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1260 600 0 1 {name=l171 lab=VSS}
N 1260 510 1260 540 {lab=DUMG}
N 1260 540 1260 570 {lab=DUMG}
N 1260 540 1340 540 {lab=DUMG}
C {lab_pin.sym} 1340 540 0 1 {name=l172 lab=DUMG}
T {Input isolation} 200 800 0 0 0.3 0.3 {}
N 160 900 320 900 {lab=INP}
N 320 900 320 930 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MNSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 960 0 0 {name=l61 lab=TRK}
C {lab_pin.sym} 320 960 0 1 {name=l62 lab=VSS}
T {small switch, little charge injection} 140 840 0 0 0.2 0.2 {}
N 320 990 320 1040 {lab=GP}
C {lab_pin.sym} 320 1020 0 1 {name=l63 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 320 1070 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1100 0 0 {name=l64 lab=VSS}
T {sample cap, kT/C and kickback} 360 1140 0 0 0.2 0.2 {}
N 320 900 440 900 {lab=INP}
N 440 900 440 930 {lab=INP}
N 440 900 520 900 {lab=INP}
N 520 900 520 1010 {lab=INP}
N 440 990 440 1010 {lab=INP}
N 440 1010 520 1010 {lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MNDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 960 0 0 {name=l163 lab=DUMG}
C {lab_pin.sym} 440 960 0 1 {name=l164 lab=VSS}
T {half-width dummies take back the switches' charge} 380 1040 0 0 0.2 0.2 {}
N 720 900 840 900 {lab=INN}
N 840 900 840 930 {lab=INN}
N 840 900 920 900 {lab=INN}
N 920 900 920 1010 {lab=INN}
N 840 990 840 1010 {lab=INN}
N 840 1010 920 1010 {lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 960 0 0 {name=MNDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 960 0 0 {name=l165 lab=DUMG}
C {lab_pin.sym} 840 960 0 1 {name=l166 lab=VSS}
N 560 900 720 900 {lab=INN}
N 720 900 720 930 {lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=MNSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 960 0 0 {name=l65 lab=TRK}
C {lab_pin.sym} 720 960 0 1 {name=l66 lab=VSS}
N 720 990 720 1040 {lab=GN}
C {lab_pin.sym} 720 1020 0 1 {name=l67 lab=GN}
C {sg13g2_pr/cap_cmim.sym} 720 1070 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1100 0 0 {name=l68 lab=VSS}
T {StrongARM core} 1340 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPTL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l69 lab=EVB}
C {lab_pin.sym} 1620 870 0 1 {name=l70 lab=VDDL}
C {lab_pin.sym} 1620 900 0 1 {name=l71 lab=VDD}
N 1620 930 1620 960 {lab=TAIL}
N 1460 960 1620 960 {lab=TAIL}
N 1620 960 1820 960 {lab=TAIL}
C {lab_wire.sym} 1540 960 0 0 {name=p15 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 990 0 0 {name=MNTR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 990 0 0 {name=l72 lab=EVB}
C {lab_pin.sym} 1620 1020 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1620 990 0 1 {name=l74 lab=VSS}
T {tail parked at VSS in reset} 1660 1040 0 0 0.2 0.2 {}
N 1460 960 1460 990 {lab=TAIL}
N 1820 960 1820 990 {lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1020 0 0 {name=MPIP l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 0 {name=l75 lab=GP}
C {lab_pin.sym} 1460 1020 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1020 0 0 {name=MPIN l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1020 0 0 {name=l77 lab=GN}
C {lab_pin.sym} 1820 1020 0 1 {name=l78 lab=VDD}
T {PMOS pair, VDET near VSS, 8u x 0.4u for low flicker noise} 1860 990 0 0 0.2 0.2 {}
N 1460 1050 1460 1100 {lab=XP}
N 1820 1050 1820 1100 {lab=XN}
N 1340 1100 1460 1100 {lab=XP}
N 1260 1100 1340 1100 {lab=XP}
C {lab_wire.sym} 1400 1100 0 0 {name=p16 sig_type=std_logic lab=XP}
N 1820 1100 1940 1100 {lab=XN}
N 1940 1100 2060 1100 {lab=XN}
C {lab_wire.sym} 1880 1100 0 0 {name=p17 sig_type=std_logic lab=XN}
C {sg13g2_pr/cap_cmim.sym} 1340 1130 0 0 {name=CXP model=cap_cmim w=10.4u l=10.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 1160 0 0 {name=l79 lab=VSS}
T {10.4u x 10.4u: slows integration for noise, decision by 8 ns at ss_cold} 1100 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 1130 0 0 {name=CXN model=cap_cmim w=10.4u l=10.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1160 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1130 0 0 {name=MNRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 0 {name=l81 lab=EVB}
C {lab_pin.sym} 1260 1160 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1260 1130 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1130 0 0 {name=MNRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=l84 lab=EVB}
C {lab_pin.sym} 2060 1160 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2060 1130 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1130 0 0 {name=MPLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1130 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1130 0 0 {name=MPLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l88 lab=VDD}
N 1460 1160 1460 1190 {lab=OP}
N 1460 1190 1460 1220 {lab=OP}
N 1460 1190 1600 1190 {lab=OP}
N 1600 1190 1600 1220 {lab=OP}
C {lab_pin.sym} 1600 1190 0 1 {name=l89 lab=OP}
N 1820 1160 1820 1190 {lab=ON}
N 1820 1190 1820 1220 {lab=ON}
N 1820 1190 1980 1190 {lab=ON}
N 1980 1190 1980 1220 {lab=ON}
C {lab_pin.sym} 1980 1190 0 1 {name=l90 lab=ON}
N 1420 1130 1400 1130 {lab=ON}
N 1400 1130 1400 1190 {lab=ON}
N 1400 1190 1400 1250 {lab=ON}
N 1400 1250 1420 1250 {lab=ON}
C {lab_pin.sym} 1400 1190 0 0 {name=l91 lab=ON}
N 1780 1130 1760 1130 {lab=OP}
N 1760 1130 1760 1190 {lab=OP}
N 1760 1190 1760 1250 {lab=OP}
N 1760 1250 1780 1250 {lab=OP}
C {lab_pin.sym} 1760 1190 0 0 {name=l92 lab=OP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1250 0 0 {name=MNLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1280 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1460 1250 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=MNLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1250 0 0 {name=MNROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1250 0 0 {name=l97 lab=EVB}
C {lab_pin.sym} 1600 1280 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1600 1250 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1250 0 0 {name=MNRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1250 0 0 {name=l100 lab=EVB}
C {lab_pin.sym} 1980 1280 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1980 1250 0 1 {name=l102 lab=VSS}
T {reset of every internal node} 1500 1320 0 0 0.2 0.2 {}
T {Set-reset latch} 200 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPQA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=l103 lab=OPD}
C {lab_pin.sym} 320 1470 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 320 1500 0 1 {name=l105 lab=VDD}
N 320 1530 320 1560 {lab=QPA}
N 320 1560 320 1590 {lab=QPA}
C {lab_wire.sym} 320 1560 0 0 {name=p18 sig_type=std_logic lab=QPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1620 0 0 {name=MPQB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1620 0 0 {name=l106 lab=QB}
C {lab_pin.sym} 320 1620 0 1 {name=l107 lab=VDD}
N 320 1650 320 1680 {lab=QPB}
N 320 1680 320 1710 {lab=QPB}
C {lab_wire.sym} 320 1680 0 0 {name=p19 sig_type=std_logic lab=QPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1740 0 0 {name=MPQC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1740 0 0 {name=l108 lab=ENB}
C {lab_pin.sym} 320 1740 0 1 {name=l109 lab=VDD}
T {cleared in mission mode} 160 1780 0 0 0.2 0.2 {}
N 320 1770 320 1820 {lab=Q}
N 320 1820 320 1850 {lab=Q}
N 320 1820 480 1820 {lab=Q}
N 480 1820 640 1820 {lab=Q}
N 480 1820 480 1850 {lab=Q}
N 640 1820 640 1850 {lab=Q}
N 640 1820 760 1820 {lab=Q}
C {lab_pin.sym} 760 1820 0 1 {name=l110 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1880 0 0 {name=MNQA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1880 0 0 {name=l111 lab=OPD}
C {lab_pin.sym} 320 1910 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 320 1880 0 1 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1880 0 0 {name=MNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1880 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 480 1910 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 480 1880 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1880 0 0 {name=MNQC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1880 0 0 {name=l117 lab=ENB}
C {lab_pin.sym} 640 1910 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 640 1880 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MPBA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l120 lab=OND}
C {lab_pin.sym} 1020 1470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1020 1500 0 1 {name=l122 lab=VDD}
T {same load as the set side} 860 1440 0 0 0.2 0.2 {}
N 1020 1530 1020 1560 {lab=QBPA}
N 1020 1560 1020 1590 {lab=QBPA}
C {lab_wire.sym} 1020 1560 0 0 {name=p20 sig_type=std_logic lab=QBPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1620 0 0 {name=MPBB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1620 0 0 {name=l123 lab=Q}
C {lab_pin.sym} 1020 1620 0 1 {name=l124 lab=VDD}
N 1020 1650 1020 1680 {lab=QBPB}
N 1020 1680 1020 1710 {lab=QBPB}
C {lab_wire.sym} 1020 1680 0 0 {name=p21 sig_type=std_logic lab=QBPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1740 0 0 {name=MPBC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1740 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1020 1740 0 1 {name=l126 lab=VDD}
N 1020 1770 1020 1820 {lab=QB}
N 1020 1820 1020 1850 {lab=QB}
N 1020 1820 1180 1820 {lab=QB}
N 1180 1820 1180 1850 {lab=QB}
N 1180 1820 1300 1820 {lab=QB}
C {lab_pin.sym} 1300 1820 0 1 {name=l127 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1880 0 0 {name=MNBA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1880 0 0 {name=l128 lab=OND}
C {lab_pin.sym} 1020 1910 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1020 1880 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1880 0 0 {name=MNBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1880 0 0 {name=l131 lab=Q}
C {lab_pin.sym} 1180 1910 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1180 1880 0 1 {name=l133 lab=VSS}
T {Output buffer} 1440 1440 0 0 0.3 0.3 {}
C {lab_pin.sym} 1420 1620 0 0 {name=l134 lab=Q}
N 1420 1620 1460 1620 {lab=Q}
N 1480 1560 1460 1560 {lab=Q}
N 1460 1560 1460 1620 {lab=Q}
N 1460 1620 1460 1680 {lab=Q}
N 1460 1680 1480 1680 {lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1520 1560 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1680 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1710 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1520 1680 0 1 {name=l138 lab=VSS}
N 1520 1590 1520 1620 {lab=QN}
N 1520 1620 1520 1650 {lab=QN}
N 1520 1620 1660 1620 {lab=QN}
C {lab_wire.sym} 1600 1620 0 0 {name=p22 sig_type=std_logic lab=QN}
N 1680 1560 1660 1560 {lab=QN}
N 1660 1560 1660 1620 {lab=QN}
N 1660 1620 1660 1680 {lab=QN}
N 1660 1680 1680 1680 {lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1560 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1720 1560 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1680 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1710 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1720 1680 0 1 {name=l142 lab=VSS}
N 1720 1590 1720 1620 {lab=OUT}
N 1720 1620 1720 1650 {lab=OUT}
N 1720 1620 1840 1620 {lab=OUT}
T {Latch input buffers} 2120 1440 0 0 0.3 0.3 {}
T {the latch's state must not load OP and ON} 2120 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1620 0 0 {name=l143 lab=OP}
N 2120 1620 2160 1620 {lab=OP}
N 2180 1560 2160 1560 {lab=OP}
N 2160 1560 2160 1620 {lab=OP}
N 2160 1620 2160 1680 {lab=OP}
N 2160 1680 2180 1680 {lab=OP}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1560 0 0 {name=MPSB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 2220 1560 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1680 0 0 {name=MNSB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1710 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2220 1680 0 1 {name=l147 lab=VSS}
N 2220 1590 2220 1620 {lab=OPI}
N 2220 1620 2220 1650 {lab=OPI}
N 2220 1620 2360 1620 {lab=OPI}
C {lab_wire.sym} 2300 1620 0 0 {name=p23 sig_type=std_logic lab=OPI}
N 2380 1560 2360 1560 {lab=OPI}
N 2360 1560 2360 1620 {lab=OPI}
N 2360 1620 2360 1680 {lab=OPI}
N 2360 1680 2380 1680 {lab=OPI}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=MPSB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 2420 1560 0 1 {name=l149 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1680 0 0 {name=MNSB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1710 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2420 1680 0 1 {name=l151 lab=VSS}
N 2420 1590 2420 1620 {lab=OPD}
N 2420 1620 2420 1650 {lab=OPD}
N 2420 1620 2540 1620 {lab=OPD}
C {lab_pin.sym} 2540 1620 0 1 {name=l152 lab=OPD}
C {lab_pin.sym} 2120 1920 0 0 {name=l153 lab=ON}
N 2120 1920 2160 1920 {lab=ON}
N 2180 1860 2160 1860 {lab=ON}
N 2160 1860 2160 1920 {lab=ON}
N 2160 1920 2160 1980 {lab=ON}
N 2160 1980 2180 1980 {lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1860 0 0 {name=MPRB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1830 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 2220 1860 0 1 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1980 0 0 {name=MNRB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2010 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 2220 1980 0 1 {name=l157 lab=VSS}
N 2220 1890 2220 1920 {lab=ONI}
N 2220 1920 2220 1950 {lab=ONI}
N 2220 1920 2360 1920 {lab=ONI}
C {lab_wire.sym} 2300 1920 0 0 {name=p24 sig_type=std_logic lab=ONI}
N 2380 1860 2360 1860 {lab=ONI}
N 2360 1860 2360 1920 {lab=ONI}
N 2360 1920 2360 1980 {lab=ONI}
N 2360 1980 2380 1980 {lab=ONI}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1860 0 0 {name=MPRB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 2420 1860 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1980 0 0 {name=MNRB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2010 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 2420 1980 0 1 {name=l161 lab=VSS}
N 2420 1890 2420 1920 {lab=OND}
N 2420 1920 2420 1950 {lab=OND}
N 2420 1920 2540 1920 {lab=OND}
C {lab_pin.sym} 2540 1920 0 1 {name=l162 lab=OND}
T {Supply filter} 700 -600 0 0 0.3 0.3 {}
C {lab_pin.sym} 760 -560 0 0 {name=l173 lab=VDD}
N 760 -560 800 -560 {lab=VDD}
N 800 -560 800 -530 {lab=VDD}
C {sg13g2_pr/rppd.sym} 800 -500 0 0 {name=RFLT w=5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 -470 800 -440 {lab=VDDL}
N 800 -440 960 -440 {lab=VDDL}
C {lab_wire.sym} 880 -440 0 0 {name=p25 sig_type=std_logic lab=VDDL}
N 960 -440 960 -380 {lab=VDDL}
N 960 -380 980 -380 {lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MCFLT l=2u w=1090u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1020 -350 0 1 {name=l176 lab=VSS}
T {118 ohm and 27 pF, 3.2 ns: the tail of the} 1060 -540 0 0 0.2 0.2 {}
T {StrongARM core draws each evaluation from} 1060 -520 0 0 0.2 0.2 {}
T {here, so the strobe does not bounce the chip's} 1060 -500 0 0 0.2 0.2 {}
T {VDD, to which the detector holds its level} 1060 -480 0 0 0.2 0.2 {}

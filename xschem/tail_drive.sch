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
C {opin.sym} -500 -540 0 0 {name=p9 lab=G3}
C {opin.sym} 200 -540 0 0 {name=p10 lab=G2}
C {opin.sym} 900 -540 0 0 {name=p11 lab=G1}
C {opin.sym} 1600 -540 0 0 {name=p12 lab=G0}
C {opin.sym} -500 -40 0 0 {name=p13 lab=E3}
C {opin.sym} 200 -40 0 0 {name=p14 lab=E2}
C {opin.sym} 900 -40 0 0 {name=p15 lab=E1}
C {opin.sym} 1600 -40 0 0 {name=p16 lab=E0}
C {opin.sym} -500 460 0 0 {name=p17 lab=P3}
C {opin.sym} 200 460 0 0 {name=p18 lab=P2}
C {opin.sym} 900 460 0 0 {name=p19 lab=P1}
C {opin.sym} 1600 460 0 0 {name=p20 lab=P0}
C {opin.sym} -500 960 0 0 {name=p21 lab=N3}
C {opin.sym} 200 960 0 0 {name=p22 lab=N2}
C {opin.sym} 900 960 0 0 {name=p23 lab=N1}
C {opin.sym} 1600 960 0 0 {name=p24 lab=N0}
C {iopin.sym} -1600 -460 0 0 {name=p25 lab=VDD}
C {iopin.sym} -1600 -420 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MG3P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -980 -600 0 1 {name=l2 lab=VDD}
T {4 units, sizes scale with the units} -960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -600 0 0 {name=MG3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -870 -600 0 0 {name=l3 lab=AMP3}
C {lab_pin.sym} -830 -630 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -830 -600 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -480 0 0 {name=MG3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -480 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -380 0 0 {name=MG3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 -380 0 0 {name=l7 lab=AMP3}
C {lab_pin.sym} -980 -350 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -980 -380 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MG3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -630 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -580 -600 0 1 {name=l11 lab=VDD}
T {fanout near 3 into the unit inverters} -560 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -480 0 0 {name=MG3ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -450 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -580 -480 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -1060 -540 0 0 {name=l14 lab=START}
N -1060 -540 -1020 -540 {lab=START}
N -1020 -600 -1020 -540 {lab=START}
N -1020 -540 -1020 -480 {lab=START}
N -980 -570 -980 -540 {lab=GB3}
N -980 -540 -980 -510 {lab=GB3}
N -980 -540 -830 -540 {lab=GB3}
N -830 -570 -830 -540 {lab=GB3}
N -830 -540 -720 -540 {lab=GB3}
N -720 -540 -620 -540 {lab=GB3}
N -620 -600 -620 -540 {lab=GB3}
N -620 -540 -620 -480 {lab=GB3}
C {lab_wire.sym} -720 -540 0 0 {name=p27 sig_type=std_logic lab=GB3}
N -980 -450 -980 -430 {lab=MG3_0}
N -980 -430 -980 -410 {lab=MG3_0}
C {lab_wire.sym} -980 -430 0 0 {name=p28 sig_type=std_logic lab=MG3_0}
N -580 -570 -580 -540 {lab=G3}
N -580 -540 -580 -510 {lab=G3}
N -580 -540 -500 -540 {lab=G3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -100 0 0 {name=ME3P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -130 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -980 -100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 -100 0 0 {name=ME3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -870 -100 0 0 {name=l17 lab=AMP3}
C {lab_pin.sym} -830 -130 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -830 -100 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 20 0 0 {name=ME3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 20 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 120 0 0 {name=ME3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 120 0 0 {name=l21 lab=AMP3}
C {lab_pin.sym} -980 150 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -980 120 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=ME3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -580 -100 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 20 0 0 {name=ME3ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 50 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -580 20 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -1060 -40 0 0 {name=l28 lab=STOP}
N -1060 -40 -1020 -40 {lab=STOP}
N -1020 -100 -1020 -40 {lab=STOP}
N -1020 -40 -1020 20 {lab=STOP}
N -980 -70 -980 -40 {lab=EB3}
N -980 -40 -980 -10 {lab=EB3}
N -980 -40 -830 -40 {lab=EB3}
N -830 -70 -830 -40 {lab=EB3}
N -830 -40 -720 -40 {lab=EB3}
N -720 -40 -620 -40 {lab=EB3}
N -620 -100 -620 -40 {lab=EB3}
N -620 -40 -620 20 {lab=EB3}
C {lab_wire.sym} -720 -40 0 0 {name=p29 sig_type=std_logic lab=EB3}
N -980 50 -980 70 {lab=ME3_0}
N -980 70 -980 90 {lab=ME3_0}
C {lab_wire.sym} -980 70 0 0 {name=p30 sig_type=std_logic lab=ME3_0}
N -580 -70 -580 -40 {lab=E3}
N -580 -40 -580 -10 {lab=E3}
N -580 -40 -500 -40 {lab=E3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 400 0 0 {name=MP3P0 l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -980 400 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 400 0 0 {name=MP3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -870 400 0 0 {name=l31 lab=AMP3}
C {lab_pin.sym} -830 370 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} -830 400 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 520 0 0 {name=MP3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 520 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 620 0 0 {name=MP3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 620 0 0 {name=l35 lab=AMP3}
C {lab_pin.sym} -980 650 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -980 620 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=MP3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -580 400 0 1 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 520 0 0 {name=MP3ON l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 550 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -580 520 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -1060 460 0 0 {name=l42 lab=PSTEER}
N -1060 460 -1020 460 {lab=PSTEER}
N -1020 400 -1020 460 {lab=PSTEER}
N -1020 460 -1020 520 {lab=PSTEER}
N -980 430 -980 460 {lab=PB3}
N -980 460 -980 490 {lab=PB3}
N -980 460 -830 460 {lab=PB3}
N -830 430 -830 460 {lab=PB3}
N -830 460 -720 460 {lab=PB3}
N -720 460 -620 460 {lab=PB3}
N -620 400 -620 460 {lab=PB3}
N -620 460 -620 520 {lab=PB3}
C {lab_wire.sym} -720 460 0 0 {name=p31 sig_type=std_logic lab=PB3}
N -980 550 -980 570 {lab=MP3_0}
N -980 570 -980 590 {lab=MP3_0}
C {lab_wire.sym} -980 570 0 0 {name=p32 sig_type=std_logic lab=MP3_0}
N -580 430 -580 460 {lab=P3}
N -580 460 -580 490 {lab=P3}
N -580 460 -500 460 {lab=P3}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 900 0 0 {name=MN3P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 870 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -980 900 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -850 900 0 0 {name=MN3P1 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -870 900 0 0 {name=l45 lab=AMP3}
C {lab_pin.sym} -830 870 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} -830 900 0 1 {name=l47 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1020 0 0 {name=MN3N0 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1020 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1120 0 0 {name=MN3N1 l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1020 1120 0 0 {name=l49 lab=AMP3}
C {lab_pin.sym} -980 1150 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -980 1120 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MN3OP l=0.13u w=96u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 870 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -580 900 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1020 0 0 {name=MN3ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1050 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} -580 1020 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -1060 960 0 0 {name=l56 lab=NSTEER}
N -1060 960 -1020 960 {lab=NSTEER}
N -1020 900 -1020 960 {lab=NSTEER}
N -1020 960 -1020 1020 {lab=NSTEER}
N -980 930 -980 960 {lab=NB3}
N -980 960 -980 990 {lab=NB3}
N -980 960 -830 960 {lab=NB3}
N -830 930 -830 960 {lab=NB3}
N -830 960 -720 960 {lab=NB3}
N -720 960 -620 960 {lab=NB3}
N -620 900 -620 960 {lab=NB3}
N -620 960 -620 1020 {lab=NB3}
C {lab_wire.sym} -720 960 0 0 {name=p33 sig_type=std_logic lab=NB3}
N -980 1050 -980 1070 {lab=MN3_0}
N -980 1070 -980 1090 {lab=MN3_0}
C {lab_wire.sym} -980 1070 0 0 {name=p34 sig_type=std_logic lab=MN3_0}
N -580 930 -580 960 {lab=N3}
N -580 960 -580 990 {lab=N3}
N -580 960 -500 960 {lab=N3}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MG2P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -280 -600 0 1 {name=l58 lab=VDD}
T {2 units, sizes scale with the units} -260 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -600 0 0 {name=MG2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -600 0 0 {name=l59 lab=AMP2}
C {lab_pin.sym} -130 -630 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} -130 -600 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -480 0 0 {name=MG2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=MG2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -380 0 0 {name=l63 lab=AMP2}
C {lab_pin.sym} -280 -350 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} -280 -380 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MG2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 120 -600 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -480 0 0 {name=MG2ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 120 -480 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -360 -540 0 0 {name=l70 lab=START}
N -360 -540 -320 -540 {lab=START}
N -320 -600 -320 -540 {lab=START}
N -320 -540 -320 -480 {lab=START}
N -280 -570 -280 -540 {lab=GB2}
N -280 -540 -280 -510 {lab=GB2}
N -280 -540 -130 -540 {lab=GB2}
N -130 -570 -130 -540 {lab=GB2}
N -130 -540 -20 -540 {lab=GB2}
N -20 -540 80 -540 {lab=GB2}
N 80 -600 80 -540 {lab=GB2}
N 80 -540 80 -480 {lab=GB2}
C {lab_wire.sym} -20 -540 0 0 {name=p35 sig_type=std_logic lab=GB2}
N -280 -450 -280 -430 {lab=MG2_0}
N -280 -430 -280 -410 {lab=MG2_0}
C {lab_wire.sym} -280 -430 0 0 {name=p36 sig_type=std_logic lab=MG2_0}
N 120 -570 120 -540 {lab=G2}
N 120 -540 120 -510 {lab=G2}
N 120 -540 200 -540 {lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -100 0 0 {name=ME2P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} -280 -100 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -100 0 0 {name=ME2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -100 0 0 {name=l73 lab=AMP2}
C {lab_pin.sym} -130 -130 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -130 -100 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 20 0 0 {name=ME2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=ME2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 120 0 0 {name=l77 lab=AMP2}
C {lab_pin.sym} -280 150 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -280 120 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=ME2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=ME2ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 120 20 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} -360 -40 0 0 {name=l84 lab=STOP}
N -360 -40 -320 -40 {lab=STOP}
N -320 -100 -320 -40 {lab=STOP}
N -320 -40 -320 20 {lab=STOP}
N -280 -70 -280 -40 {lab=EB2}
N -280 -40 -280 -10 {lab=EB2}
N -280 -40 -130 -40 {lab=EB2}
N -130 -70 -130 -40 {lab=EB2}
N -130 -40 -20 -40 {lab=EB2}
N -20 -40 80 -40 {lab=EB2}
N 80 -100 80 -40 {lab=EB2}
N 80 -40 80 20 {lab=EB2}
C {lab_wire.sym} -20 -40 0 0 {name=p37 sig_type=std_logic lab=EB2}
N -280 50 -280 70 {lab=ME2_0}
N -280 70 -280 90 {lab=ME2_0}
C {lab_wire.sym} -280 70 0 0 {name=p38 sig_type=std_logic lab=ME2_0}
N 120 -70 120 -40 {lab=E2}
N 120 -40 120 -10 {lab=E2}
N 120 -40 200 -40 {lab=E2}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 400 0 0 {name=MP2P0 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -280 400 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 400 0 0 {name=MP2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 400 0 0 {name=l87 lab=AMP2}
C {lab_pin.sym} -130 370 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} -130 400 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 520 0 0 {name=MP2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 520 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 620 0 0 {name=MP2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 620 0 0 {name=l91 lab=AMP2}
C {lab_pin.sym} -280 650 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} -280 620 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MP2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 120 400 0 1 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MP2ON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 120 520 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -360 460 0 0 {name=l98 lab=PSTEER}
N -360 460 -320 460 {lab=PSTEER}
N -320 400 -320 460 {lab=PSTEER}
N -320 460 -320 520 {lab=PSTEER}
N -280 430 -280 460 {lab=PB2}
N -280 460 -280 490 {lab=PB2}
N -280 460 -130 460 {lab=PB2}
N -130 430 -130 460 {lab=PB2}
N -130 460 -20 460 {lab=PB2}
N -20 460 80 460 {lab=PB2}
N 80 400 80 460 {lab=PB2}
N 80 460 80 520 {lab=PB2}
C {lab_wire.sym} -20 460 0 0 {name=p39 sig_type=std_logic lab=PB2}
N -280 550 -280 570 {lab=MP2_0}
N -280 570 -280 590 {lab=MP2_0}
C {lab_wire.sym} -280 570 0 0 {name=p40 sig_type=std_logic lab=MP2_0}
N 120 430 120 460 {lab=P2}
N 120 460 120 490 {lab=P2}
N 120 460 200 460 {lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 900 0 0 {name=MN2P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 870 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -280 900 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 900 0 0 {name=MN2P1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 900 0 0 {name=l101 lab=AMP2}
C {lab_pin.sym} -130 870 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} -130 900 0 1 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1020 0 0 {name=MN2N0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1020 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1120 0 0 {name=MN2N1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 1120 0 0 {name=l105 lab=AMP2}
C {lab_pin.sym} -280 1150 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} -280 1120 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MN2OP l=0.13u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 120 900 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1020 0 0 {name=MN2ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1050 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 120 1020 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} -360 960 0 0 {name=l112 lab=NSTEER}
N -360 960 -320 960 {lab=NSTEER}
N -320 900 -320 960 {lab=NSTEER}
N -320 960 -320 1020 {lab=NSTEER}
N -280 930 -280 960 {lab=NB2}
N -280 960 -280 990 {lab=NB2}
N -280 960 -130 960 {lab=NB2}
N -130 930 -130 960 {lab=NB2}
N -130 960 -20 960 {lab=NB2}
N -20 960 80 960 {lab=NB2}
N 80 900 80 960 {lab=NB2}
N 80 960 80 1020 {lab=NB2}
C {lab_wire.sym} -20 960 0 0 {name=p41 sig_type=std_logic lab=NB2}
N -280 1050 -280 1070 {lab=MN2_0}
N -280 1070 -280 1090 {lab=MN2_0}
C {lab_wire.sym} -280 1070 0 0 {name=p42 sig_type=std_logic lab=MN2_0}
N 120 930 120 960 {lab=N2}
N 120 960 120 990 {lab=N2}
N 120 960 200 960 {lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MG1P0 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l114 lab=VDD}
T {1 unit (u1); x1.4 to x1.5 for its 100 to 113 fF of drawn track, N set by the crossing at ss_cold} 440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -600 0 0 {name=MG1P1 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -600 0 0 {name=l115 lab=AMP1}
C {lab_pin.sym} 570 -630 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 570 -600 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MG1N0 l=0.13u w=8.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MG1N1 l=0.13u w=8.6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l119 lab=AMP1}
C {lab_pin.sym} 420 -350 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 420 -380 0 1 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MG1OP l=0.13u w=34.3u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l123 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MG1ON l=0.13u w=14.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 820 -480 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 340 -540 0 0 {name=l126 lab=START}
N 340 -540 380 -540 {lab=START}
N 380 -600 380 -540 {lab=START}
N 380 -540 380 -480 {lab=START}
N 420 -570 420 -540 {lab=GB1}
N 420 -540 420 -510 {lab=GB1}
N 420 -540 570 -540 {lab=GB1}
N 570 -570 570 -540 {lab=GB1}
N 570 -540 680 -540 {lab=GB1}
N 680 -540 780 -540 {lab=GB1}
N 780 -600 780 -540 {lab=GB1}
N 780 -540 780 -480 {lab=GB1}
C {lab_wire.sym} 680 -540 0 0 {name=p43 sig_type=std_logic lab=GB1}
N 420 -450 420 -430 {lab=MG1_0}
N 420 -430 420 -410 {lab=MG1_0}
C {lab_wire.sym} 420 -430 0 0 {name=p44 sig_type=std_logic lab=MG1_0}
N 820 -570 820 -540 {lab=G1}
N 820 -540 820 -510 {lab=G1}
N 820 -540 900 -540 {lab=G1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=ME1P0 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=ME1P1 l=0.13u w=6.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 -100 0 0 {name=l129 lab=AMP1}
C {lab_pin.sym} 570 -130 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 570 -100 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=ME1N0 l=0.13u w=8.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=ME1N1 l=0.13u w=8.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l133 lab=AMP1}
C {lab_pin.sym} 420 150 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=ME1OP l=0.13u w=33.8u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=ME1ON l=0.13u w=14.1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 820 20 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 340 -40 0 0 {name=l140 lab=STOP}
N 340 -40 380 -40 {lab=STOP}
N 380 -100 380 -40 {lab=STOP}
N 380 -40 380 20 {lab=STOP}
N 420 -70 420 -40 {lab=EB1}
N 420 -40 420 -10 {lab=EB1}
N 420 -40 570 -40 {lab=EB1}
N 570 -70 570 -40 {lab=EB1}
N 570 -40 680 -40 {lab=EB1}
N 680 -40 780 -40 {lab=EB1}
N 780 -100 780 -40 {lab=EB1}
N 780 -40 780 20 {lab=EB1}
C {lab_wire.sym} 680 -40 0 0 {name=p45 sig_type=std_logic lab=EB1}
N 420 50 420 70 {lab=ME1_0}
N 420 70 420 90 {lab=ME1_0}
C {lab_wire.sym} 420 70 0 0 {name=p46 sig_type=std_logic lab=ME1_0}
N 820 -70 820 -40 {lab=E1}
N 820 -40 820 -10 {lab=E1}
N 820 -40 900 -40 {lab=E1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP1P0 l=0.13u w=13.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MP1P1 l=0.13u w=6.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 400 0 0 {name=l143 lab=AMP1}
C {lab_pin.sym} 570 370 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 570 400 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MP1N0 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MP1N1 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 620 0 0 {name=l147 lab=AMP1}
C {lab_pin.sym} 420 650 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 420 620 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP1OP l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MP1ON l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 340 460 0 0 {name=l154 lab=PSTEER}
N 340 460 380 460 {lab=PSTEER}
N 380 400 380 460 {lab=PSTEER}
N 380 460 380 520 {lab=PSTEER}
N 420 430 420 460 {lab=PB1}
N 420 460 420 490 {lab=PB1}
N 420 460 570 460 {lab=PB1}
N 570 430 570 460 {lab=PB1}
N 570 460 680 460 {lab=PB1}
N 680 460 780 460 {lab=PB1}
N 780 400 780 460 {lab=PB1}
N 780 460 780 520 {lab=PB1}
C {lab_wire.sym} 680 460 0 0 {name=p47 sig_type=std_logic lab=PB1}
N 420 550 420 570 {lab=MP1_0}
N 420 570 420 590 {lab=MP1_0}
C {lab_wire.sym} 420 570 0 0 {name=p48 sig_type=std_logic lab=MP1_0}
N 820 430 820 460 {lab=P1}
N 820 460 820 490 {lab=P1}
N 820 460 900 460 {lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MN1P0 l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 900 0 0 {name=MN1P1 l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 900 0 0 {name=l157 lab=AMP1}
C {lab_pin.sym} 570 870 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 570 900 0 1 {name=l159 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MN1N0 l=0.13u w=8.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=MN1N1 l=0.13u w=8.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1120 0 0 {name=l161 lab=AMP1}
C {lab_pin.sym} 420 1150 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 420 1120 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MN1OP l=0.13u w=34.8u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l165 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=MN1ON l=0.13u w=14.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 820 1020 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 340 960 0 0 {name=l168 lab=NSTEER}
N 340 960 380 960 {lab=NSTEER}
N 380 900 380 960 {lab=NSTEER}
N 380 960 380 1020 {lab=NSTEER}
N 420 930 420 960 {lab=NB1}
N 420 960 420 990 {lab=NB1}
N 420 960 570 960 {lab=NB1}
N 570 930 570 960 {lab=NB1}
N 570 960 680 960 {lab=NB1}
N 680 960 780 960 {lab=NB1}
N 780 900 780 960 {lab=NB1}
N 780 960 780 1020 {lab=NB1}
C {lab_wire.sym} 680 960 0 0 {name=p49 sig_type=std_logic lab=NB1}
N 420 1050 420 1070 {lab=MN1_0}
N 420 1070 420 1090 {lab=MN1_0}
C {lab_wire.sym} 420 1070 0 0 {name=p50 sig_type=std_logic lab=MN1_0}
N 820 930 820 960 {lab=N1}
N 820 960 820 990 {lab=N1}
N 820 960 900 960 {lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MG0P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1120 -600 0 1 {name=l170 lab=VDD}
T {1 unit, sizes scale with the units} 1140 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -600 0 0 {name=MG0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -600 0 0 {name=l171 lab=AMP0}
C {lab_pin.sym} 1270 -630 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1270 -600 0 1 {name=l173 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=MG0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=MG0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -380 0 0 {name=l175 lab=AMP0}
C {lab_pin.sym} 1120 -350 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 1120 -380 0 1 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MG0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1520 -600 0 1 {name=l179 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=MG0ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 1520 -480 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1040 -540 0 0 {name=l182 lab=START}
N 1040 -540 1080 -540 {lab=START}
N 1080 -600 1080 -540 {lab=START}
N 1080 -540 1080 -480 {lab=START}
N 1120 -570 1120 -540 {lab=GB0}
N 1120 -540 1120 -510 {lab=GB0}
N 1120 -540 1270 -540 {lab=GB0}
N 1270 -570 1270 -540 {lab=GB0}
N 1270 -540 1380 -540 {lab=GB0}
N 1380 -540 1480 -540 {lab=GB0}
N 1480 -600 1480 -540 {lab=GB0}
N 1480 -540 1480 -480 {lab=GB0}
C {lab_wire.sym} 1380 -540 0 0 {name=p51 sig_type=std_logic lab=GB0}
N 1120 -450 1120 -430 {lab=MG0_0}
N 1120 -430 1120 -410 {lab=MG0_0}
C {lab_wire.sym} 1120 -430 0 0 {name=p52 sig_type=std_logic lab=MG0_0}
N 1520 -570 1520 -540 {lab=G0}
N 1520 -540 1520 -510 {lab=G0}
N 1520 -540 1600 -540 {lab=G0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=ME0P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1120 -100 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=ME0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -100 0 0 {name=l185 lab=AMP0}
C {lab_pin.sym} 1270 -130 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 1270 -100 0 1 {name=l187 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 0 0 {name=ME0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 20 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=ME0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 120 0 0 {name=l189 lab=AMP0}
C {lab_pin.sym} 1120 150 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=ME0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1520 -100 0 1 {name=l193 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=ME0ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 50 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 1520 20 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1040 -40 0 0 {name=l196 lab=STOP}
N 1040 -40 1080 -40 {lab=STOP}
N 1080 -100 1080 -40 {lab=STOP}
N 1080 -40 1080 20 {lab=STOP}
N 1120 -70 1120 -40 {lab=EB0}
N 1120 -40 1120 -10 {lab=EB0}
N 1120 -40 1270 -40 {lab=EB0}
N 1270 -70 1270 -40 {lab=EB0}
N 1270 -40 1380 -40 {lab=EB0}
N 1380 -40 1480 -40 {lab=EB0}
N 1480 -100 1480 -40 {lab=EB0}
N 1480 -40 1480 20 {lab=EB0}
C {lab_wire.sym} 1380 -40 0 0 {name=p53 sig_type=std_logic lab=EB0}
N 1120 50 1120 70 {lab=ME0_0}
N 1120 70 1120 90 {lab=ME0_0}
C {lab_wire.sym} 1120 70 0 0 {name=p54 sig_type=std_logic lab=ME0_0}
N 1520 -70 1520 -40 {lab=E0}
N 1520 -40 1520 -10 {lab=E0}
N 1520 -40 1600 -40 {lab=E0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MP0P0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1120 400 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=MP0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 400 0 0 {name=l199 lab=AMP0}
C {lab_pin.sym} 1270 370 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1270 400 0 1 {name=l201 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MP0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=MP0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 620 0 0 {name=l203 lab=AMP0}
C {lab_pin.sym} 1120 650 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 1120 620 0 1 {name=l205 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MP0ON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1040 460 0 0 {name=l210 lab=PSTEER}
N 1040 460 1080 460 {lab=PSTEER}
N 1080 400 1080 460 {lab=PSTEER}
N 1080 460 1080 520 {lab=PSTEER}
N 1120 430 1120 460 {lab=PB0}
N 1120 460 1120 490 {lab=PB0}
N 1120 460 1270 460 {lab=PB0}
N 1270 430 1270 460 {lab=PB0}
N 1270 460 1380 460 {lab=PB0}
N 1380 460 1480 460 {lab=PB0}
N 1480 400 1480 460 {lab=PB0}
N 1480 460 1480 520 {lab=PB0}
C {lab_wire.sym} 1380 460 0 0 {name=p55 sig_type=std_logic lab=PB0}
N 1120 550 1120 570 {lab=MP0_0}
N 1120 570 1120 590 {lab=MP0_0}
C {lab_wire.sym} 1120 570 0 0 {name=p56 sig_type=std_logic lab=MP0_0}
N 1520 430 1520 460 {lab=P0}
N 1520 460 1520 490 {lab=P0}
N 1520 460 1600 460 {lab=P0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MN0P0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1120 900 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MN0P1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 900 0 0 {name=l213 lab=AMP0}
C {lab_pin.sym} 1270 870 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 1270 900 0 1 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1020 0 0 {name=MN0N0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1120 0 0 {name=MN0N1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1120 0 0 {name=l217 lab=AMP0}
C {lab_pin.sym} 1120 1150 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1120 1120 0 1 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MN0OP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} 1520 900 0 1 {name=l221 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=MN0ON l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1050 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1520 1020 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1040 960 0 0 {name=l224 lab=NSTEER}
N 1040 960 1080 960 {lab=NSTEER}
N 1080 900 1080 960 {lab=NSTEER}
N 1080 960 1080 1020 {lab=NSTEER}
N 1120 930 1120 960 {lab=NB0}
N 1120 960 1120 990 {lab=NB0}
N 1120 960 1270 960 {lab=NB0}
N 1270 930 1270 960 {lab=NB0}
N 1270 960 1380 960 {lab=NB0}
N 1380 960 1480 960 {lab=NB0}
N 1480 900 1480 960 {lab=NB0}
N 1480 960 1480 1020 {lab=NB0}
C {lab_wire.sym} 1380 960 0 0 {name=p57 sig_type=std_logic lab=NB0}
N 1120 1050 1120 1070 {lab=MN0_0}
N 1120 1070 1120 1090 {lab=MN0_0}
C {lab_wire.sym} 1120 1070 0 0 {name=p58 sig_type=std_logic lab=MN0_0}
N 1520 930 1520 960 {lab=N0}
N 1520 960 1520 990 {lab=N0}
N 1520 960 1600 960 {lab=N0}

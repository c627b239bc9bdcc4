v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge_combiner.sch    Edges of the tail pulse and the steering windows} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -1300 -540 0 0 {name=p1 lab=CLK}
C {ipin.sym} -1300 460 0 0 {name=p2 lab=CLKH}
C {ipin.sym} -1300 1060 0 0 {name=p3 lab=CLKD}
C {ipin.sym} -1300 -140 0 0 {name=p4 lab=DATA}
C {opin.sym} 1400 -540 0 0 {name=p5 lab=START}
C {opin.sym} 1400 -140 0 0 {name=p6 lab=STOP}
C {opin.sym} 1400 460 0 0 {name=p7 lab=PSTEER}
C {opin.sym} 1400 1060 0 0 {name=p8 lab=NSTEER}
C {iopin.sym} -1300 -800 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1300 -760 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -600 0 0 {name=MC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -1180 -600 0 1 {name=l2 lab=VDD}
T {about 4 fF at CLK} -1160 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -480 0 0 {name=MC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -450 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -1180 -480 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MC2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -980 -600 0 1 {name=l6 lab=VDD}
T {CLK2 opens PSTEER well ahead of START} -960 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -480 0 0 {name=MC2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -980 -480 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -600 0 0 {name=MC3P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -780 -600 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -480 0 0 {name=MC3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -450 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -780 -480 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=MC4P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -630 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -580 -600 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -480 0 0 {name=MC4N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 -480 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MC5P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -380 -600 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -480 0 0 {name=MC5N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -450 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -380 -480 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -600 0 0 {name=MC6P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -180 -600 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -480 0 0 {name=MC6N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -180 -480 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MC7P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l26 lab=VDD}
T {four more stages put START after PSTEER rises} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MC7N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MC8P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MC8N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -480 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MC9P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 420 -600 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MC9N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -480 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MC10P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -600 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MC10N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -480 0 1 {name=l40 lab=VSS}
N -1300 -540 -1220 -540 {lab=CLK}
N -1220 -600 -1220 -540 {lab=CLK}
N -1220 -540 -1220 -480 {lab=CLK}
N -1180 -570 -1180 -540 {lab=CLK1}
N -1180 -540 -1180 -510 {lab=CLK1}
N -1180 -540 -1100 -540 {lab=CLK1}
N -1100 -540 -1020 -540 {lab=CLK1}
N -1020 -600 -1020 -540 {lab=CLK1}
N -1020 -540 -1020 -480 {lab=CLK1}
C {lab_wire.sym} -1100 -540 0 0 {name=p11 sig_type=std_logic lab=CLK1}
N -980 -570 -980 -540 {lab=CLK2}
N -980 -540 -980 -510 {lab=CLK2}
N -980 -540 -900 -540 {lab=CLK2}
N -900 -540 -820 -540 {lab=CLK2}
N -820 -600 -820 -540 {lab=CLK2}
N -820 -540 -820 -480 {lab=CLK2}
C {lab_wire.sym} -900 -540 0 0 {name=p12 sig_type=std_logic lab=CLK2}
N -780 -570 -780 -540 {lab=CLK3}
N -780 -540 -780 -510 {lab=CLK3}
N -780 -540 -700 -540 {lab=CLK3}
N -700 -540 -620 -540 {lab=CLK3}
N -620 -600 -620 -540 {lab=CLK3}
N -620 -540 -620 -480 {lab=CLK3}
C {lab_wire.sym} -700 -540 0 0 {name=p13 sig_type=std_logic lab=CLK3}
N -580 -570 -580 -540 {lab=CLK4}
N -580 -540 -580 -510 {lab=CLK4}
N -580 -540 -500 -540 {lab=CLK4}
N -500 -540 -420 -540 {lab=CLK4}
N -420 -600 -420 -540 {lab=CLK4}
N -420 -540 -420 -480 {lab=CLK4}
C {lab_wire.sym} -500 -540 0 0 {name=p14 sig_type=std_logic lab=CLK4}
N -380 -570 -380 -540 {lab=CLK5}
N -380 -540 -380 -510 {lab=CLK5}
N -380 -540 -300 -540 {lab=CLK5}
N -300 -540 -220 -540 {lab=CLK5}
N -220 -600 -220 -540 {lab=CLK5}
N -220 -540 -220 -480 {lab=CLK5}
C {lab_wire.sym} -300 -540 0 0 {name=p15 sig_type=std_logic lab=CLK5}
N -180 -570 -180 -540 {lab=CLKI}
N -180 -540 -180 -510 {lab=CLKI}
N -180 -540 -100 -540 {lab=CLKI}
N -100 -540 -20 -540 {lab=CLKI}
N -20 -600 -20 -540 {lab=CLKI}
N -20 -540 -20 -480 {lab=CLKI}
C {lab_wire.sym} -100 -540 0 0 {name=p16 sig_type=std_logic lab=CLKI}
N 20 -570 20 -540 {lab=CLKJ1}
N 20 -540 20 -510 {lab=CLKJ1}
N 20 -540 100 -540 {lab=CLKJ1}
N 100 -540 180 -540 {lab=CLKJ1}
N 180 -600 180 -540 {lab=CLKJ1}
N 180 -540 180 -480 {lab=CLKJ1}
C {lab_wire.sym} 100 -540 0 0 {name=p17 sig_type=std_logic lab=CLKJ1}
N 220 -570 220 -540 {lab=CLKJ2}
N 220 -540 220 -510 {lab=CLKJ2}
N 220 -540 300 -540 {lab=CLKJ2}
N 300 -540 380 -540 {lab=CLKJ2}
N 380 -600 380 -540 {lab=CLKJ2}
N 380 -540 380 -480 {lab=CLKJ2}
C {lab_wire.sym} 300 -540 0 0 {name=p18 sig_type=std_logic lab=CLKJ2}
N 420 -570 420 -540 {lab=CLKJ3}
N 420 -540 420 -510 {lab=CLKJ3}
N 420 -540 500 -540 {lab=CLKJ3}
N 500 -540 580 -540 {lab=CLKJ3}
N 580 -600 580 -540 {lab=CLKJ3}
N 580 -540 580 -480 {lab=CLKJ3}
C {lab_wire.sym} 500 -540 0 0 {name=p19 sig_type=std_logic lab=CLKJ3}
N 620 -570 620 -540 {lab=CLKJ}
N 620 -540 620 -510 {lab=CLKJ}
N 620 -540 700 -540 {lab=CLKJ}
N 700 -540 780 -540 {lab=CLKJ}
N 780 -600 780 -540 {lab=CLKJ}
N 780 -540 780 -480 {lab=CLKJ}
C {lab_wire.sym} 700 -540 0 0 {name=p20 sig_type=std_logic lab=CLKJ}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -200 0 0 {name=MA1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -1180 -200 0 1 {name=l42 lab=VDD}
T {about 2 fF at DATA} -1160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -80 0 0 {name=MA1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -1180 -80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -200 0 0 {name=MA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -230 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -980 -200 0 1 {name=l46 lab=VDD}
T {feeds three gates} -960 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -80 0 0 {name=MA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -980 -80 0 1 {name=l48 lab=VSS}
N -1300 -140 -1220 -140 {lab=DATA}
N -1220 -200 -1220 -140 {lab=DATA}
N -1220 -140 -1220 -80 {lab=DATA}
N -1180 -170 -1180 -140 {lab=DATAB}
N -1180 -140 -1180 -110 {lab=DATAB}
N -1180 -140 -1100 -140 {lab=DATAB}
N -1100 -140 -1020 -140 {lab=DATAB}
N -1020 -200 -1020 -140 {lab=DATAB}
N -1020 -140 -1020 -80 {lab=DATAB}
N -1100 -300 -1100 -140 {lab=DATAB}
N -1100 -140 -1100 -20 {lab=DATAB}
N -1100 -300 -850 -300 {lab=DATAB}
N -850 -300 -670 -300 {lab=DATAB}
C {lab_wire.sym} -850 -300 0 0 {name=p21 sig_type=std_logic lab=DATAB}
N -1100 -20 -550 -20 {lab=DATAB}
N -550 -20 -550 -80 {lab=DATAB}
N -550 -80 -520 -80 {lab=DATAB}
N -980 -170 -980 -140 {lab=DATAI}
N -980 -140 -980 -110 {lab=DATAI}
N -980 -140 -900 -140 {lab=DATAI}
C {lab_pin.sym} -900 -140 0 1 {name=l49 lab=DATAI}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MSP0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l51 lab=VDD}
T {START = CLK . DATA, rises at the clock edge} 840 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -600 0 0 {name=MSP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -630 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 930 -600 0 0 {name=l53 lab=DATAI}
C {lab_pin.sym} 970 -600 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MSN0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=MSN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=l56 lab=DATAI}
C {lab_pin.sym} 820 -350 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 -380 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -600 0 0 {name=MSOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -630 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1170 -600 0 1 {name=l60 lab=VDD}
T {drives four group gates} 1190 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -480 0 0 {name=MSON l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -450 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1170 -480 0 1 {name=l62 lab=VSS}
N 820 -570 820 -540 {lab=STARTB}
N 820 -540 820 -510 {lab=STARTB}
N 820 -540 970 -540 {lab=STARTB}
N 970 -570 970 -540 {lab=STARTB}
N 970 -540 1050 -540 {lab=STARTB}
N 1050 -540 1130 -540 {lab=STARTB}
N 1130 -600 1130 -540 {lab=STARTB}
N 1130 -540 1130 -480 {lab=STARTB}
C {lab_wire.sym} 1050 -540 0 0 {name=p22 sig_type=std_logic lab=STARTB}
N 820 -450 820 -430 {lab=MS_0}
N 820 -430 820 -410 {lab=MS_0}
C {lab_wire.sym} 820 -430 0 0 {name=p23 sig_type=std_logic lab=MS_0}
N 1170 -570 1170 -540 {lab=START}
N 1170 -540 1170 -510 {lab=START}
N 1170 -540 1300 -540 {lab=START}
N 1300 -540 1400 -540 {lab=START}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 -300 0 0 {name=MTP0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 -330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -630 -300 0 1 {name=l64 lab=VDD}
T {STOP = not CLKD . DATA, falls at the end tap; a zero bit switches no gate} -610 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 -200 0 0 {name=MTP1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 -200 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 -80 0 0 {name=MTN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -630 -50 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -630 -80 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=MTN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -50 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} -480 -80 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MT2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -280 -200 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=MT2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -50 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} -280 -80 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MTOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -80 -200 0 1 {name=l75 lab=VDD}
T {drives four group gates} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -80 0 0 {name=MTON l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -50 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} -80 -80 0 1 {name=l77 lab=VSS}
N -630 -270 -630 -250 {lab=MT_0}
N -630 -250 -630 -230 {lab=MT_0}
C {lab_wire.sym} -630 -250 0 0 {name=p24 sig_type=std_logic lab=MT_0}
C {lab_pin.sym} -750 -140 0 0 {name=l78 lab=CLKD}
N -750 -140 -670 -140 {lab=CLKD}
N -670 -200 -670 -140 {lab=CLKD}
N -670 -140 -670 -80 {lab=CLKD}
N -630 -170 -630 -140 {lab=STOP1}
N -630 -140 -630 -110 {lab=STOP1}
N -630 -140 -480 -140 {lab=STOP1}
N -480 -140 -480 -110 {lab=STOP1}
N -480 -140 -400 -140 {lab=STOP1}
N -400 -140 -320 -140 {lab=STOP1}
N -320 -200 -320 -140 {lab=STOP1}
N -320 -140 -320 -80 {lab=STOP1}
C {lab_wire.sym} -400 -140 0 0 {name=p25 sig_type=std_logic lab=STOP1}
N -280 -170 -280 -140 {lab=STOP2}
N -280 -140 -280 -110 {lab=STOP2}
N -280 -140 -200 -140 {lab=STOP2}
N -200 -140 -120 -140 {lab=STOP2}
N -120 -200 -120 -140 {lab=STOP2}
N -120 -140 -120 -80 {lab=STOP2}
C {lab_wire.sym} -200 -140 0 0 {name=p26 sig_type=std_logic lab=STOP2}
N -80 -170 -80 -140 {lab=STOP}
N -80 -140 -80 -110 {lab=STOP}
N -80 -140 1300 -140 {lab=STOP}
N 1300 -140 1400 -140 {lab=STOP}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 400 0 0 {name=MH1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 370 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -1180 400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 520 0 0 {name=MH1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 550 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} -1180 520 0 1 {name=l82 lab=VSS}
N -1300 460 -1220 460 {lab=CLKH}
N -1220 400 -1220 460 {lab=CLKH}
N -1220 460 -1220 520 {lab=CLKH}
N -1180 430 -1180 460 {lab=CLKHB}
N -1180 460 -1180 490 {lab=CLKHB}
N -1180 460 -600 460 {lab=CLKHB}
N -600 460 -20 460 {lab=CLKHB}
N -20 400 -20 460 {lab=CLKHB}
N -20 460 -20 520 {lab=CLKHB}
C {lab_wire.sym} -600 460 0 0 {name=p27 sig_type=std_logic lab=CLKHB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPP0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l84 lab=VDD}
T {PSTEER = CLK2 . DATA . not CLKH} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1000 0 0 {name=ML1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -1180 1000 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1120 0 0 {name=ML1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 1150 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -1180 1120 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 1000 0 0 {name=ML2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -980 1000 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1120 0 0 {name=ML2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 1150 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} -980 1120 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1000 0 0 {name=ML3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 970 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -780 1000 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1120 0 0 {name=ML3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 1150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} -780 1120 0 1 {name=l96 lab=VSS}
N -1300 1060 -1220 1060 {lab=CLKD}
N -1220 1000 -1220 1060 {lab=CLKD}
N -1220 1060 -1220 1120 {lab=CLKD}
N -1180 1030 -1180 1060 {lab=CLKDL1}
N -1180 1060 -1180 1090 {lab=CLKDL1}
N -1180 1060 -1100 1060 {lab=CLKDL1}
N -1100 1060 -1020 1060 {lab=CLKDL1}
N -1020 1000 -1020 1060 {lab=CLKDL1}
N -1020 1060 -1020 1120 {lab=CLKDL1}
C {lab_wire.sym} -1100 1060 0 0 {name=p28 sig_type=std_logic lab=CLKDL1}
N -980 1030 -980 1060 {lab=CLKDL2}
N -980 1060 -980 1090 {lab=CLKDL2}
N -980 1060 -900 1060 {lab=CLKDL2}
N -900 1060 -820 1060 {lab=CLKDL2}
N -820 1000 -820 1060 {lab=CLKDL2}
N -820 1060 -820 1120 {lab=CLKDL2}
C {lab_wire.sym} -900 1060 0 0 {name=p29 sig_type=std_logic lab=CLKDL2}
N -780 1030 -780 1060 {lab=CLKDLB}
N -780 1060 -780 1090 {lab=CLKDLB}
N -780 1060 -700 1060 {lab=CLKDLB}
N -700 940 -700 1060 {lab=CLKDLB}
N -700 1060 -700 1220 {lab=CLKDLB}
N -700 940 100 940 {lab=CLKDLB}
N 100 940 100 1000 {lab=CLKDLB}
N 100 1000 130 1000 {lab=CLKDLB}
N -700 1220 -300 1220 {lab=CLKDLB}
N -300 1220 -20 1220 {lab=CLKDLB}
C {lab_wire.sym} -300 1220 0 0 {name=p30 sig_type=std_logic lab=CLKDLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MPP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 130 400 0 0 {name=l98 lab=CLK2}
C {lab_pin.sym} 170 400 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l101 lab=DATAI}
C {lab_pin.sym} 320 400 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MPN0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MPN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l104 lab=CLK2}
C {lab_pin.sym} 20 620 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MPN2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l106 lab=DATAI}
C {lab_pin.sym} 20 750 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MPOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 520 400 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MPON l=0.13u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 520 520 0 1 {name=l112 lab=VSS}
N 20 430 20 460 {lab=PSTEERB}
N 20 460 20 490 {lab=PSTEERB}
N 20 460 170 460 {lab=PSTEERB}
N 170 430 170 460 {lab=PSTEERB}
N 170 460 320 460 {lab=PSTEERB}
N 320 430 320 460 {lab=PSTEERB}
N 320 460 400 460 {lab=PSTEERB}
N 400 460 480 460 {lab=PSTEERB}
N 480 400 480 460 {lab=PSTEERB}
N 480 460 480 520 {lab=PSTEERB}
C {lab_wire.sym} 400 460 0 0 {name=p31 sig_type=std_logic lab=PSTEERB}
N 20 550 20 570 {lab=MP_0}
N 20 570 20 590 {lab=MP_0}
C {lab_wire.sym} 20 570 0 0 {name=p32 sig_type=std_logic lab=MP_0}
N 20 650 20 670 {lab=MP_1}
N 20 670 20 690 {lab=MP_1}
C {lab_wire.sym} 20 670 0 0 {name=p33 sig_type=std_logic lab=MP_1}
N 520 430 520 460 {lab=PSTEER}
N 520 460 520 490 {lab=PSTEER}
N 520 460 1300 460 {lab=PSTEER}
N 1300 460 1400 460 {lab=PSTEER}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MNP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l114 lab=VDD}
T {NSTEER = CLKH . DATA . not CLKD, closed three stages after the end tap} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1000 0 0 {name=MNP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 970 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 170 1000 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MNP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 280 1000 0 0 {name=l118 lab=DATAI}
C {lab_pin.sym} 320 1000 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNN0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MNN1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNN2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l122 lab=DATAI}
C {lab_pin.sym} 20 1350 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MNOP l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 520 1000 0 1 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1120 0 0 {name=MNON l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1150 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 520 1120 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} -100 1060 0 0 {name=l129 lab=CLKH}
N -100 1060 -20 1060 {lab=CLKH}
N -20 1000 -20 1060 {lab=CLKH}
N -20 1060 -20 1120 {lab=CLKH}
N 20 1030 20 1060 {lab=NSTEERB}
N 20 1060 20 1090 {lab=NSTEERB}
N 20 1060 170 1060 {lab=NSTEERB}
N 170 1030 170 1060 {lab=NSTEERB}
N 170 1060 320 1060 {lab=NSTEERB}
N 320 1030 320 1060 {lab=NSTEERB}
N 320 1060 400 1060 {lab=NSTEERB}
N 400 1060 480 1060 {lab=NSTEERB}
N 480 1000 480 1060 {lab=NSTEERB}
N 480 1060 480 1120 {lab=NSTEERB}
C {lab_wire.sym} 400 1060 0 0 {name=p34 sig_type=std_logic lab=NSTEERB}
N 20 1150 20 1170 {lab=MN_0}
N 20 1170 20 1190 {lab=MN_0}
C {lab_wire.sym} 20 1170 0 0 {name=p35 sig_type=std_logic lab=MN_0}
N 20 1250 20 1270 {lab=MN_1}
N 20 1270 20 1290 {lab=MN_1}
C {lab_wire.sym} 20 1270 0 0 {name=p36 sig_type=std_logic lab=MN_1}
N 520 1030 520 1060 {lab=NSTEER}
N 520 1060 520 1090 {lab=NSTEER}
N 520 1060 1300 1060 {lab=NSTEER}
N 1300 1060 1400 1060 {lab=NSTEER}
C {capa.sym} 1300 -510 0 0 {name=C283 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -480 0 0 {name=l130 lab=VSS}
T {wire estimates} 1340 -620 0 0 0.2 0.2 {}
C {capa.sym} 1300 -110 0 0 {name=C286 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -80 0 0 {name=l131 lab=VSS}
C {capa.sym} 1300 490 0 0 {name=C289 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 520 0 0 {name=l132 lab=VSS}
C {capa.sym} 1300 1090 0 0 {name=C292 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1120 0 0 {name=l133 lab=VSS}

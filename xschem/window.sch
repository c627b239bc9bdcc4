v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
window.sch    Test-mode window one-shot
------------------------------------------------------------} -160 -640 0 0 0.3 0.3 {}
C {ipin.sym} 160 60 0 0 {name=p1 lab=CLK}
C {ipin.sym} -120 -340 0 0 {name=p2 lab=TEST_EN}
C {ipin.sym} 460 300 0 0 {name=p3 lab=IWIN}
C {opin.sym} 2200 600 0 0 {name=p4 lab=WIN}
C {iopin.sym} -120 -520 0 1 {name=p5 lab=VDD}
C {iopin.sym} -120 -480 0 1 {name=p6 lab=VSS}
T {Enable inverter} -60 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDDL}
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
N 160 60 240 60 {lab=CLK}
N 280 0 240 0 {lab=CLK}
N 240 0 240 60 {lab=CLK}
N 240 60 240 120 {lab=CLK}
N 240 120 280 120 {lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=VDDL}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VDDL}
T {CLK input under 10 fF with the xnor} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=TEST_EN}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 480 0 0 1 {name=l10 lab=VDDL}
N 320 30 320 60 {lab=CLKB}
N 480 30 480 60 {lab=CLKB}
N 320 60 480 60 {lab=CLKB}
N 320 60 320 90 {lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNCA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=VSS}
N 320 150 320 180 {lab=NCLK}
N 320 180 320 210 {lab=NCLK}
C {lab_wire.sym} 320 180 0 0 {name=p7 sig_type=std_logic lab=NCLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 240 0 0 {name=l12 lab=TEST_EN}
C {lab_pin.sym} 320 270 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l14 lab=VSS}
N 480 60 560 60 {lab=CLKB}
C {lab_pin.sym} 560 60 0 0 {name=l15 lab=CLKB}
N 560 60 600 60 {lab=CLKB}
N 620 0 600 0 {lab=CLKB}
N 600 0 600 60 {lab=CLKB}
N 600 60 600 120 {lab=CLKB}
N 600 120 620 120 {lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPCI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l16 lab=VDDL}
C {lab_pin.sym} 660 0 0 1 {name=l17 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MNCI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 660 120 0 1 {name=l19 lab=VSS}
N 660 30 660 60 {lab=CLKI}
N 660 60 660 90 {lab=CLKI}
N 660 60 740 60 {lab=CLKI}
C {lab_wire.sym} 740 60 0 0 {name=p8 sig_type=std_logic lab=CLKI}
T {Starving mirror} 440 440 0 0 0.3 0.3 {}
N 460 300 540 300 {lab=IWIN}
N 540 300 620 300 {lab=IWIN}
N 620 300 620 330 {lab=IWIN}
N 580 360 540 360 {lab=IWIN}
N 540 360 540 300 {lab=IWIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MNDI l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 620 360 0 1 {name=l21 lab=VSS}
T {10 uA diode} 560 480 0 0 0.2 0.2 {}
N 620 300 780 300 {lab=IWIN}
N 780 300 780 330 {lab=IWIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MNOF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 360 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 780 390 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 780 360 0 1 {name=l24 lab=VSS}
T {mirror off in mission mode} 720 420 0 0 0.2 0.2 {}
T {Starved stage} 840 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MPPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -120 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 920 -150 0 1 {name=l26 lab=VDDL}
C {lab_pin.sym} 920 -120 0 1 {name=l27 lab=VDDL}
N 920 -90 920 -60 {lab=PREN}
N 920 -60 920 -30 {lab=PREN}
C {lab_wire.sym} 920 -60 0 0 {name=p9 sig_type=std_logic lab=PREN}
N 740 60 840 60 {lab=CLKI}
N 880 0 840 0 {lab=CLKI}
N 840 0 840 60 {lab=CLKI}
N 840 60 840 120 {lab=CLKI}
N 840 120 880 120 {lab=CLKI}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VDDL}
T {fast precharge} 940 -20 0 0 0.2 0.2 {}
N 920 30 920 60 {lab=RAMP}
N 920 60 920 90 {lab=RAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l29 lab=VSS}
N 920 150 920 180 {lab=STARVE}
N 920 180 920 210 {lab=STARVE}
C {lab_wire.sym} 920 180 0 0 {name=p10 sig_type=std_logic lab=STARVE}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MNMI l=1u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 240 0 0 {name=l30 lab=IWIN}
C {lab_pin.sym} 920 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 240 0 1 {name=l32 lab=VSS}
T {13 uA, 1.3 times IWIN} 940 260 0 0 0.2 0.2 {}
N 920 60 1080 60 {lab=RAMP}
N 1080 60 1080 90 {lab=RAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 120 0 0 {name=MNRL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 120 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 1080 150 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1080 120 0 1 {name=l35 lab=VSS}
T {CLKD held high in mission mode} 1000 180 0 0 0.2 0.2 {}
N 1080 60 1200 60 {lab=RAMP}
C {lab_wire.sym} 1140 60 0 0 {name=p11 sig_type=std_logic lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} 1200 90 0 0 {name=CRAMP model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l36 lab=VSS}
T {sets the window width} 1140 140 0 0 0.2 0.2 {}
T {Delayed clock} 1300 -160 0 0 0.3 0.3 {}
N 1200 60 1320 60 {lab=RAMP}
N 1340 0 1320 0 {lab=RAMP}
N 1320 0 1320 60 {lab=RAMP}
N 1320 60 1320 120 {lab=RAMP}
N 1320 120 1340 120 {lab=RAMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l37 lab=VDDL}
C {lab_pin.sym} 1380 0 0 1 {name=l38 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 120 0 0 {name=MND1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trip near VTN, so the ramp swing} 1300 200 0 0 0.2 0.2 {}
T {grows with VDD and falls with VTN} 1300 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1380 120 0 1 {name=l40 lab=VSS}
N 1380 30 1380 60 {lab=DLY1}
N 1380 60 1380 90 {lab=DLY1}
N 1380 60 1520 60 {lab=DLY1}
C {lab_wire.sym} 1460 60 0 0 {name=p12 sig_type=std_logic lab=DLY1}
N 1540 0 1520 0 {lab=DLY1}
N 1520 0 1520 60 {lab=DLY1}
N 1520 60 1520 120 {lab=DLY1}
N 1520 120 1540 120 {lab=DLY1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l41 lab=VDDL}
C {lab_pin.sym} 1580 0 0 1 {name=l42 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1580 120 0 1 {name=l44 lab=VSS}
N 1580 30 1580 60 {lab=DLY2}
N 1580 60 1580 90 {lab=DLY2}
N 1580 60 1700 60 {lab=DLY2}
C {lab_pin.sym} 1700 60 0 0 {name=l45 lab=DLY2}
N 1700 60 1720 60 {lab=DLY2}
N 1740 0 1720 0 {lab=DLY2}
N 1720 0 1720 60 {lab=DLY2}
N 1720 60 1720 120 {lab=DLY2}
N 1720 120 1740 120 {lab=DLY2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l46 lab=VDDL}
C {lab_pin.sym} 1780 0 0 1 {name=l47 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 120 0 0 {name=MND3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1780 120 0 1 {name=l49 lab=VSS}
N 1780 30 1780 60 {lab=CLKD}
N 1780 60 1780 90 {lab=CLKD}
N 1780 60 1860 60 {lab=CLKD}
C {lab_pin.sym} 1860 60 0 1 {name=l50 lab=CLKD}
T {Xnor of clock and delayed clock} 1300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 400 0 0 {name=MPXA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 400 0 0 {name=l51 lab=CLKB}
C {lab_pin.sym} 1380 370 0 1 {name=l52 lab=VDDL}
C {lab_pin.sym} 1380 400 0 1 {name=l53 lab=VDDL}
N 1380 430 1380 460 {lab=XORPA}
N 1380 460 1380 490 {lab=XORPA}
C {lab_wire.sym} 1380 460 0 0 {name=p13 sig_type=std_logic lab=XORPA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=MPXB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 520 0 0 {name=l54 lab=DLY2}
C {lab_pin.sym} 1380 520 0 1 {name=l55 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPXC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l56 lab=CLK}
C {lab_pin.sym} 1580 370 0 1 {name=l57 lab=VDDL}
C {lab_pin.sym} 1580 400 0 1 {name=l58 lab=VDDL}
T {raw CLK falls the xnor at once} 1600 340 0 0 0.2 0.2 {}
N 1580 430 1580 460 {lab=XORPB}
N 1580 460 1580 490 {lab=XORPB}
C {lab_wire.sym} 1580 460 0 0 {name=p14 sig_type=std_logic lab=XORPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 520 0 0 {name=MPXD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 520 0 0 {name=l59 lab=CLKD}
C {lab_pin.sym} 1580 520 0 1 {name=l60 lab=VDDL}
N 1380 550 1380 600 {lab=XNOR}
N 1580 550 1580 600 {lab=XNOR}
N 1380 600 1580 600 {lab=XNOR}
N 1380 600 1380 650 {lab=XNOR}
N 1580 600 1580 650 {lab=XNOR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 680 0 0 {name=MNXA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 680 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 1380 680 0 1 {name=l62 lab=VSS}
N 1380 710 1380 740 {lab=XORNA}
N 1380 740 1380 770 {lab=XORNA}
C {lab_wire.sym} 1380 740 0 0 {name=p15 sig_type=std_logic lab=XORNA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 800 0 0 {name=MNXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 800 0 0 {name=l63 lab=DLY2}
C {lab_pin.sym} 1380 830 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1380 800 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 680 0 0 {name=MNXC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 680 0 0 {name=l66 lab=CLKB}
C {lab_pin.sym} 1580 680 0 1 {name=l67 lab=VSS}
N 1580 710 1580 740 {lab=XORNB}
N 1580 740 1580 770 {lab=XORNB}
C {lab_wire.sym} 1580 740 0 0 {name=p16 sig_type=std_logic lab=XORNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MNXD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {name=l68 lab=CLKD}
C {lab_pin.sym} 1580 830 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1580 800 0 1 {name=l70 lab=VSS}
T {And with clock} 1780 300 0 0 0.3 0.3 {}
N 1580 600 1740 600 {lab=XNOR}
C {lab_wire.sym} 1660 600 0 0 {name=p17 sig_type=std_logic lab=XNOR}
N 1740 600 1740 520 {lab=XNOR}
N 1740 520 1780 520 {lab=XNOR}
N 1740 600 1740 760 {lab=XNOR}
N 1740 760 1960 760 {lab=XNOR}
N 1960 760 1960 680 {lab=XNOR}
N 1960 680 1980 680 {lab=XNOR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPWA l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l71 lab=CLKB}
C {lab_pin.sym} 1820 370 0 1 {name=l72 lab=VDDL}
C {lab_pin.sym} 1820 400 0 1 {name=l73 lab=VDDL}
T {CLKB leads the xnor at the falling edge} 1840 340 0 0 0.2 0.2 {}
N 1820 430 1820 460 {lab=WINP}
N 1820 460 1820 490 {lab=WINP}
C {lab_wire.sym} 1820 460 0 0 {name=p18 sig_type=std_logic lab=WINP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPWB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 1 {name=l74 lab=VDDL}
N 1820 550 1820 600 {lab=WIN}
N 1820 600 1820 650 {lab=WIN}
N 1820 600 2020 600 {lab=WIN}
N 2020 600 2020 650 {lab=WIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 680 0 0 {name=MNWA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 680 0 0 {name=l75 lab=CLKB}
C {lab_pin.sym} 1820 710 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1820 680 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 680 0 0 {name=MNWB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 710 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2020 680 0 1 {name=l79 lab=VSS}
N 2020 600 2120 600 {lab=WIN}
N 2120 600 2200 600 {lab=WIN}
C {capa.sym} 2120 630 0 0 {name=CWIRE m=1 value=5f}
C {lab_pin.sym} 2120 660 0 0 {name=l80 lab=VSS}
T {wire estimate} 2140 680 0 0 0.2 0.2 {}
T {Supply filter} 700 -600 0 0 0.3 0.3 {}
C {lab_pin.sym} 760 -560 0 0 {name=l81 lab=VDD}
N 760 -560 800 -560 {lab=VDD}
N 800 -560 800 -530 {lab=VDD}
C {sg13g2_pr/rppd.sym} 800 -500 0 0 {name=RFLT w=2u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 800 -470 800 -440 {lab=VDDL}
N 800 -440 960 -440 {lab=VDDL}
C {lab_wire.sym} 880 -440 0 0 {name=p19 sig_type=std_logic lab=VDDL}
N 960 -440 960 -380 {lab=VDDL}
N 960 -380 980 -380 {lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MCFLT l=2u w=545u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 -350 0 1 {name=l84 lab=VSS}
T {358 ohm and 13.7 pF, 4.9 ns: the CLK edges} 1060 -540 0 0 0.2 0.2 {}
T {draw their charge from here, so they do not} 1060 -520 0 0 0.2 0.2 {}
T {bounce the chip's VDD, to which the hold} 1060 -500 0 0 0.2 0.2 {}
T {capacitor of the detector refers} 1060 -480 0 0 0.2 0.2 {}

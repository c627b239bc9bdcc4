v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_line.sch    Starved delay line, mid and end taps} -500 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 225 0 0 {name=p1 lab=IN}
C {ipin.sym} -500 640 0 0 {name=p2 lab=IDL}
C {opin.sym} 1900 575 0 0 {name=p3 lab=CLKH}
C {opin.sym} 1900 225 0 0 {name=p4 lab=CLKD}
C {iopin.sym} -500 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -60 0 0 {name=p6 lab=VSS}
T {Starving bias} -460 420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 600 0 0 {name=R1 w=0.5u l=350u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 40 % of the starving current, 4 uA at 1.2 V, so the tap tracks VDD} -380 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, IDL plus tracking current} -160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy to the PMOS diode} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS starving diode} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 570 0 0 {name=l1 lab=VDD}
N -500 640 -400 640 {lab=IDL}
N -400 630 -400 640 {lab=IDL}
N -400 640 -240 640 {lab=IDL}
N -240 640 -180 640 {lab=IDL}
N -180 640 -180 670 {lab=IDL}
N -240 640 -240 700 {lab=IDL}
N -240 700 -220 700 {lab=IDL}
N -240 700 -240 760 {lab=IDL}
N -240 760 -20 760 {lab=IDL}
N -20 760 -20 700 {lab=IDL}
C {lab_pin.sym} -240 640 0 0 {name=l2 lab=IDL}
C {lab_pin.sym} -180 730 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -180 700 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l6 lab=VSS}
N 20 530 20 600 {lab=VP}
N 20 600 20 670 {lab=VP}
N -20 500 -20 600 {lab=VP}
N -20 600 20 600 {lab=VP}
C {lab_pin.sym} 20 600 0 1 {name=l7 lab=VP}
C {lab_pin.sym} 20 470 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l9 lab=VDD}
T {Input buffer} 60 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MPIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 4 fF at IN} 140 90 0 0 0.2 0.2 {}
N 0 225 80 225 {lab=IN}
N 80 150 80 225 {lab=IN}
N 80 225 80 300 {lab=IN}
N 120 180 120 225 {lab=D0}
N 120 225 120 270 {lab=D0}
N 120 225 380 225 {lab=D0}
C {lab_pin.sym} 120 120 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 120 150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 120 330 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 225 0 1 {name=l14 lab=D0}
T {CLKD starved stage 1} 360 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPSD1 l=0.5u w=10.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {starving source, sets the 85 ps tail pulse at tt} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MPWD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNWD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MNSD1 l=0.5u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starving sink, sets the tail pulse width} 440 500 0 0 0.2 0.2 {}
N 420 30 420 120 {lab=AD1}
N 380 150 380 225 {lab=D0}
N 380 225 380 300 {lab=D0}
N 420 180 420 225 {lab=DD1}
N 420 225 420 270 {lab=DD1}
N 420 330 420 420 {lab=BD1}
N 420 225 680 225 {lab=DD1}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 420 150 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 380 450 0 0 {name=l20 lab=IDL}
C {lab_pin.sym} 420 450 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 480 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l23 lab=AD1}
C {lab_pin.sym} 420 420 0 1 {name=l24 lab=BD1}
C {lab_pin.sym} 420 225 0 1 {name=l25 lab=DD1}
T {CLKD starved stage 2} 660 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPSD2 l=0.5u w=10.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MPWD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNWD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=MNSD2 l=0.5u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 30 720 120 {lab=AD2}
N 680 150 680 225 {lab=DD1}
N 680 225 680 300 {lab=DD1}
N 720 180 720 225 {lab=DD2}
N 720 225 720 270 {lab=DD2}
N 720 330 720 420 {lab=BD2}
N 720 225 980 225 {lab=DD2}
C {lab_pin.sym} 720 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l28 lab=VP}
C {lab_pin.sym} 720 150 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 720 300 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 680 450 0 0 {name=l31 lab=IDL}
C {lab_pin.sym} 720 450 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 720 480 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 720 120 0 1 {name=l34 lab=AD2}
C {lab_pin.sym} 720 420 0 1 {name=l35 lab=BD2}
C {lab_pin.sym} 720 225 0 1 {name=l36 lab=DD2}
T {Tap buffers} 960 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPTD1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNTD1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light load on the starved node} 1040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MPTD2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MNTD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MPTD3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNTD3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sharp edge at the end tap} 1640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPTH1 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 650 0 0 {name=MNTH1 l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mid tap, a weaker copy of the end tap, so the P and N crossing tracks the STOP edge} 1640 440 0 0 0.2 0.2 {}
N 980 150 980 225 {lab=DD2}
N 980 225 980 300 {lab=DD2}
N 1020 180 1020 225 {lab=ED1}
N 1020 225 1020 270 {lab=ED1}
N 1020 225 1280 225 {lab=ED1}
N 1280 150 1280 225 {lab=ED1}
N 1280 225 1280 300 {lab=ED1}
N 1320 180 1320 225 {lab=ED2}
N 1320 225 1320 270 {lab=ED2}
N 1320 225 1450 225 {lab=ED2}
N 1450 225 1580 225 {lab=ED2}
N 1580 150 1580 225 {lab=ED2}
N 1580 225 1580 300 {lab=ED2}
N 1450 225 1450 575 {lab=ED2}
N 1450 575 1580 575 {lab=ED2}
N 1580 500 1580 575 {lab=ED2}
N 1580 575 1580 650 {lab=ED2}
N 1620 180 1620 225 {lab=CLKD}
N 1620 225 1620 270 {lab=CLKD}
N 1620 225 1800 225 {lab=CLKD}
N 1800 225 1900 225 {lab=CLKD}
N 1800 225 1800 270 {lab=CLKD}
N 1620 530 1620 575 {lab=CLKH}
N 1620 575 1620 620 {lab=CLKH}
N 1620 575 1800 575 {lab=CLKH}
N 1800 575 1900 575 {lab=CLKH}
N 1800 575 1800 620 {lab=CLKH}
C {lab_pin.sym} 1020 225 0 1 {name=l37 lab=ED1}
C {lab_pin.sym} 1320 225 0 1 {name=l38 lab=ED2}
C {lab_pin.sym} 1020 120 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 150 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1020 330 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1320 120 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 150 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1320 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1620 120 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 150 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1620 330 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1620 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1620 680 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1620 650 0 1 {name=l54 lab=VSS}
C {capa.sym} 1800 300 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 330 0 0 {name=l55 lab=VSS}
T {wire estimate} 1830 280 0 0 0.2 0.2 {}
C {capa.sym} 1800 650 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 680 0 0 {name=l56 lab=VSS}
T {wire estimate} 1830 630 0 0 0.2 0.2 {}

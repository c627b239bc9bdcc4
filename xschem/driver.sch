v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver.sch    Eight-unit switched tail, its replica and keeper level} -1200 -800 0 0 0.4 0.4 {}
C {ipin.sym} -1500 -700 0 0 {name=p1 lab=G3}
C {ipin.sym} -1500 -670 0 0 {name=p2 lab=G2}
C {ipin.sym} -1500 -640 0 0 {name=p3 lab=G1}
C {ipin.sym} -1500 -610 0 0 {name=p4 lab=G0}
C {ipin.sym} -1500 -580 0 0 {name=p5 lab=E3}
C {ipin.sym} -1500 -550 0 0 {name=p6 lab=E2}
C {ipin.sym} -1500 -520 0 0 {name=p7 lab=E1}
C {ipin.sym} -1500 -490 0 0 {name=p8 lab=E0}
C {ipin.sym} -1500 -460 0 0 {name=p9 lab=P3}
C {ipin.sym} -1500 -430 0 0 {name=p10 lab=P2}
C {ipin.sym} -1500 -400 0 0 {name=p11 lab=P1}
C {ipin.sym} -1500 -370 0 0 {name=p12 lab=P0}
C {ipin.sym} -1500 -340 0 0 {name=p13 lab=N3}
C {ipin.sym} -1500 -310 0 0 {name=p14 lab=N2}
C {ipin.sym} -1500 -280 0 0 {name=p15 lab=N1}
C {ipin.sym} -1500 -250 0 0 {name=p16 lab=N0}
C {ipin.sym} -1200 240 0 0 {name=p17 lab=ITAIL}
C {iopin.sym} -1200 -300 0 0 {name=p18 lab=OUTP}
C {iopin.sym} -1200 -340 0 0 {name=p19 lab=OUTN}
C {iopin.sym} -1500 -160 0 0 {name=p20 lab=VDD}
C {iopin.sym} -1500 -130 0 0 {name=p21 lab=VSS}
T {Unit cells: groups of 1, 1, 2 and 4, separate instances, so each unit draws its own mismatch} -1000 -440 0 0 0.3 0.3 {}
C {xschem/driver_unit.sym} -1000 -200 0 0 {name=xu0}
C {xschem/driver_unit.sym} -600 -200 0 0 {name=xu1}
C {xschem/driver_unit.sym} -200 -200 0 0 {name=xu2}
C {xschem/driver_unit.sym} 200 -200 0 0 {name=xu3}
C {xschem/driver_unit.sym} 600 -200 0 0 {name=xu4}
C {xschem/driver_unit.sym} 1000 -200 0 0 {name=xu5}
C {xschem/driver_unit.sym} 1400 -200 0 0 {name=xu6}
C {xschem/driver_unit.sym} 1800 -200 0 0 {name=xu7}
C {lab_pin.sym} -1120 -200 0 0 {name=lu0G lab=G0}
C {lab_pin.sym} -1120 -160 0 0 {name=lu0E lab=E0}
C {lab_pin.sym} -1120 -120 0 0 {name=lu0P lab=P0}
C {lab_pin.sym} -1120 -80 0 0 {name=lu0N lab=N0}
C {lab_pin.sym} -1120 -40 0 0 {name=lu0b lab=ITAIL}
C {lab_pin.sym} -880 -120 0 1 {name=lu0d lab=VDD}
C {lab_pin.sym} -880 -80 0 1 {name=lu0s lab=VSS}
C {lab_pin.sym} -880 -40 0 1 {name=lu0r lab=VR}
N -880 -200 -840 -200 {lab=OUTP}
N -840 -200 -840 -300 {lab=OUTP}
N -880 -160 -820 -160 {lab=OUTN}
N -820 -160 -820 -340 {lab=OUTN}
N -1200 -300 -840 -300 {lab=OUTP}
N -1200 -340 -820 -340 {lab=OUTN}
C {lab_pin.sym} -720 -200 0 0 {name=lu1G lab=G1}
C {lab_pin.sym} -720 -160 0 0 {name=lu1E lab=E1}
C {lab_pin.sym} -720 -120 0 0 {name=lu1P lab=P1}
C {lab_pin.sym} -720 -80 0 0 {name=lu1N lab=N1}
C {lab_pin.sym} -720 -40 0 0 {name=lu1b lab=ITAIL}
C {lab_pin.sym} -480 -120 0 1 {name=lu1d lab=VDD}
C {lab_pin.sym} -480 -80 0 1 {name=lu1s lab=VSS}
C {lab_pin.sym} -480 -40 0 1 {name=lu1r lab=VR}
N -480 -200 -440 -200 {lab=OUTP}
N -440 -200 -440 -300 {lab=OUTP}
N -480 -160 -420 -160 {lab=OUTN}
N -420 -160 -420 -340 {lab=OUTN}
N -840 -300 -440 -300 {lab=OUTP}
N -820 -340 -420 -340 {lab=OUTN}
C {lab_pin.sym} -320 -200 0 0 {name=lu2G lab=G2}
C {lab_pin.sym} -320 -160 0 0 {name=lu2E lab=E2}
C {lab_pin.sym} -320 -120 0 0 {name=lu2P lab=P2}
C {lab_pin.sym} -320 -80 0 0 {name=lu2N lab=N2}
C {lab_pin.sym} -320 -40 0 0 {name=lu2b lab=ITAIL}
C {lab_pin.sym} -80 -120 0 1 {name=lu2d lab=VDD}
C {lab_pin.sym} -80 -80 0 1 {name=lu2s lab=VSS}
C {lab_pin.sym} -80 -40 0 1 {name=lu2r lab=VR}
N -80 -200 -40 -200 {lab=OUTP}
N -40 -200 -40 -300 {lab=OUTP}
N -80 -160 -20 -160 {lab=OUTN}
N -20 -160 -20 -340 {lab=OUTN}
N -440 -300 -40 -300 {lab=OUTP}
N -420 -340 -20 -340 {lab=OUTN}
C {lab_pin.sym} 80 -200 0 0 {name=lu3G lab=G2}
C {lab_pin.sym} 80 -160 0 0 {name=lu3E lab=E2}
C {lab_pin.sym} 80 -120 0 0 {name=lu3P lab=P2}
C {lab_pin.sym} 80 -80 0 0 {name=lu3N lab=N2}
C {lab_pin.sym} 80 -40 0 0 {name=lu3b lab=ITAIL}
C {lab_pin.sym} 320 -120 0 1 {name=lu3d lab=VDD}
C {lab_pin.sym} 320 -80 0 1 {name=lu3s lab=VSS}
C {lab_pin.sym} 320 -40 0 1 {name=lu3r lab=VR}
N 320 -200 360 -200 {lab=OUTP}
N 360 -200 360 -300 {lab=OUTP}
N 320 -160 380 -160 {lab=OUTN}
N 380 -160 380 -340 {lab=OUTN}
N -40 -300 360 -300 {lab=OUTP}
N -20 -340 380 -340 {lab=OUTN}
C {lab_pin.sym} 480 -200 0 0 {name=lu4G lab=G3}
C {lab_pin.sym} 480 -160 0 0 {name=lu4E lab=E3}
C {lab_pin.sym} 480 -120 0 0 {name=lu4P lab=P3}
C {lab_pin.sym} 480 -80 0 0 {name=lu4N lab=N3}
C {lab_pin.sym} 480 -40 0 0 {name=lu4b lab=ITAIL}
C {lab_pin.sym} 720 -120 0 1 {name=lu4d lab=VDD}
C {lab_pin.sym} 720 -80 0 1 {name=lu4s lab=VSS}
C {lab_pin.sym} 720 -40 0 1 {name=lu4r lab=VR}
N 720 -200 760 -200 {lab=OUTP}
N 760 -200 760 -300 {lab=OUTP}
N 720 -160 780 -160 {lab=OUTN}
N 780 -160 780 -340 {lab=OUTN}
N 360 -300 760 -300 {lab=OUTP}
N 380 -340 780 -340 {lab=OUTN}
C {lab_pin.sym} 880 -200 0 0 {name=lu5G lab=G3}
C {lab_pin.sym} 880 -160 0 0 {name=lu5E lab=E3}
C {lab_pin.sym} 880 -120 0 0 {name=lu5P lab=P3}
C {lab_pin.sym} 880 -80 0 0 {name=lu5N lab=N3}
C {lab_pin.sym} 880 -40 0 0 {name=lu5b lab=ITAIL}
C {lab_pin.sym} 1120 -120 0 1 {name=lu5d lab=VDD}
C {lab_pin.sym} 1120 -80 0 1 {name=lu5s lab=VSS}
C {lab_pin.sym} 1120 -40 0 1 {name=lu5r lab=VR}
N 1120 -200 1160 -200 {lab=OUTP}
N 1160 -200 1160 -300 {lab=OUTP}
N 1120 -160 1180 -160 {lab=OUTN}
N 1180 -160 1180 -340 {lab=OUTN}
N 760 -300 1160 -300 {lab=OUTP}
N 780 -340 1180 -340 {lab=OUTN}
C {lab_pin.sym} 1280 -200 0 0 {name=lu6G lab=G3}
C {lab_pin.sym} 1280 -160 0 0 {name=lu6E lab=E3}
C {lab_pin.sym} 1280 -120 0 0 {name=lu6P lab=P3}
C {lab_pin.sym} 1280 -80 0 0 {name=lu6N lab=N3}
C {lab_pin.sym} 1280 -40 0 0 {name=lu6b lab=ITAIL}
C {lab_pin.sym} 1520 -120 0 1 {name=lu6d lab=VDD}
C {lab_pin.sym} 1520 -80 0 1 {name=lu6s lab=VSS}
C {lab_pin.sym} 1520 -40 0 1 {name=lu6r lab=VR}
N 1520 -200 1560 -200 {lab=OUTP}
N 1560 -200 1560 -300 {lab=OUTP}
N 1520 -160 1580 -160 {lab=OUTN}
N 1580 -160 1580 -340 {lab=OUTN}
N 1160 -300 1560 -300 {lab=OUTP}
N 1180 -340 1580 -340 {lab=OUTN}
C {lab_pin.sym} 1680 -200 0 0 {name=lu7G lab=G3}
C {lab_pin.sym} 1680 -160 0 0 {name=lu7E lab=E3}
C {lab_pin.sym} 1680 -120 0 0 {name=lu7P lab=P3}
C {lab_pin.sym} 1680 -80 0 0 {name=lu7N lab=N3}
C {lab_pin.sym} 1680 -40 0 0 {name=lu7b lab=ITAIL}
C {lab_pin.sym} 1920 -120 0 1 {name=lu7d lab=VDD}
C {lab_pin.sym} 1920 -80 0 1 {name=lu7s lab=VSS}
C {lab_pin.sym} 1920 -40 0 1 {name=lu7r lab=VR}
N 1920 -200 1960 -200 {lab=OUTP}
N 1960 -200 1960 -300 {lab=OUTP}
N 1920 -160 1980 -160 {lab=OUTN}
N 1980 -160 1980 -340 {lab=OUTN}
N 1560 -300 1960 -300 {lab=OUTP}
N 1580 -340 1980 -340 {lab=OUTN}
T {Replica of one unit, 1:300, diode from the pair drain} -1160 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 300 0 0 {name=MRP l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair slice, on} -940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 450 0 0 {name=MRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {both switches, on} -940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 600 0 0 {name=MRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 750 0 0 {name=MRC l=1u w=6.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source, matched to the unit source MCS at 1:300} -940 740 0 0 0.2 0.2 {}
N -1200 240 -1100 240 {lab=ITAIL}
N -1100 240 -980 240 {lab=ITAIL}
N -980 240 -980 270 {lab=ITAIL}
N -1100 240 -1100 750 {lab=ITAIL}
N -1100 750 -1020 750 {lab=ITAIL}
N -980 330 -980 420 {lab=RT}
N -980 480 -980 570 {lab=RY}
N -980 630 -980 720 {lab=RX}
C {lab_pin.sym} -1020 300 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1020 450 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -1020 600 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -980 300 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -980 450 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -980 600 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -980 750 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -980 780 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -980 330 0 1 {name=l9 lab=RT}
C {lab_pin.sym} -980 480 0 1 {name=l10 lab=RY}
C {lab_pin.sym} -980 630 0 1 {name=l11 lab=RX}
T {30 pF of MOS decoupling on VBN} -760 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 750 0 0 {name=MDC0 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 750 0 0 {name=MDC1 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 750 0 0 {name=MDC2 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 750 0 0 {name=MDC3 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MDC4 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MDC5 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MDC6 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1100 750 -1100 820 {lab=ITAIL}
N -1100 820 -720 820 {lab=ITAIL}
N -720 820 -520 820 {lab=ITAIL}
N -520 820 -320 820 {lab=ITAIL}
N -320 820 -120 820 {lab=ITAIL}
N -120 820 80 820 {lab=ITAIL}
N 80 820 280 820 {lab=ITAIL}
N 280 820 480 820 {lab=ITAIL}
N -720 750 -720 820 {lab=ITAIL}
N -520 750 -520 820 {lab=ITAIL}
N -320 750 -320 820 {lab=ITAIL}
N -120 750 -120 820 {lab=ITAIL}
N 80 750 80 820 {lab=ITAIL}
N 280 750 280 820 {lab=ITAIL}
N 480 750 480 820 {lab=ITAIL}
C {lab_pin.sym} -680 720 0 1 {name=ld0a lab=VSS}
C {lab_pin.sym} -680 750 0 1 {name=ld0b lab=VSS}
C {lab_pin.sym} -680 780 0 1 {name=ld0c lab=VSS}
C {lab_pin.sym} -480 720 0 1 {name=ld1a lab=VSS}
C {lab_pin.sym} -480 750 0 1 {name=ld1b lab=VSS}
C {lab_pin.sym} -480 780 0 1 {name=ld1c lab=VSS}
C {lab_pin.sym} -280 720 0 1 {name=ld2a lab=VSS}
C {lab_pin.sym} -280 750 0 1 {name=ld2b lab=VSS}
C {lab_pin.sym} -280 780 0 1 {name=ld2c lab=VSS}
C {lab_pin.sym} -80 720 0 1 {name=ld3a lab=VSS}
C {lab_pin.sym} -80 750 0 1 {name=ld3b lab=VSS}
C {lab_pin.sym} -80 780 0 1 {name=ld3c lab=VSS}
C {lab_pin.sym} 120 720 0 1 {name=ld4a lab=VSS}
C {lab_pin.sym} 120 750 0 1 {name=ld4b lab=VSS}
C {lab_pin.sym} 120 780 0 1 {name=ld4c lab=VSS}
C {lab_pin.sym} 320 720 0 1 {name=ld5a lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=ld5b lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=ld5c lab=VSS}
C {lab_pin.sym} 520 720 0 1 {name=ld6a lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=ld6b lab=VSS}
C {lab_pin.sym} 520 780 0 1 {name=ld6c lab=VSS}
T {Keeper level VR, the cut-off of a pair slice with its gate at VDD} 760 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MRF l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 0.03 uA/um like an open pair at cut-off} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MRS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 uA sink from VBN} 840 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 780 450 0 0 {name=l15 lab=ITAIL}
C {lab_pin.sym} 820 450 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 820 480 0 0 {name=l17 lab=VSS}
N 820 330 820 380 {lab=VR}
N 820 380 820 420 {lab=VR}
N 820 380 980 380 {lab=VR}
N 980 380 1180 380 {lab=VR}
N 1180 380 1380 380 {lab=VR}
N 1380 380 1580 380 {lab=VR}
N 980 380 980 450 {lab=VR}
N 1180 380 1180 450 {lab=VR}
N 1380 380 1380 450 {lab=VR}
N 1580 380 1580 450 {lab=VR}
C {lab_pin.sym} 820 380 0 0 {name=l18 lab=VR}
T {holds VR against the recharge of the tail nodes} 960 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MDR0 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MDR1 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=MDR2 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 450 0 0 {name=MDR3 l=4u w=100u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=lr0a lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=lr0b lab=VSS}
C {lab_pin.sym} 1020 480 0 1 {name=lr0c lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=lr1a lab=VSS}
C {lab_pin.sym} 1220 450 0 1 {name=lr1b lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=lr1c lab=VSS}
C {lab_pin.sym} 1420 420 0 1 {name=lr2a lab=VSS}
C {lab_pin.sym} 1420 450 0 1 {name=lr2b lab=VSS}
C {lab_pin.sym} 1420 480 0 1 {name=lr2c lab=VSS}
C {lab_pin.sym} 1620 420 0 1 {name=lr3a lab=VSS}
C {lab_pin.sym} 1620 450 0 1 {name=lr3b lab=VSS}
C {lab_pin.sym} 1620 480 0 1 {name=lr3c lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank.sch    Centre-tapped LC band-pass at 6.5 GHz} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=VSS}
C {xschem/tank_inductor.sym} -200 0 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} -320 40 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} -80 0 0 0 {name=l7 lab=VDD}
T {2 x 46.25 pH coupled with k of 0.6, unloaded Q of 25} -300 -80 0 0 0.20 0.20 {}
C {code_shown.sym} -300 200 0 0 {name=s1 only_toplevel=false value=".include models/tank_inductor.spice"}
T {read for the subcircuit check, the simulator takes it from spice.include} -300 170 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=CMP0 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l8 lab=OUTP}
C {lab_pin.sym} 200 -120 0 0 {name=l9 lab=VSS}
T {8.1 pF a side less drain load, split to cut ESR} 220 -200 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=CMN0 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 200 180 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 -150 0 0 {name=CMP1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -180 0 0 {name=l12 lab=OUTP}
C {lab_pin.sym} 360 -120 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 360 150 0 0 {name=CMN1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 360 120 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 360 180 0 0 {name=l15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 -150 0 0 {name=CMP2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l16 lab=OUTP}
C {lab_pin.sym} 520 -120 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 150 0 0 {name=CMN2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} 520 180 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 -150 0 0 {name=CMP3 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -180 0 0 {name=l20 lab=OUTP}
C {lab_pin.sym} 680 -120 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 150 0 0 {name=CMN3 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l22 lab=OUTN}
C {lab_pin.sym} 680 180 0 0 {name=l23 lab=VSS}

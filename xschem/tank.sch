v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tank.sch    Centre-tapped LC band-pass at 6.5 GHz
------------------------------------------------------------} -440 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -160 0 1 {name=p1 lab=OUTP}
C {iopin.sym} -400 160 0 1 {name=p2 lab=OUTN}
C {iopin.sym} 240 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -300 0 1 {name=p4 lab=VSS}
T {Inductor} -160 -80 0 0 0.3 0.3 {}
C {xschem/tank_inductor.sym} 0 0 0 0 {name=L1 spiceprefix=X}
T {2 x 46.25 pH coupled with k of 0.6, unloaded Q of 25} -160 80 0 0 0.2 0.2 {}
N -400 -160 -200 -160 {lab=OUTP}
N -200 -160 -200 0 {lab=OUTP}
N -200 0 -120 0 {lab=OUTP}
N -400 160 -200 160 {lab=OUTN}
N -200 160 -200 40 {lab=OUTN}
N -200 40 -120 40 {lab=OUTN}
N 120 0 240 0 {lab=VDD}
T {centre tap} 140 -30 0 0 0.2 0.2 {}
T {Capacitors} 180 -300 0 0 0.3 0.3 {}
T {tuned for 6.5 GHz at tt with the drawn driver, split to cut ESR} 180 -260 0 0 0.2 0.2 {}
N -200 -160 200 -160 {lab=OUTP}
N 200 -160 360 -160 {lab=OUTP}
N 360 -160 520 -160 {lab=OUTP}
N 520 -160 680 -160 {lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 200 -130 0 0 {name=CMP0 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -130 0 0 {name=CMP1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -130 0 0 {name=CMP2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 -130 0 0 {name=CMP3 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 360 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 520 -100 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l4 lab=VSS}
N -200 160 200 160 {lab=OUTN}
N 200 160 360 160 {lab=OUTN}
N 360 160 520 160 {lab=OUTN}
N 520 160 680 160 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 200 190 0 0 {name=CMN0 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 190 0 0 {name=CMN1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 190 0 0 {name=CMN2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 190 0 0 {name=CMN3 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 360 220 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 520 220 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 680 220 0 0 {name=l8 lab=VSS}
C {code_shown.sym} -400 320 0 0 {name=s1 only_toplevel=false value=".include models/tank_inductor.spice"}
T {read for the subcircuit check, the simulator takes it from spice.include} -400 290 0 0 0.2 0.2 {}

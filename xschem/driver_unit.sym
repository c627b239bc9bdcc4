v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=G dir=in}
L 4 -120 0 -100 0 {}
T {G} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=E dir=in}
L 4 -120 40 -100 40 {}
T {E} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=P dir=in}
L 4 -120 80 -100 80 {}
T {P} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=N dir=in}
L 4 -120 120 -100 120 {}
T {N} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VBN dir=in}
L 4 -120 160 -100 160 {}
T {VBN} -95 154 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUTP dir=inout}
L 4 100 0 120 0 {}
T {OUTP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=OUTN dir=inout}
L 4 100 40 120 40 {}
T {OUTN} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 4 100 80 120 80 {}
T {VDD} 95 74 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=VSS dir=inout}
L 4 100 120 120 120 {}
T {VSS} 95 114 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=VR dir=in}
L 4 100 160 120 160 {}
T {VR} 95 154 0 1 0.2 0.2 {}
T {@symname} -60 210 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}

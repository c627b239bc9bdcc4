v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@spiceprefix@name @pinlist tank_inductor"
template="name=L1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=P dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=N dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=CT dir=inout}
T {P} -95 -6 0 0 0.2 0.2 {}
T {N} -95 34 0 0 0.2 0.2 {}
T {CT} 95 -6 0 1 0.2 0.2 {}
T {tank_inductor} -60 70 0 0 0.25 0.25 {}
T {@name} -60 -45 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 -80 50 -60 50 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=IBIAS dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=AVDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {+} -52 -38 0 0 0.2 0.2 {}
T {-} -52 22 0 0 0.2 0.2 {}
T {INP} -78 -46 0 0 0.15 0.15 {}
T {INN} -78 14 0 0 0.15 0.15 {}
T {IBIAS} -78 54 0 0 0.15 0.15 {}
T {OUT} 62 -16 0 0 0.15 0.15 {}
T {AVDD} 4 -60 0 0 0.15 0.15 {}
T {VSS} 4 42 0 0 0.15 0.15 {}
T {@symname} -20 -80 0 0 0.2 0.2 {}
T {@name} -20 70 0 0 0.2 0.2 {}

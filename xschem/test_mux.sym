v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 40 -80 40 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=ATEST dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TEST_MODE dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=DVDD dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=AVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 20 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {IN} -55 -45 0 0 0.15 0.15 {}
T {ATEST} 55 -45 0 1 0.15 0.15 {}
T {TEST_MODE} -55 -5 0 0 0.15 0.15 {}
T {DVDD} 5 -55 0 0 0.15 0.15 {}
T {AVDD} 45 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}

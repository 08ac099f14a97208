v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VG2 dir=in}
L 4 -80 0 -60 0 {}
T {VG2} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VGRC dir=in}
L 4 -80 20 -60 20 {}
T {VGRC} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=SINK dir=inout}
L 4 60 0 80 0 {}
T {SINK} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=X dir=inout}
L 4 60 20 80 20 {}
T {X} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VDAC dir=inout}
L 4 60 40 80 40 {}
T {VDAC} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=Y dir=inout}
L 4 60 60 80 60 {}
T {Y} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=VDDH dir=inout}
L 4 60 80 80 80 {}
T {VDDH} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=VSS dir=inout}
L 4 60 100 80 100 {}
T {VSS} 55 94 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -35 0 0 0.25 0.25 {}

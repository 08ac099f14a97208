v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=SINK dir=inout}
T {SINK} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=E_ACT dir=inout}
T {E_ACT} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=E_RET dir=inout}
T {E_RET} 75 34 0 1 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CATH dir=in}
T {CATH} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ANOD dir=in}
T {ANOD} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DUMP dir=in}
T {DUMP} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SHORT dir=in}
T {SHORT} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ENH dir=in}
T {ENH} -75 74 0 0 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=PWR_OK dir=out}
T {PWR_OK} 75 54 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=SINK_IDLE dir=out}
T {SINK_IDLE} 75 74 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=VDD dir=inout}
T {VDD} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VDDH dir=inout}
T {VDDH} 75 114 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=VSS dir=inout}
T {VSS} 75 134 0 1 0.15 0.15 {}
T {@symname} -70 165 0 0 0.2 0.2 {}
T {@name} -70 -40 0 0 0.2 0.2 {}

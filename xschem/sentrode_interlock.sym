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
L 4 80 -20 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CATH_H dir=in}
T {CATH_H} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CATH_HN dir=in}
T {CATH_HN} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ANOD_H dir=in}
T {ANOD_H} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ANOD_HN dir=in}
T {ANOD_HN} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DUMP_H dir=in}
T {DUMP_H} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SHORT_HN dir=in}
T {SHORT_HN} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ENABLE dir=in}
T {ENABLE} -75 114 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=GATE_HIGH_ACT dir=out}
T {GATE_HIGH_ACT} 75 -6 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=GATE_HIGH_RET dir=out}
T {GATE_HIGH_RET} 75 14 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=GATE_LOW_ACT dir=out}
T {GATE_LOW_ACT} 75 34 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=GATE_LOW_RET dir=out}
T {GATE_LOW_RET} 75 54 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=GATE_DUMP dir=out}
T {GATE_DUMP} 75 74 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=GATE_SHORT_ACT dir=out}
T {GATE_SHORT_ACT} 75 94 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=GATE_SHORT_RET dir=out}
T {GATE_SHORT_RET} 75 114 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=SINK_IDLE dir=out}
T {SINK_IDLE} 75 134 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=VDDH dir=inout}
T {VDDH} 75 154 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
T {VSS} 75 174 0 1 0.15 0.15 {}
T {@symname} -70 205 0 0 0.2 0.2 {}
T {@name} -70 -40 0 0 0.2 0.2 {}

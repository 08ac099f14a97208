v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 180 -80 180 {}
L 4 80 -180 100 -180 {}
L 4 -20 -240 -20 -220 {}
L 4 20 -240 20 -220 {}
L 4 0 220 0 240 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=CODE0 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=CODE1 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CODE2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CODE3 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE5 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CODE6 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CODE7 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=IB dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=ENH dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=OUT dir=out}
B 5 -22.5 -242.5 -17.5 -237.5 {name=VDD dir=inout}
B 5 17.5 -242.5 22.5 -237.5 {name=VDDH dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
T {CODE0} -75 -185 0 0 0.15 0.15 {}
T {CODE1} -75 -145 0 0 0.15 0.15 {}
T {CODE2} -75 -105 0 0 0.15 0.15 {}
T {CODE3} -75 -65 0 0 0.15 0.15 {}
T {CODE4} -75 -25 0 0 0.15 0.15 {}
T {CODE5} -75 15 0 0 0.15 0.15 {}
T {CODE6} -75 55 0 0 0.15 0.15 {}
T {CODE7} -75 95 0 0 0.15 0.15 {}
T {IB} -75 135 0 0 0.15 0.15 {}
T {ENH} -75 175 0 0 0.15 0.15 {}
T {OUT} 75 -185 0 1 0.15 0.15 {}
T {VDD} -17 -215 0 0 0.15 0.15 {}
T {VDDH} 23 -215 0 0 0.15 0.15 {}
T {VSS} 3 200 0 0 0.15 0.15 {}
T {@symname} -40 175 0 0 0.2 0.2 {}
T {@name} -40 -215 0 0 0.2 0.2 {}

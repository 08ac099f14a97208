v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 -20 -140 -20 -120 {}
L 4 20 -140 20 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PWR_OK dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=VSET dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_DAC dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IB_MAIN dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IB_SERVO dir=out}
B 5 97.5 77.5 102.5 82.5 {name=ENH dir=out}
B 5 -22.5 -142.5 -17.5 -137.5 {name=VDD dir=inout}
B 5 17.5 -142.5 22.5 -137.5 {name=VDDH dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IREF} -75 -85 0 0 0.15 0.15 {}
T {EN} -75 -45 0 0 0.15 0.15 {}
T {PWR_OK} -75 -5 0 0 0.15 0.15 {}
T {VSET} 75 -85 0 1 0.15 0.15 {}
T {IB_DAC} 75 -45 0 1 0.15 0.15 {}
T {IB_MAIN} 75 -5 0 1 0.15 0.15 {}
T {IB_SERVO} 75 35 0 1 0.15 0.15 {}
T {ENH} 75 75 0 1 0.15 0.15 {}
T {VDD} -17 -115 0 0 0.15 0.15 {}
T {VDDH} 23 -115 0 0 0.15 0.15 {}
T {VSS} 3 100 0 0 0.15 0.15 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -115 0 0 0.2 0.2 {}

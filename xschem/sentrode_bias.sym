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
L 4 80 -120 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 -120 {}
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
L 4 0 360 0 380 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
L 4 -100 200 -80 200 {}
L 4 -100 240 -80 240 {}
L 4 -100 280 -80 280 {}
L 4 -100 320 -80 320 {}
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
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM0 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM1 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=TRIM2 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=TRIM3 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=TRIM4 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=TRIM5 dir=in}
T {TRIM0} -75 115 0 0 0.15 0.15 {}
T {TRIM1} -75 155 0 0 0.15 0.15 {}
T {TRIM2} -75 195 0 0 0.15 0.15 {}
T {TRIM3} -75 235 0 0 0.15 0.15 {}
T {TRIM4} -75 275 0 0 0.15 0.15 {}
T {TRIM5} -75 315 0 0 0.15 0.15 {}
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
T {VSS} 3 340 0 0 0.15 0.15 {}
T {@symname} -20 335 0 0 0.2 0.2 {}
T {@name} -40 -115 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -122.5 -242.5 -117.5 -237.5 {name=VDDH dir=inout}
L 4 -120 -240 -100 -240 {}
T {VDDH} -95 -246 0 0 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=VDD dir=inout}
L 4 -120 -200 -100 -200 {}
T {VDD} -95 -206 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=VSS dir=inout}
L 4 -120 -160 -100 -160 {}
T {VSS} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=IREF dir=in}
L 4 -120 -120 -100 -120 {}
T {IREF} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=EN dir=in}
L 4 -120 -80 -100 -80 {}
T {EN} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CODE0 dir=in}
L 4 -120 -40 -100 -40 {}
T {CODE0} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CODE1 dir=in}
L 4 -120 0 -100 0 {}
T {CODE1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CODE2 dir=in}
L 4 -120 40 -100 40 {}
T {CODE2} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CODE3 dir=in}
L 4 -120 80 -100 80 {}
T {CODE3} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=CODE4 dir=in}
L 4 -120 120 -100 120 {}
T {CODE4} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=CODE5 dir=in}
L 4 -120 160 -100 160 {}
T {CODE5} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=CODE6 dir=in}
L 4 -120 200 -100 200 {}
T {CODE6} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=CODE7 dir=in}
L 4 -120 240 -100 240 {}
T {CODE7} -95 234 0 0 0.2 0.2 {}
B 5 117.5 -242.5 122.5 -237.5 {name=CATH dir=in}
L 4 120 -240 100 -240 {}
T {CATH} 95 -246 0 1 0.2 0.2 {}
B 5 117.5 -202.5 122.5 -197.5 {name=ANOD dir=in}
L 4 120 -200 100 -200 {}
T {ANOD} 95 -206 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=DUMP dir=in}
L 4 120 -160 100 -160 {}
T {DUMP} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=SHORT dir=in}
L 4 120 -120 100 -120 {}
T {SHORT} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=E_ACT dir=inout}
L 4 120 -80 100 -80 {}
T {E_ACT} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=E_RET dir=inout}
L 4 120 -40 100 -40 {}
T {E_RET} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=TRIM0 dir=in}
L 4 120 0 100 0 {}
T {TRIM0} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=TRIM1 dir=in}
L 4 120 40 100 40 {}
T {TRIM1} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=TRIM2 dir=in}
L 4 120 80 100 80 {}
T {TRIM2} 95 74 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=TRIM3 dir=in}
L 4 120 120 100 120 {}
T {TRIM3} 95 114 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=TRIM4 dir=in}
L 4 120 160 100 160 {}
T {TRIM4} 95 154 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=TRIM5 dir=in}
L 4 120 200 100 200 {}
T {TRIM5} 95 194 0 1 0.2 0.2 {}
P 4 5 -100 -260 100 -260 100 260 -100 260 -100 -260 {}
T {@symname} -40 -280 0 0 0.3 0.3 {}
T {@name} -40 265 0 0 0.2 0.2 {}

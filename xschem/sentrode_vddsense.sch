v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1000 lab=VDD}
C {opin.sym} -300 30 0 0 {name=p1001 lab=PWR_OK}
C {iopin.sym} -300 60 0 0 {name=p1002 lab=VDDH}
C {iopin.sym} -300 90 0 0 {name=p1003 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=DETECT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDH}
T {0.3/20: 1.5 uA load} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=DETECT}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {1/1: trips at 0.75 to 0.92 V, above the shifters} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=DETECT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SENSED}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDDH}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDH}
T {0.3/10: 0.1 V hysteresis} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=DETECT}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=VDDH}
T {8/8: holds DETECT at VDDH on ramp} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=SENSED}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=DETECT}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDDH}
T {0.3/1: narrow, low crossover current} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=SENSED}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=DETECT}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VSS}
T {0.3/1: narrow, low crossover current} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=PWR_OK_N}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=SENSED}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=VDDH}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=VDDH}
T {1/0.5: logic} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=M7 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l27 lab=PWR_OK_N}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=SENSED}
C {lab_pin.sym} 320 250 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l30 lab=VSS}
T {0.5/0.6: logic} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l31 lab=PWR_OK}
C {lab_pin.sym} 580 220 0 0 {name=l32 lab=PWR_OK_N}
C {lab_pin.sym} 620 190 0 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=VDDH}
T {4/0.5: drives 5 ENH inputs} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 220 0 0 {name=M9 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l35 lab=PWR_OK}
C {lab_pin.sym} 880 220 0 0 {name=l36 lab=PWR_OK_N}
C {lab_pin.sym} 920 250 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l38 lab=VSS}
T {2/0.6: drives 5 ENH inputs} 860 270 0 0 0.2 0.2 {}

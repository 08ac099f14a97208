v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 30 0 0 {name=p2 lab=OUT}
C {opin.sym} -300 60 0 0 {name=p3 lab=OUT_N}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDH}
T {0.3/2: weak load, M3 wins at sf -20 C} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=OUT_N}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDH}
T {0.3/2: weak load, M4 wins at sf -20 C} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=OUT_N}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {2/0.6: three times the width that fails at sf -20 C} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=IN}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {2/0.6: common gate, pulls OUT into a low IN} 860 50 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1000 lab=IN}
C {ipin.sym} -300 30 0 0 {name=p1001 lab=ENH}
C {opin.sym} -300 60 0 0 {name=p1002 lab=OUT}
C {opin.sym} -300 90 0 0 {name=p1003 lab=OUT_N}
C {iopin.sym} -300 120 0 0 {name=p1004 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p1005 lab=VDDH}
C {iopin.sym} -300 180 0 0 {name=p1006 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IN_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {1/0.13: min size, VDD domain} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IN_N}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {0.5/0.13: min size, VDD domain} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=LB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=LA}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDH}
T {0.3/2: weak load, M5 wins at sf -20 C} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=LA}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=LB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDDH}
T {0.3/2: weak load, M6 wins at sf -20 C} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 w=8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=LA}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=IN_N}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {8/0.6: 0.28 V overdrive at sf, 5 ns} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 w=8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=LB}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=EN_SOURCE}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {8/0.6: 0.28 V overdrive at sf, 5 ns} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M7 w=8u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=EN_SOURCE}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ENH}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VSS}
T {8/0.6: in series with M6, full gate} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=M8 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l29 lab=LA}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=ENH_N}
C {lab_pin.sym} 320 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l32 lab=VSS}
T {1/0.6: ENH low: beats M3, OUT low} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 220 0 0 {name=M9 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 580 220 0 0 {name=l34 lab=ENH}
C {lab_pin.sym} 620 250 0 0 {name=l35 lab=ENH_N}
C {lab_pin.sym} 620 220 0 0 {name=l36 lab=VDDH}
T {1/0.5: drives M8 only} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 220 0 0 {name=M10 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l37 lab=ENH_N}
C {lab_pin.sym} 880 220 0 0 {name=l38 lab=ENH}
C {lab_pin.sym} 920 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l40 lab=VSS}
T {0.5/0.6: drives M8 only} 860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 220 0 0 {name=M11 w=3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 1180 220 0 0 {name=l42 lab=LB}
C {lab_pin.sym} 1220 250 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1220 220 0 0 {name=l44 lab=VDDH}
T {3/0.5: isolates latch from load} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=M12 w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1480 220 0 0 {name=l46 lab=LB}
C {lab_pin.sym} 1520 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l48 lab=VSS}
T {1.5/0.6: isolates latch from load} 1460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M13 w=3u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=VDDH}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=LA}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=OUT_N}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=VDDH}
T {3/0.5: isolates latch from load} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 440 0 0 {name=M14 w=1.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l53 lab=OUT_N}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=LA}
C {lab_pin.sym} 320 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 440 0 0 {name=l56 lab=VSS}
T {1.5/0.6: isolates latch from load} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M15 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=LA}
C {lab_pin.sym} -20 660 0 0 {name=l58 lab=LB}
C {lab_pin.sym} 20 690 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l60 lab=VSS}
T {2/0.6: holds LA at VSS as M5 turns off} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=M16 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l61 lab=LB}
C {lab_pin.sym} 280 660 0 0 {name=l62 lab=LA}
C {lab_pin.sym} 320 690 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l64 lab=VSS}
T {2/0.6: holds LB at VSS as M6 turns off} 260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=l65 lab=EN_SOURCE}
C {lab_pin.sym} 600 690 0 0 {name=l66 lab=VSS}
T {5x5: keeps EN_SOURCE above VSS as ENH's fall kicks it through M7} 560 710 0 0 0.2 0.2 {}

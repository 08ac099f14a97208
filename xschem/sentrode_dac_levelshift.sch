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
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDDH}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=LB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=LA}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDH}
T {0.5/1: weak load, M5 wins at sf -20 C} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDDH}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=LA}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=LB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDDH}
T {0.5/1: weak load, M6 wins at sf -20 C} 860 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 220 0 0 {name=M11 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l101 lab=VDDH}
C {lab_pin.sym} 1180 220 0 0 {name=l102 lab=LA}
C {lab_pin.sym} 1220 250 0 0 {name=l103 lab=LA_N}
C {lab_pin.sym} 1220 220 0 0 {name=l104 lab=VDDH}
T {1/0.5: inverter} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=M12 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l105 lab=LA_N}
C {lab_pin.sym} 1480 220 0 0 {name=l106 lab=LA}
C {lab_pin.sym} 1520 250 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l108 lab=VSS}
T {1/0.6: inverter} 1460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M13 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l109 lab=VDDH}
C {lab_pin.sym} -20 440 0 0 {name=l110 lab=LA_N}
C {lab_pin.sym} 20 470 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 20 440 0 0 {name=l112 lab=VDDH}
T {1/2: slow rise, switch opens late} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 440 0 0 {name=M14 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l113 lab=OUT}
C {lab_pin.sym} 280 440 0 0 {name=l114 lab=LA_N}
C {lab_pin.sym} 320 470 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 320 440 0 0 {name=l116 lab=VSS}
T {2/0.6: fast fall, switch closes early} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 440 0 0 {name=M15 w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l117 lab=VDDH}
C {lab_pin.sym} 580 440 0 0 {name=l118 lab=LB}
C {lab_pin.sym} 620 470 0 0 {name=l119 lab=LB_N}
C {lab_pin.sym} 620 440 0 0 {name=l120 lab=VDDH}
T {1/0.5: inverter} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 440 0 0 {name=M16 w=1u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l121 lab=LB_N}
C {lab_pin.sym} 880 440 0 0 {name=l122 lab=LB}
C {lab_pin.sym} 920 470 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 920 440 0 0 {name=l124 lab=VSS}
T {1/0.6: inverter} 860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 440 0 0 {name=M17 w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l125 lab=VDDH}
C {lab_pin.sym} 1180 440 0 0 {name=l126 lab=LB_N}
C {lab_pin.sym} 1220 470 0 0 {name=l127 lab=OUT_N}
C {lab_pin.sym} 1220 440 0 0 {name=l128 lab=VDDH}
T {1/2: slow rise, switch opens late} 1160 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 440 0 0 {name=M18 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l129 lab=OUT_N}
C {lab_pin.sym} 1480 440 0 0 {name=l130 lab=LB_N}
C {lab_pin.sym} 1520 470 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l132 lab=VSS}
T {2/0.6: fast fall, switch closes early} 1460 490 0 0 0.2 0.2 {}
T {OUT follows LA and OUT_N follows LB. The latch pulls one node low before the other rises, so a steering gate falls on the first event and rises on the second, and the switch that turns on closes first.} 0 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=M19 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l133 lab=LA}
C {lab_pin.sym} -20 760 0 0 {name=l134 lab=LB}
C {lab_pin.sym} 20 790 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 20 760 0 0 {name=l136 lab=VSS}
T {2/0.6: holds LA at VSS as M5 turns off} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 760 0 0 {name=M20 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l137 lab=LB}
C {lab_pin.sym} 280 760 0 0 {name=l138 lab=LA}
C {lab_pin.sym} 320 790 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 320 760 0 0 {name=l140 lab=VSS}
T {2/0.6: holds LB at VSS as M6 turns off} 260 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l141 lab=OUT_N}
C {lab_pin.sym} 600 790 0 0 {name=l142 lab=VDDH}
T {5x5: keeps OUT_N within VDDH as LB_N's rise kicks it through M17 and M18} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 760 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 730 0 0 {name=l143 lab=OUT}
C {lab_pin.sym} 900 790 0 0 {name=l144 lab=VDDH}
T {5x5: keeps OUT within VDDH as LA_N's rise kicks it through M13 and M14} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 760 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 730 0 0 {name=l145 lab=EN_SOURCE}
C {lab_pin.sym} 1200 790 0 0 {name=l146 lab=VSS}
T {5x5: keeps EN_SOURCE above VSS as ENH's fall kicks it through M7} 1160 810 0 0 0.2 0.2 {}

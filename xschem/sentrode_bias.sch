v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 30 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 60 0 0 {name=p3 lab=PWR_OK}
C {opin.sym} -400 90 0 0 {name=p4 lab=VSET}
C {opin.sym} -400 120 0 0 {name=p5 lab=IB_DAC}
C {opin.sym} -400 150 0 0 {name=p6 lab=IB_MAIN}
C {opin.sym} -400 180 0 0 {name=p7 lab=IB_SERVO}
C {opin.sym} -400 210 0 0 {name=p8 lab=ENH}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VDDH}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VSS}
T {enable} -100 -150 0 0 0.3 0.3 {}
C {xschem/sentrode_levelshift.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l12 lab=EN}
C {lab_pin.sym} -80 0 0 0 {name=l13 lab=PWR_OK}
C {lab_pin.sym} 80 -40 0 1 {name=l14 lab=ENH}
C {lab_pin.sym} 80 0 0 1 {name=l15 lab=ENH_N}
C {lab_pin.sym} 0 -100 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 0 100 0 0 {name=l18 lab=VSS}
T {ENH = EN and PWR_OK} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l19 lab=IREF}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=ENH_N}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l22 lab=VSS}
T {2/0.6: shunts IREF while off} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=GR}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=ENH_N}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=VSS}
T {1/0.6: clears GR while off} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=ENH}
C {lab_pin.sym} 920 -30 0 0 {name=l29 lab=VDDH}
C {lab_pin.sym} 920 0 0 1 {name=l30 lab=VDDH}
T {1/0.5: VSET copy off while off} 860 50 0 0 0.2 0.2 {}
T {reference and copies} -100 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=IREF}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=GR}
C {lab_pin.sym} 20 300 0 1 {name=l34 lab=VSS}
T {10/2: cascode diode} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=GR}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=GR}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l38 lab=VSS}
T {10/10: 0.6 % sigma per copy} -40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M6 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l39 lab=IB_DAC}
C {lab_pin.sym} 280 300 0 0 {name=l40 lab=IREF}
C {lab_pin.sym} 320 330 0 0 {name=l41 lab=ND}
C {lab_pin.sym} 320 300 0 1 {name=l42 lab=VSS}
T {10/2: same V_DS as M5} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M7 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l43 lab=ND}
C {lab_pin.sym} 280 500 0 0 {name=l44 lab=GR}
C {lab_pin.sym} 320 530 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l46 lab=VSS}
T {10/10: copy of M5} 260 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M8 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l47 lab=IB_MAIN}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=IREF}
C {lab_pin.sym} 620 330 0 0 {name=l49 lab=NM}
C {lab_pin.sym} 620 300 0 1 {name=l50 lab=VSS}
T {10/2: same V_DS as M5} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M9 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l51 lab=NM}
C {lab_pin.sym} 580 500 0 0 {name=l52 lab=GR}
C {lab_pin.sym} 620 530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l54 lab=VSS}
T {10/10: copy of M5} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M10 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l55 lab=IB_SERVO}
C {lab_pin.sym} 880 300 0 0 {name=l56 lab=IREF}
C {lab_pin.sym} 920 330 0 0 {name=l57 lab=NS}
C {lab_pin.sym} 920 300 0 1 {name=l58 lab=VSS}
T {10/2: same V_DS as M5} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M11 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l59 lab=NS}
C {lab_pin.sym} 880 500 0 0 {name=l60 lab=GR}
C {lab_pin.sym} 920 530 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l62 lab=VSS}
T {10/10: copy of M5} 860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M12 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l63 lab=PG}
C {lab_pin.sym} 1180 300 0 0 {name=l64 lab=IREF}
C {lab_pin.sym} 1220 330 0 0 {name=l65 lab=NP}
C {lab_pin.sym} 1220 300 0 1 {name=l66 lab=VSS}
T {10/2: same V_DS as M5} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M13 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l67 lab=NP}
C {lab_pin.sym} 1180 500 0 0 {name=l68 lab=GR}
C {lab_pin.sym} 1220 530 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l70 lab=VSS}
T {10/10: copy of M5} 1160 550 0 0 0.2 0.2 {}
T {set voltage} -100 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l71 lab=PG}
C {lab_pin.sym} -20 750 0 0 {name=l72 lab=PG}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=VDDH}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=VDDH}
T {4/8: long L, VSET copy} -40 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=M15 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l75 lab=VSET}
C {lab_pin.sym} 280 750 0 0 {name=l76 lab=PG}
C {lab_pin.sym} 320 720 0 0 {name=l77 lab=VDDH}
C {lab_pin.sym} 320 750 0 1 {name=l78 lab=VDDH}
T {4/8: 5 uA into R_SET} 260 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 750 0 0 {name=R1 w=1u l=61.64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 720 0 0 {name=l79 lab=VSET}
C {lab_pin.sym} 600 780 0 0 {name=l80 lab=VSS}
T {1/61.64: 16 kOhm, 80 mV} 560 800 0 0 0.2 0.2 {}
T {wire loads} -100 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l81 lab=VSET}
C {lab_pin.sym} 0 1030 0 0 {name=l82 lab=VSS}
T {50f: route estimate} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l83 lab=IB_DAC}
C {lab_pin.sym} 300 1030 0 0 {name=l84 lab=VSS}
T {40f: route estimate} 260 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l85 lab=IB_MAIN}
C {lab_pin.sym} 600 1030 0 0 {name=l86 lab=VSS}
T {30f: route estimate} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l87 lab=IB_SERVO}
C {lab_pin.sym} 900 1030 0 0 {name=l88 lab=VSS}
T {30f: route estimate} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l89 lab=ENH}
C {lab_pin.sym} 1200 1030 0 0 {name=l90 lab=VSS}
T {50f: route estimate} 1160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M16 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l91 lab=ND}
C {lab_pin.sym} -20 1100 0 0 {name=l92 lab=ENH_N}
C {lab_pin.sym} 20 1130 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l94 lab=VSS}
T {2/0.6: holds ND at VSS while GR falls} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=M17 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l95 lab=NM}
C {lab_pin.sym} 280 1100 0 0 {name=l96 lab=ENH_N}
C {lab_pin.sym} 320 1130 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l98 lab=VSS}
T {2/0.6: holds NM at VSS while GR falls} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=M18 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l99 lab=NS}
C {lab_pin.sym} 580 1100 0 0 {name=l100 lab=ENH_N}
C {lab_pin.sym} 620 1130 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l102 lab=VSS}
T {2/0.6: holds NS at VSS while GR falls} 560 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=M19 w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l103 lab=NP}
C {lab_pin.sym} 880 1100 0 0 {name=l104 lab=ENH_N}
C {lab_pin.sym} 920 1130 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=l106 lab=VSS}
T {2/0.6: holds NP at VSS while GR falls} 860 1150 0 0 0.2 0.2 {}

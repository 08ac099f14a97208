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
C {ipin.sym} -400 330 0 0 {name=p12 lab=TRIM0}
C {ipin.sym} -400 360 0 0 {name=p13 lab=TRIM1}
C {ipin.sym} -400 390 0 0 {name=p14 lab=TRIM2}
C {ipin.sym} -400 420 0 0 {name=p15 lab=TRIM3}
C {ipin.sym} -400 450 0 0 {name=p16 lab=TRIM4}
C {ipin.sym} -400 480 0 0 {name=p17 lab=TRIM5}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=GR}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=ENH_N}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l26 lab=VSS}
T {0.3/4: clears GR while off, slowly, so the trim legs' drains follow} 560 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=M7 l=10u w=9.165u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l43 lab=ND}
C {lab_pin.sym} 280 500 0 0 {name=l44 lab=GR}
C {lab_pin.sym} 320 530 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l46 lab=VSS}
T {9.165/10: IB_DAC less 32 steps} 260 550 0 0 0.2 0.2 {}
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
T {trim} -100 1300 0 0 0.3 0.3 {}
T {Each leg copies M5 at its density, so the steps follow IB_DAC over temperature.
The weights are widths at one length, each set in simulation for the narrow-width loss,
since fingers of the smallest leg's width would drift with temperature.
A leg is steered to ND or dumped to VDDH, so it stays in saturation and its drain never floats.} -100 1250 0 0 0.2 0.2 {}
C {xschem/sentrode_trim_levelshift.sym} 0 1450 0 0 {name=x2}
C {lab_pin.sym} -80 1410 0 0 {name=l107 lab=TRIM0}
C {lab_pin.sym} 80 1410 0 1 {name=l108 lab=TON0}
C {lab_pin.sym} 80 1450 0 1 {name=l109 lab=TOFF0}
C {lab_pin.sym} 0 1350 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 20 1350 0 0 {name=l111 lab=VDDH}
C {lab_pin.sym} 0 1550 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1650 0 0 {name=M20 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l113 lab=ND}
C {lab_pin.sym} -20 1650 0 0 {name=l114 lab=TON0}
C {lab_pin.sym} 20 1680 0 0 {name=l115 lab=TL0}
C {lab_pin.sym} 20 1650 0 1 {name=l116 lab=VSS}
T {0.5/0.6: to the DAC} -40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1850 0 0 {name=M26 w=0.3u l=80.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l117 lab=TL0}
C {lab_pin.sym} -20 1850 0 0 {name=l118 lab=GR}
C {lab_pin.sym} 20 1880 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1850 0 1 {name=l120 lab=VSS}
T {0.3/80.5: 1 step, 13.4 nA} -40 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l121 lab=TON0}
C {lab_pin.sym} 0 2030 0 0 {name=l122 lab=VSS}
T {10f: route estimate} -40 2050 0 0 0.2 0.2 {}
C {xschem/sentrode_trim_levelshift.sym} 300 1450 0 0 {name=x3}
C {lab_pin.sym} 220 1410 0 0 {name=l123 lab=TRIM1}
C {lab_pin.sym} 380 1410 0 1 {name=l124 lab=TON1}
C {lab_pin.sym} 380 1450 0 1 {name=l125 lab=TOFF1}
C {lab_pin.sym} 300 1350 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 320 1350 0 0 {name=l127 lab=VDDH}
C {lab_pin.sym} 300 1550 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1650 0 0 {name=M21 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1620 0 0 {name=l129 lab=ND}
C {lab_pin.sym} 280 1650 0 0 {name=l130 lab=TON1}
C {lab_pin.sym} 320 1680 0 0 {name=l131 lab=TL1}
C {lab_pin.sym} 320 1650 0 1 {name=l132 lab=VSS}
T {0.5/0.6: to the DAC} 260 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1850 0 0 {name=M27 w=0.555u l=80.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1820 0 0 {name=l133 lab=TL1}
C {lab_pin.sym} 280 1850 0 0 {name=l134 lab=GR}
C {lab_pin.sym} 320 1880 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 320 1850 0 1 {name=l136 lab=VSS}
T {0.555/80.5: 2 steps} 260 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2000 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l137 lab=TON1}
C {lab_pin.sym} 300 2030 0 0 {name=l138 lab=VSS}
T {10f: route estimate} 260 2050 0 0 0.2 0.2 {}
C {xschem/sentrode_trim_levelshift.sym} 600 1450 0 0 {name=x4}
C {lab_pin.sym} 520 1410 0 0 {name=l139 lab=TRIM2}
C {lab_pin.sym} 680 1410 0 1 {name=l140 lab=TON2}
C {lab_pin.sym} 680 1450 0 1 {name=l141 lab=TOFF2}
C {lab_pin.sym} 600 1350 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 620 1350 0 0 {name=l143 lab=VDDH}
C {lab_pin.sym} 600 1550 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1650 0 0 {name=M22 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1620 0 0 {name=l145 lab=ND}
C {lab_pin.sym} 580 1650 0 0 {name=l146 lab=TON2}
C {lab_pin.sym} 620 1680 0 0 {name=l147 lab=TL2}
C {lab_pin.sym} 620 1650 0 1 {name=l148 lab=VSS}
T {0.5/0.6: to the DAC} 560 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1850 0 0 {name=M28 w=1.02u l=80.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1820 0 0 {name=l149 lab=TL2}
C {lab_pin.sym} 580 1850 0 0 {name=l150 lab=GR}
C {lab_pin.sym} 620 1880 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 620 1850 0 1 {name=l152 lab=VSS}
T {1.02/80.5: 4 steps} 560 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l153 lab=TON2}
C {lab_pin.sym} 600 2030 0 0 {name=l154 lab=VSS}
T {10f: route estimate} 560 2050 0 0 0.2 0.2 {}
C {xschem/sentrode_trim_levelshift.sym} 900 1450 0 0 {name=x5}
C {lab_pin.sym} 820 1410 0 0 {name=l155 lab=TRIM3}
C {lab_pin.sym} 980 1410 0 1 {name=l156 lab=TON3}
C {lab_pin.sym} 980 1450 0 1 {name=l157 lab=TOFF3}
C {lab_pin.sym} 900 1350 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 920 1350 0 0 {name=l159 lab=VDDH}
C {lab_pin.sym} 900 1550 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1650 0 0 {name=M23 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 0 {name=l161 lab=ND}
C {lab_pin.sym} 880 1650 0 0 {name=l162 lab=TON3}
C {lab_pin.sym} 920 1680 0 0 {name=l163 lab=TL3}
C {lab_pin.sym} 920 1650 0 1 {name=l164 lab=VSS}
T {0.5/0.6: to the DAC} 860 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1850 0 0 {name=M29 w=1.885u l=80.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 0 {name=l165 lab=TL3}
C {lab_pin.sym} 880 1850 0 0 {name=l166 lab=GR}
C {lab_pin.sym} 920 1880 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 920 1850 0 1 {name=l168 lab=VSS}
T {1.885/80.5: 8 steps} 860 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2000 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l169 lab=TON3}
C {lab_pin.sym} 900 2030 0 0 {name=l170 lab=VSS}
T {10f: route estimate} 860 2050 0 0 0.2 0.2 {}
C {xschem/sentrode_trim_levelshift.sym} 1200 1450 0 0 {name=x6}
C {lab_pin.sym} 1120 1410 0 0 {name=l171 lab=TRIM4}
C {lab_pin.sym} 1280 1410 0 1 {name=l172 lab=TON4}
C {lab_pin.sym} 1280 1450 0 1 {name=l173 lab=TOFF4}
C {lab_pin.sym} 1200 1350 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1220 1350 0 0 {name=l175 lab=VDDH}
C {lab_pin.sym} 1200 1550 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1650 0 0 {name=M24 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1620 0 0 {name=l177 lab=ND}
C {lab_pin.sym} 1180 1650 0 0 {name=l178 lab=TON4}
C {lab_pin.sym} 1220 1680 0 0 {name=l179 lab=TL4}
C {lab_pin.sym} 1220 1650 0 1 {name=l180 lab=VSS}
T {0.5/0.6: to the DAC} 1160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1850 0 0 {name=M30 w=3.57u l=80.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1820 0 0 {name=l181 lab=TL4}
C {lab_pin.sym} 1180 1850 0 0 {name=l182 lab=GR}
C {lab_pin.sym} 1220 1880 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 1850 0 1 {name=l184 lab=VSS}
T {3.57/80.5: 16 steps} 1160 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l185 lab=TON4}
C {lab_pin.sym} 1200 2030 0 0 {name=l186 lab=VSS}
T {10f: route estimate} 1160 2050 0 0 0.2 0.2 {}
C {xschem/sentrode_trim_levelshift.sym} 1500 1450 0 0 {name=x7}
C {lab_pin.sym} 1420 1410 0 0 {name=l187 lab=TRIM5}
C {lab_pin.sym} 1580 1410 0 1 {name=l188 lab=TON5}
C {lab_pin.sym} 1580 1450 0 1 {name=l189 lab=TOFF5}
C {lab_pin.sym} 1500 1350 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1520 1350 0 0 {name=l191 lab=VDDH}
C {lab_pin.sym} 1500 1550 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1650 0 0 {name=M25 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 0 {name=l193 lab=ND}
C {lab_pin.sym} 1480 1650 0 0 {name=l194 lab=TOFF5}
C {lab_pin.sym} 1520 1680 0 0 {name=l195 lab=TL5}
C {lab_pin.sym} 1520 1650 0 1 {name=l196 lab=VSS}
T {0.5/0.6: to the DAC} 1460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1850 0 0 {name=M31 w=6.9u l=80.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1820 0 0 {name=l197 lab=TL5}
C {lab_pin.sym} 1480 1850 0 0 {name=l198 lab=GR}
C {lab_pin.sym} 1520 1880 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1520 1850 0 1 {name=l200 lab=VSS}
T {6.9/80.5: 32 steps, on while TRIM5 is low} 1460 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l201 lab=TOFF5}
C {lab_pin.sym} 1500 2030 0 0 {name=l202 lab=VSS}
T {10f: route estimate} 1460 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 1650 0 0 {name=M32 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1620 0 0 {name=l300 lab=VDDH}
C {lab_pin.sym} 130 1650 0 0 {name=l301 lab=TON0}
C {lab_pin.sym} 170 1680 0 0 {name=l302 lab=TL0}
C {lab_pin.sym} 170 1650 0 1 {name=l303 lab=VDDH}
T {0.5/0.5: dump to VDDH} 110 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1650 0 0 {name=M33 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1620 0 0 {name=l304 lab=VDDH}
C {lab_pin.sym} 430 1650 0 0 {name=l305 lab=TON1}
C {lab_pin.sym} 470 1680 0 0 {name=l306 lab=TL1}
C {lab_pin.sym} 470 1650 0 1 {name=l307 lab=VDDH}
T {0.5/0.5: dump to VDDH} 410 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1650 0 0 {name=M34 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1620 0 0 {name=l308 lab=VDDH}
C {lab_pin.sym} 730 1650 0 0 {name=l309 lab=TON2}
C {lab_pin.sym} 770 1680 0 0 {name=l310 lab=TL2}
C {lab_pin.sym} 770 1650 0 1 {name=l311 lab=VDDH}
T {0.5/0.5: dump to VDDH} 710 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 1650 0 0 {name=M35 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1620 0 0 {name=l312 lab=VDDH}
C {lab_pin.sym} 1030 1650 0 0 {name=l313 lab=TON3}
C {lab_pin.sym} 1070 1680 0 0 {name=l314 lab=TL3}
C {lab_pin.sym} 1070 1650 0 1 {name=l315 lab=VDDH}
T {0.5/0.5: dump to VDDH} 1010 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 1650 0 0 {name=M36 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1620 0 0 {name=l316 lab=VDDH}
C {lab_pin.sym} 1330 1650 0 0 {name=l317 lab=TON4}
C {lab_pin.sym} 1370 1680 0 0 {name=l318 lab=TL4}
C {lab_pin.sym} 1370 1650 0 1 {name=l319 lab=VDDH}
T {0.5/0.5: dump to VDDH} 1310 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 1650 0 0 {name=M37 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1620 0 0 {name=l320 lab=VDDH}
C {lab_pin.sym} 1630 1650 0 0 {name=l321 lab=TOFF5}
C {lab_pin.sym} 1670 1680 0 0 {name=l322 lab=TL5}
C {lab_pin.sym} 1670 1650 0 1 {name=l323 lab=VDDH}
T {0.5/0.5: dump to VDDH} 1610 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 2200 0 0 {name=M38 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 2170 0 0 {name=l324 lab=ND}
C {lab_pin.sym} 130 2200 0 0 {name=l325 lab=TOFF0}
C {lab_pin.sym} 170 2230 0 0 {name=l326 lab=TL0}
C {lab_pin.sym} 170 2200 0 1 {name=l327 lab=VDDH}
T {0.5/0.5: pass beside the switch, holds TL0 at ND} 110 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 2200 0 0 {name=M39 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2170 0 0 {name=l328 lab=ND}
C {lab_pin.sym} 430 2200 0 0 {name=l329 lab=TOFF1}
C {lab_pin.sym} 470 2230 0 0 {name=l330 lab=TL1}
C {lab_pin.sym} 470 2200 0 1 {name=l331 lab=VDDH}
T {0.5/0.5: pass beside the switch, holds TL1 at ND} 410 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 2200 0 0 {name=M40 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 2170 0 0 {name=l332 lab=ND}
C {lab_pin.sym} 730 2200 0 0 {name=l333 lab=TOFF2}
C {lab_pin.sym} 770 2230 0 0 {name=l334 lab=TL2}
C {lab_pin.sym} 770 2200 0 1 {name=l335 lab=VDDH}
T {0.5/0.5: pass beside the switch, holds TL2 at ND} 710 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 2200 0 0 {name=M41 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 2170 0 0 {name=l336 lab=ND}
C {lab_pin.sym} 1030 2200 0 0 {name=l337 lab=TOFF3}
C {lab_pin.sym} 1070 2230 0 0 {name=l338 lab=TL3}
C {lab_pin.sym} 1070 2200 0 1 {name=l339 lab=VDDH}
T {0.5/0.5: pass beside the switch, holds TL3 at ND} 1010 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 2200 0 0 {name=M42 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2170 0 0 {name=l340 lab=ND}
C {lab_pin.sym} 1330 2200 0 0 {name=l341 lab=TOFF4}
C {lab_pin.sym} 1370 2230 0 0 {name=l342 lab=TL4}
C {lab_pin.sym} 1370 2200 0 1 {name=l343 lab=VDDH}
T {0.5/0.5: pass beside the switch, holds TL4 at ND} 1310 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 2200 0 0 {name=M43 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 2170 0 0 {name=l344 lab=ND}
C {lab_pin.sym} 1630 2200 0 0 {name=l345 lab=TON5}
C {lab_pin.sym} 1670 2230 0 0 {name=l346 lab=TL5}
C {lab_pin.sym} 1670 2200 0 1 {name=l347 lab=VDDH}
T {0.5/0.5: pass beside the switch, holds TL5 at ND} 1610 2250 0 0 0.2 0.2 {}

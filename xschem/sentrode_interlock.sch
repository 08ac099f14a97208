v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1000 lab=CATH_H}
C {ipin.sym} -300 30 0 0 {name=p1001 lab=CATH_HN}
C {ipin.sym} -300 60 0 0 {name=p1002 lab=ANOD_H}
C {ipin.sym} -300 90 0 0 {name=p1003 lab=ANOD_HN}
C {ipin.sym} -300 120 0 0 {name=p1004 lab=DUMP_H}
C {ipin.sym} -300 150 0 0 {name=p1005 lab=SHORT_HN}
C {ipin.sym} -300 180 0 0 {name=p1006 lab=PWR_OK}
C {opin.sym} -300 210 0 0 {name=p1007 lab=GATE_HIGH_ACT}
C {opin.sym} -300 240 0 0 {name=p1008 lab=GATE_HIGH_RET}
C {opin.sym} -300 270 0 0 {name=p1009 lab=GATE_LOW_ACT}
C {opin.sym} -300 300 0 0 {name=p1010 lab=GATE_LOW_RET}
C {opin.sym} -300 330 0 0 {name=p1011 lab=GATE_DUMP}
C {opin.sym} -300 360 0 0 {name=p1012 lab=GATE_SHORT_ACT}
C {opin.sym} -300 390 0 0 {name=p1013 lab=GATE_SHORT_RET}
C {iopin.sym} -300 420 0 0 {name=p1014 lab=VDDH}
C {iopin.sym} -300 450 0 0 {name=p1015 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SHORT_REQUEST}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SHORT_HN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDH}
T {1/0.5: logic} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=SHORT_REQUEST}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PWR_OK}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDDH}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDH}
T {1/0.5: logic} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=SHORT_REQUEST}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SHORT_HN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SHORT_REQUEST_STACK}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {1/0.6: logic} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=SHORT_REQUEST_STACK}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PWR_OK}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {1/0.6: logic} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=SHORT_REQUEST}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDDH}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDDH}
T {1/0.5: logic} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=SHORT_REQUEST}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {0.5/0.6: logic} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=HIGH_REQUEST_ACT_N_PULLUP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ANOD_H}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=VDDH}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDDH}
T {2/0.5: logic} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=HIGH_REQUEST_ACT_N}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=DUMP_H}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=HIGH_REQUEST_ACT_N_PULLUP}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDDH}
T {2/0.5: logic} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=HIGH_REQUEST_ACT_N}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=HOLD_RET}
C {lab_pin.sym} 20 190 0 0 {name=l35 lab=HIGH_REQUEST_ACT_N_PULLUP}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=VDDH}
T {2/0.5: logic} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l37 lab=HIGH_REQUEST_ACT_N}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=ANOD_H}
C {lab_pin.sym} 320 250 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l40 lab=VSS}
T {0.5/0.6: logic} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l41 lab=HIGH_REQUEST_ACT_N}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=DUMP_H}
C {lab_pin.sym} 620 250 0 0 {name=l43 lab=HIGH_REQUEST_ACT_N_STACK}
C {lab_pin.sym} 620 220 0 0 {name=l44 lab=VSS}
T {1/0.6: logic} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 220 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l45 lab=HIGH_REQUEST_ACT_N_STACK}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=HOLD_RET}
C {lab_pin.sym} 920 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l48 lab=VSS}
T {1/0.6: logic} 860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 220 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l49 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 1180 220 0 0 {name=l50 lab=HIGH_REQUEST_ACT_N}
C {lab_pin.sym} 1220 190 0 0 {name=l51 lab=VDDH}
C {lab_pin.sym} 1220 220 0 0 {name=l52 lab=VDDH}
T {1/0.5: logic} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=M14 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=HIGH_REQUEST_ACT_N}
C {lab_pin.sym} 1520 250 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l56 lab=VSS}
T {0.5/0.6: logic} 1460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l57 lab=HIGH_ON_ACT}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 1820 190 0 0 {name=l59 lab=VDDH}
C {lab_pin.sym} 1820 220 0 0 {name=l60 lab=VDDH}
T {2/0.5: trip near 2/3 VDDH} 1760 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 220 0 0 {name=M16 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l61 lab=HIGH_ON_ACT}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 2120 250 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l64 lab=VSS}
T {0.3/3: trip near 2/3 VDDH} 2060 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=SHORT_PRE_ACT_STACK}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 20 410 0 0 {name=l67 lab=VDDH}
C {lab_pin.sym} 20 440 0 0 {name=l68 lab=VDDH}
T {2/0.5: logic} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 440 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 280 440 0 0 {name=l70 lab=HIGH_ON_ACT}
C {lab_pin.sym} 320 410 0 0 {name=l71 lab=SHORT_PRE_ACT_STACK}
C {lab_pin.sym} 320 440 0 0 {name=l72 lab=VDDH}
T {2/0.5: logic} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=M19 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l73 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 580 440 0 0 {name=l74 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 620 470 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 440 0 0 {name=l76 lab=VSS}
T {0.5/0.6: logic} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 440 0 0 {name=M20 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l77 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 880 440 0 0 {name=l78 lab=HIGH_ON_ACT}
C {lab_pin.sym} 920 470 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 440 0 0 {name=l80 lab=VSS}
T {0.5/0.6: logic} 860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 440 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l81 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 1220 410 0 0 {name=l83 lab=VDDH}
C {lab_pin.sym} 1220 440 0 0 {name=l84 lab=VDDH}
T {1/0.5: logic} 1160 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 440 0 0 {name=M22 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l85 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 1480 440 0 0 {name=l86 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 1520 470 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l88 lab=VSS}
T {0.5/0.6: logic} 1460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=M23 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l89 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 1780 440 0 0 {name=l90 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 1820 410 0 0 {name=l91 lab=VDDH}
C {lab_pin.sym} 1820 440 0 0 {name=l92 lab=VDDH}
T {6/0.5: 0.3 pF gate in 5 ns} 1760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 440 0 0 {name=M24 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 0 {name=l93 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 2080 440 0 0 {name=l94 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 2120 470 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 440 0 0 {name=l96 lab=VSS}
T {3/0.6: 0.3 pF gate in 5 ns} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=M25 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=SHORT_OFF_ACT}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VDDH}
C {lab_pin.sym} 20 660 0 0 {name=l100 lab=VDDH}
T {0.3/4: trip near 1/5 VDDH} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=M26 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 280 660 0 0 {name=l102 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 320 690 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l104 lab=VSS}
T {2/0.6: trip near 1/5 VDDH} 260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 660 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l105 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 580 660 0 0 {name=l106 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=VDDH}
C {lab_pin.sym} 620 660 0 0 {name=l108 lab=VDDH}
T {1/0.5: logic} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 660 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l109 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 880 660 0 0 {name=l110 lab=CATH_HN}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=VDDH}
C {lab_pin.sym} 920 660 0 0 {name=l112 lab=VDDH}
T {1/0.5: logic} 860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 660 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l113 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 1180 660 0 0 {name=l114 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=VDDH}
C {lab_pin.sym} 1220 660 0 0 {name=l116 lab=VDDH}
T {1/0.5: logic} 1160 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 660 0 0 {name=M30 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l117 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 1480 660 0 0 {name=l118 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 1520 690 0 0 {name=l119 lab=HIGH_PRE_ACT_STACK1}
C {lab_pin.sym} 1520 660 0 0 {name=l120 lab=VSS}
T {1.5/0.6: logic} 1460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=M31 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l121 lab=HIGH_PRE_ACT_STACK1}
C {lab_pin.sym} 1780 660 0 0 {name=l122 lab=CATH_HN}
C {lab_pin.sym} 1820 690 0 0 {name=l123 lab=HIGH_PRE_ACT_STACK2}
C {lab_pin.sym} 1820 660 0 0 {name=l124 lab=VSS}
T {1.5/0.6: logic} 1760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 660 0 0 {name=M32 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=HIGH_PRE_ACT_STACK2}
C {lab_pin.sym} 2080 660 0 0 {name=l126 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 2120 690 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 660 0 0 {name=l128 lab=VSS}
T {1.5/0.6: logic} 2060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l129 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 20 850 0 0 {name=l131 lab=VDDH}
C {lab_pin.sym} 20 880 0 0 {name=l132 lab=VDDH}
T {2/0.5: logic} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=M34 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l133 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 280 880 0 0 {name=l134 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 320 910 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l136 lab=VSS}
T {1/0.6: logic} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 880 0 0 {name=M35 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 0 {name=l137 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 580 880 0 0 {name=l138 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 620 850 0 0 {name=l139 lab=VDDH}
C {lab_pin.sym} 620 880 0 0 {name=l140 lab=VDDH}
T {12/0.5: 0.6 pF gate in 5 ns} 560 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 880 0 0 {name=M36 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l141 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 880 880 0 0 {name=l142 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 920 910 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l144 lab=VSS}
T {6/0.6: 0.6 pF gate in 5 ns} 860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 880 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 0 {name=l145 lab=LOW_OFF_ACT}
C {lab_pin.sym} 1180 880 0 0 {name=l146 lab=GATE_LOW_ACT}
C {lab_pin.sym} 1220 850 0 0 {name=l147 lab=VDDH}
C {lab_pin.sym} 1220 880 0 0 {name=l148 lab=VDDH}
T {2/0.5: trip near 2/3 VDDH} 1160 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 880 0 0 {name=M38 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l149 lab=LOW_OFF_ACT}
C {lab_pin.sym} 1480 880 0 0 {name=l150 lab=GATE_LOW_ACT}
C {lab_pin.sym} 1520 910 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l152 lab=VSS}
T {0.3/3: trip near 2/3 VDDH} 1460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 880 0 0 {name=M39 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 910 0 0 {name=l153 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 1780 880 0 0 {name=l154 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 1820 850 0 0 {name=l155 lab=VDDH}
C {lab_pin.sym} 1820 880 0 0 {name=l156 lab=VDDH}
T {0.3/4: trip near 1/5 VDDH} 1760 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 880 0 0 {name=M40 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l157 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 2080 880 0 0 {name=l158 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 2120 910 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 880 0 0 {name=l160 lab=VSS}
T {2/0.6: trip near 1/5 VDDH} 2060 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l161 lab=HIGH_REQUEST_RET_N_PULLUP}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=CATH_H}
C {lab_pin.sym} 20 1070 0 0 {name=l163 lab=VDDH}
C {lab_pin.sym} 20 1100 0 0 {name=l164 lab=VDDH}
T {2/0.5: logic} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 0 {name=l165 lab=HIGH_REQUEST_RET_N}
C {lab_pin.sym} 280 1100 0 0 {name=l166 lab=DUMP_H}
C {lab_pin.sym} 320 1070 0 0 {name=l167 lab=HIGH_REQUEST_RET_N_PULLUP}
C {lab_pin.sym} 320 1100 0 0 {name=l168 lab=VDDH}
T {2/0.5: logic} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=M43 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l169 lab=HIGH_REQUEST_RET_N}
C {lab_pin.sym} 580 1100 0 0 {name=l170 lab=HOLD_ACT}
C {lab_pin.sym} 620 1070 0 0 {name=l171 lab=HIGH_REQUEST_RET_N_PULLUP}
C {lab_pin.sym} 620 1100 0 0 {name=l172 lab=VDDH}
T {2/0.5: logic} 560 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1100 0 0 {name=M44 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l173 lab=HIGH_REQUEST_RET_N}
C {lab_pin.sym} 880 1100 0 0 {name=l174 lab=CATH_H}
C {lab_pin.sym} 920 1130 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 920 1100 0 0 {name=l176 lab=VSS}
T {0.5/0.6: logic} 860 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=M45 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l177 lab=HIGH_REQUEST_RET_N}
C {lab_pin.sym} 1180 1100 0 0 {name=l178 lab=DUMP_H}
C {lab_pin.sym} 1220 1130 0 0 {name=l179 lab=HIGH_REQUEST_RET_N_STACK}
C {lab_pin.sym} 1220 1100 0 0 {name=l180 lab=VSS}
T {1/0.6: logic} 1160 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=M46 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l181 lab=HIGH_REQUEST_RET_N_STACK}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 lab=HOLD_ACT}
C {lab_pin.sym} 1520 1130 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l184 lab=VSS}
T {1/0.6: logic} 1460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=M47 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l185 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 1780 1100 0 0 {name=l186 lab=HIGH_REQUEST_RET_N}
C {lab_pin.sym} 1820 1070 0 0 {name=l187 lab=VDDH}
C {lab_pin.sym} 1820 1100 0 0 {name=l188 lab=VDDH}
T {1/0.5: logic} 1760 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1100 0 0 {name=M48 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l189 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 2080 1100 0 0 {name=l190 lab=HIGH_REQUEST_RET_N}
C {lab_pin.sym} 2120 1130 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2120 1100 0 0 {name=l192 lab=VSS}
T {0.5/0.6: logic} 2060 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M49 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l193 lab=HIGH_ON_RET}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=GATE_HIGH_RET}
C {lab_pin.sym} 20 1290 0 0 {name=l195 lab=VDDH}
C {lab_pin.sym} 20 1320 0 0 {name=l196 lab=VDDH}
T {2/0.5: trip near 2/3 VDDH} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1320 0 0 {name=M50 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l197 lab=HIGH_ON_RET}
C {lab_pin.sym} 280 1320 0 0 {name=l198 lab=GATE_HIGH_RET}
C {lab_pin.sym} 320 1350 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 320 1320 0 0 {name=l200 lab=VSS}
T {0.3/3: trip near 2/3 VDDH} 260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1320 0 0 {name=M51 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 0 {name=l201 lab=SHORT_PRE_RET_STACK}
C {lab_pin.sym} 580 1320 0 0 {name=l202 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 620 1290 0 0 {name=l203 lab=VDDH}
C {lab_pin.sym} 620 1320 0 0 {name=l204 lab=VDDH}
T {2/0.5: logic} 560 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1320 0 0 {name=M52 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l205 lab=SHORT_PRE_RET}
C {lab_pin.sym} 880 1320 0 0 {name=l206 lab=HIGH_ON_RET}
C {lab_pin.sym} 920 1290 0 0 {name=l207 lab=SHORT_PRE_RET_STACK}
C {lab_pin.sym} 920 1320 0 0 {name=l208 lab=VDDH}
T {2/0.5: logic} 860 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1320 0 0 {name=M53 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l209 lab=SHORT_PRE_RET}
C {lab_pin.sym} 1180 1320 0 0 {name=l210 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 1220 1350 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1220 1320 0 0 {name=l212 lab=VSS}
T {0.5/0.6: logic} 1160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1320 0 0 {name=M54 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l213 lab=SHORT_PRE_RET}
C {lab_pin.sym} 1480 1320 0 0 {name=l214 lab=HIGH_ON_RET}
C {lab_pin.sym} 1520 1350 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=l216 lab=VSS}
T {0.5/0.6: logic} 1460 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1320 0 0 {name=M55 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 0 {name=l217 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 1780 1320 0 0 {name=l218 lab=SHORT_PRE_RET}
C {lab_pin.sym} 1820 1290 0 0 {name=l219 lab=VDDH}
C {lab_pin.sym} 1820 1320 0 0 {name=l220 lab=VDDH}
T {1/0.5: logic} 1760 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1320 0 0 {name=M56 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l221 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 2080 1320 0 0 {name=l222 lab=SHORT_PRE_RET}
C {lab_pin.sym} 2120 1350 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2120 1320 0 0 {name=l224 lab=VSS}
T {0.5/0.6: logic} 2060 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=M57 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l225 lab=GATE_SHORT_RET}
C {lab_pin.sym} -20 1540 0 0 {name=l226 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 20 1510 0 0 {name=l227 lab=VDDH}
C {lab_pin.sym} 20 1540 0 0 {name=l228 lab=VDDH}
T {6/0.5: 0.3 pF gate in 5 ns} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=M58 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l229 lab=GATE_SHORT_RET}
C {lab_pin.sym} 280 1540 0 0 {name=l230 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 320 1570 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 320 1540 0 0 {name=l232 lab=VSS}
T {3/0.6: 0.3 pF gate in 5 ns} 260 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1540 0 0 {name=M59 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l233 lab=SHORT_OFF_RET}
C {lab_pin.sym} 580 1540 0 0 {name=l234 lab=GATE_SHORT_RET}
C {lab_pin.sym} 620 1510 0 0 {name=l235 lab=VDDH}
C {lab_pin.sym} 620 1540 0 0 {name=l236 lab=VDDH}
T {0.3/4: trip near 1/5 VDDH} 560 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1540 0 0 {name=M60 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 0 {name=l237 lab=SHORT_OFF_RET}
C {lab_pin.sym} 880 1540 0 0 {name=l238 lab=GATE_SHORT_RET}
C {lab_pin.sym} 920 1570 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 920 1540 0 0 {name=l240 lab=VSS}
T {2/0.6: trip near 1/5 VDDH} 860 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1540 0 0 {name=M61 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l241 lab=HIGH_PRE_RET}
C {lab_pin.sym} 1180 1540 0 0 {name=l242 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 1220 1510 0 0 {name=l243 lab=VDDH}
C {lab_pin.sym} 1220 1540 0 0 {name=l244 lab=VDDH}
T {1/0.5: logic} 1160 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1540 0 0 {name=M62 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l245 lab=HIGH_PRE_RET}
C {lab_pin.sym} 1480 1540 0 0 {name=l246 lab=ANOD_HN}
C {lab_pin.sym} 1520 1510 0 0 {name=l247 lab=VDDH}
C {lab_pin.sym} 1520 1540 0 0 {name=l248 lab=VDDH}
T {1/0.5: logic} 1460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1540 0 0 {name=M63 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l249 lab=HIGH_PRE_RET}
C {lab_pin.sym} 1780 1540 0 0 {name=l250 lab=SHORT_OFF_RET}
C {lab_pin.sym} 1820 1510 0 0 {name=l251 lab=VDDH}
C {lab_pin.sym} 1820 1540 0 0 {name=l252 lab=VDDH}
T {1/0.5: logic} 1760 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1540 0 0 {name=M64 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 0 {name=l253 lab=HIGH_PRE_RET}
C {lab_pin.sym} 2080 1540 0 0 {name=l254 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 2120 1570 0 0 {name=l255 lab=HIGH_PRE_RET_STACK1}
C {lab_pin.sym} 2120 1540 0 0 {name=l256 lab=VSS}
T {1.5/0.6: logic} 2060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=M65 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l257 lab=HIGH_PRE_RET_STACK1}
C {lab_pin.sym} -20 1760 0 0 {name=l258 lab=ANOD_HN}
C {lab_pin.sym} 20 1790 0 0 {name=l259 lab=HIGH_PRE_RET_STACK2}
C {lab_pin.sym} 20 1760 0 0 {name=l260 lab=VSS}
T {1.5/0.6: logic} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1760 0 0 {name=M66 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l261 lab=HIGH_PRE_RET_STACK2}
C {lab_pin.sym} 280 1760 0 0 {name=l262 lab=SHORT_OFF_RET}
C {lab_pin.sym} 320 1790 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 320 1760 0 0 {name=l264 lab=VSS}
T {1.5/0.6: logic} 260 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=M67 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l265 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 580 1760 0 0 {name=l266 lab=HIGH_PRE_RET}
C {lab_pin.sym} 620 1730 0 0 {name=l267 lab=VDDH}
C {lab_pin.sym} 620 1760 0 0 {name=l268 lab=VDDH}
T {2/0.5: logic} 560 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1760 0 0 {name=M68 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l269 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 880 1760 0 0 {name=l270 lab=HIGH_PRE_RET}
C {lab_pin.sym} 920 1790 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 920 1760 0 0 {name=l272 lab=VSS}
T {1/0.6: logic} 860 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1760 0 0 {name=M69 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l273 lab=GATE_HIGH_RET}
C {lab_pin.sym} 1180 1760 0 0 {name=l274 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 1220 1730 0 0 {name=l275 lab=VDDH}
C {lab_pin.sym} 1220 1760 0 0 {name=l276 lab=VDDH}
T {12/0.5: 0.6 pF gate in 5 ns} 1160 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1760 0 0 {name=M70 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l277 lab=GATE_HIGH_RET}
C {lab_pin.sym} 1480 1760 0 0 {name=l278 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 1520 1790 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1520 1760 0 0 {name=l280 lab=VSS}
T {6/0.6: 0.6 pF gate in 5 ns} 1460 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1760 0 0 {name=M71 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l281 lab=LOW_OFF_RET}
C {lab_pin.sym} 1780 1760 0 0 {name=l282 lab=GATE_LOW_RET}
C {lab_pin.sym} 1820 1730 0 0 {name=l283 lab=VDDH}
C {lab_pin.sym} 1820 1760 0 0 {name=l284 lab=VDDH}
T {2/0.5: trip near 2/3 VDDH} 1760 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1760 0 0 {name=M72 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 0 {name=l285 lab=LOW_OFF_RET}
C {lab_pin.sym} 2080 1760 0 0 {name=l286 lab=GATE_LOW_RET}
C {lab_pin.sym} 2120 1790 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 2120 1760 0 0 {name=l288 lab=VSS}
T {0.3/3: trip near 2/3 VDDH} 2060 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=M73 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l289 lab=HIGH_FULL_RET}
C {lab_pin.sym} -20 1980 0 0 {name=l290 lab=GATE_HIGH_RET}
C {lab_pin.sym} 20 1950 0 0 {name=l291 lab=VDDH}
C {lab_pin.sym} 20 1980 0 0 {name=l292 lab=VDDH}
T {0.3/4: trip near 1/5 VDDH} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1980 0 0 {name=M74 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l293 lab=HIGH_FULL_RET}
C {lab_pin.sym} 280 1980 0 0 {name=l294 lab=GATE_HIGH_RET}
C {lab_pin.sym} 320 2010 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 320 1980 0 0 {name=l296 lab=VSS}
T {2/0.6: trip near 1/5 VDDH} 260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1980 0 0 {name=M75 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 0 {name=l297 lab=DUMP_ON_N_PULLUP1}
C {lab_pin.sym} 580 1980 0 0 {name=l298 lab=DUMP_H}
C {lab_pin.sym} 620 1950 0 0 {name=l299 lab=VDDH}
C {lab_pin.sym} 620 1980 0 0 {name=l300 lab=VDDH}
T {3/0.5: logic} 560 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1980 0 0 {name=M76 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2010 0 0 {name=l301 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 880 1980 0 0 {name=l302 lab=CATH_H}
C {lab_pin.sym} 920 1950 0 0 {name=l303 lab=DUMP_ON_N_PULLUP1}
C {lab_pin.sym} 920 1980 0 0 {name=l304 lab=VDDH}
T {3/0.5: logic} 860 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1980 0 0 {name=M77 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 0 0 {name=l305 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 1180 1980 0 0 {name=l306 lab=LOW_OFF_ACT}
C {lab_pin.sym} 1220 1950 0 0 {name=l307 lab=DUMP_ON_N_PULLUP1}
C {lab_pin.sym} 1220 1980 0 0 {name=l308 lab=VDDH}
T {3/0.5: logic} 1160 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1980 0 0 {name=M78 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2010 0 0 {name=l309 lab=DUMP_ON_N}
C {lab_pin.sym} 1480 1980 0 0 {name=l310 lab=ANOD_H}
C {lab_pin.sym} 1520 1950 0 0 {name=l311 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 1520 1980 0 0 {name=l312 lab=VDDH}
T {3/0.5: logic} 1460 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1980 0 0 {name=M79 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2010 0 0 {name=l313 lab=DUMP_ON_N}
C {lab_pin.sym} 1780 1980 0 0 {name=l314 lab=LOW_OFF_RET}
C {lab_pin.sym} 1820 1950 0 0 {name=l315 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 1820 1980 0 0 {name=l316 lab=VDDH}
T {3/0.5: logic} 1760 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1980 0 0 {name=M80 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 0 {name=l317 lab=DUMP_ON_N}
C {lab_pin.sym} 2080 1980 0 0 {name=l318 lab=DUMP_H}
C {lab_pin.sym} 2120 2010 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 2120 1980 0 0 {name=l320 lab=VSS}
T {0.5/0.6: logic} 2060 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=M81 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l321 lab=DUMP_ON_N}
C {lab_pin.sym} -20 2200 0 0 {name=l322 lab=CATH_H}
C {lab_pin.sym} 20 2230 0 0 {name=l323 lab=DUMP_ON_N_STACK1}
C {lab_pin.sym} 20 2200 0 0 {name=l324 lab=VSS}
T {1/0.6: logic} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2200 0 0 {name=M82 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 0 {name=l325 lab=DUMP_ON_N_STACK1}
C {lab_pin.sym} 280 2200 0 0 {name=l326 lab=LOW_OFF_ACT}
C {lab_pin.sym} 320 2230 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 320 2200 0 0 {name=l328 lab=VSS}
T {1/0.6: logic} 260 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=M83 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 0 {name=l329 lab=DUMP_ON_N}
C {lab_pin.sym} 580 2200 0 0 {name=l330 lab=ANOD_H}
C {lab_pin.sym} 620 2230 0 0 {name=l331 lab=DUMP_ON_N_STACK2}
C {lab_pin.sym} 620 2200 0 0 {name=l332 lab=VSS}
T {1/0.6: logic} 560 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=M84 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l333 lab=DUMP_ON_N_STACK2}
C {lab_pin.sym} 880 2200 0 0 {name=l334 lab=LOW_OFF_RET}
C {lab_pin.sym} 920 2230 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 920 2200 0 0 {name=l336 lab=VSS}
T {1/0.6: logic} 860 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2200 0 0 {name=M85 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 0 {name=l337 lab=DUMP_ON}
C {lab_pin.sym} 1180 2200 0 0 {name=l338 lab=DUMP_ON_N}
C {lab_pin.sym} 1220 2170 0 0 {name=l339 lab=VDDH}
C {lab_pin.sym} 1220 2200 0 0 {name=l340 lab=VDDH}
T {1/0.5: logic} 1160 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2200 0 0 {name=M86 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l341 lab=DUMP_ON}
C {lab_pin.sym} 1480 2200 0 0 {name=l342 lab=DUMP_ON_N}
C {lab_pin.sym} 1520 2230 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1520 2200 0 0 {name=l344 lab=VSS}
T {0.5/0.6: logic} 1460 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=M87 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2230 0 0 {name=l345 lab=GATE_DUMP}
C {lab_pin.sym} 1780 2200 0 0 {name=l346 lab=DUMP_ON}
C {lab_pin.sym} 1820 2170 0 0 {name=l347 lab=VDDH}
C {lab_pin.sym} 1820 2200 0 0 {name=l348 lab=VDDH}
T {1/2: dump on fast, off in 30 ns} 1760 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=M88 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 0 {name=l349 lab=GATE_DUMP}
C {lab_pin.sym} 2080 2200 0 0 {name=l350 lab=DUMP_ON}
C {lab_pin.sym} 2120 2230 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 2120 2200 0 0 {name=l352 lab=VSS}
T {3/0.6: dump on fast, off in 30 ns} 2060 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2420 0 0 {name=M89 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 0 {name=l353 lab=DUMP_CONDUCTS}
C {lab_pin.sym} -20 2420 0 0 {name=l354 lab=GATE_DUMP}
C {lab_pin.sym} 20 2390 0 0 {name=l355 lab=VDDH}
C {lab_pin.sym} 20 2420 0 0 {name=l356 lab=VDDH}
T {0.3/4: trip near 1/5 VDDH} -40 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2420 0 0 {name=M90 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2390 0 0 {name=l357 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 280 2420 0 0 {name=l358 lab=GATE_DUMP}
C {lab_pin.sym} 320 2450 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 320 2420 0 0 {name=l360 lab=VSS}
T {2/0.6: trip near 1/5 VDDH} 260 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2420 0 0 {name=M91 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2450 0 0 {name=l361 lab=HOLD_ACT_STACK}
C {lab_pin.sym} 580 2420 0 0 {name=l362 lab=LOW_OFF_ACT}
C {lab_pin.sym} 620 2390 0 0 {name=l363 lab=VDDH}
C {lab_pin.sym} 620 2420 0 0 {name=l364 lab=VDDH}
T {2/0.5: logic} 560 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2420 0 0 {name=M92 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2450 0 0 {name=l365 lab=HOLD_ACT}
C {lab_pin.sym} 880 2420 0 0 {name=l366 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 920 2390 0 0 {name=l367 lab=HOLD_ACT_STACK}
C {lab_pin.sym} 920 2420 0 0 {name=l368 lab=VDDH}
T {2/0.5: logic} 860 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2420 0 0 {name=M93 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 0 {name=l369 lab=HOLD_ACT}
C {lab_pin.sym} 1180 2420 0 0 {name=l370 lab=LOW_OFF_ACT}
C {lab_pin.sym} 1220 2450 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 1220 2420 0 0 {name=l372 lab=VSS}
T {0.5/0.6: logic} 1160 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2420 0 0 {name=M94 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2390 0 0 {name=l373 lab=HOLD_ACT}
C {lab_pin.sym} 1480 2420 0 0 {name=l374 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 1520 2450 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1520 2420 0 0 {name=l376 lab=VSS}
T {0.5/0.6: logic} 1460 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2420 0 0 {name=M95 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2450 0 0 {name=l377 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 1780 2420 0 0 {name=l378 lab=CATH_H}
C {lab_pin.sym} 1820 2390 0 0 {name=l379 lab=VDDH}
C {lab_pin.sym} 1820 2420 0 0 {name=l380 lab=VDDH}
T {2/0.5: logic} 1760 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2420 0 0 {name=M96 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2450 0 0 {name=l381 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 2080 2420 0 0 {name=l382 lab=HIGH_FULL_RET}
C {lab_pin.sym} 2120 2390 0 0 {name=l383 lab=VDDH}
C {lab_pin.sym} 2120 2420 0 0 {name=l384 lab=VDDH}
T {2/0.5: logic} 2060 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=M97 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l385 lab=LOW_PRE_ACT}
C {lab_pin.sym} -20 2640 0 0 {name=l386 lab=DUMP_H}
C {lab_pin.sym} 20 2610 0 0 {name=l387 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 20 2640 0 0 {name=l388 lab=VDDH}
T {2/0.5: logic} -40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2640 0 0 {name=M98 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l389 lab=LOW_PRE_ACT}
C {lab_pin.sym} 280 2640 0 0 {name=l390 lab=HOLD_ACT}
C {lab_pin.sym} 320 2610 0 0 {name=l391 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 320 2640 0 0 {name=l392 lab=VDDH}
T {2/0.5: logic} 260 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2640 0 0 {name=M99 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l393 lab=LOW_PRE_ACT}
C {lab_pin.sym} 580 2640 0 0 {name=l394 lab=CATH_H}
C {lab_pin.sym} 620 2670 0 0 {name=l395 lab=LOW_PRE_ACT_STACK1}
C {lab_pin.sym} 620 2640 0 0 {name=l396 lab=VSS}
T {1/0.6: logic} 560 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2640 0 0 {name=M100 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2610 0 0 {name=l397 lab=LOW_PRE_ACT_STACK1}
C {lab_pin.sym} 880 2640 0 0 {name=l398 lab=HIGH_FULL_RET}
C {lab_pin.sym} 920 2670 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 920 2640 0 0 {name=l400 lab=VSS}
T {1/0.6: logic} 860 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2640 0 0 {name=M101 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 0 {name=l401 lab=LOW_PRE_ACT}
C {lab_pin.sym} 1180 2640 0 0 {name=l402 lab=DUMP_H}
C {lab_pin.sym} 1220 2670 0 0 {name=l403 lab=LOW_PRE_ACT_STACK2}
C {lab_pin.sym} 1220 2640 0 0 {name=l404 lab=VSS}
T {1/0.6: logic} 1160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2640 0 0 {name=M102 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2610 0 0 {name=l405 lab=LOW_PRE_ACT_STACK2}
C {lab_pin.sym} 1480 2640 0 0 {name=l406 lab=HOLD_ACT}
C {lab_pin.sym} 1520 2670 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 1520 2640 0 0 {name=l408 lab=VSS}
T {1/0.6: logic} 1460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2640 0 0 {name=M103 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l409 lab=GATE_LOW_ACT}
C {lab_pin.sym} 1780 2640 0 0 {name=l410 lab=LOW_PRE_ACT}
C {lab_pin.sym} 1820 2610 0 0 {name=l411 lab=VDDH}
C {lab_pin.sym} 1820 2640 0 0 {name=l412 lab=VDDH}
T {6/0.5: on fast, off in 30 ns} 1760 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2640 0 0 {name=M104 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2610 0 0 {name=l413 lab=GATE_LOW_ACT}
C {lab_pin.sym} 2080 2640 0 0 {name=l414 lab=LOW_PRE_ACT}
C {lab_pin.sym} 2120 2670 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 2120 2640 0 0 {name=l416 lab=VSS}
T {0.5/3: on fast, off in 30 ns} 2060 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2860 0 0 {name=M105 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l417 lab=HOLD_RET_STACK}
C {lab_pin.sym} -20 2860 0 0 {name=l418 lab=LOW_OFF_RET}
C {lab_pin.sym} 20 2830 0 0 {name=l419 lab=VDDH}
C {lab_pin.sym} 20 2860 0 0 {name=l420 lab=VDDH}
T {2/0.5: logic} -40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2860 0 0 {name=M106 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2890 0 0 {name=l421 lab=HOLD_RET}
C {lab_pin.sym} 280 2860 0 0 {name=l422 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 320 2830 0 0 {name=l423 lab=HOLD_RET_STACK}
C {lab_pin.sym} 320 2860 0 0 {name=l424 lab=VDDH}
T {2/0.5: logic} 260 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2860 0 0 {name=M107 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l425 lab=HOLD_RET}
C {lab_pin.sym} 580 2860 0 0 {name=l426 lab=LOW_OFF_RET}
C {lab_pin.sym} 620 2890 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 620 2860 0 0 {name=l428 lab=VSS}
T {0.5/0.6: logic} 560 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2860 0 0 {name=M108 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 0 {name=l429 lab=HOLD_RET}
C {lab_pin.sym} 880 2860 0 0 {name=l430 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 920 2890 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 920 2860 0 0 {name=l432 lab=VSS}
T {0.5/0.6: logic} 860 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2860 0 0 {name=M109 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 0 {name=l433 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 1180 2860 0 0 {name=l434 lab=ANOD_H}
C {lab_pin.sym} 1220 2830 0 0 {name=l435 lab=VDDH}
C {lab_pin.sym} 1220 2860 0 0 {name=l436 lab=VDDH}
T {2/0.5: logic} 1160 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2860 0 0 {name=M110 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2890 0 0 {name=l437 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 1480 2860 0 0 {name=l438 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 1520 2830 0 0 {name=l439 lab=VDDH}
C {lab_pin.sym} 1520 2860 0 0 {name=l440 lab=VDDH}
T {2/0.5: logic} 1460 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2860 0 0 {name=M111 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2890 0 0 {name=l441 lab=LOW_PRE_RET}
C {lab_pin.sym} 1780 2860 0 0 {name=l442 lab=DUMP_H}
C {lab_pin.sym} 1820 2830 0 0 {name=l443 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 1820 2860 0 0 {name=l444 lab=VDDH}
T {2/0.5: logic} 1760 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2860 0 0 {name=M112 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2890 0 0 {name=l445 lab=LOW_PRE_RET}
C {lab_pin.sym} 2080 2860 0 0 {name=l446 lab=HOLD_RET}
C {lab_pin.sym} 2120 2830 0 0 {name=l447 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 2120 2860 0 0 {name=l448 lab=VDDH}
T {2/0.5: logic} 2060 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3080 0 0 {name=M113 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l449 lab=LOW_PRE_RET}
C {lab_pin.sym} -20 3080 0 0 {name=l450 lab=ANOD_H}
C {lab_pin.sym} 20 3110 0 0 {name=l451 lab=LOW_PRE_RET_STACK1}
C {lab_pin.sym} 20 3080 0 0 {name=l452 lab=VSS}
T {1/0.6: logic} -40 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3080 0 0 {name=M114 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3050 0 0 {name=l453 lab=LOW_PRE_RET_STACK1}
C {lab_pin.sym} 280 3080 0 0 {name=l454 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 320 3110 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 320 3080 0 0 {name=l456 lab=VSS}
T {1/0.6: logic} 260 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3080 0 0 {name=M115 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3050 0 0 {name=l457 lab=LOW_PRE_RET}
C {lab_pin.sym} 580 3080 0 0 {name=l458 lab=DUMP_H}
C {lab_pin.sym} 620 3110 0 0 {name=l459 lab=LOW_PRE_RET_STACK2}
C {lab_pin.sym} 620 3080 0 0 {name=l460 lab=VSS}
T {1/0.6: logic} 560 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3080 0 0 {name=M116 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3050 0 0 {name=l461 lab=LOW_PRE_RET_STACK2}
C {lab_pin.sym} 880 3080 0 0 {name=l462 lab=HOLD_RET}
C {lab_pin.sym} 920 3110 0 0 {name=l463 lab=VSS}
C {lab_pin.sym} 920 3080 0 0 {name=l464 lab=VSS}
T {1/0.6: logic} 860 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3080 0 0 {name=M117 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3110 0 0 {name=l465 lab=GATE_LOW_RET}
C {lab_pin.sym} 1180 3080 0 0 {name=l466 lab=LOW_PRE_RET}
C {lab_pin.sym} 1220 3050 0 0 {name=l467 lab=VDDH}
C {lab_pin.sym} 1220 3080 0 0 {name=l468 lab=VDDH}
T {6/0.5: on fast, off in 30 ns} 1160 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3080 0 0 {name=M118 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3050 0 0 {name=l469 lab=GATE_LOW_RET}
C {lab_pin.sym} 1480 3080 0 0 {name=l470 lab=LOW_PRE_RET}
C {lab_pin.sym} 1520 3110 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 1520 3080 0 0 {name=l472 lab=VSS}
T {0.5/3: on fast, off in 30 ns} 1460 3130 0 0 0.2 0.2 {}

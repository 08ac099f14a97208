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
C {ipin.sym} -300 180 0 0 {name=p1006 lab=ENABLE}
C {opin.sym} -300 210 0 0 {name=p1007 lab=GATE_HIGH_ACT}
C {opin.sym} -300 240 0 0 {name=p1008 lab=GATE_HIGH_RET}
C {opin.sym} -300 270 0 0 {name=p1009 lab=GATE_LOW_ACT}
C {opin.sym} -300 300 0 0 {name=p1010 lab=GATE_LOW_RET}
C {opin.sym} -300 330 0 0 {name=p1011 lab=GATE_DUMP}
C {opin.sym} -300 360 0 0 {name=p1012 lab=GATE_SHORT_ACT}
C {opin.sym} -300 390 0 0 {name=p1013 lab=GATE_SHORT_RET}
C {opin.sym} -300 420 0 0 {name=p1014 lab=SINK_IDLE}
C {iopin.sym} -300 450 0 0 {name=p1015 lab=VDDH}
C {iopin.sym} -300 480 0 0 {name=p1016 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENABLE_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENABLE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDH}
T {1/0.5: logic} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ENABLE_N}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ENABLE}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {0.5/0.6: logic} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=ENABLE_LATE}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ENABLE_N}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDDH}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDH}
T {0.3/2: rises 10 ns after ENABLE} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ENABLE_LATE}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ENABLE_N}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {1/0.6: falls at once} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=ENABLE_LATE}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=VSS}
T {5x5: sets the delay, holds the node} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=SHORT_REQUEST}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=SHORT_HN}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDDH}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VDDH}
T {1/0.5: logic} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=SHORT_REQUEST}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=ENABLE_LATE}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDDH}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=VDDH}
T {1/0.5: logic} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=SHORT_REQUEST}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=SHORT_HN}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=SHORT_REQUEST_STACK}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=VSS}
T {1/0.6: logic} 2060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M9 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l31 lab=SHORT_REQUEST_STACK}
C {lab_pin.sym} -20 220 0 0 {name=l32 lab=ENABLE_LATE}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l34 lab=VSS}
T {1/0.6: enable_late at the rail} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 220 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l35 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 280 220 0 0 {name=l36 lab=SHORT_REQUEST}
C {lab_pin.sym} 320 190 0 0 {name=l37 lab=VDDH}
C {lab_pin.sym} 320 220 0 0 {name=l38 lab=VDDH}
T {1/0.5: logic} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=M11 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l39 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 580 220 0 0 {name=l40 lab=SHORT_REQUEST}
C {lab_pin.sym} 620 250 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l42 lab=VSS}
T {0.5/0.6: logic} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 220 0 0 {name=M12 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=l43 lab=DUMP_ON_N_PULLUP1}
C {lab_pin.sym} 880 220 0 0 {name=l44 lab=DUMP_H}
C {lab_pin.sym} 920 190 0 0 {name=l45 lab=VDDH}
C {lab_pin.sym} 920 220 0 0 {name=l46 lab=VDDH}
T {3/0.5: logic} 860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 220 0 0 {name=M13 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l47 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 1180 220 0 0 {name=l48 lab=CATH_H}
C {lab_pin.sym} 1220 190 0 0 {name=l49 lab=DUMP_ON_N_PULLUP1}
C {lab_pin.sym} 1220 220 0 0 {name=l50 lab=VDDH}
T {3/0.5: logic} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 220 0 0 {name=M14 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l51 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 1480 220 0 0 {name=l52 lab=HIGH_PART_RET}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=DUMP_ON_N_PULLUP1}
C {lab_pin.sym} 1520 220 0 0 {name=l54 lab=VDDH}
T {3/0.5: logic} 1460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=M15 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l55 lab=DUMP_ON_N}
C {lab_pin.sym} 1780 220 0 0 {name=l56 lab=ANOD_H}
C {lab_pin.sym} 1820 190 0 0 {name=l57 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 1820 220 0 0 {name=l58 lab=VDDH}
T {3/0.5: logic} 1760 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 220 0 0 {name=M16 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 0 {name=l59 lab=DUMP_ON_N}
C {lab_pin.sym} 2080 220 0 0 {name=l60 lab=HIGH_PART_ACT}
C {lab_pin.sym} 2120 190 0 0 {name=l61 lab=DUMP_ON_N_PULLUP2}
C {lab_pin.sym} 2120 220 0 0 {name=l62 lab=VDDH}
T {3/0.5: logic} 2060 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M17 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l63 lab=DUMP_ON_N}
C {lab_pin.sym} -20 440 0 0 {name=l64 lab=DUMP_H}
C {lab_pin.sym} 20 470 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l66 lab=VSS}
T {0.5/0.6: logic} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 440 0 0 {name=M18 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l67 lab=DUMP_ON_N}
C {lab_pin.sym} 280 440 0 0 {name=l68 lab=CATH_H}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=DUMP_ON_N_STACK1}
C {lab_pin.sym} 320 440 0 0 {name=l70 lab=VSS}
T {1/0.6: logic} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=M19 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l71 lab=DUMP_ON_N_STACK1}
C {lab_pin.sym} 580 440 0 0 {name=l72 lab=HIGH_PART_RET}
C {lab_pin.sym} 620 470 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 620 440 0 0 {name=l74 lab=VSS}
T {1/0.6: logic} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 440 0 0 {name=M20 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l75 lab=DUMP_ON_N}
C {lab_pin.sym} 880 440 0 0 {name=l76 lab=ANOD_H}
C {lab_pin.sym} 920 470 0 0 {name=l77 lab=DUMP_ON_N_STACK2}
C {lab_pin.sym} 920 440 0 0 {name=l78 lab=VSS}
T {1/0.6: logic} 860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 440 0 0 {name=M21 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l79 lab=DUMP_ON_N_STACK2}
C {lab_pin.sym} 1180 440 0 0 {name=l80 lab=HIGH_PART_ACT}
C {lab_pin.sym} 1220 470 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 440 0 0 {name=l82 lab=VSS}
T {1/0.6: logic} 1160 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 440 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l83 lab=DUMP_ON}
C {lab_pin.sym} 1480 440 0 0 {name=l84 lab=DUMP_ON_N}
C {lab_pin.sym} 1520 410 0 0 {name=l85 lab=VDDH}
C {lab_pin.sym} 1520 440 0 0 {name=l86 lab=VDDH}
T {1/0.5: logic} 1460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=M23 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l87 lab=DUMP_ON}
C {lab_pin.sym} 1780 440 0 0 {name=l88 lab=DUMP_ON_N}
C {lab_pin.sym} 1820 470 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1820 440 0 0 {name=l90 lab=VSS}
T {0.5/0.6: logic} 1760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 440 0 0 {name=M24 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l91 lab=GATE_DUMP}
C {lab_pin.sym} 2080 440 0 0 {name=l92 lab=DUMP_ON}
C {lab_pin.sym} 2120 410 0 0 {name=l93 lab=VDDH}
C {lab_pin.sym} 2120 440 0 0 {name=l94 lab=VDDH}
T {1/2: dump off in 30 ns} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M25 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l95 lab=GATE_DUMP}
C {lab_pin.sym} -20 660 0 0 {name=l96 lab=DUMP_ON}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l98 lab=VSS}
T {0.5/1: dump on in 5 ns, soft SINK step} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 660 0 0 {name=M26 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l99 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 280 660 0 0 {name=l100 lab=GATE_DUMP}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=VDDH}
C {lab_pin.sym} 320 660 0 0 {name=l102 lab=VDDH}
T {0.3/4: dump on, trip near 1/5 VDDH} 260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 660 0 0 {name=M27 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l103 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 580 660 0 0 {name=l104 lab=GATE_DUMP}
C {lab_pin.sym} 620 690 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 620 660 0 0 {name=l106 lab=VSS}
T {2/0.6: dump on, trip near 1/5 VDDH} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 660 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l107 lab=DUMP_OPEN}
C {lab_pin.sym} 880 660 0 0 {name=l108 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 920 630 0 0 {name=l109 lab=VDDH}
C {lab_pin.sym} 920 660 0 0 {name=l110 lab=VDDH}
T {1/0.5: buffers the sense node} 860 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 660 0 0 {name=M29 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l111 lab=DUMP_OPEN}
C {lab_pin.sym} 1180 660 0 0 {name=l112 lab=DUMP_CONDUCTS}
C {lab_pin.sym} 1220 690 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l114 lab=VSS}
T {0.5/0.6: buffers the sense node} 1160 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 660 0 0 {name=M30 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l115 lab=DUMP_FULL}
C {lab_pin.sym} 1480 660 0 0 {name=l116 lab=DUMP_OPEN}
C {lab_pin.sym} 1520 630 0 0 {name=l117 lab=VDDH}
C {lab_pin.sym} 1520 660 0 0 {name=l118 lab=VDDH}
T {1/0.5: logic} 1460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=M31 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l119 lab=DUMP_FULL}
C {lab_pin.sym} 1780 660 0 0 {name=l120 lab=DUMP_OPEN}
C {lab_pin.sym} 1820 690 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1820 660 0 0 {name=l122 lab=VSS}
T {0.5/0.6: logic} 1760 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 660 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l123 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 2080 660 0 0 {name=l124 lab=CATH_H}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=VDDH}
C {lab_pin.sym} 2120 660 0 0 {name=l126 lab=VDDH}
T {2/0.5: logic} 2060 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l127 lab=LOW_PRE_ACT}
C {lab_pin.sym} -20 880 0 0 {name=l128 lab=DUMP_H}
C {lab_pin.sym} 20 850 0 0 {name=l129 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 20 880 0 0 {name=l130 lab=VDDH}
T {2/0.5: logic} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 880 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l131 lab=LOW_PRE_ACT}
C {lab_pin.sym} 280 880 0 0 {name=l132 lab=HOLD_ACT}
C {lab_pin.sym} 320 850 0 0 {name=l133 lab=LOW_PRE_ACT_PULLUP}
C {lab_pin.sym} 320 880 0 0 {name=l134 lab=VDDH}
T {2/0.5: logic} 260 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 880 0 0 {name=M35 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l135 lab=LOW_PRE_ACT}
C {lab_pin.sym} 580 880 0 0 {name=l136 lab=CATH_H}
C {lab_pin.sym} 620 910 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 620 880 0 0 {name=l138 lab=VSS}
T {1/0.6: logic} 560 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 880 0 0 {name=M36 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l139 lab=LOW_PRE_ACT}
C {lab_pin.sym} 880 880 0 0 {name=l140 lab=DUMP_H}
C {lab_pin.sym} 920 910 0 0 {name=l141 lab=LOW_PRE_ACT_STACK}
C {lab_pin.sym} 920 880 0 0 {name=l142 lab=VSS}
T {1/0.6: logic} 860 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 880 0 0 {name=M37 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l143 lab=LOW_PRE_ACT_STACK}
C {lab_pin.sym} 1180 880 0 0 {name=l144 lab=HOLD_ACT}
C {lab_pin.sym} 1220 910 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1220 880 0 0 {name=l146 lab=VSS}
T {1/0.6: logic} 1160 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 880 0 0 {name=M38 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 910 0 0 {name=l147 lab=GATE_LOW_ACT}
C {lab_pin.sym} 1480 880 0 0 {name=l148 lab=LOW_PRE_ACT}
C {lab_pin.sym} 1520 850 0 0 {name=l149 lab=VDDH}
C {lab_pin.sym} 1520 880 0 0 {name=l150 lab=VDDH}
T {6/0.5: on fast, holds against SINK steps} 1460 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 880 0 0 {name=M39 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l151 lab=GATE_LOW_ACT}
C {lab_pin.sym} 1780 880 0 0 {name=l152 lab=LOW_PRE_ACT}
C {lab_pin.sym} 1820 910 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1820 880 0 0 {name=l154 lab=VSS}
T {0.5/3: off in 30 ns} 1760 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 880 0 0 {name=M40 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l155 lab=LOW_OFF_ACT}
C {lab_pin.sym} 2080 880 0 0 {name=l156 lab=GATE_LOW_ACT}
C {lab_pin.sym} 2120 850 0 0 {name=l157 lab=VDDH}
C {lab_pin.sym} 2120 880 0 0 {name=l158 lab=VDDH}
T {2/0.5: low side on, trip near 2/3 VDDH} 2060 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M41 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l159 lab=LOW_OFF_ACT}
C {lab_pin.sym} -20 1100 0 0 {name=l160 lab=GATE_LOW_ACT}
C {lab_pin.sym} 20 1130 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l162 lab=VSS}
T {0.3/3: low side on, trip near 2/3 VDDH} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=M42 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l163 lab=GATE_LOW_ACT}
C {lab_pin.sym} 280 1100 0 0 {name=l164 lab=LOW_OFF_ACT}
C {lab_pin.sym} 320 1130 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l166 lab=VSS}
T {1/0.6: holds the gate at VSS below 2/3 VDDH} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=M43 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l167 lab=HOLD_ACT_STACK}
C {lab_pin.sym} 580 1100 0 0 {name=l168 lab=LOW_OFF_ACT}
C {lab_pin.sym} 620 1070 0 0 {name=l169 lab=VDDH}
C {lab_pin.sym} 620 1100 0 0 {name=l170 lab=VDDH}
T {2/0.5: low_off_act at the rail} 560 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=M44 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 0 {name=l171 lab=HOLD_ACT}
C {lab_pin.sym} 880 1100 0 0 {name=l172 lab=DUMP_FULL}
C {lab_pin.sym} 920 1070 0 0 {name=l173 lab=HOLD_ACT_STACK}
C {lab_pin.sym} 920 1100 0 0 {name=l174 lab=VDDH}
T {2/0.5: logic} 860 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=M45 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l175 lab=HOLD_ACT}
C {lab_pin.sym} 1180 1100 0 0 {name=l176 lab=LOW_OFF_ACT}
C {lab_pin.sym} 1220 1130 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1220 1100 0 0 {name=l178 lab=VSS}
T {0.5/0.6: logic} 1160 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=M46 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l179 lab=HOLD_ACT}
C {lab_pin.sym} 1480 1100 0 0 {name=l180 lab=DUMP_FULL}
C {lab_pin.sym} 1520 1130 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l182 lab=VSS}
T {0.5/0.6: logic} 1460 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1100 0 0 {name=M47 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l183 lab=HIGH_REQUEST_RET_STACK}
C {lab_pin.sym} 1780 1100 0 0 {name=l184 lab=LOW_OFF_ACT}
C {lab_pin.sym} 1820 1070 0 0 {name=l185 lab=VDDH}
C {lab_pin.sym} 1820 1100 0 0 {name=l186 lab=VDDH}
T {2/0.5: low_off_act at the rail} 1760 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1100 0 0 {name=M48 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 0 {name=l187 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 2080 1100 0 0 {name=l188 lab=LOW_PRE_ACT}
C {lab_pin.sym} 2120 1070 0 0 {name=l189 lab=HIGH_REQUEST_RET_STACK}
C {lab_pin.sym} 2120 1100 0 0 {name=l190 lab=VDDH}
T {2/0.5: logic} 2060 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M49 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l191 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} -20 1320 0 0 {name=l192 lab=LOW_OFF_ACT}
C {lab_pin.sym} 20 1350 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 20 1320 0 0 {name=l194 lab=VSS}
T {0.5/0.6: logic} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1320 0 0 {name=M50 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l195 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 280 1320 0 0 {name=l196 lab=LOW_PRE_ACT}
C {lab_pin.sym} 320 1350 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 320 1320 0 0 {name=l198 lab=VSS}
T {0.5/0.6: logic} 260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1320 0 0 {name=M51 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 0 {name=l199 lab=HIGH_PRE_RET}
C {lab_pin.sym} 580 1320 0 0 {name=l200 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 620 1290 0 0 {name=l201 lab=VDDH}
C {lab_pin.sym} 620 1320 0 0 {name=l202 lab=VDDH}
T {1/0.5: logic} 560 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1320 0 0 {name=M52 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1350 0 0 {name=l203 lab=HIGH_PRE_RET}
C {lab_pin.sym} 880 1320 0 0 {name=l204 lab=ANOD_HN}
C {lab_pin.sym} 920 1290 0 0 {name=l205 lab=VDDH}
C {lab_pin.sym} 920 1320 0 0 {name=l206 lab=VDDH}
T {1/0.5: logic} 860 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1320 0 0 {name=M53 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 0 {name=l207 lab=HIGH_PRE_RET}
C {lab_pin.sym} 1180 1320 0 0 {name=l208 lab=SHORT_OFF_RET}
C {lab_pin.sym} 1220 1290 0 0 {name=l209 lab=VDDH}
C {lab_pin.sym} 1220 1320 0 0 {name=l210 lab=VDDH}
T {1/0.5: logic} 1160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1320 0 0 {name=M54 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l211 lab=HIGH_PRE_RET}
C {lab_pin.sym} 1480 1320 0 0 {name=l212 lab=HIGH_REQUEST_RET}
C {lab_pin.sym} 1520 1350 0 0 {name=l213 lab=HIGH_PRE_RET_STACK1}
C {lab_pin.sym} 1520 1320 0 0 {name=l214 lab=VSS}
T {1.5/0.6: logic} 1460 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1320 0 0 {name=M55 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l215 lab=HIGH_PRE_RET_STACK1}
C {lab_pin.sym} 1780 1320 0 0 {name=l216 lab=ANOD_HN}
C {lab_pin.sym} 1820 1350 0 0 {name=l217 lab=HIGH_PRE_RET_STACK2}
C {lab_pin.sym} 1820 1320 0 0 {name=l218 lab=VSS}
T {1.5/0.6: logic} 1760 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1320 0 0 {name=M56 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l219 lab=HIGH_PRE_RET_STACK2}
C {lab_pin.sym} 2080 1320 0 0 {name=l220 lab=SHORT_OFF_RET}
C {lab_pin.sym} 2120 1350 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 2120 1320 0 0 {name=l222 lab=VSS}
T {1.5/0.6: short_off_ret at the rail} 2060 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=M57 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l223 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} -20 1540 0 0 {name=l224 lab=HIGH_PRE_RET}
C {lab_pin.sym} 20 1510 0 0 {name=l225 lab=VDDH}
C {lab_pin.sym} 20 1540 0 0 {name=l226 lab=VDDH}
T {2/0.5: logic} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1540 0 0 {name=M58 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l227 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 280 1540 0 0 {name=l228 lab=HIGH_PRE_RET}
C {lab_pin.sym} 320 1570 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 320 1540 0 0 {name=l230 lab=VSS}
T {1/0.6: logic} 260 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1540 0 0 {name=M59 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l231 lab=GATE_HIGH_RET}
C {lab_pin.sym} 580 1540 0 0 {name=l232 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 620 1510 0 0 {name=l233 lab=VDDH}
C {lab_pin.sym} 620 1540 0 0 {name=l234 lab=VDDH}
T {2/0.5: on in 5 ns, off in 15 ns} 560 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1540 0 0 {name=M60 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 0 {name=l235 lab=GATE_HIGH_RET}
C {lab_pin.sym} 880 1540 0 0 {name=l236 lab=HIGH_BUFFER_RET}
C {lab_pin.sym} 920 1570 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 920 1540 0 0 {name=l238 lab=VSS}
T {6/0.6: on in 5 ns, off in 15 ns} 860 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1540 0 0 {name=M61 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l239 lab=HIGH_ON_RET}
C {lab_pin.sym} 1180 1540 0 0 {name=l240 lab=GATE_HIGH_RET}
C {lab_pin.sym} 1220 1510 0 0 {name=l241 lab=VDDH}
C {lab_pin.sym} 1220 1540 0 0 {name=l242 lab=VDDH}
T {2/0.5: high side on, trip near 2/3 VDDH} 1160 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1540 0 0 {name=M62 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l243 lab=HIGH_ON_RET}
C {lab_pin.sym} 1480 1540 0 0 {name=l244 lab=GATE_HIGH_RET}
C {lab_pin.sym} 1520 1570 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1520 1540 0 0 {name=l246 lab=VSS}
T {0.3/3: high side on, trip near 2/3 VDDH} 1460 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1540 0 0 {name=M63 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l247 lab=HIGH_FULL_RET}
C {lab_pin.sym} 1780 1540 0 0 {name=l248 lab=GATE_HIGH_RET}
C {lab_pin.sym} 1820 1510 0 0 {name=l249 lab=VDDH}
C {lab_pin.sym} 1820 1540 0 0 {name=l250 lab=VDDH}
T {0.3/4: high side full, trip near 1/5 VDDH} 1760 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1540 0 0 {name=M64 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 0 {name=l251 lab=HIGH_FULL_RET}
C {lab_pin.sym} 2080 1540 0 0 {name=l252 lab=GATE_HIGH_RET}
C {lab_pin.sym} 2120 1570 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 2120 1540 0 0 {name=l254 lab=VSS}
T {2/0.6: high side full, trip near 1/5 VDDH} 2060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=M65 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l255 lab=HIGH_PART_RET}
C {lab_pin.sym} -20 1760 0 0 {name=l256 lab=HIGH_FULL_RET}
C {lab_pin.sym} 20 1730 0 0 {name=l257 lab=VDDH}
C {lab_pin.sym} 20 1760 0 0 {name=l258 lab=VDDH}
T {1/0.5: buffers the sense node} -40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1760 0 0 {name=M66 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l259 lab=HIGH_PART_RET}
C {lab_pin.sym} 280 1760 0 0 {name=l260 lab=HIGH_FULL_RET}
C {lab_pin.sym} 320 1790 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 320 1760 0 0 {name=l262 lab=VSS}
T {0.5/0.6: buffers the sense node} 260 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=M67 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l263 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 580 1760 0 0 {name=l264 lab=ANOD_H}
C {lab_pin.sym} 620 1730 0 0 {name=l265 lab=VDDH}
C {lab_pin.sym} 620 1760 0 0 {name=l266 lab=VDDH}
T {2/0.5: logic} 560 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1760 0 0 {name=M68 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l267 lab=LOW_PRE_RET}
C {lab_pin.sym} 880 1760 0 0 {name=l268 lab=DUMP_H}
C {lab_pin.sym} 920 1730 0 0 {name=l269 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 920 1760 0 0 {name=l270 lab=VDDH}
T {2/0.5: logic} 860 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1760 0 0 {name=M69 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l271 lab=LOW_PRE_RET}
C {lab_pin.sym} 1180 1760 0 0 {name=l272 lab=HOLD_RET}
C {lab_pin.sym} 1220 1730 0 0 {name=l273 lab=LOW_PRE_RET_PULLUP}
C {lab_pin.sym} 1220 1760 0 0 {name=l274 lab=VDDH}
T {2/0.5: logic} 1160 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1760 0 0 {name=M70 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l275 lab=LOW_PRE_RET}
C {lab_pin.sym} 1480 1760 0 0 {name=l276 lab=ANOD_H}
C {lab_pin.sym} 1520 1790 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 1520 1760 0 0 {name=l278 lab=VSS}
T {1/0.6: logic} 1460 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1760 0 0 {name=M71 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l279 lab=LOW_PRE_RET}
C {lab_pin.sym} 1780 1760 0 0 {name=l280 lab=DUMP_H}
C {lab_pin.sym} 1820 1790 0 0 {name=l281 lab=LOW_PRE_RET_STACK}
C {lab_pin.sym} 1820 1760 0 0 {name=l282 lab=VSS}
T {1/0.6: logic} 1760 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1760 0 0 {name=M72 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 0 {name=l283 lab=LOW_PRE_RET_STACK}
C {lab_pin.sym} 2080 1760 0 0 {name=l284 lab=HOLD_RET}
C {lab_pin.sym} 2120 1790 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 2120 1760 0 0 {name=l286 lab=VSS}
T {1/0.6: logic} 2060 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=M73 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l287 lab=GATE_LOW_RET}
C {lab_pin.sym} -20 1980 0 0 {name=l288 lab=LOW_PRE_RET}
C {lab_pin.sym} 20 1950 0 0 {name=l289 lab=VDDH}
C {lab_pin.sym} 20 1980 0 0 {name=l290 lab=VDDH}
T {6/0.5: on fast, holds against SINK steps} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1980 0 0 {name=M74 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l291 lab=GATE_LOW_RET}
C {lab_pin.sym} 280 1980 0 0 {name=l292 lab=LOW_PRE_RET}
C {lab_pin.sym} 320 2010 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 320 1980 0 0 {name=l294 lab=VSS}
T {0.5/3: off in 30 ns} 260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1980 0 0 {name=M75 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 0 {name=l295 lab=LOW_OFF_RET}
C {lab_pin.sym} 580 1980 0 0 {name=l296 lab=GATE_LOW_RET}
C {lab_pin.sym} 620 1950 0 0 {name=l297 lab=VDDH}
C {lab_pin.sym} 620 1980 0 0 {name=l298 lab=VDDH}
T {2/0.5: low side on, trip near 2/3 VDDH} 560 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1980 0 0 {name=M76 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 0 {name=l299 lab=LOW_OFF_RET}
C {lab_pin.sym} 880 1980 0 0 {name=l300 lab=GATE_LOW_RET}
C {lab_pin.sym} 920 2010 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 920 1980 0 0 {name=l302 lab=VSS}
T {0.3/3: low side on, trip near 2/3 VDDH} 860 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1980 0 0 {name=M77 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l303 lab=GATE_LOW_RET}
C {lab_pin.sym} 1180 1980 0 0 {name=l304 lab=LOW_OFF_RET}
C {lab_pin.sym} 1220 2010 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1220 1980 0 0 {name=l306 lab=VSS}
T {1/0.6: holds the gate at VSS below 2/3 VDDH} 1160 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1980 0 0 {name=M78 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2010 0 0 {name=l307 lab=HOLD_RET_STACK}
C {lab_pin.sym} 1480 1980 0 0 {name=l308 lab=LOW_OFF_RET}
C {lab_pin.sym} 1520 1950 0 0 {name=l309 lab=VDDH}
C {lab_pin.sym} 1520 1980 0 0 {name=l310 lab=VDDH}
T {2/0.5: low_off_ret at the rail} 1460 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1980 0 0 {name=M79 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2010 0 0 {name=l311 lab=HOLD_RET}
C {lab_pin.sym} 1780 1980 0 0 {name=l312 lab=DUMP_FULL}
C {lab_pin.sym} 1820 1950 0 0 {name=l313 lab=HOLD_RET_STACK}
C {lab_pin.sym} 1820 1980 0 0 {name=l314 lab=VDDH}
T {2/0.5: logic} 1760 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1980 0 0 {name=M80 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 0 {name=l315 lab=HOLD_RET}
C {lab_pin.sym} 2080 1980 0 0 {name=l316 lab=LOW_OFF_RET}
C {lab_pin.sym} 2120 2010 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2120 1980 0 0 {name=l318 lab=VSS}
T {0.5/0.6: logic} 2060 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=M81 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l319 lab=HOLD_RET}
C {lab_pin.sym} -20 2200 0 0 {name=l320 lab=DUMP_FULL}
C {lab_pin.sym} 20 2230 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l322 lab=VSS}
T {0.5/0.6: logic} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=M82 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2230 0 0 {name=l323 lab=HIGH_REQUEST_ACT_STACK}
C {lab_pin.sym} 280 2200 0 0 {name=l324 lab=LOW_OFF_RET}
C {lab_pin.sym} 320 2170 0 0 {name=l325 lab=VDDH}
C {lab_pin.sym} 320 2200 0 0 {name=l326 lab=VDDH}
T {2/0.5: low_off_ret at the rail} 260 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=M83 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 0 {name=l327 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 580 2200 0 0 {name=l328 lab=LOW_PRE_RET}
C {lab_pin.sym} 620 2170 0 0 {name=l329 lab=HIGH_REQUEST_ACT_STACK}
C {lab_pin.sym} 620 2200 0 0 {name=l330 lab=VDDH}
T {2/0.5: logic} 560 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=M84 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l331 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 880 2200 0 0 {name=l332 lab=LOW_OFF_RET}
C {lab_pin.sym} 920 2230 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 920 2200 0 0 {name=l334 lab=VSS}
T {0.5/0.6: logic} 860 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=M85 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l335 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 1180 2200 0 0 {name=l336 lab=LOW_PRE_RET}
C {lab_pin.sym} 1220 2230 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1220 2200 0 0 {name=l338 lab=VSS}
T {0.5/0.6: logic} 1160 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2200 0 0 {name=M86 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 0 {name=l339 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 1480 2200 0 0 {name=l340 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 1520 2170 0 0 {name=l341 lab=VDDH}
C {lab_pin.sym} 1520 2200 0 0 {name=l342 lab=VDDH}
T {1/0.5: logic} 1460 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=M87 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2230 0 0 {name=l343 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 1780 2200 0 0 {name=l344 lab=CATH_HN}
C {lab_pin.sym} 1820 2170 0 0 {name=l345 lab=VDDH}
C {lab_pin.sym} 1820 2200 0 0 {name=l346 lab=VDDH}
T {1/0.5: logic} 1760 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2200 0 0 {name=M88 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 0 {name=l347 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 2080 2200 0 0 {name=l348 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 2120 2170 0 0 {name=l349 lab=VDDH}
C {lab_pin.sym} 2120 2200 0 0 {name=l350 lab=VDDH}
T {1/0.5: logic} 2060 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2420 0 0 {name=M89 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l351 lab=HIGH_PRE_ACT}
C {lab_pin.sym} -20 2420 0 0 {name=l352 lab=HIGH_REQUEST_ACT}
C {lab_pin.sym} 20 2450 0 0 {name=l353 lab=HIGH_PRE_ACT_STACK1}
C {lab_pin.sym} 20 2420 0 0 {name=l354 lab=VSS}
T {1.5/0.6: logic} -40 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2420 0 0 {name=M90 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2390 0 0 {name=l355 lab=HIGH_PRE_ACT_STACK1}
C {lab_pin.sym} 280 2420 0 0 {name=l356 lab=CATH_HN}
C {lab_pin.sym} 320 2450 0 0 {name=l357 lab=HIGH_PRE_ACT_STACK2}
C {lab_pin.sym} 320 2420 0 0 {name=l358 lab=VSS}
T {1.5/0.6: logic} 260 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2420 0 0 {name=M91 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2390 0 0 {name=l359 lab=HIGH_PRE_ACT_STACK2}
C {lab_pin.sym} 580 2420 0 0 {name=l360 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 620 2450 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 620 2420 0 0 {name=l362 lab=VSS}
T {1.5/0.6: short_off_act at the rail} 560 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2420 0 0 {name=M92 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2450 0 0 {name=l363 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 880 2420 0 0 {name=l364 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 920 2390 0 0 {name=l365 lab=VDDH}
C {lab_pin.sym} 920 2420 0 0 {name=l366 lab=VDDH}
T {2/0.5: logic} 860 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2420 0 0 {name=M93 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 0 {name=l367 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 1180 2420 0 0 {name=l368 lab=HIGH_PRE_ACT}
C {lab_pin.sym} 1220 2450 0 0 {name=l369 lab=VSS}
C {lab_pin.sym} 1220 2420 0 0 {name=l370 lab=VSS}
T {1/0.6: logic} 1160 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2420 0 0 {name=M94 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2450 0 0 {name=l371 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 1480 2420 0 0 {name=l372 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 1520 2390 0 0 {name=l373 lab=VDDH}
C {lab_pin.sym} 1520 2420 0 0 {name=l374 lab=VDDH}
T {2/0.5: on in 5 ns, off in 15 ns} 1460 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2420 0 0 {name=M95 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2390 0 0 {name=l375 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 1780 2420 0 0 {name=l376 lab=HIGH_BUFFER_ACT}
C {lab_pin.sym} 1820 2450 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 1820 2420 0 0 {name=l378 lab=VSS}
T {6/0.6: on in 5 ns, off in 15 ns} 1760 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2420 0 0 {name=M96 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2450 0 0 {name=l379 lab=HIGH_ON_ACT}
C {lab_pin.sym} 2080 2420 0 0 {name=l380 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 2120 2390 0 0 {name=l381 lab=VDDH}
C {lab_pin.sym} 2120 2420 0 0 {name=l382 lab=VDDH}
T {2/0.5: high side on, trip near 2/3 VDDH} 2060 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2640 0 0 {name=M97 l=3u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 0 {name=l383 lab=HIGH_ON_ACT}
C {lab_pin.sym} -20 2640 0 0 {name=l384 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 20 2670 0 0 {name=l385 lab=VSS}
C {lab_pin.sym} 20 2640 0 0 {name=l386 lab=VSS}
T {0.3/3: high side on, trip near 2/3 VDDH} -40 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2640 0 0 {name=M98 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l387 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 280 2640 0 0 {name=l388 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 320 2610 0 0 {name=l389 lab=VDDH}
C {lab_pin.sym} 320 2640 0 0 {name=l390 lab=VDDH}
T {0.3/4: high side full, trip near 1/5 VDDH} 260 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2640 0 0 {name=M99 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2610 0 0 {name=l391 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 580 2640 0 0 {name=l392 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 620 2670 0 0 {name=l393 lab=VSS}
C {lab_pin.sym} 620 2640 0 0 {name=l394 lab=VSS}
T {2/0.6: high side full, trip near 1/5 VDDH} 560 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2640 0 0 {name=M100 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l395 lab=HIGH_PART_ACT}
C {lab_pin.sym} 880 2640 0 0 {name=l396 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 920 2610 0 0 {name=l397 lab=VDDH}
C {lab_pin.sym} 920 2640 0 0 {name=l398 lab=VDDH}
T {1/0.5: buffers the sense node} 860 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2640 0 0 {name=M101 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 0 {name=l399 lab=HIGH_PART_ACT}
C {lab_pin.sym} 1180 2640 0 0 {name=l400 lab=HIGH_FULL_ACT}
C {lab_pin.sym} 1220 2670 0 0 {name=l401 lab=VSS}
C {lab_pin.sym} 1220 2640 0 0 {name=l402 lab=VSS}
T {0.5/0.6: buffers the sense node} 1160 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2640 0 0 {name=M102 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l403 lab=SHORT_PRE_ACT_STACK}
C {lab_pin.sym} 1480 2640 0 0 {name=l404 lab=HIGH_ON_ACT}
C {lab_pin.sym} 1520 2610 0 0 {name=l405 lab=VDDH}
C {lab_pin.sym} 1520 2640 0 0 {name=l406 lab=VDDH}
T {2/0.5: high_on_act at the rail} 1460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2640 0 0 {name=M103 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l407 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 1780 2640 0 0 {name=l408 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 1820 2610 0 0 {name=l409 lab=SHORT_PRE_ACT_STACK}
C {lab_pin.sym} 1820 2640 0 0 {name=l410 lab=VDDH}
T {2/0.5: logic} 1760 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2640 0 0 {name=M104 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2610 0 0 {name=l411 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 2080 2640 0 0 {name=l412 lab=HIGH_ON_ACT}
C {lab_pin.sym} 2120 2670 0 0 {name=l413 lab=VSS}
C {lab_pin.sym} 2120 2640 0 0 {name=l414 lab=VSS}
T {0.5/0.6: logic} 2060 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=M105 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l415 lab=SHORT_PRE_ACT}
C {lab_pin.sym} -20 2860 0 0 {name=l416 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 20 2890 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l418 lab=VSS}
T {0.5/0.6: logic} -40 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2860 0 0 {name=M106 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2890 0 0 {name=l419 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 280 2860 0 0 {name=l420 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 320 2830 0 0 {name=l421 lab=VDDH}
C {lab_pin.sym} 320 2860 0 0 {name=l422 lab=VDDH}
T {1/0.5: logic} 260 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2860 0 0 {name=M107 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l423 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 580 2860 0 0 {name=l424 lab=SHORT_PRE_ACT}
C {lab_pin.sym} 620 2890 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 620 2860 0 0 {name=l426 lab=VSS}
T {0.5/0.6: logic} 560 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2860 0 0 {name=M108 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2890 0 0 {name=l427 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 880 2860 0 0 {name=l428 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 920 2830 0 0 {name=l429 lab=VDDH}
C {lab_pin.sym} 920 2860 0 0 {name=l430 lab=VDDH}
T {1/0.5: on in 15 ns, soft pin edge} 860 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=M109 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 0 {name=l431 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 1180 2860 0 0 {name=l432 lab=SHORT_BUFFER_ACT}
C {lab_pin.sym} 1220 2890 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} 1220 2860 0 0 {name=l434 lab=VSS}
T {0.5/1: off in 10 ns, small pin kick} 1160 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2860 0 0 {name=M110 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2890 0 0 {name=l435 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 1480 2860 0 0 {name=l436 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 1520 2830 0 0 {name=l437 lab=VDDH}
C {lab_pin.sym} 1520 2860 0 0 {name=l438 lab=VDDH}
T {0.3/4: short off, trip near 1/5 VDDH} 1460 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2860 0 0 {name=M111 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 0 {name=l439 lab=SHORT_OFF_ACT}
C {lab_pin.sym} 1780 2860 0 0 {name=l440 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 1820 2890 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 1820 2860 0 0 {name=l442 lab=VSS}
T {2/0.6: short off, trip near 1/5 VDDH} 1760 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2860 0 0 {name=M112 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2890 0 0 {name=l443 lab=SHORT_PRE_RET_STACK}
C {lab_pin.sym} 2080 2860 0 0 {name=l444 lab=HIGH_ON_RET}
C {lab_pin.sym} 2120 2830 0 0 {name=l445 lab=VDDH}
C {lab_pin.sym} 2120 2860 0 0 {name=l446 lab=VDDH}
T {2/0.5: high_on_ret at the rail} 2060 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3080 0 0 {name=M113 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 0 {name=l447 lab=SHORT_PRE_RET}
C {lab_pin.sym} -20 3080 0 0 {name=l448 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 20 3050 0 0 {name=l449 lab=SHORT_PRE_RET_STACK}
C {lab_pin.sym} 20 3080 0 0 {name=l450 lab=VDDH}
T {2/0.5: logic} -40 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3080 0 0 {name=M114 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3050 0 0 {name=l451 lab=SHORT_PRE_RET}
C {lab_pin.sym} 280 3080 0 0 {name=l452 lab=HIGH_ON_RET}
C {lab_pin.sym} 320 3110 0 0 {name=l453 lab=VSS}
C {lab_pin.sym} 320 3080 0 0 {name=l454 lab=VSS}
T {0.5/0.6: logic} 260 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3080 0 0 {name=M115 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3050 0 0 {name=l455 lab=SHORT_PRE_RET}
C {lab_pin.sym} 580 3080 0 0 {name=l456 lab=SHORT_REQUEST_N}
C {lab_pin.sym} 620 3110 0 0 {name=l457 lab=VSS}
C {lab_pin.sym} 620 3080 0 0 {name=l458 lab=VSS}
T {0.5/0.6: logic} 560 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3080 0 0 {name=M116 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3110 0 0 {name=l459 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 880 3080 0 0 {name=l460 lab=SHORT_PRE_RET}
C {lab_pin.sym} 920 3050 0 0 {name=l461 lab=VDDH}
C {lab_pin.sym} 920 3080 0 0 {name=l462 lab=VDDH}
T {1/0.5: logic} 860 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3080 0 0 {name=M117 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3050 0 0 {name=l463 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 1180 3080 0 0 {name=l464 lab=SHORT_PRE_RET}
C {lab_pin.sym} 1220 3110 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 1220 3080 0 0 {name=l466 lab=VSS}
T {0.5/0.6: logic} 1160 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3080 0 0 {name=M118 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3110 0 0 {name=l467 lab=GATE_SHORT_RET}
C {lab_pin.sym} 1480 3080 0 0 {name=l468 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 1520 3050 0 0 {name=l469 lab=VDDH}
C {lab_pin.sym} 1520 3080 0 0 {name=l470 lab=VDDH}
T {1/0.5: on in 15 ns, soft pin edge} 1460 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3080 0 0 {name=M119 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3050 0 0 {name=l471 lab=GATE_SHORT_RET}
C {lab_pin.sym} 1780 3080 0 0 {name=l472 lab=SHORT_BUFFER_RET}
C {lab_pin.sym} 1820 3110 0 0 {name=l473 lab=VSS}
C {lab_pin.sym} 1820 3080 0 0 {name=l474 lab=VSS}
T {0.5/1: off in 10 ns, small pin kick} 1760 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3080 0 0 {name=M120 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3110 0 0 {name=l475 lab=SHORT_OFF_RET}
C {lab_pin.sym} 2080 3080 0 0 {name=l476 lab=GATE_SHORT_RET}
C {lab_pin.sym} 2120 3050 0 0 {name=l477 lab=VDDH}
C {lab_pin.sym} 2120 3080 0 0 {name=l478 lab=VDDH}
T {0.3/4: short off, trip near 1/5 VDDH} 2060 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=M121 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l479 lab=SHORT_OFF_RET}
C {lab_pin.sym} -20 3300 0 0 {name=l480 lab=GATE_SHORT_RET}
C {lab_pin.sym} 20 3330 0 0 {name=l481 lab=VSS}
C {lab_pin.sym} 20 3300 0 0 {name=l482 lab=VSS}
T {2/0.6: short off, trip near 1/5 VDDH} -40 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3300 0 0 {name=M122 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3330 0 0 {name=l483 lab=SINK_IDLE_N}
C {lab_pin.sym} 280 3300 0 0 {name=l484 lab=DUMP_OPEN}
C {lab_pin.sym} 320 3270 0 0 {name=l485 lab=VDDH}
C {lab_pin.sym} 320 3300 0 0 {name=l486 lab=VDDH}
T {1/0.5: logic} 260 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3300 0 0 {name=M123 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3330 0 0 {name=l487 lab=SINK_IDLE_N}
C {lab_pin.sym} 580 3300 0 0 {name=l488 lab=LOW_PRE_ACT}
C {lab_pin.sym} 620 3270 0 0 {name=l489 lab=VDDH}
C {lab_pin.sym} 620 3300 0 0 {name=l490 lab=VDDH}
T {1/0.5: logic} 560 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3300 0 0 {name=M124 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3330 0 0 {name=l491 lab=SINK_IDLE_N}
C {lab_pin.sym} 880 3300 0 0 {name=l492 lab=LOW_PRE_RET}
C {lab_pin.sym} 920 3270 0 0 {name=l493 lab=VDDH}
C {lab_pin.sym} 920 3300 0 0 {name=l494 lab=VDDH}
T {1/0.5: logic} 860 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3300 0 0 {name=M125 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l495 lab=SINK_IDLE_N}
C {lab_pin.sym} 1180 3300 0 0 {name=l496 lab=DUMP_OPEN}
C {lab_pin.sym} 1220 3330 0 0 {name=l497 lab=SINK_IDLE_STACK1}
C {lab_pin.sym} 1220 3300 0 0 {name=l498 lab=VSS}
T {1.5/0.6: logic} 1160 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3300 0 0 {name=M126 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 0 {name=l499 lab=SINK_IDLE_STACK1}
C {lab_pin.sym} 1480 3300 0 0 {name=l500 lab=LOW_PRE_ACT}
C {lab_pin.sym} 1520 3330 0 0 {name=l501 lab=SINK_IDLE_STACK2}
C {lab_pin.sym} 1520 3300 0 0 {name=l502 lab=VSS}
T {1.5/0.6: logic} 1460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3300 0 0 {name=M127 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 0 {name=l503 lab=SINK_IDLE_STACK2}
C {lab_pin.sym} 1780 3300 0 0 {name=l504 lab=LOW_PRE_RET}
C {lab_pin.sym} 1820 3330 0 0 {name=l505 lab=VSS}
C {lab_pin.sym} 1820 3300 0 0 {name=l506 lab=VSS}
T {1.5/0.6: logic} 1760 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3300 0 0 {name=M128 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3330 0 0 {name=l507 lab=SINK_IDLE}
C {lab_pin.sym} 2080 3300 0 0 {name=l508 lab=SINK_IDLE_N}
C {lab_pin.sym} 2120 3270 0 0 {name=l509 lab=VDDH}
C {lab_pin.sym} 2120 3300 0 0 {name=l510 lab=VDDH}
T {2/0.5: drives the core's hold switch} 2060 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=M129 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 0 {name=l511 lab=SINK_IDLE}
C {lab_pin.sym} -20 3520 0 0 {name=l512 lab=SINK_IDLE_N}
C {lab_pin.sym} 20 3550 0 0 {name=l513 lab=VSS}
C {lab_pin.sym} 20 3520 0 0 {name=l514 lab=VSS}
T {1/0.6: drives the core's hold switch} -40 3570 0 0 0.2 0.2 {}

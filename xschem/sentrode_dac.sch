v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=CODE0}
C {ipin.sym} -500 30 0 0 {name=p2 lab=CODE1}
C {ipin.sym} -500 60 0 0 {name=p3 lab=CODE2}
C {ipin.sym} -500 90 0 0 {name=p4 lab=CODE3}
C {ipin.sym} -500 120 0 0 {name=p5 lab=CODE4}
C {ipin.sym} -500 150 0 0 {name=p6 lab=CODE5}
C {ipin.sym} -500 180 0 0 {name=p7 lab=CODE6}
C {ipin.sym} -500 210 0 0 {name=p8 lab=CODE7}
C {iopin.sym} -500 240 0 0 {name=p9 lab=IB}
C {ipin.sym} -500 270 0 0 {name=p10 lab=ENH}
C {opin.sym} -500 300 0 0 {name=p11 lab=OUT}
C {iopin.sym} -500 330 0 0 {name=p12 lab=VDD}
C {iopin.sym} -500 360 0 0 {name=p13 lab=VDDH}
C {iopin.sym} -500 390 0 0 {name=p14 lab=VSS}
T {reference and cascode bias} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=8u w=25u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=RA}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=VDDH}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=VDDH}
T {25 x 1/8: IREF/25 per unit} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M2 l=1u w=50u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=IB}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=VC}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=RA}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=VDDH}
T {25 x 2/1: same V_SD as the units} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=ENH}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=VDDH}
C {lab_pin.sym} 320 0 0 1 {name=l26 lab=VDDH}
T {1/0.5: sources off while ENH low} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=8u w=5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=VCN}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=VDDH}
C {lab_pin.sym} 620 0 0 1 {name=l30 lab=VDDH}
T {5 x 1/8: 1 uA for VC} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=VCN}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=VCN}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l34 lab=VSS}
T {2/4: mirror diode} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l35 lab=VC}
C {lab_pin.sym} 880 200 0 0 {name=l36 lab=VCN}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l38 lab=VSS}
T {2/4: 1 uA out of VC} 860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=VC}
C {lab_pin.sym} 880 0 0 0 {name=l40 lab=VC}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=VDDH}
C {lab_pin.sym} 920 0 0 1 {name=l42 lab=VDDH}
T {1/8: unit V_SD 0.47 to 0.58 V} 860 50 0 0 0.2 0.2 {}
T {binary weighted sources} -100 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M10 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=S0}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=IB}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=VDDH}
C {lab_pin.sym} 20 600 0 1 {name=l46 lab=VDDH}
T {1 x 1/8: unit sigma 0.95 %} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=C0}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=VC}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=S0}
C {lab_pin.sym} 20 800 0 1 {name=l50 lab=VDDH}
T {1 x 2/1: cascode} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} -20 1000 0 0 {name=l52 lab=BIT0_N}
C {lab_pin.sym} 20 970 0 0 {name=l53 lab=C0}
C {lab_pin.sym} 20 1000 0 1 {name=l54 lab=VDDH}
T {1/0.5: to OUT} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l56 lab=BIT0}
C {lab_pin.sym} 20 1170 0 0 {name=l57 lab=C0}
C {lab_pin.sym} 20 1200 0 1 {name=l58 lab=VDDH}
T {1/0.5: to dump} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=M14 l=8u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 280 600 0 0 {name=l60 lab=IB}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=VDDH}
C {lab_pin.sym} 320 600 0 1 {name=l62 lab=VDDH}
T {2 x 1/8: unit sigma 0.95 %} 260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M15 l=1u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l63 lab=C1}
C {lab_pin.sym} 280 800 0 0 {name=l64 lab=VC}
C {lab_pin.sym} 320 770 0 0 {name=l65 lab=S1}
C {lab_pin.sym} 320 800 0 1 {name=l66 lab=VDDH}
T {2 x 2/1: cascode} 260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 280 1000 0 0 {name=l68 lab=BIT1_N}
C {lab_pin.sym} 320 970 0 0 {name=l69 lab=C1}
C {lab_pin.sym} 320 1000 0 1 {name=l70 lab=VDDH}
T {1/0.5: to OUT} 260 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l72 lab=BIT1}
C {lab_pin.sym} 320 1170 0 0 {name=l73 lab=C1}
C {lab_pin.sym} 320 1200 0 1 {name=l74 lab=VDDH}
T {1/0.5: to dump} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M18 l=8u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=S2}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=IB}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=VDDH}
C {lab_pin.sym} 620 600 0 1 {name=l78 lab=VDDH}
T {4 x 1/8: unit sigma 0.95 %} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M19 l=1u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=C2}
C {lab_pin.sym} 580 800 0 0 {name=l80 lab=VC}
C {lab_pin.sym} 620 770 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 620 800 0 1 {name=l82 lab=VDDH}
T {4 x 2/1: cascode} 560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l83 lab=OUT}
C {lab_pin.sym} 580 1000 0 0 {name=l84 lab=BIT2_N}
C {lab_pin.sym} 620 970 0 0 {name=l85 lab=C2}
C {lab_pin.sym} 620 1000 0 1 {name=l86 lab=VDDH}
T {1/0.5: to OUT} 560 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l88 lab=BIT2}
C {lab_pin.sym} 620 1170 0 0 {name=l89 lab=C2}
C {lab_pin.sym} 620 1200 0 1 {name=l90 lab=VDDH}
T {1/0.5: to dump} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M22 l=8u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l91 lab=S3}
C {lab_pin.sym} 880 600 0 0 {name=l92 lab=IB}
C {lab_pin.sym} 920 570 0 0 {name=l93 lab=VDDH}
C {lab_pin.sym} 920 600 0 1 {name=l94 lab=VDDH}
T {8 x 1/8: unit sigma 0.95 %} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=M23 l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l95 lab=C3}
C {lab_pin.sym} 880 800 0 0 {name=l96 lab=VC}
C {lab_pin.sym} 920 770 0 0 {name=l97 lab=S3}
C {lab_pin.sym} 920 800 0 1 {name=l98 lab=VDDH}
T {8 x 2/1: cascode} 860 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M24 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l99 lab=OUT}
C {lab_pin.sym} 880 1000 0 0 {name=l100 lab=BIT3_N}
C {lab_pin.sym} 920 970 0 0 {name=l101 lab=C3}
C {lab_pin.sym} 920 1000 0 1 {name=l102 lab=VDDH}
T {1/0.5: to OUT} 860 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 880 1200 0 0 {name=l104 lab=BIT3}
C {lab_pin.sym} 920 1170 0 0 {name=l105 lab=C3}
C {lab_pin.sym} 920 1200 0 1 {name=l106 lab=VDDH}
T {1/0.5: to dump} 860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M26 l=8u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l107 lab=S4}
C {lab_pin.sym} 1180 600 0 0 {name=l108 lab=IB}
C {lab_pin.sym} 1220 570 0 0 {name=l109 lab=VDDH}
C {lab_pin.sym} 1220 600 0 1 {name=l110 lab=VDDH}
T {16 x 1/8: unit sigma 0.95 %} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=M27 l=1u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=C4}
C {lab_pin.sym} 1180 800 0 0 {name=l112 lab=VC}
C {lab_pin.sym} 1220 770 0 0 {name=l113 lab=S4}
C {lab_pin.sym} 1220 800 0 1 {name=l114 lab=VDDH}
T {16 x 2/1: cascode} 1160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=M28 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l115 lab=OUT}
C {lab_pin.sym} 1180 1000 0 0 {name=l116 lab=BIT4_N}
C {lab_pin.sym} 1220 970 0 0 {name=l117 lab=C4}
C {lab_pin.sym} 1220 1000 0 1 {name=l118 lab=VDDH}
T {1/0.5: to OUT} 1160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=M29 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=BIT4}
C {lab_pin.sym} 1220 1170 0 0 {name=l121 lab=C4}
C {lab_pin.sym} 1220 1200 0 1 {name=l122 lab=VDDH}
T {1/0.5: to dump} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=M30 l=8u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l123 lab=S5}
C {lab_pin.sym} 1480 600 0 0 {name=l124 lab=IB}
C {lab_pin.sym} 1520 570 0 0 {name=l125 lab=VDDH}
C {lab_pin.sym} 1520 600 0 1 {name=l126 lab=VDDH}
T {32 x 1/8: unit sigma 0.95 %} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=M31 l=1u w=64u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l127 lab=C5}
C {lab_pin.sym} 1480 800 0 0 {name=l128 lab=VC}
C {lab_pin.sym} 1520 770 0 0 {name=l129 lab=S5}
C {lab_pin.sym} 1520 800 0 1 {name=l130 lab=VDDH}
T {32 x 2/1: cascode} 1460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=M32 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l131 lab=OUT}
C {lab_pin.sym} 1480 1000 0 0 {name=l132 lab=BIT5_N}
C {lab_pin.sym} 1520 970 0 0 {name=l133 lab=C5}
C {lab_pin.sym} 1520 1000 0 1 {name=l134 lab=VDDH}
T {1/0.5: to OUT} 1460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=M33 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l136 lab=BIT5}
C {lab_pin.sym} 1520 1170 0 0 {name=l137 lab=C5}
C {lab_pin.sym} 1520 1200 0 1 {name=l138 lab=VDDH}
T {1/0.5: to dump} 1460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=M34 l=8u w=64u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l139 lab=S6}
C {lab_pin.sym} 1780 600 0 0 {name=l140 lab=IB}
C {lab_pin.sym} 1820 570 0 0 {name=l141 lab=VDDH}
C {lab_pin.sym} 1820 600 0 1 {name=l142 lab=VDDH}
T {64 x 1/8: unit sigma 0.95 %} 1760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=M35 l=1u w=128u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l143 lab=C6}
C {lab_pin.sym} 1780 800 0 0 {name=l144 lab=VC}
C {lab_pin.sym} 1820 770 0 0 {name=l145 lab=S6}
C {lab_pin.sym} 1820 800 0 1 {name=l146 lab=VDDH}
T {64 x 2/1: cascode} 1760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1000 0 0 {name=M36 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l147 lab=OUT}
C {lab_pin.sym} 1780 1000 0 0 {name=l148 lab=BIT6_N}
C {lab_pin.sym} 1820 970 0 0 {name=l149 lab=C6}
C {lab_pin.sym} 1820 1000 0 1 {name=l150 lab=VDDH}
T {2/0.5: to OUT} 1760 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l152 lab=BIT6}
C {lab_pin.sym} 1820 1170 0 0 {name=l153 lab=C6}
C {lab_pin.sym} 1820 1200 0 1 {name=l154 lab=VDDH}
T {2/0.5: to dump} 1760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=M38 l=8u w=128u ng=128 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l155 lab=S7}
C {lab_pin.sym} 2080 600 0 0 {name=l156 lab=IB}
C {lab_pin.sym} 2120 570 0 0 {name=l157 lab=VDDH}
C {lab_pin.sym} 2120 600 0 1 {name=l158 lab=VDDH}
T {128 x 1/8: unit sigma 0.95 %} 2060 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=M39 l=1u w=256u ng=128 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=C7}
C {lab_pin.sym} 2080 800 0 0 {name=l160 lab=VC}
C {lab_pin.sym} 2120 770 0 0 {name=l161 lab=S7}
C {lab_pin.sym} 2120 800 0 1 {name=l162 lab=VDDH}
T {128 x 2/1: cascode} 2060 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=M40 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l163 lab=OUT}
C {lab_pin.sym} 2080 1000 0 0 {name=l164 lab=BIT7_N}
C {lab_pin.sym} 2120 970 0 0 {name=l165 lab=C7}
C {lab_pin.sym} 2120 1000 0 1 {name=l166 lab=VDDH}
T {4/0.5: to OUT} 2060 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=M41 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2080 1200 0 0 {name=l168 lab=BIT7}
C {lab_pin.sym} 2120 1170 0 0 {name=l169 lab=C7}
C {lab_pin.sym} 2120 1200 0 1 {name=l170 lab=VDDH}
T {4/0.5: to dump} 2060 1250 0 0 0.2 0.2 {}
T {level shifters} -100 1450 0 0 0.3 0.3 {}
C {xschem/sentrode_dac_levelshift.sym} 0 1650 0 0 {name=x0}
C {lab_pin.sym} -80 1610 0 0 {name=l171 lab=CODE0}
C {lab_pin.sym} -80 1650 0 0 {name=l172 lab=ENH}
C {lab_pin.sym} 80 1610 0 1 {name=l173 lab=BIT0}
C {lab_pin.sym} 80 1650 0 1 {name=l174 lab=BIT0_N}
C {lab_pin.sym} 0 1550 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 20 1550 0 0 {name=l176 lab=VDDH}
C {lab_pin.sym} 0 1750 0 0 {name=l177 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 300 1650 0 0 {name=x1}
C {lab_pin.sym} 220 1610 0 0 {name=l178 lab=CODE1}
C {lab_pin.sym} 220 1650 0 0 {name=l179 lab=ENH}
C {lab_pin.sym} 380 1610 0 1 {name=l180 lab=BIT1}
C {lab_pin.sym} 380 1650 0 1 {name=l181 lab=BIT1_N}
C {lab_pin.sym} 300 1550 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 320 1550 0 0 {name=l183 lab=VDDH}
C {lab_pin.sym} 300 1750 0 0 {name=l184 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 600 1650 0 0 {name=x2}
C {lab_pin.sym} 520 1610 0 0 {name=l185 lab=CODE2}
C {lab_pin.sym} 520 1650 0 0 {name=l186 lab=ENH}
C {lab_pin.sym} 680 1610 0 1 {name=l187 lab=BIT2}
C {lab_pin.sym} 680 1650 0 1 {name=l188 lab=BIT2_N}
C {lab_pin.sym} 600 1550 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 620 1550 0 0 {name=l190 lab=VDDH}
C {lab_pin.sym} 600 1750 0 0 {name=l191 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 900 1650 0 0 {name=x3}
C {lab_pin.sym} 820 1610 0 0 {name=l192 lab=CODE3}
C {lab_pin.sym} 820 1650 0 0 {name=l193 lab=ENH}
C {lab_pin.sym} 980 1610 0 1 {name=l194 lab=BIT3}
C {lab_pin.sym} 980 1650 0 1 {name=l195 lab=BIT3_N}
C {lab_pin.sym} 900 1550 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 920 1550 0 0 {name=l197 lab=VDDH}
C {lab_pin.sym} 900 1750 0 0 {name=l198 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 1200 1650 0 0 {name=x4}
C {lab_pin.sym} 1120 1610 0 0 {name=l199 lab=CODE4}
C {lab_pin.sym} 1120 1650 0 0 {name=l200 lab=ENH}
C {lab_pin.sym} 1280 1610 0 1 {name=l201 lab=BIT4}
C {lab_pin.sym} 1280 1650 0 1 {name=l202 lab=BIT4_N}
C {lab_pin.sym} 1200 1550 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1220 1550 0 0 {name=l204 lab=VDDH}
C {lab_pin.sym} 1200 1750 0 0 {name=l205 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 1500 1650 0 0 {name=x5}
C {lab_pin.sym} 1420 1610 0 0 {name=l206 lab=CODE5}
C {lab_pin.sym} 1420 1650 0 0 {name=l207 lab=ENH}
C {lab_pin.sym} 1580 1610 0 1 {name=l208 lab=BIT5}
C {lab_pin.sym} 1580 1650 0 1 {name=l209 lab=BIT5_N}
C {lab_pin.sym} 1500 1550 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 1520 1550 0 0 {name=l211 lab=VDDH}
C {lab_pin.sym} 1500 1750 0 0 {name=l212 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 1800 1650 0 0 {name=x6}
C {lab_pin.sym} 1720 1610 0 0 {name=l213 lab=CODE6}
C {lab_pin.sym} 1720 1650 0 0 {name=l214 lab=ENH}
C {lab_pin.sym} 1880 1610 0 1 {name=l215 lab=BIT6}
C {lab_pin.sym} 1880 1650 0 1 {name=l216 lab=BIT6_N}
C {lab_pin.sym} 1800 1550 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1820 1550 0 0 {name=l218 lab=VDDH}
C {lab_pin.sym} 1800 1750 0 0 {name=l219 lab=VSS}
C {xschem/sentrode_dac_levelshift.sym} 2100 1650 0 0 {name=x7}
C {lab_pin.sym} 2020 1610 0 0 {name=l220 lab=CODE7}
C {lab_pin.sym} 2020 1650 0 0 {name=l221 lab=ENH}
C {lab_pin.sym} 2180 1610 0 1 {name=l222 lab=BIT7}
C {lab_pin.sym} 2180 1650 0 1 {name=l223 lab=BIT7_N}
C {lab_pin.sym} 2100 1550 0 0 {name=l224 lab=VDD}
C {lab_pin.sym} 2120 1550 0 0 {name=l225 lab=VDDH}
C {lab_pin.sym} 2100 1750 0 0 {name=l226 lab=VSS}
T {wire loads} -100 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l227 lab=OUT}
C {lab_pin.sym} 0 2030 0 0 {name=l228 lab=VSS}
T {50f: route to the replica} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 2200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 150 2170 0 0 {name=l229 lab=BIT0}
C {lab_pin.sym} 150 2230 0 0 {name=l230 lab=VSS}
T {10f: gate line} 110 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 2400 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 150 2370 0 0 {name=l231 lab=BIT0_N}
C {lab_pin.sym} 150 2430 0 0 {name=l232 lab=VSS}
T {10f: gate line} 110 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 2200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 450 2170 0 0 {name=l233 lab=BIT1}
C {lab_pin.sym} 450 2230 0 0 {name=l234 lab=VSS}
T {10f: gate line} 410 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 2400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 450 2370 0 0 {name=l235 lab=BIT1_N}
C {lab_pin.sym} 450 2430 0 0 {name=l236 lab=VSS}
T {10f: gate line} 410 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2200 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 2170 0 0 {name=l237 lab=BIT2}
C {lab_pin.sym} 750 2230 0 0 {name=l238 lab=VSS}
T {10f: gate line} 710 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 750 2370 0 0 {name=l239 lab=BIT2_N}
C {lab_pin.sym} 750 2430 0 0 {name=l240 lab=VSS}
T {10f: gate line} 710 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 2200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 2170 0 0 {name=l241 lab=BIT3}
C {lab_pin.sym} 1050 2230 0 0 {name=l242 lab=VSS}
T {10f: gate line} 1010 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 2400 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 2370 0 0 {name=l243 lab=BIT3_N}
C {lab_pin.sym} 1050 2430 0 0 {name=l244 lab=VSS}
T {10f: gate line} 1010 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 2200 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 2170 0 0 {name=l245 lab=BIT4}
C {lab_pin.sym} 1350 2230 0 0 {name=l246 lab=VSS}
T {10f: gate line} 1310 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 2400 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 2370 0 0 {name=l247 lab=BIT4_N}
C {lab_pin.sym} 1350 2430 0 0 {name=l248 lab=VSS}
T {10f: gate line} 1310 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 2200 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1650 2170 0 0 {name=l249 lab=BIT5}
C {lab_pin.sym} 1650 2230 0 0 {name=l250 lab=VSS}
T {10f: gate line} 1610 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 2400 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1650 2370 0 0 {name=l251 lab=BIT5_N}
C {lab_pin.sym} 1650 2430 0 0 {name=l252 lab=VSS}
T {10f: gate line} 1610 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 2200 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1950 2170 0 0 {name=l253 lab=BIT6}
C {lab_pin.sym} 1950 2230 0 0 {name=l254 lab=VSS}
T {10f: gate line} 1910 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 2400 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1950 2370 0 0 {name=l255 lab=BIT6_N}
C {lab_pin.sym} 1950 2430 0 0 {name=l256 lab=VSS}
T {10f: gate line} 1910 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 2200 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2250 2170 0 0 {name=l257 lab=BIT7}
C {lab_pin.sym} 2250 2230 0 0 {name=l258 lab=VSS}
T {10f: gate line} 2210 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 2400 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2250 2370 0 0 {name=l259 lab=BIT7_N}
C {lab_pin.sym} 2250 2430 0 0 {name=l260 lab=VSS}
T {10f: gate line} 2210 2450 0 0 0.2 0.2 {}
T {nodes held while off, for a falling VDDH} -100 2550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=M42 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l361 lab=CASCODE_HOLD}
C {lab_pin.sym} -20 2700 0 0 {name=l362 lab=ENH}
C {lab_pin.sym} 20 2670 0 0 {name=l363 lab=VDDH}
C {lab_pin.sym} 20 2700 0 1 {name=l364 lab=VDDH}
T {1/0.5: holds the C nodes from ENH low until VC has come down} -40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2900 0 0 {name=M43 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2870 0 0 {name=l365 lab=CASCODE_HOLD_STACK}
C {lab_pin.sym} -20 2900 0 0 {name=l366 lab=ENH}
C {lab_pin.sym} 20 2930 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 20 2900 0 1 {name=l368 lab=VSS}
T {0.5/0.6: ENH at the rail, so the stack node is not left floating when VC_DOWN falls after it} -40 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2700 0 0 {name=M44 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2730 0 0 {name=l369 lab=VC}
C {lab_pin.sym} 280 2700 0 0 {name=l370 lab=ENH}
C {lab_pin.sym} 320 2670 0 0 {name=l371 lab=VDDH}
C {lab_pin.sym} 320 2700 0 1 {name=l372 lab=VDDH}
T {1/0.5: VC at VDDH while off, falls with it} 260 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2700 0 0 {name=M45 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2730 0 0 {name=l373 lab=RA}
C {lab_pin.sym} 580 2700 0 0 {name=l374 lab=ENH}
C {lab_pin.sym} 620 2670 0 0 {name=l375 lab=VDDH}
C {lab_pin.sym} 620 2700 0 1 {name=l376 lab=VDDH}
T {1/0.5: RA at VDDH while off, falls with it} 560 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3100 0 0 {name=M46 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l377 lab=S0}
C {lab_pin.sym} -20 3100 0 0 {name=l378 lab=ENH}
C {lab_pin.sym} 20 3070 0 0 {name=l379 lab=VDDH}
C {lab_pin.sym} 20 3100 0 1 {name=l380 lab=VDDH}
T {1/0.5: S0 at VDDH while off, falls with it} -40 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=M47 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l381 lab=C0}
C {lab_pin.sym} -20 3300 0 0 {name=l382 lab=CASCODE_HOLD}
C {lab_pin.sym} 20 3330 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 20 3300 0 1 {name=l384 lab=VSS}
T {2/0.6: C0 at VSS while off and until VC has come down, so neither a falling VDDH nor VC pulls it lower} -40 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3100 0 0 {name=M48 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3130 0 0 {name=l385 lab=S1}
C {lab_pin.sym} 280 3100 0 0 {name=l386 lab=ENH}
C {lab_pin.sym} 320 3070 0 0 {name=l387 lab=VDDH}
C {lab_pin.sym} 320 3100 0 1 {name=l388 lab=VDDH}
T {1/0.5: S1 at VDDH while off} 260 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3300 0 0 {name=M49 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3270 0 0 {name=l389 lab=C1}
C {lab_pin.sym} 280 3300 0 0 {name=l390 lab=CASCODE_HOLD}
C {lab_pin.sym} 320 3330 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 320 3300 0 1 {name=l392 lab=VSS}
T {2/0.6: C1 at VSS while off} 260 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3100 0 0 {name=M50 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3130 0 0 {name=l393 lab=S2}
C {lab_pin.sym} 580 3100 0 0 {name=l394 lab=ENH}
C {lab_pin.sym} 620 3070 0 0 {name=l395 lab=VDDH}
C {lab_pin.sym} 620 3100 0 1 {name=l396 lab=VDDH}
T {1/0.5: S2 at VDDH while off} 560 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3300 0 0 {name=M51 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=l397 lab=C2}
C {lab_pin.sym} 580 3300 0 0 {name=l398 lab=CASCODE_HOLD}
C {lab_pin.sym} 620 3330 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 620 3300 0 1 {name=l400 lab=VSS}
T {2/0.6: C2 at VSS while off} 560 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3100 0 0 {name=M52 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3130 0 0 {name=l401 lab=S3}
C {lab_pin.sym} 880 3100 0 0 {name=l402 lab=ENH}
C {lab_pin.sym} 920 3070 0 0 {name=l403 lab=VDDH}
C {lab_pin.sym} 920 3100 0 1 {name=l404 lab=VDDH}
T {1/0.5: S3 at VDDH while off} 860 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3300 0 0 {name=M53 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3270 0 0 {name=l405 lab=C3}
C {lab_pin.sym} 880 3300 0 0 {name=l406 lab=CASCODE_HOLD}
C {lab_pin.sym} 920 3330 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 920 3300 0 1 {name=l408 lab=VSS}
T {2/0.6: C3 at VSS while off} 860 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3100 0 0 {name=M54 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3130 0 0 {name=l409 lab=S4}
C {lab_pin.sym} 1180 3100 0 0 {name=l410 lab=ENH}
C {lab_pin.sym} 1220 3070 0 0 {name=l411 lab=VDDH}
C {lab_pin.sym} 1220 3100 0 1 {name=l412 lab=VDDH}
T {1/0.5: S4 at VDDH while off} 1160 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3300 0 0 {name=M55 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l413 lab=C4}
C {lab_pin.sym} 1180 3300 0 0 {name=l414 lab=CASCODE_HOLD}
C {lab_pin.sym} 1220 3330 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 1220 3300 0 1 {name=l416 lab=VSS}
T {2/0.6: C4 at VSS while off} 1160 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3100 0 0 {name=M56 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3130 0 0 {name=l417 lab=S5}
C {lab_pin.sym} 1480 3100 0 0 {name=l418 lab=ENH}
C {lab_pin.sym} 1520 3070 0 0 {name=l419 lab=VDDH}
C {lab_pin.sym} 1520 3100 0 1 {name=l420 lab=VDDH}
T {1/0.5: S5 at VDDH while off} 1460 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3300 0 0 {name=M57 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 0 {name=l421 lab=C5}
C {lab_pin.sym} 1480 3300 0 0 {name=l422 lab=CASCODE_HOLD}
C {lab_pin.sym} 1520 3330 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 1520 3300 0 1 {name=l424 lab=VSS}
T {2/0.6: C5 at VSS while off} 1460 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3100 0 0 {name=M58 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3130 0 0 {name=l425 lab=S6}
C {lab_pin.sym} 1780 3100 0 0 {name=l426 lab=ENH}
C {lab_pin.sym} 1820 3070 0 0 {name=l427 lab=VDDH}
C {lab_pin.sym} 1820 3100 0 1 {name=l428 lab=VDDH}
T {1/0.5: S6 at VDDH while off} 1760 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3300 0 0 {name=M59 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 0 {name=l429 lab=C6}
C {lab_pin.sym} 1780 3300 0 0 {name=l430 lab=CASCODE_HOLD}
C {lab_pin.sym} 1820 3330 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1820 3300 0 1 {name=l432 lab=VSS}
T {2/0.6: C6 at VSS while off} 1760 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3100 0 0 {name=M60 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3130 0 0 {name=l433 lab=S7}
C {lab_pin.sym} 2080 3100 0 0 {name=l434 lab=ENH}
C {lab_pin.sym} 2120 3070 0 0 {name=l435 lab=VDDH}
C {lab_pin.sym} 2120 3100 0 1 {name=l436 lab=VDDH}
T {1/0.5: S7 at VDDH while off} 2060 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3300 0 0 {name=M61 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 0 {name=l437 lab=C7}
C {lab_pin.sym} 2080 3300 0 0 {name=l438 lab=CASCODE_HOLD}
C {lab_pin.sym} 2120 3330 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 2120 3300 0 1 {name=l440 lab=VSS}
T {2/0.6: C7 at VSS while off} 2060 3350 0 0 0.2 0.2 {}
T {C nodes held until VC has come down} -100 3550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3700 0 0 {name=M64 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3730 0 0 {name=l441 lab=CASCODE_HOLD}
C {lab_pin.sym} -20 3700 0 0 {name=l442 lab=VC_DOWN}
C {lab_pin.sym} 20 3670 0 0 {name=l443 lab=VDDH}
C {lab_pin.sym} 20 3700 0 1 {name=l444 lab=VDDH}
T {1/0.5: with M42, the hold's NAND} -40 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3700 0 0 {name=M65 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3670 0 0 {name=l445 lab=CASCODE_HOLD}
C {lab_pin.sym} 280 3700 0 0 {name=l446 lab=VC_DOWN}
C {lab_pin.sym} 320 3730 0 0 {name=l447 lab=CASCODE_HOLD_STACK}
C {lab_pin.sym} 320 3700 0 1 {name=l448 lab=VSS}
T {0.5/0.6: with M43, the hold's NAND} 260 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3700 0 0 {name=M66 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3730 0 0 {name=l449 lab=VC_DOWN}
C {lab_pin.sym} 580 3700 0 0 {name=l450 lab=VC}
C {lab_pin.sym} 620 3670 0 0 {name=l451 lab=VDDH}
C {lab_pin.sym} 620 3700 0 1 {name=l452 lab=VDDH}
T {2/0.5: 32 times M7, so it beats M67 once VC is near its bias and the units conduct} 560 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3700 0 0 {name=M67 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3670 0 0 {name=l453 lab=VC_DOWN}
C {lab_pin.sym} 880 3700 0 0 {name=l454 lab=CASCODE_HOLD}
C {lab_pin.sym} 920 3730 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 920 3700 0 1 {name=l456 lab=VSS}
T {0.3/10: weak load, off once the hold lets go, so nothing flows while on or off} 860 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3700 0 0 {name=M68 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3730 0 0 {name=l457 lab=CASCODE_HOLD_STACK}
C {lab_pin.sym} 1180 3700 0 0 {name=l458 lab=VDDH}
C {lab_pin.sym} 1220 3670 0 0 {name=l459 lab=VDDH}
C {lab_pin.sym} 1220 3700 0 1 {name=l460 lab=VDDH}
T {1/0.5, held off: its drain diode keeps the stack within a diode of a falling VDDH} 1160 3750 0 0 0.2 0.2 {}

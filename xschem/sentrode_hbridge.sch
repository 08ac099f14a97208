v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1000 lab=SINK}
C {iopin.sym} -300 30 0 0 {name=p1001 lab=E_ACT}
C {iopin.sym} -300 60 0 0 {name=p1002 lab=E_RET}
C {ipin.sym} -300 90 0 0 {name=p1003 lab=CATH}
C {ipin.sym} -300 120 0 0 {name=p1004 lab=ANOD}
C {ipin.sym} -300 150 0 0 {name=p1005 lab=DUMP}
C {ipin.sym} -300 180 0 0 {name=p1006 lab=SHORT}
C {ipin.sym} -300 210 0 0 {name=p1011 lab=ENH}
C {opin.sym} -300 240 0 0 {name=p1007 lab=PWR_OK}
C {opin.sym} -300 270 0 0 {name=p1012 lab=SINK_IDLE}
C {iopin.sym} -300 300 0 0 {name=p1008 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p1009 lab=VDDH}
C {iopin.sym} -300 360 0 0 {name=p1010 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=E_ACT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDH}
T {200/0.5: R_on 44 Ohm ss 85 C 3.0 V} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=E_RET}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE_HIGH_RET}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDDH}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDH}
T {200/0.5: R_on 44 Ohm ss 85 C 3.0 V} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=E_ACT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=GATE_LOW_ACT}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SINK}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {80/0.6: R_on 38 Ohm ss 85 C, SINK 0.35 V} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=0.6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=E_RET}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=GATE_LOW_RET}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=SINK}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {80/0.6: R_on 38 Ohm ss 85 C, SINK 0.35 V} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=E_ACT}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {40/0.6: discharges 100 nF in 1 us} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M6 l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=E_RET}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=GATE_SHORT_RET}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {40/0.6: discharges 100 nF in 1 us} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M7 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=DUMP_SOURCE}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=GATE_DUMP}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=VDDH}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=VDDH}
T {100/0.5: 0.1 V at 2.55 mA ss 85 C} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 220 0 0 {name=M8 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l29 lab=SINK}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=SINK}
C {lab_pin.sym} 320 190 0 0 {name=l31 lab=DUMP_SOURCE}
C {lab_pin.sym} 320 220 0 0 {name=l32 lab=VDDH}
T {100/0.5: SINK 1.0 V at 2.55 mA ss, 2.4 V at 1 mA ff} 260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 220 0 0 {name=C1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 600 190 0 0 {name=l33 lab=E_ACT}
C {lab_pin.sym} 600 250 0 0 {name=l34 lab=VSS}
T {pin route} 560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 220 0 0 {name=C2 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l35 lab=E_RET}
C {lab_pin.sym} 900 250 0 0 {name=l36 lab=VSS}
T {pin route} 860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 220 0 0 {name=C3 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1200 190 0 0 {name=l37 lab=SINK}
C {lab_pin.sym} 1200 250 0 0 {name=l38 lab=VSS}
T {route to sink} 1160 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 220 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l39 lab=PWR_OK}
C {lab_pin.sym} 1500 250 0 0 {name=l40 lab=VSS}
T {route to bias} 1460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l41 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 0 470 0 0 {name=l42 lab=VSS}
T {gate line} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 440 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 410 0 0 {name=l43 lab=GATE_HIGH_RET}
C {lab_pin.sym} 300 470 0 0 {name=l44 lab=VSS}
T {gate line} 260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 440 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 410 0 0 {name=l45 lab=GATE_LOW_ACT}
C {lab_pin.sym} 600 470 0 0 {name=l46 lab=VSS}
T {gate line} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 440 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 410 0 0 {name=l47 lab=GATE_LOW_RET}
C {lab_pin.sym} 900 470 0 0 {name=l48 lab=VSS}
T {gate line} 860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 440 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 410 0 0 {name=l49 lab=GATE_DUMP}
C {lab_pin.sym} 1200 470 0 0 {name=l50 lab=VSS}
T {gate line} 1160 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 440 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 410 0 0 {name=l51 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 1500 470 0 0 {name=l52 lab=VSS}
T {gate line} 1460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l53 lab=GATE_SHORT_RET}
C {lab_pin.sym} 0 690 0 0 {name=l54 lab=VSS}
T {gate line} -40 710 0 0 0.2 0.2 {}
C {xschem/sentrode_levelshift.sym} 300 660 0 0 {name=x1}
C {lab_pin.sym} 220 620 0 0 {name=l55 lab=CATH}
C {lab_pin.sym} 220 660 0 0 {name=l56 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 380 620 0 0 {name=l57 lab=CATH_H}
C {lab_pin.sym} 380 660 0 0 {name=l58 lab=CATH_HN}
C {lab_pin.sym} 300 560 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 320 560 0 0 {name=l60 lab=VDDH}
C {lab_pin.sym} 300 760 0 0 {name=l61 lab=VSS}
C {xschem/sentrode_levelshift.sym} 600 660 0 0 {name=x2}
C {lab_pin.sym} 520 620 0 0 {name=l62 lab=ANOD}
C {lab_pin.sym} 520 660 0 0 {name=l63 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 680 620 0 0 {name=l64 lab=ANOD_H}
C {lab_pin.sym} 680 660 0 0 {name=l65 lab=ANOD_HN}
C {lab_pin.sym} 600 560 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 620 560 0 0 {name=l67 lab=VDDH}
C {lab_pin.sym} 600 760 0 0 {name=l68 lab=VSS}
C {xschem/sentrode_levelshift.sym} 900 660 0 0 {name=x3}
C {lab_pin.sym} 820 620 0 0 {name=l69 lab=DUMP}
C {lab_pin.sym} 820 660 0 0 {name=l70 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 980 620 0 0 {name=l71 lab=DUMP_H}
C {lab_pin.sym} 980 660 0 0 {name=l72 lab=DUMP_HN}
C {lab_pin.sym} 900 560 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 920 560 0 0 {name=l74 lab=VDDH}
C {lab_pin.sym} 900 760 0 0 {name=l75 lab=VSS}
C {xschem/sentrode_levelshift.sym} 1200 660 0 0 {name=x4}
C {lab_pin.sym} 1120 620 0 0 {name=l76 lab=SHORT}
C {lab_pin.sym} 1120 660 0 0 {name=l77 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 1280 620 0 0 {name=l78 lab=SHORT_H}
C {lab_pin.sym} 1280 660 0 0 {name=l79 lab=SHORT_HN}
C {lab_pin.sym} 1200 560 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 1220 560 0 0 {name=l81 lab=VDDH}
C {lab_pin.sym} 1200 760 0 0 {name=l82 lab=VSS}
C {xschem/sentrode_vddsense.sym} 1500 660 0 0 {name=x5}
C {lab_pin.sym} 1400 660 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1600 660 0 0 {name=l84 lab=PWR_OK}
C {lab_pin.sym} 1600 680 0 0 {name=l85 lab=VDDH}
C {lab_pin.sym} 1600 700 0 0 {name=l86 lab=VSS}
C {xschem/sentrode_interlock.sym} 0 880 0 0 {name=x6}
C {lab_pin.sym} -100 880 0 0 {name=l87 lab=CATH_H}
C {lab_pin.sym} -100 900 0 0 {name=l88 lab=CATH_HN}
C {lab_pin.sym} -100 920 0 0 {name=l89 lab=ANOD_H}
C {lab_pin.sym} -100 940 0 0 {name=l90 lab=ANOD_HN}
C {lab_pin.sym} -100 960 0 0 {name=l91 lab=DUMP_H}
C {lab_pin.sym} -100 980 0 0 {name=l92 lab=SHORT_HN}
C {lab_pin.sym} -100 1000 0 0 {name=l93 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 100 880 0 0 {name=l94 lab=GATE_HIGH_ACT}
C {lab_pin.sym} 100 900 0 0 {name=l95 lab=GATE_HIGH_RET}
C {lab_pin.sym} 100 920 0 0 {name=l96 lab=GATE_LOW_ACT}
C {lab_pin.sym} 100 940 0 0 {name=l97 lab=GATE_LOW_RET}
C {lab_pin.sym} 100 960 0 0 {name=l98 lab=GATE_DUMP}
C {lab_pin.sym} 100 980 0 0 {name=l99 lab=GATE_SHORT_ACT}
C {lab_pin.sym} 100 1000 0 0 {name=l100 lab=GATE_SHORT_RET}
C {lab_pin.sym} 100 1020 0 0 {name=l101 lab=SINK_IDLE}
C {lab_pin.sym} 100 1040 0 0 {name=l102 lab=VDDH}
C {lab_pin.sym} 100 1060 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l200 lab=BRIDGE_ENABLE_N}
C {lab_pin.sym} -20 1320 0 0 {name=l201 lab=PWR_OK}
C {lab_pin.sym} 20 1290 0 0 {name=l202 lab=VDDH}
C {lab_pin.sym} 20 1320 0 0 {name=l203 lab=VDDH}
T {1/0.5: logic} -40 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1320 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l204 lab=BRIDGE_ENABLE_N}
C {lab_pin.sym} 280 1320 0 0 {name=l205 lab=ENH}
C {lab_pin.sym} 320 1290 0 0 {name=l206 lab=VDDH}
C {lab_pin.sym} 320 1320 0 0 {name=l207 lab=VDDH}
T {1/0.5: logic} 260 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1320 0 0 {name=M11 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l208 lab=BRIDGE_ENABLE_N}
C {lab_pin.sym} 580 1320 0 0 {name=l209 lab=ENH}
C {lab_pin.sym} 620 1350 0 0 {name=l210 lab=BRIDGE_ENABLE_STACK}
C {lab_pin.sym} 620 1320 0 0 {name=l211 lab=VSS}
T {1/0.6: logic} 560 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1320 0 0 {name=M12 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l212 lab=BRIDGE_ENABLE_STACK}
C {lab_pin.sym} 880 1320 0 0 {name=l213 lab=PWR_OK}
C {lab_pin.sym} 920 1350 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 920 1320 0 0 {name=l215 lab=VSS}
T {1/0.6: logic} 860 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1320 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 0 {name=l216 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 1180 1320 0 0 {name=l217 lab=BRIDGE_ENABLE_N}
C {lab_pin.sym} 1220 1290 0 0 {name=l218 lab=VDDH}
C {lab_pin.sym} 1220 1320 0 0 {name=l219 lab=VDDH}
T {2/0.5: drives four shifters} 1160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1320 0 0 {name=M14 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l220 lab=BRIDGE_ENABLE}
C {lab_pin.sym} 1480 1320 0 0 {name=l221 lab=BRIDGE_ENABLE_N}
C {lab_pin.sym} 1520 1350 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=l223 lab=VSS}
T {1/0.6: drives four shifters} 1460 1370 0 0 0.2 0.2 {}

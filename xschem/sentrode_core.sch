v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main: holds X at VSET} -60 -560 0 0 0.18 0.18 {}
T {servo: holds Y at VSET} -60 -260 0 0 0.18 0.18 {}
T {1/0.5: inverter} 1480 -560 0 0 0.18 0.18 {}
T {1/0.6: inverter} 1480 -410 0 0 0.18 0.18 {}
T {2/0.6: sink off while disabled} 1480 -210 0 0 0.18 0.18 {}
T {1/0.6: holds VG2 low while the sink has no path} 1480 -60 0 0 0.18 0.18 {}
T {50f: X wire} 1940 -360 0 0 0.18 0.18 {}
T {30f: Y wire} 2090 -360 0 0 0.18 0.18 {}
T {30f: VG2 wire} 2240 -360 0 0 0.18 0.18 {}
T {30f: VGRC wire} 2390 -360 0 0 0.18 0.18 {}
T {50f: VDAC wire} 2540 -360 0 0 0.18 0.18 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VDAC}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=SINK}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=VSET}
C {iopin.sym} -600 -610 0 0 {name=p4 lab=IB_MAIN}
C {iopin.sym} -600 -580 0 0 {name=p5 lab=IB_SERVO}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=ENH}
C {ipin.sym} -600 -520 0 0 {name=p9 lab=SINK_IDLE}
C {iopin.sym} -600 -490 0 0 {name=p7 lab=VDDH}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=VSS}
C {xschem/sentrode_opamp.sym} 0 -500 0 0 {name=xmain}
C {lab_pin.sym} -80 -500 0 0 {name=l9 lab=VSET}
C {lab_pin.sym} -80 -480 0 0 {name=l10 lab=X}
C {lab_pin.sym} 80 -500 2 0 {name=l11 lab=VG2}
C {lab_pin.sym} 80 -480 2 0 {name=l12 lab=IB_MAIN}
C {lab_pin.sym} -80 -460 0 0 {name=l13 lab=ENH}
C {lab_pin.sym} 80 -460 2 0 {name=l14 lab=VDDH}
C {lab_pin.sym} 80 -440 2 0 {name=l15 lab=VSS}
C {xschem/sentrode_opamp.sym} 0 -200 0 0 {name=xservo}
C {lab_pin.sym} -80 -200 0 0 {name=l16 lab=VSET}
C {lab_pin.sym} -80 -180 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 80 -200 2 0 {name=l18 lab=VGRC}
C {lab_pin.sym} 80 -180 2 0 {name=l19 lab=IB_SERVO}
C {lab_pin.sym} -80 -160 0 0 {name=l20 lab=ENH}
C {lab_pin.sym} 80 -160 2 0 {name=l21 lab=VDDH}
C {lab_pin.sym} 80 -140 2 0 {name=l22 lab=VSS}
C {xschem/sentrode_outstage.sym} 500 -400 0 0 {name=xout}
C {lab_pin.sym} 580 -400 2 0 {name=l23 lab=SINK}
C {lab_pin.sym} 420 -400 0 0 {name=l24 lab=VG2}
C {lab_pin.sym} 580 -380 2 0 {name=l25 lab=X}
C {lab_pin.sym} 580 -360 2 0 {name=l26 lab=VDAC}
C {lab_pin.sym} 420 -380 0 0 {name=l27 lab=VGRC}
C {lab_pin.sym} 580 -340 2 0 {name=l28 lab=Y}
C {lab_pin.sym} 580 -320 2 0 {name=l29 lab=VSS}
C {lab_pin.sym} 580 -300 2 0 {name=l30 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -500 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -470 2 0 {name=l31 lab=ENB}
C {lab_pin.sym} 1420 -500 0 0 {name=l32 lab=ENH}
C {lab_pin.sym} 1460 -530 2 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 1460 -500 2 0 {name=l34 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -350 0 0 {name=MEN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -380 2 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1420 -350 0 0 {name=l36 lab=ENH}
C {lab_pin.sym} 1460 -320 2 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1460 -350 2 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -150 0 0 {name=MOFF l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -180 2 0 {name=l39 lab=VDAC}
C {lab_pin.sym} 1420 -150 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 1460 -120 2 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1460 -150 2 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=CX model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 0 {name=l43 lab=X}
C {lab_pin.sym} 1900 -270 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2050 -300 0 0 {name=CY model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2050 -330 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 2050 -270 2 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=CVG2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 0 {name=l47 lab=VG2}
C {lab_pin.sym} 2200 -270 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2350 -300 0 0 {name=CVGRC model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2350 -330 0 0 {name=l49 lab=VGRC}
C {lab_pin.sym} 2350 -270 2 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 -300 0 0 {name=CVDAC model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 0 {name=l51 lab=VDAC}
C {lab_pin.sym} 2500 -270 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MHOLD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 2 0 {name=l53 lab=VG2}
C {lab_pin.sym} 1420 0 0 0 {name=l54 lab=SINK_IDLE}
C {lab_pin.sym} 1460 30 2 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1460 0 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=MXCLAMP w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 70 0 0 {name=l57 lab=X}
C {lab_pin.sym} 1420 100 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1460 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1460 100 0 0 {name=l60 lab=VSS}
T {2/0.6: holds X at VSS while VDAC falls past M1's threshold} 1400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 100 0 0 {name=MYCLAMP w=2u l=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 70 0 0 {name=l61 lab=Y}
C {lab_pin.sym} 1720 100 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1760 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1760 100 0 0 {name=l64 lab=VSS}
T {2/0.6: holds Y at VSS while VDAC and VGRC fall} 1700 150 0 0 0.2 0.2 {}

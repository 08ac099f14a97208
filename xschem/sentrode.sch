v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {xschem/sentrode_bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=PWR_OK}
C {lab_pin.sym} 100 -80 0 1 {name=l4 lab=VSET}
C {lab_pin.sym} 100 -40 0 1 {name=l5 lab=IB_DAC}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=IB_MAIN}
C {lab_pin.sym} 100 40 0 1 {name=l7 lab=IB_SERVO}
C {lab_pin.sym} 100 80 0 1 {name=l8 lab=ENH}
C {lab_pin.sym} -20 -140 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l10 lab=VDDH}
C {lab_pin.sym} 0 380 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -100 120 0 0 {name=l66 lab=TRIM0}
C {lab_pin.sym} -100 160 0 0 {name=l67 lab=TRIM1}
C {lab_pin.sym} -100 200 0 0 {name=l68 lab=TRIM2}
C {lab_pin.sym} -100 240 0 0 {name=l69 lab=TRIM3}
C {lab_pin.sym} -100 280 0 0 {name=l70 lab=TRIM4}
C {lab_pin.sym} -100 320 0 0 {name=l71 lab=TRIM5}
T {IREF mirror, R_SET, bias currents and trim} -80 420 0 0 0.25 0.25 {}
C {xschem/sentrode_dac.sym} 500 0 0 0 {name=x2}
C {lab_pin.sym} 400 -180 0 0 {name=l12 lab=CODE0}
C {lab_pin.sym} 400 -140 0 0 {name=l13 lab=CODE1}
C {lab_pin.sym} 400 -100 0 0 {name=l14 lab=CODE2}
C {lab_pin.sym} 400 -60 0 0 {name=l15 lab=CODE3}
C {lab_pin.sym} 400 -20 0 0 {name=l16 lab=CODE4}
C {lab_pin.sym} 400 20 0 0 {name=l17 lab=CODE5}
C {lab_pin.sym} 400 60 0 0 {name=l18 lab=CODE6}
C {lab_pin.sym} 400 100 0 0 {name=l19 lab=CODE7}
C {lab_pin.sym} 400 140 0 0 {name=l20 lab=IB_DAC}
C {lab_pin.sym} 400 180 0 0 {name=l21 lab=ENH}
C {lab_pin.sym} 600 -180 0 1 {name=l22 lab=VDAC}
C {lab_pin.sym} 480 -240 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 -240 0 1 {name=l24 lab=VDDH}
C {lab_pin.sym} 500 240 0 0 {name=l25 lab=VSS}
T {8-bit current DAC into the replica} 420 280 0 0 0.25 0.25 {}
C {xschem/sentrode_core.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 1080 0 0 1 {name=l26 lab=VDAC}
C {lab_pin.sym} 1080 20 0 1 {name=l27 lab=SINK}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=VSET}
C {lab_pin.sym} 1080 40 0 1 {name=l29 lab=IB_MAIN}
C {lab_pin.sym} 1080 60 0 1 {name=l30 lab=IB_SERVO}
C {lab_pin.sym} 920 20 0 0 {name=l31 lab=ENH}
C {lab_pin.sym} 920 40 0 0 {name=l61 lab=SINK_IDLE}
C {lab_pin.sym} 1080 80 0 1 {name=l32 lab=VDDH}
C {lab_pin.sym} 1080 100 0 1 {name=l33 lab=VSS}
T {op-amps, replica and sink} 920 280 0 0 0.25 0.25 {}
C {xschem/sentrode_hbridge.sym} 1500 0 0 0 {name=x4}
C {lab_pin.sym} 1600 0 0 1 {name=l34 lab=SINK}
C {lab_pin.sym} 1600 20 0 1 {name=l35 lab=E_ACT}
C {lab_pin.sym} 1600 40 0 1 {name=l36 lab=E_RET}
C {lab_pin.sym} 1400 0 0 0 {name=l37 lab=CATH}
C {lab_pin.sym} 1400 20 0 0 {name=l38 lab=ANOD}
C {lab_pin.sym} 1400 40 0 0 {name=l39 lab=DUMP}
C {lab_pin.sym} 1400 60 0 0 {name=l40 lab=SHORT}
C {lab_pin.sym} 1400 80 0 0 {name=l62 lab=ENH}
C {lab_pin.sym} 1600 60 0 1 {name=l41 lab=PWR_OK}
C {lab_pin.sym} 1600 80 0 1 {name=l63 lab=SINK_IDLE}
C {lab_pin.sym} 1600 100 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1600 120 0 1 {name=l43 lab=VDDH}
C {lab_pin.sym} 1600 140 0 1 {name=l44 lab=VSS}
T {switches, detector and interlock} 1420 280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=VSET}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VSS}
T {60f: runs from bias to both op-amps} 10 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 600 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 160 570 0 0 {name=l47 lab=IB_DAC}
C {lab_pin.sym} 160 630 0 0 {name=l48 lab=VSS}
T {30f: bias to dac} 170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 600 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l49 lab=IB_MAIN}
C {lab_pin.sym} 320 630 0 0 {name=l50 lab=VSS}
T {30f: bias to core} 330 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 600 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l51 lab=IB_SERVO}
C {lab_pin.sym} 480 630 0 0 {name=l52 lab=VSS}
T {30f: bias to core} 490 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 600 0 0 {name=C5 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l53 lab=ENH}
C {lab_pin.sym} 640 630 0 0 {name=l54 lab=VSS}
T {80f: bias to dac and core} 650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C6 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l55 lab=PWR_OK}
C {lab_pin.sym} 800 630 0 0 {name=l56 lab=VSS}
T {80f: hbridge to bias} 810 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=C7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l57 lab=VDAC}
C {lab_pin.sym} 960 630 0 0 {name=l58 lab=VSS}
T {40f: dac to replica} 970 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 600 0 0 {name=C8 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l59 lab=SINK}
C {lab_pin.sym} 1120 630 0 0 {name=l60 lab=VSS}
T {150f: core to hbridge, wide} 1130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 600 0 0 {name=C9 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l64 lab=SINK_IDLE}
C {lab_pin.sym} 1280 630 0 0 {name=l65 lab=VSS}
T {40f: hbridge to core} 1290 640 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=CODE0}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=CODE3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=CODE4}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=CODE5}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=CODE6}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=CODE7}
C {ipin.sym} -400 0 0 0 {name=p11 lab=CATH}
C {ipin.sym} -400 30 0 0 {name=p12 lab=ANOD}
C {ipin.sym} -400 60 0 0 {name=p13 lab=DUMP}
C {ipin.sym} -400 90 0 0 {name=p14 lab=SHORT}
C {iopin.sym} -400 120 0 0 {name=p15 lab=E_ACT}
C {iopin.sym} -400 150 0 0 {name=p16 lab=E_RET}
C {iopin.sym} -400 180 0 0 {name=p17 lab=VDDH}
C {iopin.sym} -400 210 0 0 {name=p18 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p19 lab=VSS}
C {ipin.sym} -400 270 0 0 {name=p20 lab=TRIM0}
C {ipin.sym} -400 300 0 0 {name=p21 lab=TRIM1}
C {ipin.sym} -400 330 0 0 {name=p22 lab=TRIM2}
C {ipin.sym} -400 360 0 0 {name=p23 lab=TRIM3}
C {ipin.sym} -400 390 0 0 {name=p24 lab=TRIM4}
C {ipin.sym} -400 420 0 0 {name=p25 lab=TRIM5}

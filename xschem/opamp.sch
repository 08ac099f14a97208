v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10/4 ng=5: 5 uA diode, 1 uA a finger} 40 -655 0 0 0.2 0.2 {}
T {8/4 ng=4: 4 uA tail} 240 -655 0 0 0.2 0.2 {}
T {ng=2: 2 uA follower source} 440 -655 0 0 0.2 0.2 {}
T {ng=2: 2 uA follower source} 640 -655 0 0 0.2 0.2 {}
T {ng=8: 8 uA second stage} 840 -655 0 0 0.2 0.2 {}
T {10/1: lifts 80 mV by |V_GS|} 440 -355 0 0 0.2 0.2 {}
T {10/1: matched to MFP} 640 -355 0 0 0.2 0.2 {}
T {20/2: gm sets the unity-gain frequency} 240 -455 0 0 0.2 0.2 {}
T {20/2: matched to M3} 40 -455 0 0 0.2 0.2 {}
T {4/2: long for first-stage gain} 40 -205 0 0 0.2 0.2 {}
T {4/2: matched to M5} 240 -205 0 0 0.2 0.2 {}
T {16/2 ng=4: 4 x M5, no systematic offset} 840 -205 0 0 0.2 0.2 {}
T {0.5/29: zero nulling} 1040 -405 0 0 0.2 0.2 {}
T {26x26: Miller, sets the unity-gain frequency} 1040 -255 0 0 0.2 0.2 {}
T {40/1: clamp, three |V_GS| near 2 V, own wells} 1240 -455 0 0 0.2 0.2 {}
T {1/0.5: inverter} 1440 -505 0 0 0.2 0.2 {}
T {1/0.6} 1440 -355 0 0 0.2 0.2 {}
T {2/0.6: holds OUT low while disabled} 1440 -155 0 0 0.2 0.2 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=ENH}
C {opin.sym} -400 -610 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MB l=4u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 2 0 {name=l8 lab=IB}
C {lab_pin.sym} -20 -600 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 20 -630 2 0 {name=l10 lab=VDDH}
C {lab_pin.sym} 20 -600 2 0 {name=l11 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=MT l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 2 0 {name=l12 lab=TAIL}
C {lab_pin.sym} 180 -600 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 220 -630 2 0 {name=l14 lab=VDDH}
C {lab_pin.sym} 220 -600 2 0 {name=l15 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MSP l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 2 0 {name=l16 lab=FP}
C {lab_pin.sym} 380 -600 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 420 -630 2 0 {name=l18 lab=VDDH}
C {lab_pin.sym} 420 -600 2 0 {name=l19 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MSN l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 2 0 {name=l20 lab=FN}
C {lab_pin.sym} 580 -600 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 620 -630 2 0 {name=l22 lab=VDDH}
C {lab_pin.sym} 620 -600 2 0 {name=l23 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M8 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 2 0 {name=l24 lab=OUT}
C {lab_pin.sym} 780 -600 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 820 -630 2 0 {name=l26 lab=VDDH}
C {lab_pin.sym} 820 -600 2 0 {name=l27 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MFP l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 380 -300 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 420 -330 2 0 {name=l30 lab=FP}
C {lab_pin.sym} 420 -300 2 0 {name=l31 lab=FP}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MFN l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -270 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=INN}
C {lab_pin.sym} 620 -330 2 0 {name=l34 lab=FN}
C {lab_pin.sym} 620 -300 2 0 {name=l35 lab=FN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 2 0 {name=l36 lab=O1}
C {lab_pin.sym} 180 -400 0 0 {name=l37 lab=FP}
C {lab_pin.sym} 220 -430 2 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 220 -400 2 0 {name=l39 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 2 0 {name=l40 lab=DM}
C {lab_pin.sym} -20 -400 0 0 {name=l41 lab=FN}
C {lab_pin.sym} 20 -430 2 0 {name=l42 lab=TAIL}
C {lab_pin.sym} 20 -400 2 0 {name=l43 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 2 0 {name=l44 lab=DM}
C {lab_pin.sym} -20 -150 0 0 {name=l45 lab=DM}
C {lab_pin.sym} 20 -120 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 -150 2 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -150 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 2 0 {name=l48 lab=O1}
C {lab_pin.sym} 180 -150 0 0 {name=l49 lab=DM}
C {lab_pin.sym} 220 -120 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 220 -150 2 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=M7 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 2 0 {name=l52 lab=OUT}
C {lab_pin.sym} 780 -150 0 0 {name=l53 lab=O1}
C {lab_pin.sym} 820 -120 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 820 -150 2 0 {name=l55 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 -350 0 0 {name=RZ w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -380 0 0 {name=l56 lab=O1}
C {lab_pin.sym} 1000 -320 2 0 {name=l57 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l58 lab=CZ}
C {lab_pin.sym} 1000 -170 2 0 {name=l59 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MC1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 2 0 {name=l60 lab=CL1}
C {lab_pin.sym} 1180 -400 0 0 {name=l61 lab=CL1}
C {lab_pin.sym} 1220 -430 2 0 {name=l62 lab=OUT}
C {lab_pin.sym} 1220 -400 2 0 {name=l63 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MC2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 2 0 {name=l64 lab=CL2}
C {lab_pin.sym} 1180 -250 0 0 {name=l65 lab=CL2}
C {lab_pin.sym} 1220 -280 2 0 {name=l66 lab=CL1}
C {lab_pin.sym} 1220 -250 2 0 {name=l67 lab=CL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MC3 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1180 -100 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 -130 2 0 {name=l70 lab=CL2}
C {lab_pin.sym} 1220 -100 2 0 {name=l71 lab=CL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -450 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -420 2 0 {name=l72 lab=ENB}
C {lab_pin.sym} 1380 -450 0 0 {name=l73 lab=ENH}
C {lab_pin.sym} 1420 -480 2 0 {name=l74 lab=VDDH}
C {lab_pin.sym} 1420 -450 2 0 {name=l75 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MEN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l76 lab=ENB}
C {lab_pin.sym} 1380 -300 0 0 {name=l77 lab=ENH}
C {lab_pin.sym} 1420 -270 2 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1420 -300 2 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MPD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 2 0 {name=l80 lab=OUT}
C {lab_pin.sym} 1380 -100 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 1420 -70 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 -100 2 0 {name=l83 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10/4 ng=5: 5 uA diode, 1 uA a finger} 40 -660 0 0 0.18 0.18 {}
T {8/4 ng=4: 4 uA tail} 360 -660 0 0 0.18 0.18 {}
T {16/16 ng=2: 2 uA follower source, long for matching} 680 -660 0 0 0.18 0.18 {}
T {16/16 ng=2: matched to MSP} 1000 -660 0 0 0.18 0.18 {}
T {ng=8: 8 uA second stage} 1320 -660 0 0 0.18 0.18 {}
T {48/8 ng=4: lifts 80 mV by |V_GS|, long for the pair's headroom at ff, 0.3 mV sigma} 680 -360 0 0 0.18 0.18 {}
T {48/8 ng=4: matched to MFP} 1000 -360 0 0 0.18 0.18 {}
T {72/3 ng=8: area for a 0.42 mV offset share, its gate load costs replica margin} 360 -460 0 0 0.18 0.18 {}
T {72/3 ng=8: matched to M3} 40 -460 0 0 0.18 0.18 {}
T {4/16: long, so its mismatch refers small to the input; W/L keeps the pair in saturation at ff} 40 -210 0 0 0.18 0.18 {}
T {4/16: matched to M5} 360 -210 0 0 0.18 0.18 {}
T {16/2 ng=4: gm for the second pole, same in both instances} 1320 -210 0 0 0.18 0.18 {}
T {0.5/90: zero near 5 MHz, lifts the phase lost at the follower outputs} 1640 -410 0 0 0.18 0.18 {}
T {44x44: Miller, sets the unity-gain frequency below the replica's pole at Y} 1640 -260 0 0 0.18 0.18 {}
T {40/1: clamp, three |V_GS| near 2 V, own wells} 1960 -460 0 0 0.18 0.18 {}
T {40/1: as MC1} 1960 -310 0 0 0.18 0.18 {}
T {40/1: as MC1} 1960 -160 0 0 0.18 0.18 {}
T {1/0.5: inverter} 2280 -510 0 0 0.18 0.18 {}
T {1/0.6: inverter} 2280 -360 0 0 0.18 0.18 {}
T {2/0.6: holds OUT low while disabled} 2280 -160 0 0 0.18 0.18 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -600 0 0 {name=MT l=4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -570 2 0 {name=l12 lab=TAIL}
C {lab_pin.sym} 300 -600 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 340 -630 2 0 {name=l14 lab=VDDH}
C {lab_pin.sym} 340 -600 2 0 {name=l15 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -600 0 0 {name=MSP l=16u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -570 2 0 {name=l16 lab=FP}
C {lab_pin.sym} 620 -600 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 660 -630 2 0 {name=l18 lab=VDDH}
C {lab_pin.sym} 660 -600 2 0 {name=l19 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -600 0 0 {name=MSN l=16u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -570 2 0 {name=l20 lab=FN}
C {lab_pin.sym} 940 -600 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 980 -630 2 0 {name=l22 lab=VDDH}
C {lab_pin.sym} 980 -600 2 0 {name=l23 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -600 0 0 {name=M8 l=4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -570 2 0 {name=l24 lab=OUT}
C {lab_pin.sym} 1260 -600 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 1300 -630 2 0 {name=l26 lab=VDDH}
C {lab_pin.sym} 1300 -600 2 0 {name=l27 lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=MFP l=8u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 660 -330 2 0 {name=l30 lab=FP}
C {lab_pin.sym} 660 -300 2 0 {name=l31 lab=FP}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=MFN l=8u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -270 2 0 {name=l32 lab=VSS}
C {lab_pin.sym} 940 -300 0 0 {name=l33 lab=INN}
C {lab_pin.sym} 980 -330 2 0 {name=l34 lab=FN}
C {lab_pin.sym} 980 -300 2 0 {name=l35 lab=FN}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -400 0 0 {name=M3 l=3u w=72u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 2 0 {name=l36 lab=O1}
C {lab_pin.sym} 300 -400 0 0 {name=l37 lab=FP}
C {lab_pin.sym} 340 -430 2 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 340 -400 2 0 {name=l39 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M4 l=3u w=72u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 2 0 {name=l40 lab=DM}
C {lab_pin.sym} -20 -400 0 0 {name=l41 lab=FN}
C {lab_pin.sym} 20 -430 2 0 {name=l42 lab=TAIL}
C {lab_pin.sym} 20 -400 2 0 {name=l43 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M5 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 2 0 {name=l44 lab=DM}
C {lab_pin.sym} -20 -150 0 0 {name=l45 lab=DM}
C {lab_pin.sym} 20 -120 2 0 {name=l46 lab=VSS}
C {lab_pin.sym} 20 -150 2 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -150 0 0 {name=M6 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -180 2 0 {name=l48 lab=O1}
C {lab_pin.sym} 300 -150 0 0 {name=l49 lab=DM}
C {lab_pin.sym} 340 -120 2 0 {name=l50 lab=VSS}
C {lab_pin.sym} 340 -150 2 0 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -150 0 0 {name=M7 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -180 2 0 {name=l52 lab=OUT}
C {lab_pin.sym} 1260 -150 0 0 {name=l53 lab=O1}
C {lab_pin.sym} 1300 -120 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1300 -150 2 0 {name=l55 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 -350 0 0 {name=RZ w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -380 0 0 {name=l56 lab=O1}
C {lab_pin.sym} 1600 -320 2 0 {name=l57 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CC model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l58 lab=CZ}
C {lab_pin.sym} 1600 -170 2 0 {name=l59 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -400 0 0 {name=MC1 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -370 2 0 {name=l60 lab=CL1}
C {lab_pin.sym} 1900 -400 0 0 {name=l61 lab=CL1}
C {lab_pin.sym} 1940 -430 2 0 {name=l62 lab=OUT}
C {lab_pin.sym} 1940 -400 2 0 {name=l63 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -250 0 0 {name=MC2 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -220 2 0 {name=l64 lab=CL2}
C {lab_pin.sym} 1900 -250 0 0 {name=l65 lab=CL2}
C {lab_pin.sym} 1940 -280 2 0 {name=l66 lab=CL1}
C {lab_pin.sym} 1940 -250 2 0 {name=l67 lab=CL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -100 0 0 {name=MC3 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -70 2 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1900 -100 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1940 -130 2 0 {name=l70 lab=CL2}
C {lab_pin.sym} 1940 -100 2 0 {name=l71 lab=CL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -450 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -420 2 0 {name=l72 lab=ENB}
C {lab_pin.sym} 2220 -450 0 0 {name=l73 lab=ENH}
C {lab_pin.sym} 2260 -480 2 0 {name=l74 lab=VDDH}
C {lab_pin.sym} 2260 -450 2 0 {name=l75 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -300 0 0 {name=MEN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -330 2 0 {name=l76 lab=ENB}
C {lab_pin.sym} 2220 -300 0 0 {name=l77 lab=ENH}
C {lab_pin.sym} 2260 -270 2 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2260 -300 2 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -100 0 0 {name=MPD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -130 2 0 {name=l80 lab=OUT}
C {lab_pin.sym} 2220 -100 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 2260 -70 2 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2260 -100 2 0 {name=l83 lab=VSS}

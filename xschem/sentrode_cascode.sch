v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {300/0.6 ng=50: V_DSAT near 0.25 V at 2.55 mA} 40 -555 0 0 0.2 0.2 {}
T {6/0.6: one finger of M2, M2/50} 440 -555 0 0 0.2 0.2 {}
T {54.33x13.68 as drawn: M2 well, body at X takes avalanche current back through M1} 240 -755 0 0 0.2 0.2 {}
T {6.31x13.68 as drawn: MRC well, body at Y} 640 -755 0 0 0.2 0.2 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=VG2}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=VGRC}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=SINK}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=X}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VDAC}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=Y}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VDDH}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=M2 l=0.6u w=300u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 2 0 {name=l21 lab=SINK}
C {lab_pin.sym} -20 -500 0 0 {name=l22 lab=VG2}
C {lab_pin.sym} 20 -470 2 0 {name=l23 lab=X}
C {lab_pin.sym} 20 -500 2 0 {name=l24 lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -500 0 0 {name=MRC l=0.6u w=6.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 2 0 {name=l25 lab=VDAC}
C {lab_pin.sym} 380 -500 0 0 {name=l26 lab=VGRC}
C {lab_pin.sym} 420 -470 2 0 {name=l27 lab=Y}
C {lab_pin.sym} 420 -500 2 0 {name=l28 lab=Y}
C {sg13g2_pr/isolbox.sym} 200 -700 0 0 {name=D2 model=isolbox l=54.33u w=13.68u spiceprefix=X}
C {lab_pin.sym} 200 -760 0 0 {name=l29 lab=X}
C {lab_pin.sym} 200 -700 2 0 {name=l30 lab=VDDH}
C {lab_pin.sym} 200 -640 2 0 {name=l31 lab=VSS}
C {sg13g2_pr/isolbox.sym} 600 -700 0 0 {name=DRC model=isolbox l=6.31u w=13.68u spiceprefix=X}
C {lab_pin.sym} 600 -760 0 0 {name=l32 lab=Y}
C {lab_pin.sym} 600 -700 2 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 600 -640 2 0 {name=l34 lab=VSS}

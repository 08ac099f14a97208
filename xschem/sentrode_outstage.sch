v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1280/4 ng=100: 100 units of 12.8/4, 31 Ohm at code 255. one device with fingers, whose mismatch draw scales with the whole area as 100 unit draws would} 40 -255 0 0 0.2 0.2 {}
T {12.8/4: M1 unit, replica is 2 of 100} 440 -255 0 0 0.2 0.2 {}
T {12.8/4: second unit, own mismatch draw} 640 -255 0 0 0.2 0.2 {}
T {300/0.6 ng=50: V_DSAT near 0.25 V at 2.55 mA} 40 -555 0 0 0.2 0.2 {}
T {6/0.6: one finger of M2, M2/50} 440 -555 0 0 0.2 0.2 {}
T {12x80: M2 well, body at X takes avalanche current back through M1} 240 -755 0 0 0.2 0.2 {}
T {8x8: MRC well, body at Y} 640 -755 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=SINK}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=VG2}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VDAC}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=VGRC}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=Y}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSS}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=4u w=1280u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l9 lab=X}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VDAC}
C {lab_pin.sym} 20 -170 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -200 2 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MR1 l=4u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 2 0 {name=l13 lab=Y}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=VDAC}
C {lab_pin.sym} 420 -170 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -200 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MR2 l=4u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 2 0 {name=l17 lab=Y}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=VDAC}
C {lab_pin.sym} 620 -170 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -200 2 0 {name=l20 lab=VSS}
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
C {sg13g2_pr/isolbox.sym} 200 -700 0 0 {name=D2 model=isolbox l=80u w=12u spiceprefix=X}
C {lab_pin.sym} 200 -760 0 0 {name=l29 lab=X}
C {lab_pin.sym} 200 -700 2 0 {name=l30 lab=VDDH}
C {lab_pin.sym} 200 -640 2 0 {name=l31 lab=VSS}
C {sg13g2_pr/isolbox.sym} 600 -700 0 0 {name=DRC model=isolbox l=8u w=8u spiceprefix=X}
C {lab_pin.sym} 600 -760 0 0 {name=l32 lab=Y}
C {lab_pin.sym} 600 -700 2 0 {name=l33 lab=VDDH}
C {lab_pin.sym} 600 -640 2 0 {name=l34 lab=VSS}

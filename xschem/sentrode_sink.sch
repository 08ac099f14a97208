v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1280/4 ng=100: 100 units of 12.8/4, 31 Ohm at code 255. one device with fingers, whose mismatch draw scales with the whole area as 100 unit draws would} 40 -255 0 0 0.2 0.2 {}
T {12.8/4: M1 unit, replica is 2 of 100} 440 -255 0 0 0.2 0.2 {}
T {12.8/4: second unit, own mismatch draw} 640 -255 0 0 0.2 0.2 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=VDAC}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VSS}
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

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn leaves: the sink array and the cascode cell} 0 -350 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=SINK}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=VG2}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=X}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VDAC}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=VGRC}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=Y}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSS}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=VDDH}
C {xschem/sentrode_sink.sym} 0 -100 0 0 {name=xsink}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=VDAC}
C {lab_pin.sym} 80 -100 2 0 {name=l2 lab=X}
C {lab_pin.sym} 80 -80 2 0 {name=l3 lab=Y}
C {lab_pin.sym} 80 -60 2 0 {name=l4 lab=VSS}
C {xschem/sentrode_cascode.sym} 0 -300 0 0 {name=xcascode}
C {lab_pin.sym} -80 -300 0 0 {name=l5 lab=VG2}
C {lab_pin.sym} -80 -280 0 0 {name=l6 lab=VGRC}
C {lab_pin.sym} 80 -300 2 0 {name=l7 lab=SINK}
C {lab_pin.sym} 80 -280 2 0 {name=l8 lab=X}
C {lab_pin.sym} 80 -260 2 0 {name=l9 lab=VDAC}
C {lab_pin.sym} 80 -240 2 0 {name=l10 lab=Y}
C {lab_pin.sym} 80 -220 2 0 {name=l11 lab=VDDH}
C {lab_pin.sym} 80 -200 2 0 {name=l12 lab=VSS}

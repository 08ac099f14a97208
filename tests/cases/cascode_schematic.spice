** netlist in the form xschem writes
.subckt sentrode_cascode VG2 VGRC SINK X VDAC Y VDDH VSS
*.PININFO VG2:I VGRC:I SINK:B X:B VDAC:B Y:B VDDH:B VSS:B
XM2 SINK VG2 X X sg13_hv_nmos w=300u l=0.6u ng=50 m=1
XMRC VDAC VGRC Y Y sg13_hv_nmos w=6.0u l=0.6u ng=1 m=1
XD2 X VDDH VSS isolbox l=54.33u w=13.68u
XDRC Y VDDH VSS isolbox l=6.31u w=13.68u
.ends
